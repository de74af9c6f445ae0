"""The interpolator bench's measurements (benches/pi/pimeasure.py) on inputs with known answers,
and on garbled input. Times in ns, phases in deg (pytest.approx keeps abs=1e-12)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pi"))

import pimeasure as pm  # noqa: E402
from measure import MeasureError  # noqa: E402

T = 1.0  # ns, one period
STEP = T / 64


def ideal_raw(t0=0.45):
    """Delays (ns, each in [0, T)) of an ideal interpolator whose code 0 lags by t0."""
    return np.mod(t0 + STEP * np.arange(64), T)


def test_unwrap_ideal_table_rises_through_the_period():
    raw = ideal_raw(0.45)  # codes 36..63 wrap to the start of the period
    assert raw[36] < raw[35]
    table = pm.unwrap_delays(raw, T)
    assert table == pytest.approx(0.45 + STEP * np.arange(64))
    steps = pm.phase_steps_deg(table, T)
    assert steps == pytest.approx(np.full(64, 5.625))  # the wrap 63 -> 0 included
    assert pm.nonmonotonic_steps(steps) == 0
    assert pm.inl_deg(table, T) == pytest.approx(0.0, abs=1e-9)
    assert pm.dnl_max_deg(steps) == pytest.approx(0.0, abs=1e-9)
    assert pm.codes_per_ui(steps) == 32  # 64 positive steps over two UIs


def test_one_step_reversed():
    raw = ideal_raw(0.1)
    raw[[10, 11]] = raw[[11, 10]]  # codes 10 and 11 swapped: one step goes back
    steps = pm.phase_steps_deg(pm.unwrap_delays(raw, T), T)
    assert pm.nonmonotonic_steps(steps) == 1
    assert steps[10] == pytest.approx(-5.625)
    assert pm.dnl_max_deg(steps) == pytest.approx(11.25)  # |-5.625 - 5.625|
    assert pm.codes_per_ui(steps) == 31.5  # 63 positive steps / 2


def test_inl_of_one_bump_and_factor_two():
    table = 0.2 + STEP * np.arange(64)
    table[20] += 8 / 360 * T  # 8 deg late at code 20
    # error 8 deg at code 20 and 0 elsewhere, less the best offset 8/64 deg
    assert pm.inl_deg(table, T) == pytest.approx(8 - 8 / 64)
    table[20] += 8 / 360 * T
    assert pm.inl_deg(table, T) == pytest.approx(16 - 16 / 64)


@pytest.mark.parametrize("first, second", [(3.0, -6.0), (-6.0, 3.0)])
def test_inl_picks_the_worst_in_both_orders(first, second):
    table = 0.2 + STEP * np.arange(64)
    table[5] += first / 360 * T
    table[40] += second / 360 * T
    # errors 3 and -6 deg less their mean -3/64: the worst is 6 - 3/64 whichever code holds it
    assert pm.inl_deg(table, T) == pytest.approx(6 - 3 / 64)


@pytest.mark.parametrize("order", [0, 1])
def test_dnl_picks_the_worst_in_both_orders(order):
    steps = np.full(64, 5.625)
    small, large = (2, 40) if order == 0 else (40, 2)
    steps[small] = 5.625 + 1.0
    steps[large] = 5.625 - 3.0
    assert pm.dnl_max_deg(steps) == pytest.approx(3.0)


def test_delays_after_the_preceding_reference():
    ref = np.arange(0, 20) * T + 0.05
    out = np.arange(2, 18) * T + 0.05 + 0.97  # 0.97 ns after each reference edge, not -0.03
    assert pm.delays_after_reference(ref, out, T) == pytest.approx(np.full(16, 0.97))
    out = np.arange(2, 18) * T + 0.05 + 0.02
    assert pm.delays_after_reference(ref, out, T) == pytest.approx(np.full(16, 0.02))


def test_delays_refuse_a_missing_reference_or_garbage():
    ref = np.delete(np.arange(0, 20) * T, 8)  # CKI edge at 8 ns lost
    out = np.arange(2, 18) * T + 0.3
    with pytest.raises(MeasureError):
        pm.delays_after_reference(ref, out, T)
    with pytest.raises(MeasureError):
        pm.delays_after_reference(np.arange(5, 20) * T, out, T)  # output before the first reference
    with pytest.raises(MeasureError):
        pm.delays_after_reference([0, 1, np.nan], [0.5], T)
    with pytest.raises(MeasureError):
        pm.delays_after_reference([0, 2, 1], [0.5], T)


def test_settled_delay_across_the_period_end():
    mean, spread = pm.settled_delay([0.999, 0.0005, 0.9995, 0.001], T, 0.01)
    assert spread == pytest.approx(0.002)  # 2 ps, not a period
    assert min(mean, T - mean) < 1e-9  # the mean lies at the period's end
    mean, spread = pm.settled_delay([0.30, 0.302], T, 0.01)
    assert (mean, spread) == (pytest.approx(0.301), pytest.approx(0.002))
    with pytest.raises(MeasureError):
        pm.settled_delay([0.40, 0.45], T, 0.01)  # 50 ps apart: not settled


def clock(n=30, high=0.5, t0=0.3):
    rises = t0 + T * np.arange(n)
    return rises, rises + high


def test_clean_clock_has_no_wrong_edges():
    r, f = clock()
    count = pm.count_wrong_edges(r, f, T, 0.0, 30.0, 0.2)
    assert (count.missing, count.extra, count.runts, count.wrong) == (0, 0, 0, 0)


def test_missing_edge_counted():
    r, f = clock()
    count = pm.count_wrong_edges(np.delete(r, 12), np.delete(f, 12), T, 0.0, 30.0, 0.2)
    assert (count.missing, count.extra, count.runts) == (1, 0, 0)
    count = pm.count_wrong_edges(np.delete(r, [12, 13]), np.delete(f, [12, 13]), T, 0.0, 30.0, 0.2)
    assert count.missing == 2  # twice as many, not the same count
    count = pm.count_wrong_edges(r[1:], f[1:], T, 0.0, 30.0, 0.2)
    assert count.missing == 1  # the first period of the window has none


def test_extra_edge_counted():
    r, f = clock(high=0.25)
    # one more full pulse half a period later (high 250 ps, low 250 ps): an extra edge, no runt
    r2, f2 = np.sort(np.append(r, r[10] + 0.5)), np.sort(np.append(f, f[10] + 0.5))
    count = pm.count_wrong_edges(r2, f2, T, 0.0, 30.0, 0.2)
    assert (count.missing, count.extra, count.runts) == (0, 1, 0)


@pytest.mark.parametrize("kind", ["high", "low"])
def test_runt_counted(kind):
    r, f = clock()
    if kind == "high":  # a 50 ps high pulse inside a low time (10.8 to 11.3 ns)
        r2, f2 = np.sort(np.append(r, 11.0)), np.sort(np.append(f, 11.05))
    else:  # a 50 ps low pulse inside a high time (10.3 to 10.8 ns)
        r2, f2 = np.sort(np.append(r, 10.55)), np.sort(np.append(f, 10.5))
    count = pm.count_wrong_edges(r2, f2, T, 0.0, 30.0, 0.15)
    assert (count.missing, count.extra, count.runts) == (0, 0, 1)
    # with a shortest pulse under 50 ps the same pulse is no runt but an extra edge
    count = pm.count_wrong_edges(r2, f2, T, 0.0, 30.0, 0.04)
    assert (count.missing, count.extra, count.runts) == (0, 1, 0)


def test_edge_count_refuses_garbage():
    r, f = clock()
    with pytest.raises(MeasureError):
        pm.count_wrong_edges([], [], T, 0.0, 30.0, 0.2)  # a clock that does not run
    with pytest.raises(MeasureError):
        pm.count_wrong_edges(r[::-1], f, T, 0.0, 30.0, 0.2)
    with pytest.raises(MeasureError):
        pm.count_wrong_edges(np.append(r[:-1], np.nan), f, T, 0.0, 30.0, 0.2)
    with pytest.raises(MeasureError):
        pm.count_wrong_edges(r, r + 0.0, T, 0.0, 30.0, 0.2)  # rises and falls together: garbled


def test_tables_of_the_wrong_size_or_garbage_are_refused():
    with pytest.raises(MeasureError):
        pm.phase_steps_deg(np.arange(63) * STEP, T)
    with pytest.raises(MeasureError):
        pm.inl_deg(np.append(np.arange(63) * STEP, np.nan), T)
    with pytest.raises(MeasureError):
        pm.nonmonotonic_steps([])
    with pytest.raises(MeasureError):
        pm.unwrap_delays([], T)


@pytest.mark.parametrize("values, worst", [([48.0, 53.0], 53.0), ([53.0, 48.0], 53.0), ([47.0, 52.0], 47.0),
                                           ([52.0, 47.0], 47.0)])
def test_worst_duty_in_both_orders(values, worst):
    assert pm.farthest_from(values, 50.0) == worst


# ---- run_pi's sweep timing: the short table of the lane and model benches ----------------------

import run_pi  # noqa: E402


def synthetic_sweep(timing, unsettled_ps=(20.0, 21.0, 7.0)):
    """Waves of CKI and OUT (s, V) for the upward sweep at `timing`: OUT rises at CKI's rising
    crossing plus the ideal delay of the slot's code (0.45 ns + code/64 ns), off by
    unsettled_ps after the first CKI edges of each slot. The bench's window holds the OUT
    edges of a slot's last periods, which CKI edges up to 1.45 ns earlier launch."""
    codes = run_pi.sweep("up")
    t_stop = run_pi.slot_start(len(codes), timing)
    period = run_pi.PERIOD
    ref = np.arange(1, int(t_stop / period)) * period
    out = []
    for r in ref:
        k = max(k for k in range(len(codes)) if run_pi.slot_start(k, timing) <= r)
        since = int((r - run_pi.slot_start(k, timing)) // period) if k else 99
        error = unsettled_ps[since] * 1e-12 if since < len(unsettled_ps) else 0.0
        out.append(r + (0.45e-9 + codes[k] * period / 64) % period + error)
    t = np.arange(0, t_stop, 1e-12)

    def square(rises):
        v = np.zeros_like(t)
        for rise in rises:  # high for half a period after each rise, 2 ps edges about the crossing
            v = np.maximum(v, np.clip((t - rise + 1e-12) / 2e-12, 0, 1) * np.clip((rise + period / 2 - t) / 2e-12, 0, 1))
        return 1.8 * v

    return {"time": t, "v(cki)": square(ref), "v(out)": square(np.array(out))}, codes


def test_table_timing_measures_the_settled_periods_only():
    wave, codes = synthetic_sweep(run_pi.TABLE)
    per_slot, _, _ = run_pi.code_delays(wave, 1.8, codes, run_pi.TABLE)
    table = run_pi.phase_table_from(per_slot, codes)
    ideal = 0.45e-9 + np.arange(64) * 1e-9 / 64
    assert np.abs(table - ideal).max() < 0.1e-12
    # the live sweep's window (4 periods) over these 6 ns slots takes unsettled periods: refused
    with pytest.raises(MeasureError):
        run_pi.code_delays(wave, 1.8, codes, run_pi.Timing(run_pi.TABLE.settle, run_pi.TABLE.slot, 4))


def test_slot_times_follow_the_timing():
    assert run_pi.slot_start(0, run_pi.TABLE) == 0.0
    assert run_pi.slot_start(1, run_pi.TABLE) == pytest.approx(run_pi.TABLE.settle + run_pi.CODE_PHASE, abs=1e-15)
    assert run_pi.slot_start(3, run_pi.TABLE) - run_pi.slot_start(2, run_pi.TABLE) == pytest.approx(6e-9, abs=1e-15)
    assert run_pi.slot_start(3) - run_pi.slot_start(2) == pytest.approx(8e-9, abs=1e-15)  # the live sweep's
    codes = run_pi.sweep("up")
    # code bit 0 changes at every slot start: its PWL corners sit about those starts
    points = [float(x) for x in run_pi.code_pwl(0, codes, 1.8, run_pi.TABLE).split()[::2]]
    starts = [run_pi.slot_start(k, run_pi.TABLE) for k in range(1, len(codes))]
    assert points[1] == pytest.approx(starts[0] - run_pi.EDGE_CODE / 2, abs=1e-16)
    assert points[-1] == pytest.approx(starts[-1] + run_pi.EDGE_CODE / 2, abs=1e-16)


# ---- the turns cut into transients side by side ------------------------------------------------

@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("parts", [1, 2, 3])
def test_chunks_reach_every_code_by_one_step_from_the_turns_code_before(direction, parts):
    turn = run_pi.sweep(direction)
    cut = run_pi.chunks(direction, parts)
    assert len(cut) == parts
    assert cut[0][0] == 0  # the first part settles at code 0, as the whole turn
    # each part starts where the one before it ends, and the steps are the turn's, in order
    assert [c for part in cut for c in part[1:]] == turn[1:]
    for before, after in zip(cut, cut[1:]):
        assert after[0] == before[-1]
    assert sorted(c for part in cut for c in part[1:]) == list(range(64))


def test_chunks_of_the_live_sweep_and_the_table():
    assert run_pi.chunks("up", 2) == [[0] + list(range(1, 33)), [32] + list(range(33, 64)) + [0]]
    assert run_pi.chunks("down", 2) == [[0] + list(range(63, 31, -1)), [32] + list(range(31, -1, -1))]
    with pytest.raises(ValueError):
        run_pi.chunks("up", 0)


def test_phase_table_of_parts_equals_the_whole_turn_and_refuses_a_code_twice_or_missing():
    delays = 0.45e-9 + np.arange(64) * 1e-9 / 64
    per = lambda codes: [(0.0, 0.0)] + [((delays[c]) % 1e-9, 0.0) for c in codes[1:]]  # noqa: E731
    whole = run_pi.sweep("up")
    cut = run_pi.chunks("up", 3)
    table = run_pi.phase_table_of([(per(part), part) for part in cut])
    assert np.abs(table - run_pi.phase_table_from(per(whole), whole)).max() == 0.0
    assert np.abs(table - delays).max() < 1e-15
    with pytest.raises(MeasureError, match="twice"):
        run_pi.phase_table_of([(per(part), part) for part in cut + [cut[0]]])
    with pytest.raises(MeasureError, match="missed"):
        run_pi.phase_table_of([(per(part), part) for part in cut[:2]])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_parts_takes_each_worst_and_sums_the_wrong_edges(order):
    delays = 0.45e-9 + np.arange(64) * 1e-9 / 64
    cut = run_pi.chunks("up", 2)
    made = []
    for k, codes in enumerate(cut):
        made.append({"per_slot": [(0.0, 0.0)] + [(delays[c] % 1e-9, (1 + k) * 1e-12) for c in codes[1:]],
                     "codes": codes, "drift": (0.1, 0.3)[k] * 1e-12, "spread": (2e-12, 1e-12)[k],
                     "start": (f"start{k}", None), "out": pm.EdgeCount(k, 0, 1), "outb": pm.EdgeCount(0, 2 * k, 0),
                     "tr": (40e-12, 55e-12)[k], "tf": (60e-12, 45e-12)[k], "duty": (47.0, 52.0)[k],
                     "idd": (1.2e-3, 1.5e-3)[k]})
    merged = run_pi.merge_parts([made[i] for i in order])
    assert merged["drift"] == 0.3e-12 and merged["spread"] == 2e-12
    assert merged["tr"] == 55e-12 and merged["tf"] == 60e-12 and merged["idd"] == 1.5e-3
    assert merged["duty"] == 47.0
    assert merged["out"].wrong == 3 and merged["outb"].wrong == 2
    assert merged["start"][0] == f"start{order[0]}"
    assert np.abs(merged["table"] - delays).max() < 1e-15
