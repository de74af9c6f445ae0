"""Measurements of the sampler nibble bench (benches/blocks/sampler_nibble.py).

Pure functions on the waveforms that ngspice writes: the threshold search's grid and its
narrowing, the decisions read at the sampler's output, the nibble bit compare against the
decisions each clock edge was meant to make, and the timing margins at the demux's capture
and load flip-flops.

Units: seconds and volts throughout, as ngspice writes them; figures are converted to ps and
mV only where the bench prints them.
"""

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import measure  # noqa: E402


class NibbleError(RuntimeError):
    """A measurement that cannot be made: its input is missing, garbled or meaningless."""


DEPTH = 4  # decisions a nibble


# ---- the threshold search ----------------------------------------------------------------

def grid(lo: float, hi: float, count: int, ends: bool) -> np.ndarray:
    """count input values (V) for one search run, increasing: from lo to hi inclusive when
    ends (the first run, which must show the threshold inside the bracket), else strictly
    inside (lo, hi), evenly spaced, so that the bracket shrinks by count + 1."""
    if not hi > lo or count < (2 if ends else 1):
        raise NibbleError(f"no search grid for the bracket {lo!r} .. {hi!r} with {count} points")
    if ends:
        return lo + (hi - lo) * np.arange(count) / (count - 1)
    return lo + (hi - lo) * np.arange(1, count + 1) / (count + 1)


def narrow(lo: float, hi: float, values: np.ndarray, decisions: np.ndarray) -> tuple[float, float]:
    """The new bracket (V) from one run's decisions (1: QP high) at increasing values inside
    or on [lo, hi]. A decision of 1 means the threshold lies below that value. The decisions
    must be all 0s then all 1s; a value on an end of the bracket must decide as that end says
    (0 at lo, 1 at hi), or the threshold is not inside it."""
    values, decisions = np.asarray(values, dtype=float), np.asarray(decisions)
    if len(values) == 0 or len(values) != len(decisions):
        raise NibbleError(f"{len(values)} search values against {len(decisions)} decisions")
    if not set(np.unique(decisions).tolist()) <= {0, 1}:
        raise NibbleError(f"search decisions that are not 0 or 1: {decisions.tolist()}")
    if np.any(np.diff(values) <= 0) or values[0] < lo or values[-1] > hi:
        raise NibbleError("search values not increasing inside the bracket")
    if np.any(np.diff(decisions) < 0):
        raise NibbleError(f"the decisions do not rise with the input: {decisions.tolist()} "
                          f"at {', '.join(f'{v * 1e3:.6f}' for v in values)} mV")
    if (values[0] == lo and decisions[0] != 0) or (values[-1] == hi and decisions[-1] != 1):
        raise NibbleError(f"the threshold lies outside the bracket {lo * 1e3:.3f} .. {hi * 1e3:.3f} mV")
    zeros, ones = values[decisions == 0], values[decisions == 1]
    return (float(zeros[-1]) if len(zeros) else lo), (float(ones[0]) if len(ones) else hi)


# ---- clock edges and decisions -------------------------------------------------------------

def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str) -> np.ndarray:
    """Times (s) at which v crosses level, rising ('rise') or falling ('fall'), interpolated:
    benches/lib/measure.py's crossings, its error raised as a NibbleError."""
    try:
        return measure.crossings(t, v, level, edge)
    except measure.MeasureError as error:
        raise NibbleError(str(error)) from None


def clock_edges(t: np.ndarray, ck: np.ndarray, vdd: float, first: float, period: float, count: int,
                tolerance: float = 50e-12) -> np.ndarray:
    """The clock's first count rising mid-rail crossings (s); edge k must lie within tolerance
    of first + k * period (the source's edge and the small delay of its 50 ohm), or the clock
    is not the one the deck drives."""
    rises = crossings(t, ck, vdd / 2, "rise")
    if len(rises) < count:
        raise NibbleError(f"the clock rose {len(rises)} times, fewer than the {count} edges the pattern needs")
    rises = rises[:count]
    off = np.abs(rises - (first + period * np.arange(count)))
    if np.max(off) > tolerance:
        k = int(np.argmax(off))
        raise NibbleError(f"clock edge {k} at {rises[k] * 1e9:.4f} ns, not near {(first + period * k) * 1e9:.4f} ns")
    return rises


def level_at(t: np.ndarray, v: np.ndarray, when: float, vdd: float) -> int:
    """v's logic value at time when (s): 1 above 80 % of vdd, 0 below 20 %; a level between
    them, or a time outside the waveform, is no logic value and raises."""
    if not t[0] <= when <= t[-1]:
        raise NibbleError(f"a read at {when * 1e9:.4f} ns lies outside the waveform")
    value = float(np.interp(when, t, v))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise NibbleError(f"{value:.3f} V at {when * 1e9:.4f} ns is no logic level")


# ---- the nibble compare --------------------------------------------------------------------

@dataclasses.dataclass
class Nibble:
    """One nibble as read: the CK4 rising crossing that loaded it (s), the clock edge n that
    CK4 followed, and the four bits read (Q0 first), which hold edges n - 4 .. n - 1."""
    load: float
    edge: int
    bits: list[int]


