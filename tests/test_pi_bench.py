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


def test_inl_by_code_is_signed_and_its_peak_is_the_inl():
    table = 0.2 + STEP * np.arange(64)
    table[20] += 8 / 360 * T  # 8 deg late at code 20
    by_code = pm.inl_by_code_deg(table, T)
    assert by_code[20] == pytest.approx(8 - 8 / 64) and by_code[0] == pytest.approx(-8 / 64)
    assert np.max(np.abs(by_code)) == pm.inl_deg(table, T)
    with pytest.raises(MeasureError):
        pm.inl_by_code_deg(table[:63], T)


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
import spice  # noqa: E402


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
    # T16 moves at the quadrant changes 15 -> 16, 31 -> 32, 47 -> 48 and 63 -> 0: its PWL corners sit
    # about those slots' starts, and no other bit's corner there but the select's
    plan = run_pi.Plan("sweep", 0, run_pi.TABLE.settle,
                       tuple(run_pi.turn_changes(codes, run_pi.slot_start(1, run_pi.TABLE), 6e-9, 2)),
                       run_pi.slot_start(len(codes), run_pi.TABLE))
    points = [float(x) for x in run_pi.plan_pwl(15, plan, 1.8).split()[::2]]
    starts = [run_pi.slot_start(k, run_pi.TABLE) for k in (16, 32, 48, 64)]
    assert points[1:] == pytest.approx([s + d * run_pi.EDGE_CODE / 2 for s in starts for d in (-1, 1)], abs=1e-16)
    selx = [float(x) for x in run_pi.plan_pwl(16, plan, 1.8).split()[::2]]
    assert selx[1:] == pytest.approx([s + d * run_pi.EDGE_CODE / 2 for s in starts[::2] for d in (-1, 1)], abs=1e-16)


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


# ---- edges of a code change against the envelope of the old and new codes' phases ------------

def ideal_table(t0=0.45):
    """An unwrapped table (ns) of an ideal interpolator whose code 0 lags CKI by t0."""
    return t0 + STEP * np.arange(64)


def edge_train(delays, t0=2.0):
    """CKI rising at t0 + n T and one output edge a period at the given delays (ns) after it."""
    delays = np.asarray(delays, float)
    ref = t0 + T * np.arange(delays.size + 2)
    return ref[:delays.size] + delays, ref


def test_envelope_catches_a_known_jump_and_its_size():
    table = ideal_table()
    # code 15 -> 16 at 10 ns: 8 edges at code 15, one 171 ps beyond code 16, then code 16
    delays = [table[15]] * 8 + [table[16] + 0.171] + [table[16]] * 8
    edges, ref = edge_train(delays)
    judged = pm.judge_envelope(edges, ref, T, table, [(0.0, 10.0, 15, 15), (10.0, 30.0, 15, 16)])
    assert judged.outside(0.040) == 1
    assert judged.largest() == (pytest.approx(0.171), 1)  # beyond the new code
    assert judged.change[np.argmax(judged.excursion)] == 1
    # twice the jump is counted once and measured twice as large
    delays[8] = table[16] + 0.342
    judged = pm.judge_envelope(*edge_train(delays), T, table, [(0.0, 10.0, 15, 15), (10.0, 30.0, 15, 16)])
    assert judged.outside(0.040) == 1 and judged.largest()[0] == pytest.approx(0.342)


def test_envelope_does_not_count_an_edge_inside_or_within_tolerance():
    table = ideal_table()
    # between the two codes, and a one-unit transient 25 ps beyond the old code
    delays = [table[16]] * 4 + [0.5 * (table[16] + table[15]), table[16] + 0.025] + [table[15]] * 4
    edges, ref = edge_train(delays)
    judged = pm.judge_envelope(edges, ref, T, table, [(0.0, 30.0, 16, 15)])
    assert judged.outside(0.040) == 0
    assert judged.excursion[4] == 0.0 and judged.beyond[4] == 0
    assert judged.largest() == (pytest.approx(0.025), -1)  # beyond the old code (16), not the new
    assert judged.outside(0.020) == 1  # a tighter tolerance counts it


