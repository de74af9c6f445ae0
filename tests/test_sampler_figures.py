"""What the sampler and monitor benches make of their sessions' logs: sampler_bench.bench() and
run_sampler.py's printing on synthetic ngspice logs with known answers, and the trim search,
scan figures, table fit and DAC table on tables with known answers.

ngspice is not run: spice._ngspice (the call of the ngspice process under spice.run) is replaced
by a fake fixture, `Circuit`, whose logs are written by one helper (`log`) from a dict of
figures, in the `name = value` form that the sessions' control sections echo. spice.run's own
checks (error lines, the done mark) stay the product's. The fake answers the deck it is given:
the threshold session's anchors and DAC codes, and the confirmation session's two codes, are
read from the deck (DECK_*), so that the walk that bench() makes decides what is asked.

Every expected value is exact or within a tolerance far below a factor of 2; where a figure
picks a worse or lesser of two, both orders are tested."""
from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sampler"))
import run_sampler  # noqa: E402
import sampler_bench as sb  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STUB = CASES / "sampler_cells_stub.spice"
MV = 1e-3

# ---- the sessions' logs: the one place that knows their line names ---------------------------

THRESHOLD_DONE, CONFIRM_DONE = "thresholds_done", "confirm_done"
DECK_ANCHORS = re.compile(r"(?m)^echo thr_(\d+) = ")  # the anchors that a threshold deck searches
DECK_DAC = re.compile(r"(?m)^echo dac_(\d+) = ")  # the codes at which it measures the DAC
DECK_CODES = re.compile(r"(?m)^let code = (\d+)\nalter vcode dc = \$&code$")  # the codes a deck sets, in order
DECK_TIMING = "echo clk_q_"  # a confirmation deck that also times the sampler
TIMING = [f"clk_q_{o}_{d}_ps" for o in ("5mv", "10uv") for d in ("r", "f")] + ["aperture_r_ps", "aperture_f_ps"]


def log(figures: dict, done: str | None) -> str:
    """An ngspice log: one `name = value` line a figure (ints as ints, floats in %e, str as
    written, None left out), then the done mark (None: no done mark)."""
    lines = []
    for name, value in figures.items():
        if value is None:
            continue
        if isinstance(value, str):
            lines.append(f"{name} = {value}")
        elif isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.9e}")
    return "\n".join(lines + ([done] if done else [])) + "\n"


def threshold_figures(c: "Circuit", deck: str) -> dict:
    """Session 1's echo lines for the deck's anchors and DAC codes, from the circuit's truth."""
    figures = {"source_cm_v": 1.296, "ctle_dc_gain": c.gain, "vidle": c.vidle, "source_cm_full": 1.296,
               "gain_full": c.gain}
    figures.update({f"dac_{k}": float(c.dac[k]) for k in map(int, DECK_DAC.findall(deck))})
    for k in map(int, DECK_ANCHORS.findall(deck)):
        figures[f"thr_{k}"] = float(c.thr[k])
        figures[f"width_{k}"] = c.width
    figures.update({"trials": c.trials, "failures": 0})
    return figures


def confirm_figures(c: "Circuit", deck: str) -> dict:
    """Session 2's echo lines at the deck's final and before codes: thresholds after decisions
    of 0 (f, b) and of 1 (d, the final code's less the hysteresis), and the 8 decisions at idle
    that the threshold gives (all ones where it lies below the idle input)."""
    final, before = (int(k) for k in DECK_CODES.findall(deck)[:2])
    ones = lambda k: c.ones.get(k, 8 if c.thr[k] < c.vidle_2 else 0)  # noqa: E731
    figures = {"source_cm_v": 1.296, "ctle_dc_gain": c.gain, "vidle": c.vidle_2,
               "thr_f": float(c.thr[final]), "width_f": c.width,
               "thr_d": float(c.thr[final] - c.hysteresis), "width_d": c.width, "ones_f": ones(final),
               "thr_b": float(c.thr[before]), "width_b": c.width, "ones_b": ones(before)}
    if DECK_TIMING in deck:
        figures.update(c.timing)
    figures.update({"trials": c.confirm_trials, "failures": 0})
    return figures


