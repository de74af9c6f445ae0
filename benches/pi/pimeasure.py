"""Measurements of the interpolator bench: reference edges, the phase table and its unwrapping,
INL, DNL, monotonicity, codes per UI, the count of missing, extra and runt output edges of a live
code sweep, and each output edge of a code change against the envelope of its old and new codes'
settled phases (judge_envelope).

Units: seconds for times, degrees of the 1 GHz period for phases (360 deg = one period), as
each function's docstring states; figures are converted to ps or deg only where printed.
Every function refuses input it cannot measure (MeasureError), rather than return a zero.
"""

from __future__ import annotations

import dataclasses

import numpy as np

from measure import MeasureError

CODES = 64  # interpolator codes over one clock period
STEP_DEG = 360.0 / CODES  # 5.625 deg, the ideal phase step


def _finite_1d(values, name: str, length: int | None = None) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} holds {array.size} values, not {length}")
    return array


def _sorted_times(values, name: str) -> np.ndarray:
    array = _finite_1d(values, name)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return array


# ---- reference edges and delays ------------------------------------------------------------

def delays_after_reference(ref_rises, out_rises, period: float) -> np.ndarray:
    """Delay of each output rising crossing after the reference (CKI) rising crossing that
    precedes it by less than one period: d_i = t_out_i - max{t_ref <= t_out_i}, 0 <= d_i < T.

    The reference's crossings stand a few ps off its period (the clock source is loaded by the
    pi's muxes, and crossings are interpolated on the time step), so an output edge close to a
    period after its reference edge can precede the next one by a little: such a delay, less than
    REF_SLACK periods past the period, is taken modulo the period. An output edge with no reference edge
    before it, a gap of more than 1.5 periods between reference edges (a missing reference
    edge), or an output edge more than REF_SLACK periods beyond a period after its reference is
    refused.
    """
    ref = _sorted_times(ref_rises, "the reference edges")
    out = _sorted_times(out_rises, "the output edges")
    if period <= 0:
        raise MeasureError("the period must be positive")
    index = np.searchsorted(ref, out, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before the first reference edge")
    if ref.size > 1 and np.diff(ref).max() > 1.5 * period:
        raise MeasureError("the reference edges have a gap of more than 1.5 periods (a missing edge)")
    delay = out - ref[index]
    if np.any(delay >= period * (1 + REF_SLACK)):
        raise MeasureError("an output edge lies a period or more after its preceding reference edge")
    return np.where(delay >= period, delay - period, delay)


REF_SLACK = 0.03  # of the period (30 ps at 1 GHz): how far past a period a delay is taken modulo it


def unwrap_delays(delays, period: float) -> np.ndarray:
    """One delay a code, each in [0, T), unwrapped so that it rises with the code:
    u_0 = d_0, u_(c+1) = u_c + wrap(d_(c+1) - d_c) with wrap into (-T/2, T/2]. A step that
    goes down stays down (the measurement does not hide it)."""
    d = _finite_1d(delays, "the delays")
    if period <= 0:
        raise MeasureError("the period must be positive")
    steps = np.diff(d)
    steps = steps - period * np.ceil(steps / period - 0.5)
    return np.concatenate([[d[0]], d[0] + np.cumsum(steps)])


def phase_steps_deg(table, period: float) -> np.ndarray:
    """The 64 steps of an unwrapped table of 64 delays (s), in deg: table[c+1] - table[c] for
    c = 0..62 and the wrap, table[0] + T - table[63], as the 64th."""
    u = _finite_1d(table, "the phase table", CODES)
    steps = np.append(np.diff(u), u[0] + period - u[-1])
    return steps * 360.0 / period


def nonmonotonic_steps(steps_deg) -> int:
    """Steps with no phase advance (step <= 0) over the 64 steps of a full turn, wrap included."""
    s = _finite_1d(steps_deg, "the phase steps", CODES)
    return int(np.count_nonzero(s <= 0))


def inl_by_code_deg(table, period: float) -> np.ndarray:
    """The 64 distances, in deg, of the unwrapped phase from the line of 360/64 deg a code whose
    offset fits best (least squares): e_c = phi_c - 5.625 c - mean(phi - 5.625 c), signed
    (+ where the phase is late)."""
    if period <= 0:
        raise MeasureError("the period must be positive")
    u = _finite_1d(table, "the phase table", CODES) * 360.0 / period
    error = u - STEP_DEG * np.arange(CODES)
    return error - error.mean()


def inl_deg(table, period: float) -> float:
    """Largest |e_c| of inl_by_code_deg, in deg."""
    return float(np.max(np.abs(inl_by_code_deg(table, period))))


def dnl_max_deg(steps_deg) -> float:
    """Largest |step - 5.625 deg| over the 64 steps, wrap included."""
    s = _finite_1d(steps_deg, "the phase steps", CODES)
    return float(np.max(np.abs(s - STEP_DEG)))


def codes_per_ui(steps_deg) -> float:
    """Codes with a positive phase step per UI (half the period): positive steps of the 64 / 2."""
    s = _finite_1d(steps_deg, "the phase steps", CODES)
    return float(np.count_nonzero(s > 0)) / 2.0


def settled_delay(delays, period: float, most_spread: float) -> tuple[float, float]:
    """The mean of the delays (each in [0, T)) of one code's settled periods, and their spread
    (max - min), both in s. Delays on both sides of the period's end (T - e and +e) are taken
    as one phase: each is moved by whole periods to the nearest of the first. The mean is
    returned in [0, T). A spread above most_spread means the code has not settled: refused."""
    d = _finite_1d(delays, "a code's delays")
    if d.size < 2:
        raise MeasureError("a code needs at least two settled periods")
    if period <= 0:
        raise MeasureError("the period must be positive")
    d = d - period * np.round((d - d[0]) / period)
    spread = float(d.max() - d.min())
    if spread > most_spread:
        raise MeasureError(f"a code's delays spread {1e12 * spread:.2f} ps over its settled "
                           f"periods, more than {1e12 * most_spread:.2f} ps")
    return float(np.mod(d.mean(), period)), spread


# ---- edges of a live sweep -----------------------------------------------------------------

@dataclasses.dataclass
class EdgeCount:
    missing: int  # periods with no rising edge
    extra: int  # rising edges beyond the one a period
    runts: int  # high or low pulses shorter than the shortest allowed

    @property
    def wrong(self) -> int:
        return self.missing + self.extra + self.runts


def count_wrong_edges(rises, falls, period: float, t_from: float, t_to: float,
                      shortest: float = 200e-12) -> EdgeCount:
    """Count the wrong edges of a clock between t_from and t_to against one rising edge a period.

    rises and falls are its mid-level crossings. First the runts: a high time (rise to the next
    fall) or a low time (fall to the next rise) under `shortest` is one runt, and its two edges
    are taken out. Then the rising edges left are walked in order from an accepted one: an edge
    less than 3/4 of a period after the last accepted edge is extra (and not accepted); a gap of
    g periods (rounded) means g - 1 missing edges, and so does a first edge 1.25 periods or more
    after t_from, or a last one as far before t_to.
    """
    if not (period > 0 and shortest > 0 and t_to > t_from):
        raise MeasureError("the edge count needs a positive period, a positive shortest pulse and a window")
    r = _finite_1d(rises, "the rising edges")
    f = _finite_1d(falls, "the falling edges")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the edges are not in increasing order")
    r = r[(r >= t_from) & (r <= t_to)]
    f = f[(f >= t_from) & (f <= t_to)]
    periods = (t_to - t_from) / period
    if r.size < 2 or r.size < 0.5 * periods:
        raise MeasureError(f"{r.size} rising edges in a window of {periods:.0f} periods: the clock does not run")
    merged = sorted([(t, 1) for t in r] + [(t, 0) for t in f])
    if any(k0 == k1 for (_, k0), (_, k1) in zip(merged, merged[1:])):
        raise MeasureError("two rising (or two falling) crossings follow each other: the edges are garbled")
    runts = 0
    kept = []
    for when, kind in merged:
        if kept and when - kept[-1][0] < shortest:
            kept.pop()  # the pulse that this edge ends is a runt: drop both its edges
            runts += 1
            continue
        kept.append((when, kind))
    # Dropping a runt can leave two edges of one kind side by side: keep the first of each.
    clean = [e for k, e in enumerate(kept) if k == 0 or e[1] != kept[k - 1][1]]
    r = np.array([when for when, kind in clean if kind == 1])
    if r.size < 2:
        raise MeasureError("fewer than two clean rising edges: the clock does not run")
    missing = max(0, int(np.floor((r[0] - t_from) / period - 0.25)))
    missing += max(0, int(np.floor((t_to - r[-1]) / period - 0.25)))
    extra = 0
    last = r[0]
    for edge in r[1:]:
        gap = (edge - last) / period
        if gap < 0.75:
            extra += 1
            continue
        missing += int(round(gap)) - 1
        last = edge
    return EdgeCount(missing, extra, runts)


def farthest_from(values, centre: float) -> float:
    """The value farthest from centre (the first of equals): the worst duty cycle of the codes."""
    v = _finite_1d(values, "the values")
    return float(v[int(np.argmax(np.abs(v - centre)))])


# ---- edges of a code change against the envelope of the two codes' phases ------------------

@dataclasses.dataclass
class Envelope:
    """Each judged edge of a code change against the envelope of its two codes' settled phases.

    excursion  s, how far the edge lies beyond the envelope (0 inside it), one an edge
    beyond     -1 beyond the old code's phase, +1 beyond the new code's, 0 inside
    change     index of the change (into the list given) whose window holds the edge
    """
    times: np.ndarray
    excursion: np.ndarray
    beyond: np.ndarray
    change: np.ndarray

    def outside(self, tolerance: float) -> int:
        """Edges more than `tolerance` (s) beyond the envelope."""
        if not tolerance > 0:
            raise MeasureError("the envelope's tolerance must be positive")
        return int(np.count_nonzero(self.excursion > tolerance))

    def largest(self, mask=None) -> tuple[float, int]:
        """The largest excursion (s) of the edges in mask (all when None) and its side (beyond);
        (0.0, 0) when none lies outside."""
        keep = np.ones(self.excursion.size, bool) if mask is None else np.asarray(mask, bool)
        if keep.shape != self.excursion.shape:
            raise MeasureError("the mask does not match the judged edges")
        if not np.any(keep):
            raise MeasureError("no judged edge is selected")
        index = np.flatnonzero(keep)[int(np.argmax(self.excursion[keep]))]
        return float(self.excursion[index]), int(self.beyond[index])


def phase_table_checked(table, period: float) -> np.ndarray:
    """An unwrapped table of 64 delays (s) that an envelope can be read from: finite, 64 values,
    each step forward by less than half a period (a rising table); else MeasureError."""
    u = _finite_1d(table, "the phase table", CODES)
    if period <= 0:
        raise MeasureError("the period must be positive")
    steps = np.append(np.diff(u), u[0] + period - u[-1])
    if np.any(np.abs(steps) >= period / 2):
        raise MeasureError("the phase table has a step of half a period or more: it is garbled")
    return u


def judge_envelope(edges, ref_rises, period: float, table, changes) -> Envelope:
    """Judge every edge (its mid-level crossing, s) that falls in a change's window against the
    envelope of that change's two codes in the settled phase table.

    changes: (t_from, t_to, old, new) a change, old and new codes 0..63 (old == new for a window
    that holds one code), the windows in time order and not overlapping; an edge in [t_from,
    t_to) is that change's. Its phase is its delay after the reference (CKI) rising crossing
    that precedes it (delays_after_reference); the envelope is the arc from table[old] to
    table[new] (mod period, the shorter way round), and the excursion is the edge's distance
    outside the arc, on the old code's side (beyond = -1) or the new code's (+1). An edge a
    period or more after a reference edge, an unknown code or a garbled table is refused.
    """
    u = phase_table_checked(table, period)
    edges = _sorted_times(edges, "the edges")
    ref = _sorted_times(ref_rises, "the reference edges")
    times, excursion, beyond, index = [], [], [], []
    last_end = -np.inf
    for k, change in enumerate(changes):
        try:
            t_from, t_to, old, new = change
        except (TypeError, ValueError):
            raise MeasureError(f"change {k} is not (t_from, t_to, old, new)") from None
        if not (np.isfinite(t_from) and np.isfinite(t_to) and t_to > t_from):
            raise MeasureError(f"change {k} has an empty or garbled window")
        if t_from < last_end:
            raise MeasureError(f"change {k} begins before the window of the change before it ends")
        last_end = t_to
        for code in (old, new):
            if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
                raise MeasureError(f"change {k} names the code {code!r}, not one of 0..63")
        inside = edges[(edges >= t_from) & (edges < t_to)]
        if inside.size == 0:
            continue
        d = delays_after_reference(ref, inside, period)
        p_old = u[old]
        p_new = p_old + (np.mod(u[new] - p_old + period / 2, period) - period / 2)
        lo, hi = min(p_old, p_new), max(p_old, p_new)
        # each delay moved by whole periods to the nearest of the arc's middle
        x = d - period * np.round((d - (lo + hi) / 2) / period)
        below, above = lo - x, x - hi
        ex = np.maximum(np.maximum(below, above), 0.0)
        # which end each edge lies beyond: below lo is the end at lo, above hi the end at hi
        end_is_old = np.where(below > 0, p_old <= p_new, p_old > p_new)
        side = np.where(ex > 0, np.where(end_is_old, -1, 1), 0)
        if old == new:
            side = np.where(ex > 0, -1, 0)
        times.append(inside)
        excursion.append(ex)
        beyond.append(side)
        index.append(np.full(inside.size, k))
    if not times:
        raise MeasureError("no edge falls in any change's window")
    return Envelope(np.concatenate(times), np.concatenate(excursion), np.concatenate(beyond).astype(int),
                    np.concatenate(index).astype(int))


# ---- OUTB against OUT, the delay against VDD, the switch gates, the registers' window ------

def outb_skew(out_table, outb_table, period: float) -> np.ndarray:
    """Each code's OUTB rising crossing against OUT's rising crossing plus half a period (s):
    outb[c] - out[c] - T/2, wrapped into [-T/2, T/2); positive where OUTB comes late. Both
    tables hold 64 delays (s) after the same reference, in [0, T) or unwrapped."""
    out = _finite_1d(out_table, "OUT's table", CODES)
    outb = _finite_1d(outb_table, "OUTB's table", CODES)
    if period <= 0:
        raise MeasureError("the period must be positive")
    return np.mod(outb - out, period) - period / 2  # (outb - out - T/2) wrapped into [-T/2, T/2)


def vdd_slopes(low, high, step: float, period: float) -> np.ndarray:
    """Each code's slope (s/V) of its settled delay against VDD, from its delays (s, in [0, T) or
    unwrapped) at VDD - step (low) and VDD + step (high): (high - low) / (2 step), the difference
    taken the short way round the period. Refused: lists of unequal length, a step that is not
    positive, or a difference of a quarter period or more (no supply step moves a delay so far)."""
    lo = _finite_1d(low, "the delays at the low VDD")
    hi = _finite_1d(high, "the delays at the high VDD", lo.size)
    if not step > 0 or period <= 0:
        raise MeasureError("the VDD step and the period must be positive")
    diff = np.mod(hi - lo + period / 2, period) - period / 2
    if np.any(np.abs(diff) >= period / 4):
        raise MeasureError("a delay moves a quarter period or more between the two VDDs: garbled")
    return diff / (2 * step)


def rail_levels(t, columns: dict, times, vdd: float) -> tuple[float, str, float]:
    """How far from a rail the nodes sit at the given times: each node's value v (linearly
    interpolated in the waveform t, columns[name]) at each time gives min(|v|, |vdd - v|); returns
    the largest (V), its node and its time. Refused: no node, no time, a time outside the waveform,
    a column of another length or holding NaN, or vdd not positive."""
    t = _sorted_times(t, "the waveform's times")
    times = _finite_1d(times, "the sampling times")
    if not columns:
        raise MeasureError("no node to sample")
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a sampling time lies outside the waveform")
    worst = (-1.0, "", 0.0)
    for name, values in columns.items():
        v = _finite_1d(values, f"the node {name}", t.size)
        at = np.interp(times, t, v)
        level = np.minimum(np.abs(at), np.abs(vdd - at))
        k = int(np.argmax(level))
        if level[k] > worst[0]:
            worst = (float(level[k]), name, float(times[k]))
    return worst


def time_to_next(times, events) -> np.ndarray:
    """For each time, how long until the first event after it (s); an event at the time itself
    counts as the next one a period on, so the result is positive. Refused: a time with no event
    after it."""
    times = _finite_1d(times, "the times")
    events = _sorted_times(events, "the events")
    index = np.searchsorted(events, times, side="right")
    if np.any(index >= events.size):
        raise MeasureError("a time has no event after it")
    return events[index] - times


def largest_gap(positions, lo: float, hi: float) -> float:
    """The largest step through the window [lo, hi] of the positions: the positions inside it,
    sorted, with the window's two ends, and the largest difference of neighbours (hi - lo if none
    lies inside). Refused: an empty window or a position that is not a number."""
    if not (np.isfinite(lo) and np.isfinite(hi) and hi > lo):
        raise MeasureError("the window must be finite and not empty")
    p = np.asarray(positions, dtype=float).reshape(-1)
    if not np.all(np.isfinite(p)):
        raise MeasureError("a position is not a number")
    inside = np.sort(p[(p >= lo) & (p <= hi)])
    return float(np.max(np.diff(np.concatenate([[lo], inside, [hi]]))))
