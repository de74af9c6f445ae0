"""The sampler and monitor benches' measurements: the contract's trim search on known decision
sequences, the figures taken from threshold tables, and garbled or missing ngspice output."""
from pathlib import Path

import numpy as np
import pytest

import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sampler"))
import sampler_bench as sb  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 3e-3  # V a code in the known tables


def table(offset_steps, codes=32, lsb=LSB):
    """A linear DAC: threshold(code) = lsb * (code - mid + offset_steps), V."""
    mid = codes // 2
    return lsb * (np.arange(codes) - mid + offset_steps)


# ---- the trim search ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(+2.3, 14), (-7.6, 23), (+0.4, 16), (-0.4, 16)])
def test_trim_search_known_offsets(offset, code):
    # +2.3 steps: thresholds 6.9, 3.9, 0.9 mV above zero at 16, 15, 14 step down, -2.1 mV at 13
    # steps back up: the search ends at 14, one step from the zero. -7.6: up to 24 (+1.2 mV),
    # back to 23.
    found, timed_out = sb.trim_search(table(offset), 16, 40)
    assert (found, timed_out) == (code, False)
    residual = table(offset)[found]
    assert abs(residual) <= LSB


@pytest.mark.parametrize("offset, code", [(+20.0, 0), (-20.0, 31)])
def test_trim_search_beyond_reach_times_out_at_the_end(offset, code):
    assert sb.trim_search(table(offset), 16, 40) == (code, True)


def test_trim_search_monitor_beyond_reach_each_way():
    assert sb.trim_search(table(+70.0, 128), 64, 160) == (0, True)
    assert sb.trim_search(table(-63.5, 128), 64, 160) == (127, True)
    assert sb.trim_search(table(-5.5, 128), 64, 160) == (69, False)


def test_trim_search_counts_steps_to_the_time_out():
    # +2.3 steps needs 4 steps (16 -> 15 -> 14 -> 13 -> 14): 3 steps time out at 13.
    assert sb.trim_search(table(2.3), 16, 3) == (13, True)
    assert sb.trim_search(table(2.3), 16, 4) == (14, False)


def test_trim_search_against_the_idle_level():
    # The zero is the input at idle: a table 2.3 steps low against an idle level 5 steps high.
    assert sb.trim_search(table(-2.3), 16, 40, zero=5 * LSB) == (23, False)


def test_trim_search_majority_of_eight():
    # 5 of 8 ones steps up, 4 of 8 steps down: up to 18, where 4 ones turn it back to 17.
    ones = lambda code: 5 if code < 18 else 4  # noqa: E731
    assert sb.trim_search(ones, 16, 40, top=31) == (17, False)
    # The swapped majority walks the other way.
    ones = lambda code: 4 if code > 13 else 5  # noqa: E731
    assert sb.trim_search(ones, 16, 40, top=31) == (14, False)


def test_trim_search_refuses_bad_decisions():
    with pytest.raises(BenchError):
        sb.trim_search(lambda code: 9, 16, 40, top=31)
    with pytest.raises(BenchError):
        sb.trim_search(lambda code: 8, 16, 40)  # no top with a function
    with pytest.raises(BenchError):
        sb.trim_search(np.array([0.0, np.nan, 1.0]), 1, 40)
    with pytest.raises(BenchError):
        sb.trim_search(table(0), 40, 40)


# ---- figures from thresholds ------------------------------------------------------------------

def test_trim_span_is_the_lesser_in_both_orders():
    assert sb.trim_span(-50e-3, 0.0, 45e-3) * 1e3 == pytest.approx(45.0, abs=1e-9)
    assert sb.trim_span(-40e-3, 0.0, 48e-3) * 1e3 == pytest.approx(40.0, abs=1e-9)
    # measured about the mid code's threshold, not about zero
    assert sb.trim_span(-30e-3, 10e-3, 60e-3) * 1e3 == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("big_at", [40, 80])