@dataclasses.dataclass
class Circuit:
    """A fake fixture: every code's DAC output and true threshold (V, approached from decisions
    of 0), the idle input, ones at idle that disagree with a code's threshold, and edits of the two sessions' figures (name: value, None drops the
    line, a str is written as it stands) and extra lines. Records the sessions asked for."""
    kind: sb.Kind
    dac: np.ndarray
    thr: np.ndarray
    vidle: float
    hysteresis: float = 0.2 * MV
    width: float = 0.3 * MV
    gain: float = 0.75
    trials: int = 40
    confirm_trials: int = 9
    vidle_2: float | None = None  # session 2's idle input (default: session 1's)
    timing: dict = dataclasses.field(default_factory=lambda: {
        "clk_q_5mv_r_ps": 280.0, "clk_q_5mv_f_ps": 300.0, "clk_q_10uv_r_ps": 530.0, "clk_q_10uv_f_ps": 470.0,
        "aperture_r_ps": 10.0, "aperture_f_ps": 30.0})
    ones: dict = dataclasses.field(default_factory=dict)  # code: ones of 8 at idle, against the threshold's
    first: dict = dataclasses.field(default_factory=dict)
    second: dict = dataclasses.field(default_factory=dict)
    first_extra: list = dataclasses.field(default_factory=list)
    second_extra: list = dataclasses.field(default_factory=list)
    first_done: str | None = THRESHOLD_DONE
    second_done: str | None = CONFIRM_DONE
    asked: list = dataclasses.field(default_factory=list)  # (session, final, before)

    def __post_init__(self):
        if self.vidle_2 is None:
            self.vidle_2 = self.vidle

    def ngspice(self, deck_path: Path) -> tuple[str, int, float, float]:
        deck = Path(deck_path).read_text()
        if f"echo {THRESHOLD_DONE}" in deck:
            figures, extra, done = {**threshold_figures(self, deck), **self.first}, self.first_extra, self.first_done
            self.asked.append(("thresholds", None, None))
        elif f"echo {CONFIRM_DONE}" in deck:
            figures, extra, done = {**confirm_figures(self, deck), **self.second}, self.second_extra, self.second_done
            final, before = (int(k) for k in DECK_CODES.findall(deck)[:2])
            self.asked.append(("confirm", final, before))
        else:
            raise AssertionError(f"a deck of no known session: {deck_path}")
        # the log, exit code 0, and no peak memory or CPU time (spice._ngspice's return)
        return log(figures, None) + "".join(f"{line}\n" for line in extra) + (f"{done}\n" if done else ""), 0, 0.0, 0.0


def binary_dac(kind: sb.Kind, lsb: float, extra: dict[int, float] | None = None) -> np.ndarray:
    """A DAC of binary bits, bit k weighing 2^k lsb + extra[k] (V), code 0 at -mid lsb."""
    weights = [2 ** k * lsb + (extra or {}).get(k, 0.0) for k in range(kind.bits)]
    return np.array([-kind.mid * lsb + sum(w for k, w in enumerate(weights) if (c >> k) & 1) for c in range(kind.codes)])


def circuit(kind_name: str, offset: float, vidle: float = -0.5 * MV, slope_low: float = 1.0, slope_high: float = 1.0,
            lsb: float | None = None, extra: dict[int, float] | None = None, **edits) -> Circuit:
    """A circuit whose threshold is vidle + offset at the mid code and moves with the DAC's
    output from there with one slope below mid and another above (straight lines between the
    anchors, which are searched, then give every code's threshold exactly)."""
    kind = sb.kind_of(kind_name)
    dac = binary_dac(kind, lsb or (3 * MV if kind.bits == 5 else 3.2 * MV), extra)
    x = dac - dac[kind.mid]
    thr = vidle + offset + np.where(np.arange(kind.codes) < kind.mid, slope_low, slope_high) * x
    return Circuit(kind, dac, thr, vidle, **edits)


def corner(tmp_path: Path, seed: int | None = None) -> sb.spice.Corner:
    return sb.spice.Corner("tt", "tt", 1.8, 27.0, seed, tmp_path / "h.spice", STUB, tmp_path)


def run_bench(monkeypatch, tmp_path, c: Circuit, timing: bool = False, full: bool = True) -> dict:
    monkeypatch.setattr(sb.spice, "_ngspice", c.ngspice)
    return sb.bench(corner(tmp_path), c.kind.name, tmp_path, timing=timing, full=full)


# ---- the fake itself --------------------------------------------------------------------------

def test_the_fake_answers_what_the_deck_asks(tmp_path, monkeypatch):
    c = circuit("sampler", 6.9 * MV)
    monkeypatch.setattr(sb.spice, "_ngspice", c.ngspice)
    found = sb.thresholds_session(corner(tmp_path), c.kind, tmp_path)
    assert sorted(found.anchors) == [0, 8, 16, 24, 31]
    assert found.dac == pytest.approx(c.dac, abs=1e-12)  # the binary DAC adds up
    assert found.table == pytest.approx(c.thr, abs=1e-12)  # straight lines through the anchors
    assert log({"a": 1, "b": 2.5e-3, "c": "x", "d": None}, "done") == "a = 1\nb = 2.500000000e-03\nc = x\ndone\n"


# ---- bench(): the figures on known circuits ----------------------------------------------------

