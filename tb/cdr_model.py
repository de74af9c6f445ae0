"""The CDR loop's equations (rtl/rx_cdr.sv's header) in Python, to state the windows of the
logic bench's frequency-offset case (tb/inputs.py) from the loop's gains.

The loop, one update a 16-UI word, all in units of 2^-16 interpolator codes:

    freq' = sat(freq + ki * pd, +/-FREQ_MAX)
    inc   = clamp(kp * pd + freq, +/-(2^16 - 1))
    acc'  = acc + inc; a whole code of acc steps the code (|acc| < 2^16 after the step)

with the registers of the RTL between a word's sampling and the code that answers it, counted
in clk125 edges (one update each), from the code register's edge k:

    k            rx_cdr code_q (and rx_pi_ctl's ctl_q, on the same edge: no latency there);
                 the samplers take the code for the CK250 period that this edge starts and
                 the one after, whose nibbles the demuxes load at k + 1/2 and k + 1
    k + 1        rx_gearbox data_q, edge_q: the word whose slot B (its last 8 UI) holds the
                 first of those periods (slot_b_q at the CK250 falling edge after k + 1/2);
                 the word of edge k + 2 holds the second in slot A (its first 8 UI: slot_b_q,
                 then slot_a_q, then data_q)
    word + 1     rx_cdr stage 1: vote_s1_q, vote_k1_q, vote4_q, vote_q (the word's votes)
    word + 2     rx_cdr stage 2: fofs_q (the integral word freq) and inc_q, taking pd
    word + 3     rx_cdr stage 3: accm_q and code_q (with rx_pi_ctl's ctl_q), taking inc_q

So the vote of the word registered at edge n reaches the integral word at edge n + 2 and the
code at edge n + 3 (RTL_PIPELINE = 3; 1 would be a loop whose detector and update sit between
the word's register and the code's), and a code is answered 4 updates after its edge by the
word's slot B, 5 by its slot A: the word registered at edge n holds 8 UI sampled with the code
of edge n - 2 and 8 with that of edge n - 1. The increment takes the integral word as the
equations have it (INC_DELAY 0: inc_q and fofs_q are made from the same fofs_q and pd).

The phase detector is the Alexander detector's sign over a UI and nothing more: the data's
eye centre drifts by ppm * 1e-6 * 16 UI * 32 codes an update (earlier for a far end that is
faster), and each word votes up where the code stands early of the eye centre (wrapped to
-16 .. 16 codes, one UI, the detector's period), down where late: no noise, no inter-symbol
interference, no word without a transition: each half word votes by the sign at its code, and
the word by the sign of the two halves' votes. So the model is the loop's arithmetic exactly
and its detector in outline; what the bench states from it carries a margin for the rest
(tb/inputs.py).
"""

from __future__ import annotations

import dataclasses

import numpy as np

ONE_CODE = 1 << 16  # 2^-16 code units a code
FREQ_MAX = (1 << 15) - 1  # rx_cdr's FreqMax
UI_CODES = 32  # codes a UI (the detector's period)
UPDATE_UI = 16  # UI a word
RTL_PIPELINE = 3  # updates from the edge that registers a word to the one whose code answers its vote
INC_DELAY = 0  # updates by which the increment's integral word lags the loop's equations


def ppm_units(ppm: float) -> float:
    """The integral word (2^-16 code an update) that tracks a far end ppm fast: the eye centre
    moves ppm * 1e-6 * 16 UI * 32 codes an update, earlier (a lower code) for a faster far end."""
    return -ppm * 1e-6 * UPDATE_UI * UI_CODES * ONE_CODE


def units_ppm(units: float) -> float:
    """The far end's offset (ppm) that an integral word of `units` tracks (ppm_units inverted)."""
    return -units / (1e-6 * UPDATE_UI * UI_CODES * ONE_CODE)


@dataclasses.dataclass
class Run:
    freq: np.ndarray  # the integral word after each update (2^-16 code an update)
    code: np.ndarray  # the code after each update, unwrapped (codes)
    centre: np.ndarray  # the eye centre at each update (codes)


