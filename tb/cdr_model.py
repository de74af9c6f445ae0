"""The CDR loop's equations (rtl/rx_cdr.sv's header) in Python, to state the windows of the
logic bench's frequency-offset case (tb/inputs.py) from the loop's gains.

The loop, one update a 16-UI word, all in units of 2^-16 interpolator codes:

    freq' = sat(freq + ki * pd, +/-FREQ_MAX)
    inc   = clamp(kp * pd + freq, +/-(2^16 - 1))
    acc'  = acc + inc; a whole code of acc steps the code (|acc| < 2^16 after the step)

with rx_cdr's pipeline: the vote of the word registered at clock edge n reaches the code at
edge n + 3 rather than n + 1, two updates later (RTL_PIPELINE), the increment taking the integral
word as the equations have it (INC_DELAY 0: rx_cdr's integral register runs an update ahead of
the increment, which reads the word before it). A code reaches the samplers one CK250 period
after it is read: the word registered at edge n holds 8 UI sampled with the code of edge n - 2
and 8 with that of edge n - 1 (its two CK250 periods, the gearbox's slots A and B).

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
RTL_PIPELINE = 2  # updates between a word's own update and the one that takes its vote to the code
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


def run(ppm: float, updates: int, kp: int = 16384, ki: int = 64, start_error: float = 0.0,
        pipeline: int = RTL_PIPELINE, inc_delay: int = INC_DELAY) -> Run:
    """The loop closed at update 0 with freq = acc = 0 and the code start_error codes from the
    eye centre, run for `updates` updates against a far end ppm fast. pipeline 0 and inc_delay 0
    are the loop without rx_cdr's pipeline (a detector that steps the code on its word's edge)."""
    if updates < 1 or pipeline < 0 or inc_delay < 0:
        raise ValueError("updates must be positive, pipeline and inc_delay not negative")
    if not (0 <= kp < 1 << 16 and 0 <= ki < 1 << 16):
        raise ValueError("kp and ki are 16-bit register values")
    drift = -ppm * 1e-6 * UPDATE_UI * UI_CODES  # codes an update
    codes = [0, 0]  # the code after the last two edges, newest last
    freqs = [0] * (inc_delay + 1)  # the integral word before the last updates, newest last
    votes = [0] * pipeline  # the votes in flight, oldest first
    acc = code = 0
    out_freq, out_code, out_centre = [], [], []

    def half_vote(seen: int, centre: float) -> int:
        error = (seen - centre + UI_CODES / 2) % UI_CODES - UI_CODES / 2
        return 1 if error < 0 else -1 if error > 0 else 0

    for n in range(updates):
        centre = -start_error + drift * n
        votes.append(int(np.sign(half_vote(codes[0], centre - drift / 2) + half_vote(codes[1], centre))))
        pd = votes.pop(0)  # the vote of the word `pipeline` updates ago
        freq = freqs[-1]
        inc = max(-(ONE_CODE - 1), min(ONE_CODE - 1, freqs[0] + kp * pd))
        freqs = freqs[1:] + [max(-FREQ_MAX, min(FREQ_MAX, freq + ki * pd))]
        acc += inc
        if acc >= ONE_CODE:
            acc -= ONE_CODE
            code += 1
        elif acc <= -ONE_CODE:
            acc += ONE_CODE
            code -= 1
        codes = [codes[1], code]
        out_freq.append(freqs[-1])
        out_code.append(code)
        out_centre.append(centre)
    return Run(np.asarray(out_freq), np.asarray(out_code), np.asarray(out_centre))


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