def test_scan_figures_largest_step_in_both_halves(big_at):
    thr = np.concatenate([[0.0], np.cumsum(np.full(127, 3.2e-3))]) - 64 * 3.2e-3
    thr[big_at:] += 0.7e-3  # one step of 3.9 mV, below or above the zero
    largest, mean, count = sb.scan_figures(thr, 0.0)
    assert largest * 1e3 == pytest.approx(3.9, abs=1e-6)
    assert 3.2 < mean * 1e3 < 3.3
    assert count in (94, 95, 96)


def test_scan_figures_ignores_steps_outside_the_range():
    thr = (np.arange(128) - 64) * 3.2e-3
    thr[5:] += 4e-3  # a 7.2 mV step near -190 mV, outside +/-150 mV
    thr[125:] += 4e-3  # and near +190 mV
    largest, _, _ = sb.scan_figures(thr, 0.0)
    assert largest * 1e3 == pytest.approx(3.2, abs=1e-6)
    # about a trimmed zero 60 mV lower the range reaches down to -206 mV: the low step counts
    largest, _, _ = sb.scan_figures(thr, thr[64] - 60e-3)
    assert largest * 1e3 == pytest.approx(7.2, abs=1e-6)


def test_scan_figures_refuses_a_falling_table():
    thr = (np.arange(128) - 64) * 3.2e-3
    thr[70] = thr[68]
    with pytest.raises(BenchError):
        sb.scan_figures(thr, 0.0)
    with pytest.raises(BenchError):
        sb.scan_figures(np.array([0.0, 1.0]), 0.0)


def test_fit_table_recovers_a_cubic_transfer():
    dac = np.linspace(-0.2, 0.19, 128) + 1e-4 * np.sin(np.arange(128))  # an uneven DAC
    transfer = lambda d: 1.1 * d - 0.4 * d ** 3 + 2e-3  # noqa: E731
    anchors = {c: float(transfer(dac[c])) for c in [0, 16, 32, 48, 64, 80, 96, 112, 127]}
    fitted, residual = sb.fit_table(dac, anchors, 5)
    assert residual < 1e-9
    assert np.abs(fitted - transfer(dac)).max() < 1e-9
    # the uneven DAC's steps come through: not a straight line in the code
    assert np.ptp(np.diff(fitted)) > 1e-4


def test_fit_table_refuses_too_few_anchors_or_a_falling_dac():
    dac = np.linspace(-0.05, 0.05, 32)
    with pytest.raises(BenchError):
        sb.fit_table(dac, {0: -0.05, 16: 0.0, 31: 0.05}, 3)
    with pytest.raises(BenchError):
        sb.fit_table(dac[::-1], {c: 0.0 for c in (0, 8, 16, 24, 31)}, 3)


# ---- ngspice output ---------------------------------------------------------------------------

def test_check_log_needs_a_clean_failure_count():
    good = (CASES / "sampler_log_ok.txt").read_text()
    sb.check_log(good, "test")
    with pytest.raises(BenchError):
        sb.check_log(good.replace("failures = 0", "failures = 2"), "test")
    with pytest.raises(BenchError):
        sb.check_log("thr_16 = 1e-3\n", "test")  # no count at all


