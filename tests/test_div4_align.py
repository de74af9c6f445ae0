"""The div4 alignment bench's measurements (benches/blocks/div4_align.py) on inputs with known
answers, and on garbled input. Times in s, compared in ps (pytest.approx keeps abs=1e-12)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import div4_align as da  # noqa: E402

VDD = 1.71
T0 = 5.6e-9  # s: CK250's first rise in the cases below


def bank(lags_ps=None, rises=1):
    """CK4 rises of an aligned bank (D0 at T0, each other divider at its stated lag), each
    divider's lag overridden by lags_ps (ps); rises per divider, 4 ns apart."""
    lags = dict(da.expected_lags())
    lags.update(lags_ps or {})
    lags["d0"] = 0.0
    return {n: [T0 + lag * 1e-12 + k * da.CK4_PERIOD for k in range(rises)] for n, lag in lags.items()}


def high(names=None):
    return {n: 0.95 * VDD for n in (names or ["d0"] + list(da.expected_lags()))}


def test_aligned_bank_passes():
    assert da.judge(bank(), high(), da.expected_lags(), VDD) == []
    assert da.judge(bank(rises=3), high(), da.expected_lags(), VDD) == []


def test_stated_lags_are_the_slice_order():
    # E0 between D0 and D1, E1 after D1 (rx_slice.spice), the monitors at their phases
    lags = da.expected_lags()
    assert (lags["e0"], lags["d1"], lags["e1"]) == (250.0, 500.0, 750.0)
    assert lags["m0"] == 0.0 and lags["m1"] == pytest.approx(-31.25)


def test_a_divider_a_period_late_is_off():
    off = da.judge(bank({"m1": -31.25 + 1000.0}), high(), da.expected_lags(), VDD)
    assert len(off) == 1 and off[0].startswith("m1 lag")
    off = da.judge(bank({"e0": 1250.0}), high(), da.expected_lags(), VDD)
    assert len(off) == 1 and off[0].startswith("e0 lag")


def test_swapped_dividers_are_off():
    off = da.judge(bank({"e0": 500.0, "d1": 250.0}), high(), da.expected_lags(), VDD)
    assert sorted(o.split()[0] for o in off) == ["d1", "e0"]


def test_a_lag_of_the_wrong_sign_or_twice_the_stated_is_off():
    assert da.judge(bank({"e0": -250.0}), high(), da.expected_lags(), VDD)[0].startswith("e0 lag")
    assert da.judge(bank({"e1": 1500.0}), high(), da.expected_lags(), VDD)[0].startswith("e1 lag")


def test_tolerance_is_tight():
    assert da.judge(bank({"d1": 500.0 + 100.0}), high(), da.expected_lags(), VDD) == []
    assert da.judge(bank({"d1": 500.0 - 150.0}), high(), da.expected_lags(), VDD)[0].startswith("d1 lag")


def test_a_runt_ck4_is_off():
    levels = high()
    levels["e1"] = 0.3 * VDD
    off = da.judge(bank(), levels, da.expected_lags(), VDD)
    assert off == ["e1 CK4 low 0.5 ns after its first rise"]


def test_a_wrong_ck4_period_is_off():
    for period in (3e-9, 8e-9, 2e-9):
        rises = bank(rises=2)
        rises["d1"] = [rises["d1"][0], rises["d1"][0] + period]
        off = da.judge(rises, high(), da.expected_lags(), VDD)
        assert len(off) == 1 and off[0].startswith("d1 CK4 period")


@pytest.mark.parametrize("garble", ["missing", "empty", "nan", "decreasing", "level_nan", "level_high", "no_level"])
def test_garbled_readings_fail(garble):
    rises, levels = bank(rises=2), high()
    if garble == "missing":
        del rises["e0"]
    elif garble == "empty":
        rises["d0"] = []
    elif garble == "nan":
        rises["m0"] = [math.nan, T0]
    elif garble == "decreasing":
        rises["e1"] = [T0 + 4e-9, T0]
    elif garble == "level_nan":
        levels["d1"] = math.nan
    elif garble == "level_high":
        levels["d1"] = 5.0
    else:
        del levels["m1"]
    with pytest.raises(da.AlignError):
        da.judge(rises, levels, da.expected_lags(), VDD)


