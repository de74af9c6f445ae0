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

    def fake_run(text, dac_lines):
        def run(deck, what, done_mark=None):
            (tmp_path / "sampler_dac.txt").write_text(dac_lines)
            if done_mark and done_mark not in text:
                raise BenchError("stopped")
            return text
        return run

    dac = " v-sweep dacd\n" + "".join(f" {c} {(c - 16) * 3e-3:.6e}\n" for c in range(32))
    monkeypatch.setattr(sb.spice, "run", fake_run(good, dac))
    found = sb.thresholds_session(corner, sb.kind_of("sampler"), tmp_path)
    assert found.anchors[16] * 1e3 == pytest.approx(1.0, abs=1e-6)
    assert found.vidle * 1e3 == pytest.approx(-0.5, abs=1e-6)
    assert len(found.table) == 32
    # a missing anchor, a garbled number, a missing end mark, a short DAC sweep: each fails
    for broken, table_text in [(good.replace("thr_24 =", "thr_2x ="), dac),
                               (good.replace("vidle = -5.0e-04", "vidle = nan"), dac),
                               (good.replace("thresholds_done", ""), dac),
                               (good, dac.splitlines(keepends=True)[0] + "".join(dac.splitlines(keepends=True)[1:20])),
                               (good, dac.replace(" 5 ", " x "))]:
        monkeypatch.setattr(sb.spice, "run", fake_run(broken, table_text))
        with pytest.raises(BenchError):
            sb.thresholds_session(corner, sb.kind_of("sampler"), tmp_path)


def test_a_level_with_an_unknown_port_is_refused(monkeypatch):
    ports = sb.level_ports("sampler")
    monkeypatch.setattr(sb, "level_ports", lambda name: ports + ["RSTBX"])
    with pytest.raises(BenchError):
        sb.dut_line(sb.kind_of("sampler"))


def test_kinds():
    assert sb.kind_of("sampler").anchors()[:3] == [16, 0, 31]
    assert sb.kind_of("monitor").anchors(False) == [64, 0, 127]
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
