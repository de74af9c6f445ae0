"""Measurements of the lane bench: waveform tables, bit compare with latency search, eye, energy.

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
    phase: float  # s: the best sampling time less t_from, within the window's first UI
    latency: int  # index in the sent sequence of the bit sampled at t_from + phase
    bits: int  # bits in the eye


def eye(t: np.ndarray, v: np.ndarray, sent: np.ndarray, ui: float, t_from: float, t_to: float) -> Eye:
    """The eye of v against the sent bits between t_from and t_to.

    v is sampled at t_from + n*UI + phase for whole UIs n. For each latency L and phase, with
    b_n = sent[n + L]: height(L, phase) = min_{b_n=1} v - max_{b_n=0} v. The best (L, phase)
    has the largest height, the phase searched in the window's middle UI of three; the
    width is the span of phases around it, in the same L, where the height stays positive.
    """
    step = uniform_step(t)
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
    latencies = len(sent) - count + 1
    if latencies < 1:
        raise MeasureError(f"the eye's window holds {count} UIs but only {len(sent)} bits were sent")
    best = (-math.inf, 0, 0, None)
    for latency in range(latencies):
        ones = sent[latency:latency + count] == 1
        if ones.all() or not ones.any():
            continue
        height = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
        phase = per_ui + int(np.argmax(height[per_ui:2 * per_ui]))
        if height[phase] > best[0]:
            best = (float(height[phase]), latency, phase, height)
    top, latency, phase, height = best
    if height is None:
        raise MeasureError("the sent bits in the eye's window are all equal")
    width = 0.0
    if top > 0:
        low = phase
        while low > 0 and height[low - 1] > 0:
            low -= 1
        high = phase
        while high < len(height) - 1 and height[high + 1] > 0:
            high += 1
        # The zero crossings at each end, interpolated between the last positive and first negative sample.
        left = low - (height[low] / (height[low] - height[low - 1]) if low > 0 else 0.0)
        right = high + (height[high] / (height[high] - height[high + 1]) if high < len(height) - 1 else 0.0)
        width = (right - left) * step / ui
    return Eye(top, width, (phase - per_ui) * step, latency - 1, count)


# ---- energy ------------------------------------------------------------------------------

def energy_per_bit(t: np.ndarray, i_vdd: np.ndarray, vdd: float, v_iref: np.ndarray, i_iref: float,
                   t_from: float, t_to: float, bit_rate: float) -> float:
    """Energy per bit in J: (vdd * mean(-i_vdd) + mean(v_iref) * i_iref) / bit_rate over [t_from, t_to].

    i_vdd is ngspice's branch current of the supply source, negative while it delivers; i_iref
    is the reference current pushed into the slice at the node v_iref.
    """
    if t_to <= t_from or t_from < t[0] or t_to > t[-1]:
        raise MeasureError("the energy's window lies outside the waveform")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the energy's window holds fewer than three points")
    window = t[inside]
    mean = lambda values: np.trapezoid(values[inside], window) / (window[-1] - window[0])  # noqa: E731
    power = vdd * mean(-i_vdd) + mean(v_iref) * i_iref
    if power <= 0:
        raise MeasureError(f"the slice draws {power:.3g} W: the supply current has the wrong sign")
    return power / bit_rate
