"""Measurements of the lane bench: waveform tables, bit compare with latency search, the eye at the
best phase and at the decision instants, energy and the power that a bench source delivers.

Units: seconds, volts and amperes throughout, as ngspice writes them; figures are converted
only where they are printed (mV, UI, pJ/bit).
"""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made: its input is missing, garbled or meaningless."""


# ---- waveform tables ---------------------------------------------------------------------

def load_table(path: str | Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` table written with wr_singlescale and wr_vecnames.

    The first line names the columns (the scale first); every other line holds one number a
    column. Returns the named columns (case-insensitive) and 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform table at {path}")
    lines = path.read_text().strip().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"the waveform table {path} holds {len(lines)} lines, too few to measure")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"the waveform table {path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"the waveform table {path} has rows of unequal length or not {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"the waveform table {path} holds NaN or infinite values")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    columns["time"] = data[:, 0]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"the waveform table {path} lacks the vectors {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}


def uniform_step(t: np.ndarray) -> float:
    """The step of a uniform time grid; a grid that is not uniform is refused."""
    if len(t) < 3:
        raise MeasureError("a waveform needs at least three points")
    steps = np.diff(t)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("the waveform's time grid is not uniform (run ngspice's linearize first)")
    return step


def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str) -> np.ndarray:
    """Times at which v crosses level, rising ('rise') or falling ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"an edge is 'rise' or 'fall', not {edge!r}")
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


# ---- digital outputs ---------------------------------------------------------------------

def read_bits(t: np.ndarray, signals: list[np.ndarray], times: np.ndarray, vdd: float) -> np.ndarray:
    """The logic value of each signal at each time: 1 above vdd/2. Returns an array [time, signal]."""
    if len(times) == 0:
        raise MeasureError("no read times: the divided clock never switched")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("a read time lies outside the waveform")
    return np.array([[np.interp(when, t, signal) > vdd / 2 for signal in signals] for when in times], dtype=int)