@pytest.mark.parametrize("old, new, later", [(15, 16, 16), (16, 15, 16), (63, 0, 0), (0, 63, 0)])
def test_envelope_old_and_new_in_both_orders_and_across_the_wrap(old, new, later):
    table = ideal_table(0.45)  # code 63 lies at 1.434 ns: its phase wraps to 0.434, a step before code 0
    earlier = old if later == new else new
    # 30 ps after the later code's phase, then 30 ps before the earlier one's: each beyond its own code
    for shift, code in ((0.030, later), (-0.030, earlier)):
        edges, ref = edge_train([table[old] % T] * 3 + [(table[code] + shift) % T] + [table[new] % T] * 3)
        judged = pm.judge_envelope(edges, ref, T, table, [(0.0, 20.0, old, new)])
        assert judged.largest() == (pytest.approx(0.030), 1 if code == new else -1)
        assert judged.outside(0.020) == 1 and judged.outside(0.040) == 0


def test_envelope_refuses_a_missing_or_garbled_table_or_change():
    table = ideal_table()
    edges, ref = edge_train([table[3]] * 5)
    change = [(0.0, 20.0, 3, 4)]
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, [], change)  # no table
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table[:63], change)  # a code short
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, np.append(table[:63], np.nan), change)
    garbled = table.copy()
    garbled[10] += 0.6  # a step of more than half a period
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, garbled, change)
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table, [(0.0, 20.0, 3, 64)])  # no such code
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table, [(0.0, 20.0, 3)])
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table, [(0.0, 10.0, 3, 4), (5.0, 20.0, 4, 3)])  # overlapping
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table, [(50.0, 60.0, 3, 4)])  # no edge judged
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges[::-1], ref, T, table, change)
    with pytest.raises(MeasureError):
        pm.judge_envelope(edges, ref, T, table, change).outside(0.0)


# ---- the bench's plans: two-bit steps skewed both ways at 16 positions ---------------------------

@pytest.mark.parametrize("first, lead, late", [("T16", "T16", "SELXN"), ("SEL", "SELXN", "T16")])
def test_a_two_bit_step_moves_its_bits_apart_in_the_order_given(first, lead, late):
    moves = run_pi.bits_of_change(15, run_pi.Change(10e-9, 16, first))
    ports = run_pi.pi_controls.PORTS
    assert {ports[bit]: when for bit, when in moves.items()} == {lead: 10e-9, late: pytest.approx(10.4e-9)}
    together = run_pi.bits_of_change(16, run_pi.Change(10e-9, 15, None))
    assert sorted(ports[b] for b in together) == ["SELXN", "T16"] and set(together.values()) == {10e-9}
    assert list(run_pi.bits_of_change(3, run_pi.Change(1e-9, 4))) == [ports.index("T4")]
    with pytest.raises(ValueError):
        run_pi.bits_of_change(3, run_pi.Change(1e-9, 5))  # two codes apart: not a step


@pytest.mark.parametrize("quadrant", [0, 1, 2, 3])
def test_nominal_plan_places_each_two_bit_step_at_16_positions_in_both_orders(quadrant):
    plan = run_pi.nominal_plan(quadrant)
    a = run_pi.TWO_BIT[quadrant]
    before, places = plan.start, {}
    for change in plan.changes:
        if change.first is not None:
            assert {before, change.code} == {a, (a + 1) % 64}
            direction = "down" if change.code == a else "up"
            places.setdefault((direction, change.first), set()).add(
                int(np.floor((change.time % run_pi.PERIOD) / run_pi.PERIOD * 16 + 1e-6)))
        before = change.code
    assert places == {(d, f): set(range(16)) for d in ("down", "up") for f in ("T16", "SEL")}
    # every code of the quarter once as a table slot, and a reached downward at the end
    slots = [c.code for c in plan.changes if c.settled]
    assert slots == [(16 * quadrant + k) % 64 for k in range(1, 17)] + [a]
    bounds = run_pi.windows(plan)
    assert all(w[1] == v[0] for w, v in zip(bounds, bounds[1:])) and bounds[-1][1] == plan.end