def nibbles(t: np.ndarray, ck4: np.ndarray, qs: list[np.ndarray], edges: np.ndarray, vdd: float,
            read_after: float) -> list[Nibble]:
    """Every nibble loaded on a CK4 rising crossing whose read time (the crossing plus
    read_after, s) lies inside the waveform. CK4 must follow a clock edge by less than half a
    clock period, or it is not this clock's divided clock."""
    if len(qs) != DEPTH:
        raise NibbleError(f"{len(qs)} Q outputs, not {DEPTH}")
    period = float(np.median(np.diff(edges)))
    found = []
    for load in crossings(t, ck4, vdd / 2, "rise"):
        if load + read_after > t[-1]:
            break
        before = np.nonzero(edges < load)[0]
        if not len(before) or load - edges[before[-1]] > period / 2:
            raise NibbleError(f"CK4 rose at {load * 1e9:.4f} ns, not within half a period after a clock edge")
        found.append(Nibble(float(load), int(before[-1]), [level_at(t, q, load + read_after, vdd) for q in qs]))
    if not found:
        raise NibbleError("CK4 never rose with a read inside the waveform")
    return found


@dataclasses.dataclass
class Compare:
    """The nibble compare: bits that matched and that did not, and for each watched edge the
    bit that held its decision (None when no nibble held it)."""
    passed: int
    failed: int
    landed: dict[int, int | None]
    mismatches: list[str]


def compare(read: list[Nibble], intended: dict[int, int], watched: list[int]) -> Compare:
    """Compare each nibble bit with the decision its edge was meant to make: Q_i of the nibble
    loaded after edge n holds edge n - 4 + i. Edges missing from intended are not judged (the
    start-up, or cases read beside). Every watched edge must land in some nibble."""
    passed = failed = 0
    landed: dict[int, int | None] = {edge: None for edge in watched}
    mismatches = []
    for nibble in read:
        for i, bit in enumerate(nibble.bits):
            edge = nibble.edge - DEPTH + i
            if edge in landed:
                landed[edge] = bit
            if edge not in intended:
                continue
            if bit == intended[edge]:
                passed += 1
            else:
                failed += 1
                mismatches.append(f"edge {edge} in Q{i} of the nibble loaded at {nibble.load * 1e9:.3f} ns: "
                                  f"read {bit}, meant {intended[edge]}")
    if passed + failed == 0:
        raise NibbleError("no nibble bit held a decision that was meant")
    return Compare(passed, failed, landed, mismatches)


# ---- timing margins ------------------------------------------------------------------------

@dataclasses.dataclass
class Margins:
    """At the capture flip-flop, for one decision: setup = the capture clock's crossing less
    QP's crossing to the decision; hold = QP's next crossing (the next decision's) less the
    capture clock's crossing (s)."""
    clock_to_qp: float
    setup: float
    hold: float


def capture_margins(t: np.ndarray, qp: np.ndarray, capture: np.ndarray, edge_time: float, rising: bool,
                    vdd: float) -> Margins:
    """QP's mid-rail crossing to the decision (rising when rising) after the clock edge at
    edge_time (s), the capture clock's first falling mid-rail crossing after that edge (the
    master of the capture flip-flop closes on it), and QP's next crossing the other way.
    A QP that never crosses, or crosses the other way first, raises."""
    up, down = crossings(t, qp, vdd / 2, "rise"), crossings(t, qp, vdd / 2, "fall")
    mine, other = (up, down) if rising else (down, up)
    after = mine[mine > edge_time]
    if not len(after):
        raise NibbleError(f"QP never {'rose' if rising else 'fell'} after the edge at {edge_time * 1e9:.4f} ns")
    t_qp = float(after[0])
    if np.any((other > edge_time) & (other < t_qp)):
        raise NibbleError(f"QP crossed the wrong way first after the edge at {edge_time * 1e9:.4f} ns")
    caps = crossings(t, capture, vdd / 2, "fall")
    caps = caps[caps > edge_time]
    if not len(caps):
        raise NibbleError(f"the capture clock never fell after the edge at {edge_time * 1e9:.4f} ns")
    t_cap = float(caps[0])
    nxt = other[other > t_qp]
    if not len(nxt):
        raise NibbleError(f"QP never changed back after the decision at {t_qp * 1e9:.4f} ns (the next decision)")
    return Margins(t_qp - edge_time, t_cap - t_qp, float(nxt[0]) - t_cap)


def load_margins(t: np.ndarray, stages: list[np.ndarray], load_clock: np.ndarray, vdd: float,
                 t_from: float, t_to: float) -> tuple[float, float]:
    """(setup, hold) at the load flip-flops (s), the worst over the CK4 edges in [t_from, t_to]:
    the load clock's rising mid-rail crossing (the load masters close on it) less the last
    crossing of any shift-register output before it, and the first crossing after it less
    the clock's. An edge with no crossing on one side does not count on that side."""
    loads = crossings(t, load_clock, vdd / 2, "rise")
    loads = loads[(loads >= t_from) & (loads <= t_to)]
    if not len(loads):
        raise NibbleError("the load clock never rose inside the window")
    moves = np.sort(np.concatenate([crossings(t, s, vdd / 2, e) for s in stages for e in ("rise", "fall")]))
    setups = [load - moves[moves < load][-1] for load in loads if np.any(moves < load)]
    holds = [moves[moves > load][0] - load for load in loads if np.any(moves > load)]
    if not setups or not holds:
        raise NibbleError("the shift register never moved around the load clock's edges")
    return float(min(setups)), float(min(holds))
