"""Measurements of the logic's benches, pure functions of what a simulation recorded (no
simulator here, so tests/test_link.py holds them to known answers). Codes are interpolator
codes (15.625 ps each, 64 a 1 ns turn); the eye repeats every 32 codes (one UI), since D0 and
D1 take alternate UIs.
"""

from __future__ import annotations

import dataclasses
import math

import numpy as np

UI_CODES = 32  # codes a UI
TURN_CODES = 64  # codes a 1 ns turn of the interpolator


def circular_mean(codes, modulo: int = UI_CODES) -> float:
    """The circular mean of codes mod `modulo` (codes), in [0, modulo); an empty list raises."""
    codes = np.asarray(codes, float)
    if len(codes) == 0:
        raise ValueError("no codes to average")
    angle = 2 * math.pi * (codes % modulo) / modulo
    mean = math.atan2(float(np.mean(np.sin(angle))), float(np.mean(np.cos(angle))))
    return (mean * modulo / (2 * math.pi)) % modulo


def code_distance(code: float, centre: float, modulo: int = UI_CODES) -> float:
    """Circular distance (codes) between a data code and the eye centre, mod 32 (D0 and D1 take
    alternate UIs, so c and c + 32 sample the same eye)."""
    return abs((code - centre + modulo / 2) % modulo - modulo / 2)


def scan_edges(counts: dict, earliest: dict, latest: dict, grid: dict) -> dict[str, tuple]:
    """Where the count turns non-zero, walking out from the eye's middle: in threshold above
    (top) and below (bottom) threshold offset 0 in every phase column, and in phase right and
    left of phase offset 0 in every threshold row, on the scan (counts[key] > 0) and on the
    model. The CDR dithers while the scan counts, so the model gives a band: at each point,
    earliest[key] is true where the model finds a mismatch at any state of the codes seen there,
    latest[key] where it finds one at every state; the model's edge lies between the first
    point of a walk where earliest holds and the first where latest holds. Returns for each
    edge the worst distance (codes) of the scan's edge outside that band, None if nothing was
    compared, the grid step, and a line. An edge beyond the grid counts as the walk's end."""
    phs = list(range(grid["ph_min"], grid["ph_max"] + 1, grid["ph_step"]))
    thrs = list(range(grid["thr_min"], grid["thr_max"] + 1, grid["thr_step"]))
    ph0, thr0 = min(phs, key=abs), min(thrs, key=abs)
    missing = [key for key in ((p, t) for p in phs for t in thrs)
               if key not in counts or key not in earliest or key not in latest]
    if missing:
        raise ValueError(f"the scan or the model lacks the points {missing[:4]}")

    def first(marks, keys) -> int:
        """The position along the walk of the first point that marks, len(keys) for none."""
        return next((n for n, key in enumerate(keys) if marks[key]), len(keys))

    scan = {key: count > 0 for key, count in counts.items()}
    lines = {"top": ([[(p, t) for t in thrs if t >= thr0] for p in phs], grid["thr_step"]),
             "bottom": ([[(p, t) for t in reversed(thrs) if t <= thr0] for p in phs], grid["thr_step"]),
             "right": ([[(p, t) for p in phs if p >= ph0] for t in thrs], grid["ph_step"]),
             "left": ([[(p, t) for p in reversed(phs) if p <= ph0] for t in thrs], grid["ph_step"])}
    edges = {}
    for label, (walks, step) in lines.items():
        worst, compared, beyond = 0, 0, []
        for keys in walks:
            found, low, high = first(scan, keys), first(earliest, keys), first(latest, keys)
            if found == low == high == len(keys):
                continue  # no edge within the grid on either
            compared += 1
            outside = 0 if low <= found <= high else min(abs(found - low), abs(found - high))
            worst = max(worst, outside * step)
            if outside > 1:
                at = lambda n: "beyond the grid" if n == len(keys) else keys[n]  # noqa: E731
                beyond.append(f"walk from {keys[0]}: scan {at(found)}, model {at(low)} .. {at(high)}")
        detail = f"{compared} edges compared" + (f"; beyond a step: {'; '.join(beyond)}" if beyond else "")
        edges[label] = (worst if compared else None, step, detail if compared else detail + ", no edge found")
    return edges


# ---- a status group read at every bus cycle ------------------------------------------------