def test_threshold_session_refuses_garbled_output(tmp_path, monkeypatch):
    good = (CASES / "sampler_log_ok.txt").read_text()
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)

    def fake_run(text):
        def run(deck, what, done_mark=None):
            if done_mark and done_mark not in text:
                raise BenchError("stopped")
            return text
        return run

    monkeypatch.setattr(sb.spice, "run", fake_run(good))
    found = sb.thresholds_session(corner, sb.kind_of("sampler"), tmp_path)
    assert found.anchors[16] * 1e3 == pytest.approx(1.0, abs=1e-6)
    assert found.vidle * 1e3 == pytest.approx(-0.5, abs=1e-6)
    assert len(found.table) == 32
    assert found.dac[5] == pytest.approx((5 - 16) * 3e-3, abs=1e-9)  # superposed from codes 1 and 4
    assert found.superposition == pytest.approx(0.0, abs=1e-12)
    assert (tmp_path / "sampler_dac.txt").read_text().count("superposed") == 32 - 7
    # a missing anchor, a garbled number, a missing end mark, a DAC code missing or garbled,
    # a top code that its bits do not add up to (0.1 mV off): each fails
    for broken in [good.replace("thr_24 =", "thr_2x ="),
                   good.replace("vidle = -5.0e-04", "vidle = nan"),
                   good.replace("thresholds_done", ""),
                   good.replace("dac_4 =", "dac_5 ="),
                   good.replace("dac_8 = -2.400000e-02", "dac_8 = x"),
                   good.replace("dac_31 = 4.500000e-02", "dac_31 = 4.510000e-02")]:
        monkeypatch.setattr(sb.spice, "run", fake_run(broken))
        with pytest.raises(BenchError):
            sb.thresholds_session(corner, sb.kind_of("sampler"), tmp_path)


def test_dac_table_adds_the_bits_steps():
    kind = sb.kind_of("monitor")
    steps = [3.1e-3 * 2 ** k * (1 + 0.01 * k) for k in range(7)]  # unequal bits, as mismatch makes them
    true = np.array([-0.2 + sum(steps[k] for k in range(7) if (c >> k) & 1) for c in range(128)])
    measured = {c: float(true[c]) for c in sb.dac_codes(kind)}
    table, residual = sb.dac_table(measured, kind)
    assert np.abs(table - true).max() < 1e-12 and residual == pytest.approx(0.0, abs=1e-12)
    # the top code 40 uV off its bits: within the limit, printed, and kept as measured; 60 uV: refused
    for off, ok in ((40e-6, True), (-40e-6, True), (60e-6, False), (-60e-6, False)):
        shifted = {**measured, 127: measured[127] + off}
        if ok:
            table, residual = sb.dac_table(shifted, kind)
            assert residual == pytest.approx(off, abs=1e-12) and table[127] == shifted[127]
            assert table[126] == pytest.approx(true[126], abs=1e-12)
        else:
            with pytest.raises(BenchError):
                sb.dac_table(shifted, kind)
    with pytest.raises(BenchError):
        sb.dac_table({c: v for c, v in measured.items() if c != 16}, kind)
    with pytest.raises(BenchError):
        sb.dac_table({**measured, 0: float("nan")}, kind)


def test_a_level_with_an_unknown_port_is_refused(monkeypatch):
    ports = sb.level_ports("sampler")
    monkeypatch.setattr(sb, "level_ports", lambda name: ports + ["RSTBX"])
    with pytest.raises(BenchError):
        sb.dut_line(sb.kind_of("sampler"))


def test_kinds():
    assert sb.kind_of("sampler").anchors()[:3] == [16, 0, 31]
    assert sb.kind_of("monitor").anchors(False) == [64, 0, 127]
    assert sb.kind_of("sampler").anchors(False, mid_only=True) == [16]
    assert len(sb.kind_of("monitor").anchors()) == 9
    assert sb.kind_of("monitor").timeout == 160
    with pytest.raises(BenchError):
        sb.kind_of("pi")


def test_fit_table_straight_lines_pass_through_the_anchors():
    dac = np.linspace(-0.2, 0.19, 128)
    transfer = lambda d: 1.1 * d - 0.4 * d ** 3  # noqa: E731
    anchors = {c: float(transfer(dac[c])) for c in (0, 64, 127)}
    fitted, residual = sb.fit_table(dac, anchors, None)
    assert residual == 0.0
    for c, value in anchors.items():
        assert fitted[c] == pytest.approx(value, abs=1e-15)
    # halfway between anchors the chord lies off this curve by about 1.2 mV (0.4 d^3 over 0.2 V)
    assert 0.5e-3 < abs(fitted[32] - transfer(dac[32])) < 2e-3