def interleave(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Two half-rate nibble streams [cycle, bit] into one full-rate stream: a0 b0 a1 b1 ... per cycle."""
    if first.shape != second.shape:
        raise MeasureError(f"the two nibble streams differ in shape: {first.shape} and {second.shape}")
    return np.stack([first, second], axis=2).reshape(-1)


@dataclasses.dataclass
class Alignment:
    latency: int  # index in the sent sequence of the first received bit
    errors: int
    bits: int


def align(sent: np.ndarray, received: np.ndarray, most_errors: float = 0.25) -> Alignment:
    """Compare received bits with the sent sequence at every latency; keep the one with fewest errors.

    errors(L) = sum_j [received_j != sent_(L+j)], L = 0 .. len(sent) - len(received); the
    smallest L among equals wins. With no latency under most_errors * bits, the bits do not
    align (a stream of another polarity, order or rate) and the compare is refused.
    """
    sent, received = np.asarray(sent, dtype=int), np.asarray(received, dtype=int)
    if received.size == 0:
        raise MeasureError("no received bits to compare")
    if sent.size < received.size:
        raise MeasureError(f"{received.size} bits received but only {sent.size} sent")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise MeasureError("bits must be 0 or 1")
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = np.count_nonzero(windows != received[None, :], axis=1)
    best = int(np.argmin(errors))
    if errors[best] > most_errors * received.size:
        raise MeasureError(f"no latency aligns the bits: the best of {len(errors)} latencies leaves "
                           f"{errors[best]} of {received.size} bits wrong")
    return Alignment(best, int(errors[best]), int(received.size))


# ---- eye ---------------------------------------------------------------------------------

@dataclasses.dataclass
class Eye:
    height: float  # V: lowest one minus highest zero at the best phase (negative: closed)
    width: float  # UI: span of phases around the best one where the height is positive
    phase: float  # s: the best sampling time less t_from, within [0, UI)
    latency: int  # index in the sent sequence of the bit sampled at t_from + phase
    bits: int  # bits in the eye
    threshold: float  # V: the decision threshold of width_threshold
    width_zero: float  # UI: span of phases where every one lies above 0 V and every zero below
    width_threshold: float  # UI: the same about threshold


def _span(curve: np.ndarray, centre: int) -> float:
    """The span, in grid steps, of the run of positive values of curve around index centre, its
    ends interpolated to the zero crossings; 0 where curve[centre] is not positive."""
    if curve[centre] <= 0:
        return 0.0
    low = centre
    while low > 0 and curve[low - 1] > 0:
        low -= 1
    high = centre
    while high < len(curve) - 1 and curve[high + 1] > 0:
        high += 1
    # The zero crossings at each end, interpolated between the last positive and first non-positive sample.
    left = low - (curve[low] / (curve[low] - curve[low - 1]) if low > 0 else 0.0)
    right = high + (curve[high] / (curve[high] - curve[high + 1]) if high < len(curve) - 1 else 0.0)
    return right - left


def eye(t: np.ndarray, v: np.ndarray, sent: np.ndarray, ui: float, t_from: float, t_to: float,
        latency: int | None = None, t_decision: float | None = None, threshold: float = 0.0) -> Eye:
    """The eye of v (V) against the sent bits between t_from and t_to (s), UI ui (s).

    v is sampled at t_from + n*UI + phase for whole UIs n. For each latency L and phase, with
    b_n = sent[n + L]: height(L, phase) = min_{b_n=1} v - max_{b_n=0} v. The best phase has the
    largest height within one UI of phases; the width is the span of phases around it, in the
    same L, where the height stays positive. At a threshold th, margin(phase) =
    min(min_{b_n=1} v - th, th - max_{b_n=0} v); width_threshold (and width_zero, th = 0) is
    the span of phases where it stays positive, around the phase where it is largest.

    Without latency, the phase is searched in the window's middle UI of three and L among all
    latencies, the best height winning. With latency and t_decision, the bit compare's: the
    bit sent[latency] was decided at t_decision (s), so a sample at time tau holds the bit
    sent[latency + round((tau - t_decision) / UI)]; the phase is searched in the UI of phases
    centred on the decision instants, at that L alone. A latency of the search that opens the
    eye more than the bit compare's is a mismatch, and an error.
    """
    if (latency is None) != (t_decision is None):
        raise MeasureError("the bit compare's latency and its decision instant go together")
    step = uniform_step(t)
    if len(v) != len(t):
        raise MeasureError(f"the waveform has {len(v)} values on {len(t)} times")
    per_ui = round(ui / step)
    if per_ui < 4 or abs(per_ui * step - ui) > 1e-3 * ui:
        raise MeasureError(f"the time step {step:.3g} s does not divide the UI {ui:.3g} s into whole steps")
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError("the eye's window lies outside the waveform")
    start = int(round((t_from - t[0]) / step))
    count = int((t_to - t[0]) / step - start) // per_ui - 3
    if count < 8:
        raise MeasureError(f"the eye's window holds {count} UIs, too few")
    rows = start + per_ui * np.arange(count)[:, None] + np.arange(3 * per_ui)[None, :]
    samples = v[rows]
    sent = np.asarray(sent, dtype=int)
    if not np.isin(sent, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    latencies = len(sent) - count + 1
    if latencies < 1:
        raise MeasureError(f"the eye's window holds {count} UIs but only {len(sent)} bits were sent")
    # The searched UI of phases: [first, first + per_ui) of the 3 UIs of a row.
    first = per_ui
    if t_decision is not None:
        shift = int(round((t_decision - t[start]) / step)) % per_ui
        first = per_ui + shift - per_ui // 2
        centre = t[start] + (per_ui + shift) * step  # a decision instant, in row 0
        given = latency + int(round((centre - t_decision) / ui))
        if not 0 <= given < latencies:
            raise MeasureError(f"the bit compare's latency {latency} puts the eye's {count} UIs outside "
                               f"the {len(sent)} bits sent")

    def lowest_highest(row_latency: int) -> tuple[np.ndarray, np.ndarray] | None:
        ones = sent[row_latency:row_latency + count] == 1
        if ones.all() or not ones.any():
            return None
        return samples[ones].min(axis=0), samples[~ones].max(axis=0)

    best = (-math.inf, None)
    for row_latency in range(latencies):
        found = lowest_highest(row_latency)
        if found is not None:
            top = float(np.max((found[0] - found[1])[first:first + per_ui]))
            if top > best[0]:
                best = (top, row_latency)
    if best[1] is None:
        raise MeasureError("the sent bits in the eye's window are all equal")
    chosen = best[1]
    if t_decision is not None:
        found = lowest_highest(given)
        if found is None:
            raise MeasureError("the sent bits in the eye's window are all equal")
        top = float(np.max((found[0] - found[1])[first:first + per_ui]))
        if best[0] > top and best[0] > 0:
            raise MeasureError(f"the eye opens most {best[1] - given:+d} bits from the bit compare's latency "
                               f"({best[0] * 1e3:.1f} mV against {top * 1e3:.1f} mV): the decision instants "
                               "and the compared bits disagree")
        chosen = given
    lowest, highest = lowest_highest(chosen)
    height = lowest - highest
    phase = first + int(np.argmax(height[first:first + per_ui]))

    def width_at(level: float) -> float:
        margin = np.minimum(lowest - level, level - highest)
        return _span(margin, first + int(np.argmax(margin[first:first + per_ui]))) * step / ui

    # The sample at t[start] + (phase - per_ui) * step, in row -1, holds sent[chosen - 1]; keep
    # the phase within [0, UI), moving the latency with it.
    offset, bit = phase - per_ui, chosen - 1
    if offset < 0:
        offset, bit = offset + per_ui, bit + 1
    elif offset >= per_ui:
        offset, bit = offset - per_ui, bit - 1
    return Eye(height=float(height[phase]), width=_span(height, phase) * step / ui, phase=offset * step,
               latency=bit, bits=count, threshold=threshold, width_zero=width_at(0.0),
               width_threshold=width_at(threshold))


@dataclasses.dataclass
class DecisionEye:
    height: float  # V: lowest one minus highest zero at the decision instants (negative: closed)
    lowest_one: float  # V
    highest_zero: float  # V
    worst_one: float  # s: the decision instant of the lowest one
    worst_zero: float  # s: the decision instant of the highest zero
    bits: int  # decisions in the eye


def crossing_centre(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float, ui: float, instant: float,
                    level: float = 0.0, least: int = 8) -> float:
    """Where an Alexander (bang-bang) loop on this waveform would sample, against `instant` (s):
    the circular mean, over one UI, of v's crossings of `level` (both edges) between t_from and
    t_to, taken after `instant`, less half a UI, in [-UI/2, UI/2): phi = UI/(2 pi) atan2(sum sin
    theta_k, sum cos theta_k) with theta_k = 2 pi (t_k - instant) / UI, centre = phi - UI/2
    (wrapped). Positive: the loop would sample later than `instant`. Fewer than `least`
    crossings in the window, or crossings spread so that their mean has no direction, raise."""
    if t_to <= t_from or ui <= 0:
        raise MeasureError("the crossings' window or UI is empty")
    found = np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")])
    found = found[(found >= t_from) & (found <= t_to)]
    if len(found) < least:
        raise MeasureError(f"{len(found)} crossings of {level:g} V between {t_from:g} and {t_to:g} s, fewer than {least}")
    theta = 2 * np.pi * (found - instant) / ui
    s, c = np.sin(theta).mean(), np.cos(theta).mean()
    if np.hypot(s, c) < 0.5:
        raise MeasureError(f"the crossings are spread over the UI (mean resultant {np.hypot(s, c):.2f}): no centre")
    phi = (np.arctan2(s, c) / (2 * np.pi) * ui) % ui
    return float(phi - ui / 2)


def decision_instants(ckd: np.ndarray, ckdb: np.ndarray, first: float, count: int, aperture: float) -> np.ndarray:
    """The decision instants (s) of count D0 decisions and the D1 decision after each, in the
    order of measure.interleave: D0 decides at CKD's rising crossings from the first at or
    after first (s), D1 at CKDB's rising crossing that follows each, both aperture (s) after
    the crossing. ckd and ckdb are rising crossing times (s), as crossings() gives them; each
    CKDB crossing must lie between 1/4 and 3/4 of the way from its CKD crossing to the next.
    """
    ckd, ckdb = np.asarray(ckd, dtype=float), np.asarray(ckdb, dtype=float)
    if count < 1:
        raise MeasureError(f"{count} decisions asked for")
    if len(ckd) < 2 or np.any(np.diff(ckd) <= 0) or np.any(np.diff(ckdb) <= 0):
        raise MeasureError("the clocks' crossings are too few or not in order")
    index = int(np.searchsorted(ckd, first))
    if index + count >= len(ckd):
        raise MeasureError(f"CKD rises {len(ckd) - index} times after {first * 1e9:.3f} ns, "
                           f"fewer than the {count} decisions and one more")
    d0 = ckd[index:index + count]
    following = ckd[index + 1:index + count + 1]
    position = np.searchsorted(ckdb, d0, side="right")
    if position[-1] >= len(ckdb):
        raise MeasureError("CKDB does not rise after the last D0 decision")
    d1 = ckdb[position]
    share = (d1 - d0) / (following - d0)
    if np.any(share < 0.25) or np.any(share > 0.75):
        worst = float(share[np.argmax(np.abs(share - 0.5))])
        raise MeasureError(f"CKDB rises {worst:.2f} of a CKD period after CKD, not near 0.5: "
                           "the clocks are swapped, unrelated or not both rising")
    return np.stack([d0, d1], axis=1).reshape(-1) + aperture


def nibble_first_decision(ck: np.ndarray, ck4: np.ndarray, read: float, depth: int = 4) -> float:
    """The clock's rising crossing (s) at which the first bit (Q0) of the nibble read at read (s)
    was decided. demux4 loads, at CK4's rising edge that follows CK rising edge n, the decisions
    of CK edges n - depth .. n - 1, Q0 the earliest; the nibble read is the one loaded at the
    last CK4 rising edge before read. ck and ck4 are rising crossing times (s)."""
    ck, ck4 = np.asarray(ck, dtype=float), np.asarray(ck4, dtype=float)
    loads = ck4[ck4 < read]
    if not len(loads):
        raise MeasureError(f"CK4 never rose before the read at {read * 1e9:.3f} ns")
    edges = np.nonzero(ck < loads[-1])[0]
    if len(edges) < depth + 1 or len(ck) < 2:
        raise MeasureError(f"the clock rose {len(edges)} times before the nibble's load, fewer than {depth + 1}")
    n = int(edges[-1])
    period = float(np.median(np.diff(ck)))
    if loads[-1] - ck[n] > period / 2:
        raise MeasureError(f"CK4 rose {(loads[-1] - ck[n]) * 1e12:.0f} ps after its clock's edge, more than half "
                           "a period: not the divided clock of this clock")
    return float(ck[n - depth])


def decision_eye(t: np.ndarray, v: np.ndarray, sent: np.ndarray, instants: np.ndarray, latency: int) -> DecisionEye:
    """The eye of v (V) at the samplers' decision instants (s): the decision at instants[j] is
    of the bit sent[latency + j] (latency: the bit compare's, measure.align's). height =
    min_{b=1} v(instant) - max_{b=0} v(instant), v linearly interpolated. A latency that opens
    the eye more than the bit compare's is a mismatch, and an error.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    instants, sent = np.asarray(instants, dtype=float), np.asarray(sent, dtype=int)
    if len(t) != len(v) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's times are too few, not increasing, or not one a value")
    if len(instants) < 2 or np.any(np.diff(instants) <= 0) or not np.all(np.isfinite(instants)):
        raise MeasureError("the decision instants are too few or not in order")
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasureError("a decision instant lies outside the waveform")
    if not np.isin(sent, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    if not 0 <= latency <= len(sent) - len(instants):
        raise MeasureError(f"latency {latency} with {len(instants)} decisions lies outside the {len(sent)} bits sent")
    values = np.interp(instants, t, v)
    windows = np.lib.stride_tricks.sliding_window_view(sent, len(instants)) == 1
    balanced = windows.any(axis=1) & ~windows.all(axis=1)
    if not balanced[latency]:
        raise MeasureError("the bits at the decision instants are all equal")
    heights = np.where(windows, values, np.inf).min(axis=1) - np.where(windows, -np.inf, values).max(axis=1)
    heights[~balanced] = -np.inf
    best = int(np.argmax(heights))
    if heights[best] > heights[latency] and heights[best] > 0:
        raise MeasureError(f"the decisions open most {best - latency:+d} bits from the bit compare's latency "
                           f"({heights[best] * 1e3:.1f} mV against {heights[latency] * 1e3:.1f} mV): "
                           "the decision instants and the compared bits disagree")
    ones = windows[latency]
    low = int(np.argmin(np.where(ones, values, np.inf)))
    high = int(np.argmax(np.where(ones, -np.inf, values)))
    return DecisionEye(height=float(values[low] - values[high]), lowest_one=float(values[low]),
                       highest_zero=float(values[high]), worst_one=float(instants[low]),
                       worst_zero=float(instants[high]), bits=len(instants))



# ---- cursors -----------------------------------------------------------------------------

@dataclasses.dataclass
class Cursors:
    """The cursors of a sampled NRZ waveform: v_n = c + sum_k h_k s_(n + L - k), s = 2 b - 1."""
    h: dict[int, float]  # V: cursor k (k < 0 before the main cursor, 0 the main, k > 0 after)
    dc: float  # V: c, the constant term (an offset of the node)
    latency: int  # L: the sample n holds the bit sent[n + L] as its main cursor
    residual: float  # V rms: what the fit leaves (noise, the cursors beyond the fit, nonlinearity)
    samples: int  # samples fitted


def cursors(t: np.ndarray, v: np.ndarray, sent: np.ndarray, t0: float, ui: float, count: int,
            pre: int = 1, post: int = 3) -> Cursors:
    """The cursors h_-pre .. h_post of v (V) sampled at t0 + n ui for n = 0 .. count - 1 (v
    linearly interpolated), by least squares against the bits sent (0/1): v_n = c + sum_k h_k
    s_(n + L - k), s = 2 b - 1, so that a lone 1 in zeros gives c + h_0 - sum_(k != 0) h_k at
    its main sample; h_0 is half the main sample's swing between a lone 1 and a lone 0. The
    latency L is searched over every alignment that keeps each sample's bits inside sent, the
    least residual winning, with the largest h_0 of the same residual (to 1e-9 V) before it.
    Fails on a waveform whose times are not increasing, samples outside it, bits other than 0
    and 1, or fewer samples than four times the unknowns."""
    t, v, sent = np.asarray(t, dtype=float), np.asarray(v, dtype=float), np.asarray(sent)
    if len(t) != len(v) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's times are too few, not increasing, or not one a value")
    if sent.size == 0 or not np.isin(sent, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    if pre < 0 or post < 0:
        raise MeasureError("the cursors before and after the main one are counted from 0")
    unknowns = pre + post + 2
    if count < 4 * unknowns:
        raise MeasureError(f"{count} samples are too few to fit {unknowns} unknowns")
    times = t0 + ui * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("a sample of the cursor fit lies outside the waveform")
    values = np.interp(times, t, v)
    signs = 2.0 * sent.astype(float) - 1.0
    ks = list(range(-pre, post + 1))
    best = None
    for latency in range(post, len(sent) - count - pre + 1):
        design = np.column_stack([np.ones(count)] + [signs[latency - k: latency - k + count] for k in ks])
        fit, *_ = np.linalg.lstsq(design, values, rcond=None)
        residual = float(np.sqrt(np.mean((design @ fit - values) ** 2)))
        key = (round(residual, 9), -fit[1 + ks.index(0)])
        if best is None or key < best[0]:
            best = (key, latency, fit, residual)
    if best is None:
        raise MeasureError(f"{len(sent)} bits sent are too few for {count} samples and {pre} + {post} cursors")
    _, latency, fit, residual = best
    return Cursors(h={k: float(fit[1 + i]) for i, k in enumerate(ks)}, dc=float(fit[0]), latency=latency,
                   residual=residual, samples=count)


# ---- energy ------------------------------------------------------------------------------

def window_mean(t: np.ndarray, values: np.ndarray, t_from: float, t_to: float) -> float:
    """The mean of values over [t_from, t_to] (s): the trapezoidal integral of the samples
    inside the window and of the values linearly interpolated at its two ends, divided by
    t_to - t_from."""
    if len(values) != len(t) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's times are too few, not increasing, or not one a value")
    if t_to <= t_from or t_from < t[0] or t_to > t[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (t > t_from) & (t < t_to)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the averaging window holds fewer than three points")
    times = np.concatenate([[t_from], t[inside], [t_to]])
    samples = np.concatenate([[np.interp(t_from, t, values)], values[inside], [np.interp(t_to, t, values)]])
    return float(np.trapezoid(samples, times) / (t_to - t_from))


def energy_per_bit(t: np.ndarray, i_vdd: np.ndarray, vdd: float, v_iref: np.ndarray, i_iref: float,
                   t_from: float, t_to: float, bit_rate: float) -> float:
    """Energy per bit in J: (vdd * mean(-i_vdd) + mean(v_iref) * i_iref) / bit_rate over [t_from, t_to].

    i_vdd is ngspice's branch current of the supply source, negative while it delivers; i_iref
    is the reference current pushed into the slice at the node v_iref.
    """
    power = vdd * window_mean(t, -i_vdd, t_from, t_to) + window_mean(t, v_iref, t_from, t_to) * i_iref
    if power <= 0:
        raise MeasureError(f"the slice draws {power:.3g} W: the supply current has the wrong sign")
    return power / bit_rate


def source_power(t: np.ndarray, v_node: np.ndarray, i_source: np.ndarray, t_from: float, t_to: float) -> float:
    """Mean power in W that a bench source delivers into the slice through its series resistor:
    mean(v_node * -i_source) over [t_from, t_to] (s).

    v_node is the node on the slice's side of the resistor (V), i_source ngspice's branch
    current of the source (A), negative while it delivers: the resistor's own loss is not
    counted. A slice that takes no power, or gives it back (the node or the current's sign
    swapped), is refused.
    """
    if len(v_node) != len(i_source):
        raise MeasureError(f"the node has {len(v_node)} values and the current {len(i_source)}")
    power = window_mean(t, -np.asarray(v_node) * np.asarray(i_source), t_from, t_to)
    if power <= 0:
        raise MeasureError(f"the source delivers {power:.3g} W into the slice: not a load, or the current's "
                           "sign or the node is wrong")
    return power