def test_sampler_figures_known_answer(tmp_path, monkeypatch):
    # vidle -0.5 mV; threshold 6.9 mV above it at code 16, 3 mV a code: 16 (+6.9), 15 (+3.9),
    # 14 (+0.9) step down, 13 (-2.1) steps back up: the walk ends at 14, the code before is 13.
    c = circuit("sampler", 6.9 * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert c.asked == [("thresholds", None, None), ("confirm", 14, 13)]
    assert f["trim_code"] == 14 and f["trim_timeout"] == 0
    assert f["offset_raw_mv"] == pytest.approx(6.9, abs=1e-6)
    assert f["offset_raw_signed_mv"] == pytest.approx(6.9, abs=1e-6)
    # thr_f 0.9 mV above vidle, thr_d 0.7 mV: the worse is thr_f's
    assert f["offset_trimmed_mv"] == pytest.approx(0.9, abs=1e-6)
    assert f["hysteresis_mv"] == pytest.approx(0.2, abs=1e-6)
    assert f["trim_span_mv"] == pytest.approx(45.0, abs=1e-6)  # 15 codes up against 16 down
    assert f["vidle_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert f["ctle_dc_gain"] == pytest.approx(0.75, abs=1e-9)
    assert f["trials"] == 40 + 9
    assert f["table_fit_mv"] == pytest.approx(0.0, abs=1e-6)  # a straight transfer: no residual
    assert f["dac_superposition_mv"] == pytest.approx(0.0, abs=1e-9)
    assert not any(name.startswith(("clk_q", "aperture", "scan", "max_step")) for name in f)


@pytest.mark.parametrize("hysteresis, worse", [(0.2, 0.9), (1.5, 0.9), (2.3, 1.4), (-0.6, 1.5)])
def test_offset_trimmed_is_the_worse_of_the_two_thresholds(tmp_path, monkeypatch, hysteresis, worse):
    # thr_f lies 0.9 mV above vidle at code 14; thr_d = thr_f - hysteresis lies 0.7 mV above,
    # 0.6 mV below (thr_f's 0.9 the worse), 1.4 mV below or 1.5 mV above it (thr_d's the worse)
    c = circuit("sampler", 6.9 * MV, hysteresis=hysteresis * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert f["trim_code"] == 14
    assert f["offset_trimmed_mv"] == pytest.approx(worse, abs=1e-6)
    assert f["hysteresis_mv"] == pytest.approx(hysteresis, abs=1e-6)


@pytest.mark.parametrize("offset, raw", [(6.9, 6.9), (-7.6, -7.6)])
def test_offset_raw_signed_and_magnitude(tmp_path, monkeypatch, offset, raw):
    c = circuit("sampler", offset * MV, vidle=1.3 * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert f["offset_raw_signed_mv"] == pytest.approx(raw, abs=1e-6)
    assert f["offset_raw_mv"] == pytest.approx(abs(raw), abs=1e-6)


@pytest.mark.parametrize("offset, final, before, trimmed", [
    # above vidle the walk steps down: 16 (+6.9), 15, 14 (+0.9), 13 (-2.1), back to 14
    (6.9, 14, 13, 0.9),
    # below it steps up: 16 (-7.6), 17, 18 (-1.6), 19 (+1.4), back to 18; thr_d 1.8 mV below
    (-7.6, 18, 19, 1.8)])
def test_the_walk_goes_down_from_a_high_threshold_and_up_from_a_low_one(tmp_path, monkeypatch, offset, final,
                                                                        before, trimmed):
    c = circuit("sampler", offset * MV, vidle=2.0 * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert c.asked == [("thresholds", None, None), ("confirm", final, before)]
    assert f["trim_code"] == final and f["trim_timeout"] == 0
    assert f["offset_trimmed_mv"] == pytest.approx(trimmed, abs=1e-6)


@pytest.mark.parametrize("offset, final, before", [(60.0, 0, 1), (-60.0, 31, 30)])
def test_the_walk_times_out_at_the_end_of_the_dac(tmp_path, monkeypatch, offset, final, before):
    c = circuit("sampler", offset * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert c.asked[-1] == ("confirm", final, before)
    assert f["trim_code"] == final and f["trim_timeout"] == 1
    # 60 mV less the 48 mV of reach down to code 0 (thr_f's 12.0 the worse), or less the 45 mV up
    # to 31 (thr_f 15.0 mV below vidle, thr_d 15.2: the worse)
    assert f["offset_trimmed_mv"] == pytest.approx(12.0 if final == 0 else 15.2, abs=1e-6)


@pytest.mark.parametrize("low, high, span", [(1.1, 1.0, 45.0), (0.9, 1.2, 43.2)])
def test_trim_span_is_the_lesser_side_in_both_orders(tmp_path, monkeypatch, low, high, span):
    # 16 codes of 3 mV below mid, 15 above: 52.8 against 45.0 mV, or 43.2 against 54.0 mV
    c = circuit("sampler", 0.7 * MV, slope_low=low, slope_high=high)
    f = run_bench(monkeypatch, tmp_path, c)
    assert f["trim_span_mv"] == pytest.approx(span, abs=1e-6)


def test_sampler_timing_figures_take_the_slower_edge_and_the_mean_aperture(tmp_path, monkeypatch):
    c = circuit("sampler", 6.9 * MV)
    f = run_bench(monkeypatch, tmp_path, c, timing=True)
    # 5 mV: rising 280, falling 300 ps; 10 uV: rising 530, falling 470 ps (the slower each time,
    # once the falling and once the rising edge); aperture the mean of 10 and 30 ps
    assert f["clk_q_5mv_ps"] == pytest.approx(300.0, abs=1e-9)
    assert f["clk_q_10uv_ps"] == pytest.approx(530.0, abs=1e-9)
    assert f["aperture_ps"] == pytest.approx(20.0, abs=1e-9)
    assert (f["aperture_r_ps"], f["aperture_f_ps"]) == (10.0, 30.0)
    assert f["clk_q_5mv_f_ps"] == 300.0 and f["clk_q_10uv_r_ps"] == 530.0


def test_sampler_mismatch_sample_searches_mid_alone_and_makes_no_span(tmp_path, monkeypatch):
    # GAIN_DAC's slope of the sampler (1.0) is the circuit's: the prediction is the truth
    assert sb.GAIN_DAC["sampler"] == 1.0
    c = circuit("sampler", -7.6 * MV, vidle=2.0 * MV)
    f = run_bench(monkeypatch, tmp_path, c, full=False)
    assert c.asked == [("thresholds", None, None), ("confirm", 18, 19)]
    assert "trim_span_mv" not in f
    assert f["offset_raw_signed_mv"] == pytest.approx(-7.6, abs=1e-6)
    assert f["offset_trimmed_mv"] == pytest.approx(1.8, abs=1e-6)
    assert f["table_fit_mv"] == 0.0


def test_a_prediction_off_the_truth_is_searched_again(tmp_path, monkeypatch):
    # mismatch sample: the table predicted with slope 1.0 from code 16 (+1.5 mV): the walk on
    # it goes 16 down, 15 (-1.5 mV) up: it ends at 16, the code before 15. With the circuit's
    # slope 1.4 below mid, 15 lies at -2.7 mV: the walk stands, one session.
    c = circuit("sampler", 1.5 * MV, slope_low=1.4)
    f = run_bench(monkeypatch, tmp_path, c, full=False)
    assert c.asked == [("thresholds", None, None), ("confirm", 16, 15)]
    assert f["trim_code"] == 16 and f["offset_trimmed_mv"] == pytest.approx(1.5, abs=1e-6)
    # slope 0.4 below mid: 15 lies at +0.3 mV, above vidle unlike its prediction; the walk on
    # the searched 15 goes 16, 15 down and turns at 14 (predicted -4.5, truly -0.9 mV): it ends
    # at 15 with 14 before, which the second session confirms
    c = circuit("sampler", 1.5 * MV, slope_low=0.4)
    f = run_bench(monkeypatch, tmp_path, c, full=False)
    assert c.asked == [("thresholds", None, None), ("confirm", 16, 15), ("confirm", 15, 14)]
    assert f["trim_code"] == 15 and f["offset_trimmed_mv"] == pytest.approx(0.3, abs=1e-6)


def monitor_circuit(**edits) -> Circuit:
    """The monitor: 3.2 mV a code, threshold 1 mV above vidle (-0.5 mV) at 64, so the walk goes
    64 (+1.0) down to 63 (below) and back: it ends at 64, the code before is 63."""
    return circuit("monitor", 1.0 * MV, **edits)


def test_monitor_figures_known_answer(tmp_path, monkeypatch):
    c = monitor_circuit()
    f = run_bench(monkeypatch, tmp_path, c)
    assert c.asked == [("thresholds", None, None), ("confirm", 64, 63)]
    assert f["trim_code"] == 64 and f["trim_timeout"] == 0
    assert f["offset_raw_mv"] == pytest.approx(1.0, abs=1e-6)
    assert f["offset_trimmed_mv"] == pytest.approx(1.0, abs=1e-6)
    # about the trimmed zero (thr(64)): 63 codes up, 201.6 mV, against 64 down, 204.8 mV
    assert f["scan_half_range_mv"] == pytest.approx(201.6, abs=1e-6)
    assert f["max_step_mv"] == pytest.approx(3.2, abs=1e-6)
    assert f["lsb_mv"] == pytest.approx(3.2, abs=1e-6)
    # zero +/- 150 mV: steps 17 -> 18 (its upper end 147.2 mV below the zero) up to 110 -> 111
    # (its lower end 147.2 mV above)
    assert f["scan_steps"] == 111 - 17
    assert f["table_fit_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "trim_span_mv" not in f


@pytest.mark.parametrize("low, high, half", [(1.0, 1.0, 201.6), (0.95, 1.0, 194.56), (1.0, 1.05, 204.8)])
def test_scan_half_range_is_the_lesser_side_in_both_orders(tmp_path, monkeypatch, low, high, half):
    c = monitor_circuit(slope_low=low, slope_high=high)
    f = run_bench(monkeypatch, tmp_path, c)
    assert f["scan_half_range_mv"] == pytest.approx(half, abs=1e-6)


def test_scan_half_range_is_taken_about_the_trimmed_zero(tmp_path, monkeypatch):
    # vidle +40 mV, thr(64) -1 mV: the walk climbs to 76 (2.6 mV below vidle), 77 (0.6 above)
    # turns it: it ends at 76, 77 before. About thr(76) = 37.4 mV: 51 codes up (163.2 mV)
    # against 76 down (243.2 mV); about 0 V or vidle it would be some 200 mV
    c = circuit("monitor", -41.0 * MV, vidle=40.0 * MV)
    f = run_bench(monkeypatch, tmp_path, c)
    assert c.asked[-1] == ("confirm", 76, 77) and f["trim_code"] == 76
    assert f["scan_half_range_mv"] == pytest.approx(163.2, abs=1e-6)
    assert f["offset_trimmed_mv"] == pytest.approx(2.8, abs=1e-6)  # thr_d 2.8 mV below vidle


@pytest.mark.parametrize("extra, low, high, largest", [
    ({6: 0.8 * MV}, 1.0, 1.0, 4.0),  # the MSB heavy: 63 -> 64 is 4.0 mV, every other 3.2
    ({5: 0.8 * MV}, 1.0, 1.1, 4.4),  # bit 5 heavy: 31 -> 32 (4.0) and 95 -> 96 (4.4, above mid)
    ({5: 0.8 * MV}, 1.1, 1.0, 4.4),  # the same below mid: 31 -> 32 (4.4), 95 -> 96 (4.0)
])
def test_max_step_is_the_largest_wherever_it_lies(tmp_path, monkeypatch, extra, low, high, largest):
    c = monitor_circuit(extra=extra, slope_low=low, slope_high=high)
    f = run_bench(monkeypatch, tmp_path, c)
    assert f["max_step_mv"] == pytest.approx(largest, abs=1e-6)
    assert 3.0 < f["lsb_mv"] < 3.6


def test_monitor_mismatch_sample_searches_mid_0_and_top(tmp_path, monkeypatch):
    c = monitor_circuit(slope_low=0.95)
    f = run_bench(monkeypatch, tmp_path, c, full=False)
    assert f["scan_half_range_mv"] == pytest.approx(194.56, abs=1e-6)
    assert f["table_fit_mv"] == 0.0


# ---- bench(): logs that must be refused ----------------------------------------------------------

FIRST_NAMES = ["vidle", "ctle_dc_gain", "trials", "thr_16", "thr_0", "thr_31", "thr_8", "width_24", "dac_0", "dac_4",
               "dac_31", "failures", "source_cm_full", "gain_full"]
SECOND_NAMES = ["vidle", "thr_f", "thr_d", "thr_b", "width_f", "width_d", "width_b", "ones_f", "ones_b", "trials",
                "failures"]


def refused(monkeypatch, tmp_path, c: Circuit, match: str | None = None, timing: bool = False):
    with pytest.raises(BenchError, match=match):
        run_bench(monkeypatch, tmp_path, c, timing=timing)


@pytest.mark.parametrize("name", FIRST_NAMES)
def test_a_missing_line_of_the_threshold_session_is_refused(tmp_path, monkeypatch, name):
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, first={name: None}), match=rf"measure {name} ")


@pytest.mark.parametrize("name", SECOND_NAMES)
def test_a_missing_line_of_the_confirmation_session_is_refused(tmp_path, monkeypatch, name):
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, second={name: None}), match=rf"measure {name} ")


@pytest.mark.parametrize("name", TIMING)
def test_a_missing_timing_line_is_refused(tmp_path, monkeypatch, name):
    c = circuit("sampler", 6.9 * MV)
    c.timing = {k: v for k, v in c.timing.items() if k != name}
    refused(monkeypatch, tmp_path, c, timing=True)


@pytest.mark.parametrize("session, name", [("first", "thr_16"), ("first", "vidle"), ("first", "dac_8"),
                                           ("second", "thr_f"), ("second", "thr_d"), ("second", "ones_b")])
def test_a_failed_measure_is_refused(tmp_path, monkeypatch, session, name):
    # the value stays (ngspice keeps a failed meas's old value), and a line says it failed
    edit = {f"{session}_extra": [f"{name} failed: no crossing"]}
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **edit), match=name)


@pytest.mark.parametrize("session", ["first", "second"])
def test_failures_in_a_session_are_refused(tmp_path, monkeypatch, session):
    edit = {session: {"failures": 1}, f"{session}_extra": ["search 0 failed: the decision never turned"]}
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **edit), match="1 trials failed")