@dataclasses.dataclass
class GroupReads:
    """One group of STATUS's bits judged over consecutive reads (indices into the reads):
    both_high, reads with busy and done both high; both_low, both low once a busy has been seen
    (the group started); flags_off, reads with done high and the group's flags not the ones
    expected; busy_seen, a busy read among these; ended, the last read done and not busy."""
    reads: int
    both_high: list[int]
    both_low: list[int]
    flags_off: list[int]
    busy_seen: bool
    ended: bool

    def coherent(self) -> bool:
        return not (self.both_high or self.both_low or self.flags_off)


def status_group(statuses, busy_bit: int, done_bit: int, started: bool = False,
                 flags: tuple[int, int, int] | None = None) -> GroupReads:
    """A busy / done pair of STATUS (bit numbers busy_bit, done_bit) over consecutive reads, as
    a start and its end show them: never both high, never both low from the first busy on
    (`started`: a busy seen before these reads), and, where flags = (shift, mask, want) is
    given, the flags (status >> shift) & mask equal to want at every read that shows done (a
    calibration's done with its time-out flags). An empty list of reads raises."""
    if len(statuses) == 0:
        raise ValueError("no STATUS reads to judge")
    both_high, both_low, flags_off = [], [], []
    busy_seen = False
    for n, status in enumerate(statuses):
        busy, done = status >> busy_bit & 1, status >> done_bit & 1
        busy_seen = busy_seen or bool(busy)
        started = started or bool(busy)
        if busy and done:
            both_high.append(n)
        elif started and not busy and not done:
            both_low.append(n)
        if done and flags is not None and (status >> flags[0]) & flags[1] != flags[2]:
            flags_off.append(n)
    last = statuses[-1]
    return GroupReads(len(statuses), both_high, both_low, flags_off, busy_seen,
                      bool(last >> done_bit & 1) and not last >> busy_bit & 1)


# ---- slips of a CDR run -------------------------------------------------------------------

CODE_STEP = 1e-9 / TURN_CODES  # s a code


def unwrap(codes) -> np.ndarray:
    """Codes (0..63) sampled each update, unwrapped: each change taken the shortest way round
    (the CDR moves one code an update at most)."""
    codes = np.asarray(codes, np.int64)
    if len(codes) == 0:
        raise ValueError("no codes to unwrap")
    steps = (np.diff(codes) + TURN_CODES // 2) % TURN_CODES - TURN_CODES // 2
    return np.concatenate([[codes[0]], codes[0] + np.cumsum(steps)])


def centre_track(t, centre: float, ppm: float, drift: float, run: float, sj_pp: float = 0.0,
                 sj_freq: float = 0.0) -> np.ndarray:
    """The eye centre's code (unwrapped) at times t (s) from the run's start: the far end's
    bits come earlier by t ppm 1e-6 (to first order), later by the drift ramp
    drift * clip(t / run, 0, 1) and by the sinusoidal jitter (sj_pp UI / 2) sin(2 pi sj_freq t)
    (sj_pp in UI peak-to-peak, a UI UI_CODES codes; sj_freq in Hz), at CODE_STEP a code."""
    t = np.asarray(t, float)
    shift = drift * np.clip(t / run, 0.0, 1.0) - t * ppm * 1e-6
    return centre + shift / CODE_STEP + sj_pp * UI_CODES / 2 * np.sin(2 * np.pi * sj_freq * t)


def code_slips(codes_unwrapped, track) -> int:
    """Slips of the data code: changes of n = floor((code - track) / 32 + 1/2), the whole UIs
    between the code and the eye centre's track (half a UI rounds away from the track's side
    the same way each time)."""
    offset = np.floor((np.asarray(codes_unwrapped, float) - np.asarray(track, float)) / UI_CODES + 0.5)
    if len(offset) == 0:
        raise ValueError("no codes")
    return int(np.count_nonzero(np.diff(offset)))


def error_bursts(errors, locked, gap: int = 64) -> int:
    """PRBS error bursts: runs of updates in which the checker's count rose or it was not
    locked, a run ending after `gap` clean updates. errors: the cumulative count each update;
    locked: the checker's lock flag each update."""
    errors, locked = np.asarray(errors, np.int64), np.asarray(locked, bool)
    if len(errors) != len(locked) or len(errors) == 0:
        raise ValueError("errors and locked must be equal, non-empty series")
    bad = np.concatenate([[not locked[0]], (np.diff(errors) != 0) | ~locked[1:]])
    bursts, clean = 0, gap
    for flag in bad:
        if flag:
            if clean >= gap:
                bursts += 1
            clean = 0
        else:
            clean += 1
    return bursts