def test_all_plans_measure_each_code_once_a_case_and_stay_within_four_runs_a_thread():
    plans = run_pi.all_plans()
    for case in ("nominal", "qlate", "duty"):
        codes = [c.code for p in plans if p.case == case for c in p.changes if c.settled]
        firsts = []
        for p in (p for p in plans if p.case == case):
            seen = set()
            for c in p.changes:
                if c.settled and c.code not in seen:
                    firsts.append(c.code)
                    seen.add(c.code)
        assert sorted(firsts) == list(range(64)), case
        assert len(codes) == 64 + (4 if case == "nominal" else 0)


def test_duty_and_late_quadrature_clocks():
    # a 48 % clock: its rising mid-point 10 ps late, its falling 10 ps early; its complement the inverse
    t = np.arange(0, 4e-9, 0.1e-12)
    wave = {}
    for name, phase, high in (("a", 0.0, 0.48), ("b", 0.5e-9, 0.52)):
        text = run_pi.clock_source(name, phase, 1.8, 4e-9, high)
        expr = text.split("?", 1)[1].split(":", 1)[1].replace("tanh", "np.tanh").replace("sin", "np.sin")
        wave[name] = eval(expr, {"np": np, "time": t})  # noqa: S307
    rises = run_pi.measure.crossings(t, wave["a"], 0.9, "rise")
    falls = run_pi.measure.crossings(t, wave["a"], 0.9, "fall")
    assert rises[:3] == pytest.approx(np.array([0, 1, 2]) * 1e-9 + 10e-12, abs=0.05e-12)
    assert falls[:3] == pytest.approx(np.array([0.5, 1.5, 2.5]) * 1e-9 - 10e-12, abs=0.05e-12)
    assert wave["a"] + wave["b"] == pytest.approx(np.full(t.size, 1.8), abs=1e-6)


def synthetic_edges(plan, jump_at=None, jump=0.0):
    """Edges of an ideal interpolator under a plan: CKI rising at n ns, each kind's edge a period at
    its ideal delay (OUT rising 0.45 ns + code/64 ns, falling half a period later, OUTB the other
    way round) of the code applied 0.5 ns after each change; the edge at `jump_at` (s) moved by jump."""
    period = run_pi.PERIOD
    ref = np.arange(1, int(plan.end / period) + 2) * period
    times, codes = [0.0], [plan.start]
    for change in plan.changes:
        times.append(change.time + 0.5e-9)
        codes.append(change.code)
    offsets = {("out", "rise"): 0.0, ("out", "fall"): 0.5e-9, ("outb", "rise"): 0.5e-9, ("outb", "fall"): 0.0}
    edges = {"ref": ref}
    for kind, offset in offsets.items():
        found = []
        for r in ref[:-1]:
            code = codes[int(np.searchsorted(times, r, side="right")) - 1]
            found.append(r + (0.45e-9 + offset + code * period / 64) % period)
        found = np.array(found)
        if jump_at is not None and kind == ("out", "rise"):
            found[np.argmin(np.abs(found - jump_at))] += jump
        edges[kind] = found[found < plan.end]
    return edges


def test_runs_glue_tables_and_envelope_catch_a_jump_in_a_two_bit_step():
    plans = [run_pi.nominal_plan(q) for q in range(4)]
    results = [run_pi.RunResult(p, synthetic_edges(p), run_pi.plan_slots(p, synthetic_edges(p)), None, {}, 0, 0, [], 0)
               for p in plans]
    tables = run_pi.tables_of([r.slots for r in results])
    ideal = 0.45e-9 + np.arange(64) * 1e-9 / 64
    assert np.abs(tables["out", "rise"] - ideal).max() < 1e-15
    assert all(env.outside(run_pi.TOLERANCE) == 0 for r in results for env in run_pi.judge_run(r, tables).values())
    # one OUT edge 171 ps late after q1's downward two-bit step 32 -> 31 (select first): one wrong edge,
    # 171 ps less a step beyond the old code (32, the later of the two)
    p = plans[1]
    step = next(c for c in p.changes if c.first == "SEL" and c.code == 31)
    bad = synthetic_edges(p, jump_at=step.time + 1.5e-9, jump=171e-12)
    judged = run_pi.judge_run(run_pi.RunResult(p, bad, None, None, {}, 0, 0, [], 0), tables)
    assert judged["out", "rise"].outside(run_pi.TOLERANCE) == 1
    assert judged["out", "rise"].largest() == (pytest.approx(171e-12 - 1e-9 / 64, abs=1e-15), -1)
    assert sum(env.outside(run_pi.TOLERANCE) for env in judged.values()) == 1
    # a plan missing from the nominal set leaves codes unmeasured: refused
    with pytest.raises(MeasureError, match="missed"):
        run_pi.tables_of([r.slots for r in results[:3]])