@pytest.mark.parametrize("session, name, value", [
    ("first", "thr_16", "x1.0e-03"), ("first", "vidle", "nan"), ("first", "width_0", ""),
    ("first", "dac_2", "inf"), ("second", "thr_f", "n/a"), ("second", "ones_f", "all"),
    ("second", "vidle", "")])
def test_a_garbled_number_is_refused(tmp_path, monkeypatch, session, name, value):
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **{session: {name: value}}))


@pytest.mark.parametrize("value", ["1.2.3e-3", "--1e-3", "-", "e", "eight", "1.0e-03x"])
def test_a_number_garbled_within_its_characters_is_refused_as_a_bench_error(tmp_path, monkeypatch, value):
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, first={"thr_16": value}))


@pytest.mark.parametrize("session", ["first", "second"])
def test_a_missing_done_mark_is_refused(tmp_path, monkeypatch, session):
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **{f"{session}_done": None}), match="stopped before")


@pytest.mark.parametrize("session, name", [("first", "width_16"), ("first", "width_0"), ("first", "width_24"),
                                           ("second", "width_f"), ("second", "width_d"), ("second", "width_b")])
def test_a_bracket_wider_than_the_resolution_is_refused(tmp_path, monkeypatch, session, name):
    assert sb.RESOLUTION == pytest.approx(0.5 * MV, abs=1e-12)
    # 0.55 mV: 10 % beyond the resolution (a doubled limit would pass it); a negative width
    # (a bracket turned over) neither
    for width in (0.55 * MV, -0.01 * MV):
        refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **{session: {name: width}}), match="bracket")
    # 0.49 mV passes
    run_bench(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, **{session: {name: 0.49 * MV}}))