def test_code_bit_is_the_codes_bit_at_whole_codes():
    import math

    def value(k, x):
        return eval(sb.code_bit(k).replace("v(vcode)", repr(x)), {"floor": math.floor})

    for code in range(128):
        for x in (code, code - 1e-9 if code else code, code + 1e-9):
            assert [value(k, x) for k in range(7)] == [(code >> k) & 1 for k in range(7)], (code, x)
    assert sb.dac_codes(sb.kind_of("sampler")) == [0, 1, 2, 4, 8, 16, 31]


def test_aperture_takes_a_session_or_a_code(tmp_path, monkeypatch):
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    monkeypatch.setattr(sb.spice, "run", lambda *a, **k: pytest.fail("no simulation for a refused call"))
    found = sb.Thresholds(sb.kind_of("sampler"), 0.0, {16: 0.0}, np.zeros(32), np.zeros(32), 0.0, 0.75, 1)
    with pytest.raises(BenchError):
        sb.aperture(corner, tmp_path, found, code=16)
    for code in (-1, 32):
        with pytest.raises(BenchError):
            sb.aperture(corner, tmp_path, code=code)
    monitor = sb.Thresholds(sb.kind_of("monitor"), 0.0, {64: 0.0}, np.zeros(128), np.zeros(128), 0.0, 0.75, 1)
    with pytest.raises(BenchError):
        sb.aperture(corner, tmp_path, monitor)


def test_aperture_at_a_code_searches_it_from_idle(tmp_path, monkeypatch):
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    decks = []

    def run(deck, what, done_mark=None):
        decks.append(Path(deck).read_text())
        return "aperture_r_ps = 12.0\naperture_f_ps = 18.0\ntrials = 30\nfailures = 0\naperture_done\n"

    monkeypatch.setattr(sb.spice, "run", run)
    assert sb.aperture(corner, tmp_path, code=16) == pytest.approx(15e-12, abs=1e-18)
    assert "alter vcode dc = 16" in decks[0] and "let sx = (vidle - vidle)/gain" in decks[0]


def test_predicted_table_from_the_mid_code_and_the_dac():
    kind = sb.kind_of("sampler")
    dac = (np.arange(32) - 16) * 2e-3 + 0.7e-3  # the DAC's output, 2 mV a code
    dac[20] += 0.4e-3  # one code's own step shows in the table
    found = sb.predicted_table(dac, -3.5e-3, kind)
    gain = sb.GAIN_DAC["sampler"]
    assert found[16] == pytest.approx(-3.5e-3, abs=1e-12)  # the searched threshold itself
    assert found[31] - found[16] == pytest.approx(gain * 30e-3, abs=1e-12)
    assert found[0] - found[16] == pytest.approx(-gain * 32e-3, abs=1e-12)  # below mid, the sign kept
    assert found[20] - found[19] == pytest.approx(gain * 2.4e-3, abs=1e-12)
    with pytest.raises(BenchError):
        sb.predicted_table(dac[:31], -3.5e-3, kind)  # a code short
    dac[3] = np.nan
    with pytest.raises(BenchError):
        sb.predicted_table(dac, -3.5e-3, kind)


def test_threshold_program_mid_only_searches_the_mid_code_alone():
    kind = sb.kind_of("sampler")
    text = sb.threshold_program(kind, 1.8, full=False, mid_only=True)
    assert "echo thr_16 = " in text and "echo thr_0 = " not in text and "echo thr_31 = " not in text
    assert all(f"echo dac_{c} = " in text for c in sb.dac_codes(kind))  # the DAC still measured
    short = sb.threshold_program(kind, 1.8, full=False)
    assert all(f"echo thr_{c} = " in short for c in (16, 0, 31))