# ---- the fixture's cells: signoff's netlist, or the schematics beside a drawn pi ----------------

def test_fixture_cells_come_from_the_netlist_or_the_schematics(tmp_path, monkeypatch):
    cells = {name: f".subckt {name} A B\nR1 A B 1k\n.ends {name}\n" for name in ["pi"] + run_pi.LOADS}
    whole = tmp_path / "whole.spice"
    whole.write_text("".join(cells.values()))
    assert run_pi.netlists(whole) == [whole]
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    for name in run_pi.LOADS:
        (schematics / f"{name}.spice").write_text(cells[name])
    monkeypatch.setattr(run_pi, "SCHEMATICS", schematics)
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(cells["pi"] + cells["sa"])  # the drawn pi, and a netlist that holds sa too
    assert run_pi.netlists(drawn) == [drawn] + [schematics / f"{n}.spice" for n in ("rx_bias", "div4", "demux4")]
    text = "\n".join(path.read_text() for path in run_pi.netlists(drawn))
    assert all(f".subckt {name} " in text for name in cells)


def test_fixture_cells_missing_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(run_pi, "SCHEMATICS", tmp_path / "nowhere")
    no_pi = tmp_path / "no_pi.spice"
    no_pi.write_text(".subckt sa A B\nR1 A B 1k\n.ends sa\n")
    with pytest.raises(spice.BenchError):
        run_pi.netlists(no_pi)
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt pi A B\nR1 A B 1k\n.ends pi\n")
    with pytest.raises(spice.BenchError):  # its fixture's schematics are not built
        run_pi.netlists(drawn)
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    for name in run_pi.LOADS:
        (schematics / f"{name}.spice").write_text("* garbled: no subckt\n")
    monkeypatch.setattr(run_pi, "SCHEMATICS", schematics)
    with pytest.raises(spice.BenchError):
        run_pi.netlists(drawn)


def test_delays_take_an_edge_just_past_a_late_reference_modulo_the_period():
    ref = np.arange(0, 20) * T
    ref[9:] += 0.017  # the reference's crossing 17 ps late from 9 ns on
    out = np.array([8.0 + 1.0005, 8.0 + 0.4, 10.0 + 0.4])  # 1.0005 ns after the 8 ns edge, before 9.017
    assert pm.delays_after_reference(ref, np.sort(out), T) == pytest.approx([0.4, 0.0005, 0.383], abs=1e-9)
    with pytest.raises(MeasureError):  # the last reference edge, then nothing for 1.2 periods
        pm.delays_after_reference(np.arange(0, 5) * T, [4 * T + 1.2], T)


# ---- --table: the phase table of one upward turn alone (signoff/lane.toml's bench pi) ----------

def ideal_up(t0=0.45e-9):
    """phase_table()'s answer (s) for an ideal interpolator whose code 0 lags CKI by t0."""
    return t0 + np.arange(64) * 1e-9 / 64