class Loop:
    """The loop's registers (2^-16 code units; the code in codes, unwrapped), closed at freq =
    inc = acc = 0 and code 0. update(pd) is one clock edge, given the vote (-1, 0 or +1) of the
    word registered at that edge: the vote reaches the integral word pipeline - 1 edges later,
    the code one edge after that (pipeline RTL_PIPELINE: rx_cdr's vote_q, fofs_q and inc_q,
    accm_q and code_q)."""

    def __init__(self, kp: int = 16384, ki: int = 64, pipeline: int = RTL_PIPELINE, inc_delay: int = INC_DELAY):
        if pipeline < 1 or inc_delay < 0:
            raise ValueError("pipeline must be positive, inc_delay not negative")
        if not (0 <= kp < 1 << 16 and 0 <= ki < 1 << 16):
            raise ValueError("kp and ki are 16-bit register values")
        self.kp, self.ki = kp, ki
        self.freqs = [0] * (inc_delay + 1)  # the integral word after the last edges, newest last
        self.votes = [0] * (pipeline - 1)  # the votes on their way to the integral word, oldest first
        self.inc = self.acc = self.code = 0

    @property
    def freq(self) -> int:
        return self.freqs[-1]

    def update(self, vote: int) -> None:
        if vote not in (-1, 0, 1):
            raise ValueError(f"a vote is -1, 0 or +1, not {vote}")
        self.votes.append(vote)
        pd = self.votes.pop(0)  # the vote of the word pipeline - 1 edges ago
        self.acc += self.inc  # acc' = acc + inc, the increment registered at the edge before
        if self.acc >= ONE_CODE:
            self.acc -= ONE_CODE
            self.code += 1
        elif self.acc <= -ONE_CODE:
            self.acc += ONE_CODE
            self.code -= 1
        # inc = clamp(kp * pd + freq, +/-(2^16 - 1)); freq' = sat(freq + ki * pd, +/-FREQ_MAX)
        self.inc = max(-(ONE_CODE - 1), min(ONE_CODE - 1, self.freqs[0] + self.kp * pd))
        self.freqs = self.freqs[1:] + [max(-FREQ_MAX, min(FREQ_MAX, self.freq + self.ki * pd))]


def respond(votes, kp: int = 16384, ki: int = 64, pipeline: int = RTL_PIPELINE,
            inc_delay: int = INC_DELAY) -> tuple[np.ndarray, np.ndarray]:
    """The integral word and the code (unwrapped) after each edge, the loop given votes[n] as
    the vote of the word registered at edge n (the loop open: no detector)."""
    loop = Loop(kp, ki, pipeline, inc_delay)
    freq, code = [], []
    for vote in votes:
        loop.update(vote)
        freq.append(loop.freq)
        code.append(loop.code)
    return np.asarray(freq), np.asarray(code)


def run(ppm: float, updates: int, kp: int = 16384, ki: int = 64, start_error: float = 0.0,
        pipeline: int = RTL_PIPELINE, inc_delay: int = INC_DELAY) -> Run:
    """The loop closed at update 0 with freq = acc = 0 and the code start_error codes from the
    eye centre, run for `updates` updates against a far end ppm fast. pipeline 1 is the loop
    without rx_cdr's two added stages (its detector and update between the word's register and
    the code's)."""
    if updates < 1:
        raise ValueError("updates must be positive")
    loop = Loop(kp, ki, pipeline, inc_delay)
    drift = -ppm * 1e-6 * UPDATE_UI * UI_CODES  # codes an update
    codes = [0, 0]  # the code after the last two edges, newest last
    out_freq, out_code, out_centre = [], [], []

    def half_vote(seen: int, centre: float) -> int:
        error = (seen - centre + UI_CODES / 2) % UI_CODES - UI_CODES / 2
        return 1 if error < 0 else -1 if error > 0 else 0

    for n in range(updates):
        centre = -start_error + drift * n
        # the word of edge n: slot A sampled with the code of edge n - 2, half a word earlier
        loop.update(int(np.sign(half_vote(codes[0], centre - drift / 2) + half_vote(codes[1], centre))))
        codes = [codes[1], loop.code]
        out_freq.append(loop.freq)
        out_code.append(loop.code)
        out_centre.append(centre)
    return Run(np.asarray(out_freq), np.asarray(out_code), np.asarray(out_centre))


def dither_ppm(run_freq, settled: int) -> float:
    """The integral word's rms about its mean over the last `settled` updates of a run, in ppm
    of the far end (run_freq in 2^-16 code an update)."""
    run_freq = np.asarray(run_freq, float)
    if not 1 < settled <= len(run_freq):
        raise ValueError(f"settled must be within 2 .. {len(run_freq)} updates")
    return float(np.std(run_freq[-settled:]) / abs(ppm_units(1.0)))


def readings(run_freq, step: int) -> np.ndarray:
    """The integral word as a reading each `step` updates sees it: the values after updates
    step, 2 step, .. (run_freq[n] is the word after update n + 1)."""
    if step < 1:
        raise ValueError("step must be positive")
    return np.asarray(run_freq, float)[step - 1::step]


def reach(reads, target: float, tolerance: float, mean_of: int, step: int = 1) -> int:
    """The update (counted from 1) of the last reading of the first `mean_of` consecutive
    readings whose mean lies within `tolerance` of `target` (all in the same units), the
    readings taken one each `step` updates (reads[k] after update (k + 1) step); -1 if none."""
    reads = np.asarray(reads, float)
    if mean_of < 1 or step < 1:
        raise ValueError("mean_of and step must be positive")
    if len(reads) < mean_of:
        return -1
    window = np.convolve(reads, np.ones(mean_of) / mean_of, mode="valid")
    inside = np.flatnonzero(np.abs(window - target) <= tolerance)
    if len(inside) == 0:
        return -1
    return int((inside[0] + mean_of) * step)
