"""The sampler bench's threshold search (sampler_bench.Program: common_start, set_code, search,
level_trial) run in ngspice on a behavioural latch of known threshold and aperture (tests/cases/
behav_latch.spice) in place of the DUT: thresholds of both signs and unequal sizes, found from
decisions of 0 and of 1, stepped out upwards and downwards. A sign flipped in the step-out, the
bisection's halves swapped, a bracket's end reported for its midpoint, or a decision read at an
edge of the precondition (the input network's 75 ps settles the precondition only by the edge
the bench reads) would each move a found threshold beyond the tolerances here, or fail the
search; so would a decision read one period early or late, since the stand-in's threshold
drifts by 1 mV a period. Each of these slips, and the decision inverted, planted in a copy of
sampler_bench.py, failed test_the_search_finds_known_thresholds when this test was written.
The stand-in is from a fixture study of parked loads (its PARK input held at 0 here, kick 0)."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sampler"))
import sampler_bench as sb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TH0, TH1 = 0.37e-3, 1.9e-3  # V: the stand-in's threshold at the mid code and a code's step
DRIFT = 1e6  # V/s: the stand-in's threshold rises 1 mV a clock period, so each edge has its own
T_EDGE = sb.CROSS + sb.TRIAL_EDGE * sb.PERIOD  # s: the decisive edge's crossing at its source


def known(code: int) -> float:
    """The stand-in's threshold at the decisive edge (the 10 ps of its track and the 50 ohm
    clock source's edge, some 0.02 mV, inside the tolerances)."""
    return TH0 + TH1 * (code - 16) + DRIFT * T_EDGE


def deck(tmp_path: Path, searches) -> dict[str, float]:
    """Run common_start and the searches (tag, code, prediction, first step, pre) on the
    stand-in; the log's thresholds, widths and counts."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    kind = sb.kind_of("sampler")
    lines = ["* the threshold search on a behavioural latch", f".include {CASES / 'behav_latch.spice'}",
             ".param vdd=1.8",
             "vsp sp 0 pulse(1.25 1.25 10n 100p 100p 10n 40n)",
             "vsn sn 0 pulse(1.25 1.25 10n 100p 100p 10n 40n)",
             "rsp sp SIP 50", "rsn sn SIN 50", "csp SIP 0 1.5p", "csn SIN 0 1.5p",
             f"xdut SIP SIN {kind.clock} vcode vpark VDD 0 behav_dut th0={TH0} th1={TH1} g=1000 kick=0 "
             f"drift={DRIFT}",
             "vcode vcode 0 dc 0", "vpark vpark 0 dc 0", *sb.clock_lines(), "vdd VDD 0 1.8"]
    p = sb.Program(kind)
    sb.common_start(p, 1.8)
    for tag, code, pred, step, pre in searches:
        p.set_code(str(code))
        p.search(tag, pred, first_step=step, pre=pre)
    p.add("echo trials = $&ntrial", "echo failures = $&fails")
    path = tmp_path / "search.sp"
    path.write_text("\n".join(lines) + "\n" + p.text("search_done"))
    text = sb.spice.run(path, "threshold search test", "search_done")
    names = ["vidle", "ctle_dc_gain", "trials", "failures"]
    names += [f"{w}_{tag}" for tag, *_ in searches for w in ("thr", "width")]
    return sb.spice.measures(text, names, "threshold search test")


SEARCHES = [("lo", 13, "0", "1e-3", -1),  # -2.09 mV, stepped out downwards from a guess above it
            ("hi", 18, "0", "1e-3", -1),  # +7.41 mV, upwards
            ("dn", 18, "12e-3", "1e-3", +1),  # the same from decisions of 1 and a guess above it
            ("mid", 16, "vidle", "2e-3", -1)]  # +3.61 mV, the mid code


def test_the_search_finds_known_thresholds(tmp_path):
    found = deck(tmp_path, SEARCHES)
    assert found["failures"] == 0
    assert found["vidle"] == pytest.approx(0.0, abs=1e-6) and found["ctle_dc_gain"] == pytest.approx(1.0, abs=1e-3)
    for tag, code, *_ in SEARCHES:
        assert 0 < found[f"width_{tag}"] <= sb.RESOLUTION * 1.0001, tag
        # the midpoint, within half the bracket of the known threshold (20 uV for the
        # transient's own error at the stand-in's hold), so within RESOLUTION / 2
        assert abs(found[f"thr_{tag}"] - known(code)) <= found[f"width_{tag}"] / 2 + 20e-6, tag
        assert abs(found[f"thr_{tag}"] - known(code)) <= sb.RESOLUTION / 2 + 20e-6, tag
    # the two searches at code 18, from decisions of 0 and of 1, agree: the stand-in has no
    # hysteresis, so a read at an edge of the precondition would part them; a read one period
    # early or late finds the threshold 1 mV off (DRIFT)
    assert abs(found["thr_hi"] - found["thr_dn"]) <= sb.RESOLUTION


def test_a_search_that_never_turns_counts_a_failure(tmp_path):
    # a prediction 200 mV off with 12 doubling steps of 1 uV (4 mV in all) never reaches the threshold
    found = deck(tmp_path, [("far", 13, "0.2", "1e-6", -1)])
    assert found["failures"] >= 1