def test_threshold_session_mid_only_predicts_the_others(tmp_path, monkeypatch):
    good = (CASES / "sampler_log_ok.txt").read_text()
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    monkeypatch.setattr(sb.spice, "run", lambda deck, what, done_mark=None: good)
    found = sb.thresholds_session(corner, sb.kind_of("sampler"), tmp_path, full=False, mid_only=True)
    assert list(found.anchors) == [16]
    assert found.table == pytest.approx(found.anchors[16] + sb.GAIN_DAC["sampler"] * (found.dac - found.dac[16]))
    assert found.fit_residual == 0.0



def test_curved_guess_in_ngspice_from_the_tt_corner_run(tmp_path, monkeypatch):
    """The monitor's first guesses at its anchors between 0, mid and top, evaluated by ngspice
    from the codes 0, 64 and 127 of the tt corner run of 86fc930: each within 1 mV of the
    threshold searched there, where the straight line missed by 3.3 to 5.9 mV; with k doubled
    or of the other sign (the same control lines, CURVATURE changed) some guess misses by more
    than 1.5 mV."""
    kind = sb.kind_of("monitor")
    dac = {0: -215.2, 16: -161.4, 32: -107.6, 48: -53.8, 64: 0.0, 80: 53.8, 96: 107.6, 112: 161.4, 127: 211.84}
    thr = {0: -200.399, 16: -154.87, 32: -105.819, 48: -53.876, 64: -0.686, 80: 53.713, 96: 105.06,
           112: 153.859, 127: 195.869}
    codes = [16, 32, 48, 80, 96, 112]

    def misses(name):
        lines = [f"let dac{c} = {v * 1e-3:.6e}" for c, v in dac.items()] + \
                [f"let thr{c} = {v * 1e-3:.6e}" for c, v in thr.items() if c in (0, 64, 127)]
        lines += sb.curved_gain(kind)
        lines += [f"let guess{c} = {sb.curved_guess(kind, c)}" for c in codes]
        lines += [f"echo guess_{c} = $&guess{c}" for c in codes]
        deck = tmp_path / f"{name}.sp"
        deck.write_text("* curved guess\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n" + "\n".join(lines)
                        + "\necho guess_done\n.endc\n.end\n")
        values = sb.spice.measures(sb.spice.run(deck, "guess", "guess_done"), [f"guess_{c}" for c in codes], "guess")
        return [abs(values[f"guess_{c}"] * 1e3 - thr[c]) for c in codes]

    assert max(misses("bent")) < 1.0
    k = sb.CURVATURE["monitor"]
    for name, wrong in (("double", 2 * k), ("sign", -k)):
        monkeypatch.setitem(sb.CURVATURE, "monitor", wrong)
        assert max(misses(name)) > 1.5, name


def test_confirm_session_refuses_a_search_that_ended_wide(tmp_path, monkeypatch):
    """A confirmation session's search whose bracket exceeds RESOLUTION fails, as the first
    session's does; one within it passes."""
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    kind = sb.kind_of("sampler")

    def log(width_d):
        return "\n".join([
            "vidle = -5.0e-04", "thr_f = 1.0e-04", "thr_d = -1.0e-04", "thr_b = 3.0e-03",
            "width_f = 4.0e-04", f"width_d = {width_d:.3e}", "width_b = 2.5e-04", "ones_f = 8", "ones_b = 0",
            "trials = 9", "failures = 0", "confirm_done"]) + "\n"

    class Found:
        pass
    session = Found()
    session.kind = kind
    session.source = (1.296, 0.75)
    table = np.linspace(-60e-3, 60e-3, 32)
    for width, fails in ((0.49e-3, False), (0.6e-3, True)):
        monkeypatch.setattr(sb.spice, "run", lambda deck, what, done_mark=None, t=log(width): t)
        if fails:
            with pytest.raises(BenchError, match="search d"):
                sb.confirm_session(corner, session, 16, 17, tmp_path, False, table)
        else:
            assert sb.confirm_session(corner, session, 16, 17, tmp_path, False, table).thr_final_down == pytest.approx(-1e-4)


