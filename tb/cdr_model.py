"""The CDR loop's equations (rtl/rx_cdr.sv's header) in Python, to state the windows of the
logic bench's frequency-offset case (tb/inputs.py) from the loop's gains.

The loop, one update a 16-UI word, all in units of 2^-16 interpolator codes:

    freq' = sat(freq + ki * pd, +/-FREQ_MAX)
    inc   = clamp(kp * pd + freq, +/-(2^16 - 1))
    acc'  = acc + inc; a whole code of acc steps the code (|acc| < 2^16 after the step)

with rx_cdr's pipeline: the vote of the word registered at clock edge n is taken by the
integral path and the increment at edge n + 2 and reaches the code at edge n + 3
(RTL_PIPELINE); a code reaches the samplers one CK250 period after it is read, so the word
registered at edge n was sampled with the code of edge n - 1 (CODE_TO_WORD).

The phase detector is the Alexander detector's sign over a UI and nothing more: the data's
eye centre drifts by ppm * 1e-6 * 16 UI * 32 codes an update (earlier for a far end that is
faster), and each word votes up where the code stands early of the eye centre (wrapped to
-16 .. 16 codes, one UI, the detector's period), down where late: no noise, no inter-symbol
interference, no word without a transition. So the model is the loop's arithmetic exactly and
its detector in outline; what the bench states from it carries a margin for the rest
(tb/inputs.py).
"""

from __future__ import annotations

import dataclasses

import numpy as np

ONE_CODE = 1 << 16  # 2^-16 code units a code
FREQ_MAX = (1 << 15) - 1  # rx_cdr's FreqMax
UI_CODES = 32  # codes a UI (the detector's period)
UPDATE_UI = 16  # UI a word
RTL_PIPELINE = 3  # edges from a word's register to its vote's code step (rx_cdr stages 1 to 3)
CODE_TO_WORD = 1  # edges from a code to the word that was sampled with it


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
        pipeline: int = RTL_PIPELINE, code_to_word: int = CODE_TO_WORD) -> Run:
    """The loop closed at update 0 with freq = acc = 0 and the code start_error codes from the
    eye centre, run for `updates` updates against a far end ppm fast."""
    if updates < 1 or pipeline < 1 or code_to_word < 0:
        raise ValueError("updates and pipeline must be positive, code_to_word not negative")
    if not (0 <= kp < 1 << 16 and 0 <= ki < 1 << 16):
        raise ValueError("kp and ki are 16-bit register values")
    drift = -ppm * 1e-6 * UPDATE_UI * UI_CODES  # codes an update
    delay = pipeline + code_to_word  # edges from a code to the code step its word's vote makes
    codes = [0] * (delay + 1)  # the code at the last edges, newest last
    freq = acc = 0
    votes = [0] * pipeline  # the votes in flight, oldest first
    out_freq, out_code, out_centre = [], [], []
    code = 0
    for n in range(updates):
        centre = -start_error + drift * n
        seen = codes[-1 - code_to_word]  # the code the word of this edge was sampled with
        error = (seen - centre + UI_CODES / 2) % UI_CODES - UI_CODES / 2
        votes.append(1 if error < 0 else -1 if error > 0 else 0)
        pd = votes.pop(0)  # the vote of the word `pipeline` edges ago
        inc = max(-(ONE_CODE - 1), min(ONE_CODE - 1, freq + kp * pd))
        freq = max(-FREQ_MAX, min(FREQ_MAX, freq + ki * pd))
        acc += inc
        if acc >= ONE_CODE:
            acc -= ONE_CODE
            code += 1
        elif acc <= -ONE_CODE:
            acc += ONE_CODE
            code -= 1
        codes = codes[1:] + [code]
        out_freq.append(freq)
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