def test_the_two_sessions_idle_inputs_must_agree(tmp_path, monkeypatch):
    # 1.5 uV apart: refused (the limit is 1 uV); 0.5 uV: the same draw
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, vidle_2=-0.5 * MV + 1.5e-6), match="idle input")
    refused(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, vidle_2=-0.5 * MV - 1.5e-6), match="idle input")
    f = run_bench(monkeypatch, tmp_path, circuit("sampler", 6.9 * MV, vidle_2=-0.5 * MV + 0.5e-6))
    assert f["trim_code"] == 14


@pytest.mark.parametrize("offset, refuse", [(8.1, False), (8.5, True)])
def test_decisions_at_idle_decide_within_the_band_only(tmp_path, monkeypatch, offset, refuse):
    # the walk 16, 15, 14 down, 13 up ends at 14 with the threshold 2.1 or 2.5 mV above vidle;
    # 8 ones of 8 there disagree. The band: hysteresis 0.2 + MEMORY 1.5 + RESOLUTION 0.5 mV.
    assert (sb.MEMORY, sb.RESOLUTION) == (1.5e-3, 0.5e-3)
    c = circuit("sampler", offset * MV, ones={14: 8})
    if refuse:
        refused(monkeypatch, tmp_path, c, match="disagree")
        return
    f = run_bench(monkeypatch, tmp_path, c)
    # within the band the decisions decide: 14 counts as below vidle, the walk ends at 15
    # (+5.1 mV), which the second session searches with 14 before
    assert c.asked[1:] == [("confirm", 14, 13), ("confirm", 15, 14)]
    assert f["trim_code"] == 15 and f["offset_trimmed_mv"] == pytest.approx(5.1, abs=1e-6)