def test_mid_aperture_session_searches_the_mid_code_as_the_threshold_session(tmp_path, monkeypatch):
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    decks = []

    def run(deck, what, done_mark=None):
        decks.append(Path(deck).read_text())
        return ("vidle = 1.2e-3\nthr_16 = -0.8e-3\nwidth_16 = 0.45e-3\naperture_r_ps = 12.0\naperture_f_ps = 20.0\n"
                "trials = 30\nfailures = 0\naperture_done\n")

    monkeypatch.setattr(sb.spice, "run", run)
    got = sb.mid_aperture_session(corner, tmp_path)
    assert got.aperture == pytest.approx(16e-12, abs=1e-18)  # the mean of the two steps, in s
    assert got.vidle == pytest.approx(1.2e-3) and got.thr_mid == pytest.approx(-0.8e-3)
    mine = decks[0].split(".control")[1]
    session = sb.threshold_program(sb.kind_of("sampler"), 1.8, full=False, mid_only=True)
    # the mid code's search is the threshold session's, line for line
    search = session[session.index("* search 16"):session.index("echo width_16")]
    assert search in mine
    assert "let sx = (thr16 - vidle)/gain" in mine  # then the code's threshold again, from it
    assert mine.index("* search 16") < mine.index("* search f") < mine.index("aperture_r_ps")


def test_mid_aperture_session_refuses_a_wide_bracket_or_a_missing_figure(tmp_path, monkeypatch):
    corner = sb.spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", CASES / "sampler_cells_stub.spice", tmp_path)
    for log in ("vidle = 1e-3\nthr_16 = 0\nwidth_16 = 0.9e-3\naperture_r_ps = 1\naperture_f_ps = 1\nfailures = 0\n",
                "vidle = 1e-3\nthr_16 = 0\nwidth_16 = 0.4e-3\naperture_r_ps = 1\nfailures = 0\n"):
        monkeypatch.setattr(sb.spice, "run", lambda deck, what, done_mark=None, log=log: log)
        with pytest.raises(BenchError):
            sb.mid_aperture_session(corner, tmp_path)


def test_use_mid_aperture_only_where_the_walk_ends_at_mid_with_the_same_search():
    kind = sb.kind_of("sampler")
    dac = (np.arange(32) - 16) * 2e-3

    def found(thr_mid, vidle=0.0):
        return sb.Thresholds(kind, vidle, {16: thr_mid}, dac, sb.predicted_table(dac, thr_mid, kind), 0.0, 0.75, 1)

    same = sb.MidAperture(0.0, 0.5e-3, 20e-12)
    assert sb.use_mid_aperture(found(0.5e-3), same)  # within a code of idle: the walk ends at 16
    assert not sb.use_mid_aperture(found(0.5e-3), sb.MidAperture(0.0, 0.7e-3, 20e-12))  # another threshold
    assert not sb.use_mid_aperture(found(0.5e-3), sb.MidAperture(0.1e-3, 0.5e-3, 20e-12))  # another idle input
    far = found(5.1e-3)  # two and a half codes above idle: the walk goes down to code 14
    assert sb.trim_search(far.table, 16, kind.timeout)[0] != 16
    assert not sb.use_mid_aperture(far, sb.MidAperture(0.0, 5.1e-3, 20e-12))
    assert not sb.use_mid_aperture(found(-5.1e-3), sb.MidAperture(0.0, -5.1e-3, 20e-12))  # and up, the other sign
    monitor = sb.Thresholds(sb.kind_of("monitor"), 0.0, {64: 0.0}, np.zeros(128), np.zeros(128), 0.0, 0.75, 1)
    with pytest.raises(BenchError):
        sb.use_mid_aperture(monitor, same)