def test_lag_ranges_in_both_orders():
    a, b = {"e0": 250.4, "d1": 499.0}, {"e0": 251.1, "d1": 500.8}
    for moments in ([a, b], [b, a]):
        ranges = da.lag_ranges(moments)
        assert ranges["e0"] == pytest.approx((250.4, 251.1), abs=0)
        assert ranges["d1"] == pytest.approx((499.0, 500.8), abs=0)
    with pytest.raises(da.AlignError):
        da.lag_ranges([])
    with pytest.raises(da.AlignError):
        da.lag_ranges([a, {"e0": 250.0}])


def coarse(step_at, n=5, step=1e-9):
    return [(1e-9 + k * 250e-12, 5.6e-9 + (step if k > step_at else 0.0)) for k in range(n)]


def test_jump_finds_the_one_period_step():
    assert da.jump(coarse(2)) == 2
    assert da.jump(coarse(0)) == 0
    assert da.jump(coarse(3)) == 3


def test_jump_refuses_no_step_two_steps_odd_steps_and_disorder():
    with pytest.raises(da.AlignError):
        da.jump([(1e-9 + k * 250e-12, 5.6e-9) for k in range(5)])
    two = coarse(1)
    two[4] = (two[4][0], two[4][1] + 1e-9)
    with pytest.raises(da.AlignError):
        da.jump(two)
    with pytest.raises(da.AlignError):
        da.jump(coarse(2, step=0.5e-9))
    with pytest.raises(da.AlignError):
        da.jump(coarse(2)[::-1])


def test_tau_fit_recovers_a_known_tau():
    tau, a = 31e-12, 120e-12
    points = [(10 ** -e, a - tau * math.log(10 ** -e)) for e in (12.0, 12.5, 13.0, 13.5, 14.0)]
    fit_tau, fit_a = da.tau_fit(points)
    assert fit_tau * 1e12 == pytest.approx(31.0, rel=1e-9)
    assert fit_a * 1e12 == pytest.approx(120.0, rel=1e-9)
    # the delay grows as dt shrinks: the points in reverse order give the same fit
    assert da.tau_fit(points[::-1])[0] * 1e12 == pytest.approx(31.0, rel=1e-9)


def test_tau_fit_refuses_garbled_points():
    with pytest.raises(da.AlignError):
        da.tau_fit([(1e-13, 1e-10), (1e-14, 2e-10)])
    with pytest.raises(da.AlignError):
        da.tau_fit([(1e-13, 1e-10), (0.0, 2e-10), (1e-14, 3e-10)])
    with pytest.raises(da.AlignError):
        da.tau_fit([(1e-13, 1e-10), (1e-13, 2e-10), (1e-13, 3e-10)])


def test_s1_delay_from_the_edge_before_it():
    edges = {f"kb{k}": 2.0e-9 + (k - 1) * 1e-9 for k in range(1, 5)}
    assert da.s1_delay({**edges, "s1": 2.116e-9}) * 1e12 == pytest.approx(116.0)
    assert da.s1_delay({**edges, "s1": 3.4e-9}) * 1e12 == pytest.approx(400.0)
    # taken on an edge just before the release (the first edge read is the one after it)
    assert da.s1_delay({**edges, "s1": 1.12e-9}) * 1e12 == pytest.approx(120.0)


def test_phase_against_a_source_clock():
    assert da.phase(3.3794e-9, 1.0e-9) * 1e12 == pytest.approx(379.4)
    assert da.phase(0.9e-9, 1.0e-9) * 1e12 == pytest.approx(900.0)