@pytest.mark.parametrize("offset, refuse", [(7.0, False), (6.4, True)])
def test_decisions_at_idle_at_the_code_before_decide_within_the_band_only(tmp_path, monkeypatch, offset, refuse):
    # 16, 15, 14 (+1.0 or +0.4 mV) down, 13 (-2.0 or -2.6 mV) up: no ones at 13 disagree
    c = circuit("sampler", offset * MV, ones={13: 0})
    if refuse:
        refused(monkeypatch, tmp_path, c, match="disagree")
    else:
        run_bench(monkeypatch, tmp_path, c)


# ---- run_sampler.py: what it prints ---------------------------------------------------------------

def run_main(monkeypatch, tmp_path, capsys, c: Circuit, seed: str = "", timing: str = "") -> tuple[int, dict, str]:
    env = {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(STUB), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": seed, "SAMPLER_TIMING": timing}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sb.spice, "_ngspice", c.ngspice)
    monkeypatch.setattr(sys, "argv", ["run_sampler.py", c.kind.name])
    code = 0
    try:
        run_sampler.main()
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    return code, printed, err


def test_run_sampler_prints_the_rows_figures_first(tmp_path, monkeypatch, capsys):
    code, printed, _ = run_main(monkeypatch, tmp_path, capsys, circuit("sampler", 6.9 * MV), timing="1")
    assert code == 0
    assert list(printed)[:8] == run_sampler.ORDER["sampler"]
    assert printed["trim_code"] == "14" and printed["trim_timeout"] == "0" and printed["trials"] == "49"
    assert printed["offset_trimmed_mv"] == "0.9000" and printed["offset_raw_mv"] == "6.9000"
    assert printed["trim_span_mv"] == "45.0000" and printed["clk_q_5mv_ps"] == "300.0000"


def test_run_sampler_mismatch_sample_leaves_out_span_and_timing(tmp_path, monkeypatch, capsys):
    code, printed, _ = run_main(monkeypatch, tmp_path, capsys, circuit("sampler", -7.6 * MV, vidle=2.0 * MV),
                                seed="3", timing="1")
    assert code == 0
    assert "trim_span_mv" not in printed and not any(n.startswith(("clk_q", "aperture")) for n in printed)
    assert printed["offset_raw_mv"] == "7.6000" and printed["trim_code"] == "18"


def test_run_sampler_monitor_prints_its_scan_figures(tmp_path, monkeypatch, capsys):
    code, printed, _ = run_main(monkeypatch, tmp_path, capsys, monitor_circuit(slope_low=0.95))
    assert code == 0
    assert list(printed)[:7] == run_sampler.ORDER["monitor"]
    assert printed["scan_half_range_mv"] == "194.5600" and printed["scan_steps"].isdigit()


def test_run_sampler_fails_on_a_refused_log_or_a_missing_figure(tmp_path, monkeypatch, capsys):
    code, printed, err = run_main(monkeypatch, tmp_path, capsys, circuit("sampler", 6.9 * MV, second={"thr_d": None}))
    assert code == 1 and printed == {} and "thr_d" in err
    real = sb.bench
    monkeypatch.setattr(sb, "bench", lambda *a, **k: {n: v for n, v in real(*a, **k).items() if n != "max_step_mv"})
    code, printed, err = run_main(monkeypatch, tmp_path, capsys, monitor_circuit())
    assert code == 1 and "max_step_mv" in err


# ---- the trim search on tables and decisions with known answers ---------------------------------

def visits(ones_at, mid=16, timeout=40, top=31):
    """The codes at which trim_search takes its decisions, and its answer."""
    seen = []

    def decide(code):
        seen.append(code)
        return ones_at(code)
    return seen, sb.trim_search(decide, mid, timeout, top=top)


def test_trim_search_walks_down_above_the_zero_and_up_below_it():
    seen, found = visits(lambda code: 8 if code <= 12 else 0)  # ones from code 12 down
    assert seen == [16, 15, 14, 13, 12] and found == (13, False)
    seen, found = visits(lambda code: 8 if code <= 19 else 0)  # ones up to 19
    assert seen == [16, 17, 18, 19, 20] and found == (19, False)


def test_trim_search_reverses_on_the_first_opposite_step_only():
    # down, down, up: it ends at the first up, not after a second reversal
    seen, found = visits(lambda code: {16: 0, 15: 0, 14: 6}.get(code, 0))
    assert seen == [16, 15, 14] and found == (15, False)


def test_trim_search_majority_is_five_of_eight():
    for ones, step in ((5, +1), (4, -1), (8, +1), (0, -1), (6, +1), (3, -1)):
        # `ones` at 16, then decisions that turn the walk back
        seen, found = visits(lambda code, o=ones, s=step: o if code == 16 else (0 if s > 0 else 8), timeout=3)
        assert seen[:2] == [16, 16 + step] and found == (16, False), ones


def test_trim_search_clamps_at_0_and_top_and_times_out_there():
    seen, found = visits(lambda code: 0, timeout=40)  # never a one: down to 0 and held
    assert found == (0, True) and len(seen) == 40 and min(seen) == 0 and seen[:17] == list(range(16, -1, -1))
    assert seen[17:] == [0] * 23
    seen, found = visits(lambda code: 8, timeout=40)
    assert found == (31, True) and len(seen) == 40 and max(seen) == 31 and seen[16:] == [31] * 24


def test_trim_search_time_out_counts_steps():
    ones = lambda code: 8 if code <= 12 else 0  # noqa: E731 - reverses at the 5th step
    assert visits(ones, timeout=4)[1] == (12, True)
    assert visits(ones, timeout=5)[1] == (13, False)
    assert len(visits(ones, timeout=4)[0]) == 4


def test_trim_search_on_a_table_against_a_zero():
    table = (np.arange(32) - 16) * 2e-3 + 1e-3  # threshold 1 mV above 0 at 16, 2 mV a code
    assert sb.trim_search(table, 16, 40) == (16, False)  # 16 (+1) down, 15 (-1) up: back to 16
    # against -4.5 mV: 16 (+5.5), 15 (+3.5), 14 (+1.5) down, 13 (-0.5) up: it ends at 14
    assert sb.trim_search(table, 16, 40, zero=-4.5e-3) == (14, False)
    # against +6.5 mV: 16 (-5.5), 17, 18 (-1.5) up, 19 (+0.5) down: it ends at 18
    assert sb.trim_search(table, 16, 40, zero=6.5e-3) == (18, False)


# ---- scan figures, table fit and DAC table on unequal values --------------------------------------

def test_scan_figures_known_steps():
    # thresholds -15, -14, -12, -9, -5, 0, 6, 13, 21, 30, 40 mV (steps 1 to 10 mV); about 0 with a
    # half range of 10 mV the steps that reach into it are -12 -> -9 up to 6 -> 13: 3 to 7 mV
    thr = np.concatenate([[0.0], np.cumsum(np.arange(1, 11) * 1e-3)]) - 15e-3
    largest, mean, count = sb.scan_figures(thr, 0.0, 10e-3)
    assert largest * 1e3 == pytest.approx(7.0, abs=1e-9)
    assert mean * 1e3 == pytest.approx(5.0, abs=1e-9)
    assert count == 5
    # about +20 mV: 6 -> 13, 13 -> 21, 21 -> 30 (7, 8, 9 mV)
    largest, mean, count = sb.scan_figures(thr, 20e-3, 10e-3)
    assert (largest * 1e3, mean * 1e3, count) == (pytest.approx(9.0, abs=1e-9), pytest.approx(8.0, abs=1e-9), 3)


def test_scan_figures_largest_step_first_or_last():
    base = (np.arange(64) - 32) * 2e-3
    for at in (20, 44):
        thr = base.copy()
        thr[at:] += 1.5e-3  # one 3.5 mV step at at-1 -> at
        largest, mean, count = sb.scan_figures(thr, 0.0, 40e-3)
        assert largest * 1e3 == pytest.approx(3.5, abs=1e-9), at
        assert mean * 1e3 == pytest.approx((2 * (count - 1) + 3.5) / count, abs=1e-9)


def test_fit_table_straight_lines_with_unequal_segments():
    dac = np.arange(5) * 1.0  # codes 0..4, DAC 0..4 V (any unit)
    anchors = {0: 0.0, 2: 2.0, 4: 8.0}  # slope 1 below code 2, 3 above
    table, residual = sb.fit_table(dac, anchors, None)
    assert table == pytest.approx([0.0, 1.0, 2.0, 5.0, 8.0], abs=1e-12) and residual == 0.0
    anchors = {0: 0.0, 2: 6.0, 4: 8.0}  # the other order: 3 below, 1 above
    table, _ = sb.fit_table(dac, anchors, None)
    assert table == pytest.approx([0.0, 3.0, 6.0, 7.0, 8.0], abs=1e-12)
    # beyond the outer anchors the end lines continue
    table, _ = sb.fit_table(np.arange(6) * 1.0, {1: 1.0, 3: 3.0, 4: 5.0}, None)
    assert table == pytest.approx([0.0, 1.0, 2.0, 3.0, 5.0, 7.0], abs=1e-12)


def test_fit_table_residual_is_the_largest_miss():
    dac = np.linspace(-1.0, 1.0, 9)
    anchors = {c: float(dac[c]) for c in range(9)}
    anchors[4] += 0.09  # one anchor off a straight line: a degree-1 fit misses it most
    table, residual = sb.fit_table(dac, anchors, 1)
    assert residual == pytest.approx(0.08, abs=1e-9)  # 0.09 less the 0.01 that the fit lifts all by
    assert table[0] == pytest.approx(-1.0 + 0.01, abs=1e-9)


def test_dac_table_unequal_bits():
    kind = sb.kind_of("sampler")
    weights = [1.0, 2.5, 3.0, 8.0, 17.0]  # unequal; bit 2 weighs less than bits 0 and 1 together
    base = -10.0
    measured = {0: base, 31: base + sum(weights)}
    measured.update({1 << k: base + w for k, w in enumerate(weights)})
    table, residual = sb.dac_table({c: v * 1e-6 for c, v in measured.items()}, kind)
    assert table[3] * 1e6 == pytest.approx(base + 1.0 + 2.5, abs=1e-9)
    assert table[6] * 1e6 == pytest.approx(base + 2.5 + 3.0, abs=1e-9)
    assert table[22] * 1e6 == pytest.approx(base + 2.5 + 3.0 + 17.0, abs=1e-9)  # 10110
    assert (table[4] - table[3]) * 1e6 == pytest.approx(-0.5, abs=1e-9)  # a falling step, as measured
    assert residual == pytest.approx(0.0, abs=1e-15)