def test_fixture_level_holds_the_divider_and_demux_as_their_gate_load():
    for name, dac in (("sampler", "sa_dac5"), ("monitor", "sa_dac7")):
        kind = sb.kind_of(name)
        lines = sb.fixture_level(kind, CASES / "sampler_cells_stub.spice")
        text = "\n".join(lines)
        assert lines[1].startswith(f".subckt {name}_fixture ") and lines[-1] == f".ends {name}_fixture"
        ports = lines[1].split()[2:]
        assert not set(ports) & {"Q0", "Q1", "Q2", "Q3", "CK4", "RSTBO"} and "CK" in ports and "IB" in ports
        assert f" {dac}" in text and "\nxsa INP INN CK QP QN" in text  # the sampler and its DAC as they are
        assert "div4\n" not in text + "\n" and " demux4" not in text and "C_WL_CK4" not in text
        # the stub's gates: div4 on CK (pfet, nfet) and CKR, demux4 on D (QP) and CK; not RSTB, not CK4
        assert "Xdiv_M1 VDD CK VDD VDD sky130_fd_pr__pfet_01v8" in text
        assert "Xdiv_M2 VSS CK VSS VSS sky130_fd_pr__nfet_01v8" in text
        assert "Xdiv_M3 VSS CKR VSS VSS" in text and "Xdmx_M2 VSS QP VSS VSS" in text and "Xdmx_M1 VDD CK VDD VDD" in text
        assert "Xdiv_M4" not in text and "Xdmx_M3" not in text
        assert sb.dut_line(kind)[0].endswith(f" {name}_fixture")


def test_fixture_level_refuses_a_netlist_without_the_loads_pins(tmp_path):
    bare = tmp_path / "cells.spice"
    bare.write_text(".subckt div4 CK CKR RSTB SYNC CK4 RSTBO VDD VSS\nXM4 r_n RSTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n.ends\n"
                    ".subckt demux4 D CK CK4 Q0 Q1 Q2 Q3 VDD VSS\nXM2 d_n D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84\n.ends\n")
    with pytest.raises(BenchError):
        sb.fixture_level(sb.kind_of("sampler"), bare)  # no div4 device on CK or CKR
    short = tmp_path / "short.spice"
    short.write_text(".subckt div4 CK RSTB CK4 VDD VSS\nXM1 a CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    with pytest.raises(BenchError):
        sb.fixture_level(sb.kind_of("sampler"), short)  # pins that the level's instance does not match


def test_confirm_program_takes_the_threshold_sessions_common_mode_and_gain():
    """Given the threshold session's common mode and gain, the confirmation session finds them
    by no operating point and the idle input by one, with no idle trial; without them, four
    operating points and the idle trial as before."""
    kind = sb.kind_of("monitor")
    alone = sb.confirm_program(kind, 1.8, 67, 66, 1e-3, -1e-3, False)
    given = sb.confirm_program(kind, 1.8, 67, 66, 1e-3, -1e-3, False, given=(1.2755212345, 0.7430017))
    start = lambda text: text.split("* search f")[0]  # noqa: E731
    assert start(alone).count("\nop\n") == 4 and "let vidle = vin" in start(alone)
    assert start(given).count("\nop\n") == 1 and "let vidle = vin" not in start(given)
    assert "let vidle = v(sip) - v(sin)" in start(given)
    assert "let vcs = 1.275521234500e+00" in given and "let gain = 7.430017000000e-01" in given
    assert start(alone).count("echo trial at") == 1 and "echo trial at" not in start(given)  # no idle trial
    # the rest of the session is the same
    assert alone.split("* search f")[1] == given.split("* search f")[1]


def test_threshold_session_prints_common_mode_and_gain_in_full():
    text = sb.threshold_program(sb.kind_of("sampler"), 1.8)
    assert "print source_cm_full" in text and "print gain_full" in text and "set numdgt=12" in text