def test_table_figures_of_an_ideal_table():
    values = run_pi.table_figures(ideal_up(0.123e-9))
    assert list(values) == ["nonmonotonic_steps", "inl_deg", "dnl_max_deg", "codes_per_ui", "delay_code0_ps"]
    assert values["nonmonotonic_steps"] == 0
    assert values["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert values["dnl_max_deg"] == pytest.approx(0.0, abs=1e-9)
    assert values["codes_per_ui"] == 32
    assert values["delay_code0_ps"] == pytest.approx(123.0, abs=1e-6)  # ps, not s, nor its negative


def test_table_figures_of_a_known_bump_and_a_reversed_step():
    up = ideal_up()
    up[20] += 4 / 360 * 1e-9  # code 20 4 deg late: its step in 4 deg long, its step out 4 deg short
    values = run_pi.table_figures(up)
    assert values["inl_deg"] == pytest.approx(4 - 4 / 64, abs=1e-9)
    assert values["dnl_max_deg"] == pytest.approx(4.0, abs=1e-9)
    assert (values["nonmonotonic_steps"], values["codes_per_ui"]) == (0, 32)
    up[20] += 4 / 360 * 1e-9  # 8 deg late: twice the INL, and its step out (-2.375 deg) goes back
    values = run_pi.table_figures(up)
    assert values["inl_deg"] == pytest.approx(8 - 8 / 64, abs=1e-9)
    assert (values["nonmonotonic_steps"], values["codes_per_ui"]) == (1, 31.5)
    up = ideal_up()
    up[[10, 11]] = up[[11, 10]]  # codes 10 and 11 swapped: one step goes back
    values = run_pi.table_figures(up)
    assert (values["nonmonotonic_steps"], values["codes_per_ui"]) == (1, 31.5)
    assert values["dnl_max_deg"] == pytest.approx(11.25, abs=1e-9)


@pytest.mark.parametrize("table", [ideal_up()[:63], np.append(ideal_up()[:63], np.nan),
                                   np.append(ideal_up()[:63], np.inf), np.append(ideal_up(), 1.45e-9), [], None])
def test_table_figures_refuse_a_garbled_or_missing_table(table):
    with pytest.raises(MeasureError):
        run_pi.table_figures(table)


def signoff_env(tmp_path, monkeypatch):
    """signoff's environment for a corner at tt, its netlist holding the pi and the fixture's cells."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A B\nR1 A B 1k\n.ends {name}\n" for name in ["pi"] + run_pi.LOADS))
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(sys, "argv", ["run_pi.py", "--table"])
    return folder


def test_table_mode_makes_the_lanes_table_in_three_parts_and_nothing_else(tmp_path, monkeypatch, capsys):
    folder = signoff_env(tmp_path, monkeypatch)
    delays = ideal_up(0.3e-9)
    calls = []

    def simulate(corner, where, codes, name, timing):
        calls.append((where, list(codes), name, timing))
        return {"codes": list(codes)}

    def code_delays(wave, vdd, codes, timing):
        assert wave["codes"] == codes and timing == run_pi.TABLE
        return [(0.0, 0.0)] + [(delays[c] % 1e-9, 0.0) for c in codes[1:]], None, None

    def full_bench(corner):
        raise AssertionError("the full bench's runs in --table")

    monkeypatch.setattr(run_pi, "simulate", simulate)
    monkeypatch.setattr(run_pi, "code_delays", code_delays)
    monkeypatch.setattr(run_pi, "run_all", full_bench)
    assert run_pi.main() == 0
    assert sorted(c[2] for c in calls) == ["pi_up1", "pi_up2", "pi_up3"]
    assert sorted(c[1] for c in calls) == sorted(run_pi.chunks("up", 3))
    assert all(c[0] == folder and c[3] == run_pi.TABLE for c in calls)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"nonmonotonic_steps", "inl_deg", "dnl_max_deg", "codes_per_ui", "delay_code0_ps"}
    assert (float(printed["nonmonotonic_steps"]), float(printed["codes_per_ui"])) == (0, 32)
    assert float(printed["delay_code0_ps"]) == pytest.approx(300.0)
    written = np.loadtxt(folder / "phase_table.txt")
    assert written.shape == (64, 2) and np.abs(written[:, 1] - delays * 1e12).max() < 1e-3


def test_table_mode_fails_when_a_simulation_fails_or_the_netlist_lacks_the_pi(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch)

    def simulate(corner, where, codes, name, timing):
        if name == "pi_up2":
            raise spice.BenchError("ngspice stopped (pi_up2)")
        return {}

    monkeypatch.setattr(run_pi, "simulate", simulate)
    monkeypatch.setattr(run_pi, "code_delays", lambda *a: ([(0.0, 0.0)] * 22, None, None))
    with pytest.raises(SystemExit) as stop:
        run_pi.main()
    assert stop.value.code == 1 and "pi_up2" in capsys.readouterr().err
    Path(tmp_path / "cells.spice").write_text(".subckt sa A B\nR1 A B 1k\n.ends sa\n")
    with pytest.raises(SystemExit) as stop:
        run_pi.main()
    assert stop.value.code == 1 and "lacks the block pi" in capsys.readouterr().err
