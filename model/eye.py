"""The eyes of the model at the sampler input: deterministic over the lane's bits, and statistical.

Units: s, V; widths and margins in UI (500 ps) where named so.

Deterministic eye (det_eye): the waveform v(t) = sum_k s_k p(t - k UI), s_k = 2 b_k - 1, on the
lane's 10 ps grid, measured by benches/lib/measure.py's eye() (the lane's own measure) over the
lane's window: from 5 ns after the far end's first bit, 256 UIs (the lane: 300 bits of PRBS7
from seed 0x7f, its eye from 7 ns before the first read, 5 ns after its first bit).

Statistical eye (stat_eye), at each sampling phase tau (s after the far end starts the bit):
  ISI       X(tau) = sum_{n != 0} s_n p(tau + n UI), s_n = +/-1 with probability 1/2 each: the
            two-valued distributions of the cursors convolved on a voltage grid of dv, the
            smallest cursors first; each cursor's value is split linearly between the two
            nearest bins, which adds a known variance f (1 - f) dv^2 (f its fraction of a bin)
            that is taken off the noise's variance below;
  noise     Gaussian, sigma^2 = noise^2 - sum f (1 - f) dv^2, convolved with X (where the
            noise is below the split's own spread, at most 0.43 mV rms for 74 cursors, that
            spread stands in for it, a little pessimistically);
  offset    the sampler's residual offset after trim and the decision-dependent kick-back in
            its window, each at its bound: th = +/-(offset + kick) (the worse sign is taken);
  errors    BER_v(tau) = 1/2 P(p(tau) + X < th) + 1/2 P(-p(tau) + X > th);
  jitter    the phase moves by j = RJ + DJ: RJ Gaussian of sigma rj, DJ the discrete
            distribution `dj` (deterministic_jitter: the loop's dither, the INL, the far end's
            DJ, the supply-induced jitter and D1's shift, convolved); BER(tau) = sum_j w_j BER_v(tau + j)
            (log BER_v interpolated between the phases of the grid, j on a 0.1 ps grid);
  height    at the best phase, H = 2 (v1 - offset - kick) with v1 the level below which the
            ones' jittered distribution holds `ber`: sum_j w_j P(p(tau + j) + X(tau + j) < v1) = ber
            (j here binned to the phase grid), the zeros' level being -v1 by symmetry;
  span      the contiguous phases about the best where BER < ber (UI); the timing margin is the
            span less the CDR's tracking error.
  map       (ber_map) BER(tau, v) = sum_j w_j BER_v(tau + j; v), BER_v(tau; v) = 1/2 P(p(tau) + X < v)
            + 1/2 P(-p(tau) + X > v): the same ISI, noise and jitter at a threshold v with no
            offset (the bathtub is the worse of v = +/-(offset + kick), jittered).
Check: no ISI, noise sigma, no jitter or offset: H = 2 (A - 7.034 sigma) at 1e-12
(Q^-1(1e-12) = 7.034).
"""

from __future__ import annotations

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import measure  # noqa: E402

from model.params import PERIOD, UI, Pulse  # noqa: E402
from model.pulse import main_cursor  # noqa: E402

GRID_STEP = 10e-12  # s: the lane's waveform grid
SETTLE = 5e-9  # s: the eye's window starts this long after the far end's first bit
EYE_UIS = 256  # UIs in the deterministic eye's window
DV = 0.1e-3  # V: the statistical eye's voltage grid
DPHASE = 2.5e-12  # s: its phase grid
DJ_STEP = 0.1e-12  # s: the jitter distribution's grid
FLOOR = 1e-300  # the smallest probability kept (log of zero avoided)


class EyeError(ValueError):
    """An eye that cannot be measured: too few bits, a pulse that is empty, a bad argument."""


# ---- deterministic eye -------------------------------------------------------------------

@dataclasses.dataclass
class DetEye:
    height: float  # V: lowest one minus highest zero at the best phase
    width: float  # UI: span of phases with positive height
    phase: float  # s: the best phase, after the window's start, within a UI
    bits: int  # UIs in the eye


def waveform(pulse: Pulse, bits: list[int] | np.ndarray, ui: float = UI, step: float = GRID_STEP) -> tuple[np.ndarray, np.ndarray]:
    """t (s) and v(t) = sum_k s_k p(t - k ui) (V) on a grid of `step`, s_k = 2 b_k - 1,
    from the far end's first bit (t = 0) to the last bit's pulse end."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise EyeError("the bits must be a non-empty sequence of 0 and 1")
    per_ui = round(ui / step)
    if abs(per_ui * step - ui) > 1e-6 * ui:
        raise EyeError(f"the step {step:g} s does not divide the UI {ui:g} s")
    taps = pulse.at(step * np.arange(int(round((pulse.t0 + pulse.dt * len(pulse.v)) / step)) + 1))
    train = np.zeros(len(bits) * per_ui)
    train[::per_ui] = 2.0 * bits - 1.0
    v = np.convolve(train, taps)
    return step * np.arange(len(v)), v


def det_eye(pulse: Pulse, bits: list[int] | np.ndarray, ui: float = UI, step: float = GRID_STEP,
            settle: float = SETTLE, uis: int = EYE_UIS) -> DetEye:
    """The eye of waveform(pulse, bits) by measure.eye over [settle, settle + (uis + 3) ui];
    the window must end before the last bit's pulse peak arrives."""
    t, v = waveform(pulse, bits, ui, step)
    peak, _ = main_cursor(pulse, ui)
    t_from, t_to = settle, settle + (uis + 3) * ui
    if t_to > (len(bits) - 2) * ui + peak:
        raise EyeError(f"{len(bits)} bits are too few for an eye of {uis} UIs from {settle * 1e9:g} ns")
    try:
        found = measure.eye(t, v, np.asarray(bits), ui, t_from, t_to)
    except measure.MeasureError as error:
        raise EyeError(str(error)) from None
    return DetEye(found.height, found.width, found.phase, found.bits)


# ---- jitter ------------------------------------------------------------------------------

@dataclasses.dataclass
class Jitter:
    """Sampling-phase jitter: Gaussian rj (s rms) and a discrete DJ (offsets s, weights)."""
    rj: float  # s rms
    dj: np.ndarray  # s, offsets
    weights: np.ndarray  # their probabilities, summing to 1

    def distribution(self, step: float = DJ_STEP) -> tuple[np.ndarray, np.ndarray]:
        """Offsets (s) on a grid of step and their probabilities: DJ convolved with RJ."""
        reach = float(np.max(np.abs(self.dj))) + 8.5 * self.rj
        count = int(math.ceil(reach / step))
        grid = step * np.arange(-count, count + 1)
        out = np.zeros(len(grid))
        if self.rj > 0:
            for offset, weight in zip(self.dj, self.weights):
                # each Gaussian integrated over its bins: Phi(x + step/2) - Phi(x - step/2)
                edges = (grid[:, None] + np.array([-0.5, 0.5]) * step - offset) / (self.rj * math.sqrt(2))
                out += weight * 0.5 * np.diff(np.vectorize(math.erf)(edges), axis=1)[:, 0]
        else:
            np.add.at(out, np.clip(np.round(self.dj / step).astype(int) + count, 0, len(grid) - 1), self.weights)
        return grid, out / out.sum()


def deterministic_jitter(phase: np.ndarray, period: float = PERIOD, edge_codes: int = 16,
                         excursion: float = 0.0, far: float = 0.0, supply: float = 0.0,
                         d1_shift: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """DJ (offsets s, weights) from the phase table (s, one a code over `period`) and the stated
    bounded terms (each s, >= 0; model/stated.py):
      dither: +/- d, 1/2 each, d = max(the table's largest step, excursion): the bang-bang loop
              moves the code one step each way, and a step across a quadrant puts the edge,
              for one period, up to `excursion` beyond a code it holds (the pi bench's
              quadrant excursions, model/stated.py PI_EXCURSION);
      INL:    the data sample's place against the edge sample that the CDR locks,
              d_c = ((phase[c + 16] - phase[c]) mod period) - period/4, less its mean,
              each of the codes with the same weight (the codes the CDR walks through);
      far:    the far end's DJ, `far` peak to peak, as a dual-Dirac: +/- far/2, 1/2 each
              (DJ_FAR);
      supply: the interpolator's delay under a supply ripple, `supply` peak: +/- supply, 1/2
              each (PI_SUPPLY_JITTER, the bound of a sinusoid's delay);
      D1:     D1's sampling instant `d1_shift` from D0's plus one UI, each deciding one bit in
              two: -/+ d1_shift/2, 1/2 each (D1_SHIFT);
    all convolved: offsets o = d_c + s_1 d + s_2 far/2 + s_3 supply + s_4 d1_shift/2, s_i = +/-1,
    every combination with the same weight."""
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or len(phase) < 2 or not np.all(np.isfinite(phase)):
        raise EyeError("the phase table must be a finite list of phases, one a code")
    for name, value in (("the interpolator's excursion", excursion), ("the far end's DJ", far),
                        ("the supply-induced jitter", supply), ("D1's shift", d1_shift)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise EyeError(f"{name} must be a finite time >= 0, not {value!r}")
    codes = len(phase)
    steps = np.diff(np.concatenate([phase, [phase[0] + period]])) % period
    dither = max(float(np.max(steps)), excursion)
    spacing = (np.roll(phase, -edge_codes) - phase) % period - period * edge_codes / codes
    offsets = _dual_dirac(spacing - spacing.mean(), dither)
    for half in (far / 2, supply, d1_shift / 2):
        if half > 0:
            offsets = _dual_dirac(offsets, half)
    return offsets, np.full(len(offsets), 1.0 / len(offsets))


def _dual_dirac(offsets: np.ndarray, half: float) -> np.ndarray:
    """Each offset moved by -half and by +half (s): a dual-Dirac convolved."""
    return (offsets[:, None] + np.array([-half, half])[None, :]).ravel()


# ---- statistical eye ---------------------------------------------------------------------

@dataclasses.dataclass
class StatEye:
    phases: np.ndarray  # s: sampling phases of the bathtub (after the far end starts the bit)
    ber: np.ndarray  # BER at each phase: noise, jitter and offset included
    height: float  # V at the target BER, at the best phase (negative: closed)
    best_phase: float  # s
    span: float  # UI: contiguous phases about the best with BER below the target
    margin: float  # UI: span less the tracking error
    ber_target: float


def _isi_cdf(values: np.ndarray, noise: float, dv: float) -> tuple[np.ndarray, int]:
    """CDF of X = sum_n s_n values_n + Gaussian noise on the grid x_i = (i - m) dv; returns
    (cdf at the bins' upper edges, m). The linear split's variance is taken off the noise's."""
    pdf, m, added = np.ones(1), 0, 0.0
    for c in sorted(np.abs(values)):
        s = c / dv
        k = int(s)
        f = s - k
        added += f * (1 - f) * dv * dv
        m2 = m + k + 1
        out = np.zeros(2 * m2 + 1)
        n, base = len(pdf), m2 - m
        out[base + k:base + k + n] += (1 - f) * pdf
        out[base + k + 1:base + k + 1 + n] += f * pdf
        out[base - k:base - k + n] += (1 - f) * pdf
        out[base - k - 1:base - k - 1 + n] += f * pdf
        pdf, m = 0.5 * out, m2
    sigma2 = noise * noise - added
    if sigma2 > 0:
        sigma = math.sqrt(sigma2)
        half = int(math.ceil(8.5 * sigma / dv))
        x = dv * np.arange(-half, half + 1)
        edges = np.concatenate([x - dv / 2, [x[-1] + dv / 2]]) / (sigma * math.sqrt(2))
        kernel = 0.5 * np.diff(np.vectorize(math.erf)(edges))
        pdf, m = np.convolve(pdf, kernel / kernel.sum()), m + half
    return np.cumsum(pdf), m


def _cdf_at(cdf: np.ndarray, m: int, dv: float, x: np.ndarray | float) -> np.ndarray:
    """P(X < x) from a bin CDF: log-linear between the bins' upper edges (x_i + dv/2)."""
    edges = (np.arange(len(cdf)) - m + 0.5) * dv
    logs = np.log(np.maximum(cdf, FLOOR))
    value = np.exp(np.interp(x, edges, logs, left=math.log(FLOOR), right=0.0))
    return np.where(np.asarray(x) < edges[0] - dv, 0.0, value)


def _rows(pulse: Pulse, noise: float, reach: float, ui: float, dv: float,
          dphase: float) -> tuple[float, np.ndarray, list, np.ndarray]:
    """The main cursor's peak (s) and, at the phases taus = peak + k dphase over +/-(ui + reach),
    the CDF of each phase's ISI and noise (_isi_cdf) and its main cursor h0 (V)."""
    peak, _ = main_cursor(pulse, ui)
    if not np.max(np.abs(pulse.v)) > 0:
        raise EyeError("the pulse is zero")
    rows = int(math.ceil((ui + reach) / dphase)) + 2
    taus = peak + dphase * np.arange(-rows, rows + 1)
    span_end = pulse.t0 + pulse.dt * (len(pulse.v) - 1)
    cdfs, h0 = [], np.empty(len(taus))
    for index, tau in enumerate(taus):
        n = np.arange(-int(tau // ui), int((span_end - tau) // ui) + 1)
        values = pulse.at(tau + n * ui)
        h0[index] = values[n == 0][0]
        cdfs.append(_isi_cdf(values[n != 0], noise, dv))
    return peak, taus, cdfs, h0


def stat_eye(pulse: Pulse, noise: float, jitter: Jitter, offset: float = 0.0, tracking: float = 0.0,
             ui: float = UI, ber: float = 1e-12, dv: float = DV, dphase: float = DPHASE,
             kick: float = 0.0) -> StatEye:
    """The statistical eye of the module's docstring. noise: V rms at the sampler input;
    offset: V, the residual offset's magnitude; tracking: s, the CDR's tracking error; kick: V,
    the decision-dependent kick-back in the sampler's window (model/stated.py KICK)."""
    if not (noise >= 0 and offset >= 0 and tracking >= 0 and jitter.rj >= 0 and kick >= 0):
        raise EyeError("noise, offset, kick-back, tracking error and rj must be zero or positive")
    offset = offset + kick  # both bounded, both taken at their bound against the bit
    if not 0 < ber < 0.5:
        raise EyeError(f"a target BER lies between 0 and 0.5, not {ber}")
    offsets, weights = jitter.distribution()
    peak, taus, cdfs, h0 = _rows(pulse, noise, float(np.max(np.abs(offsets))), ui, dv, dphase)

    def ber_v(th: float) -> np.ndarray:
        return np.array([0.5 * (_cdf_at(c, m, dv, th - h) + _cdf_at(c, m, dv, -th - h)) for (c, m), h in zip(cdfs, h0)])

    base = np.maximum(ber_v(offset), ber_v(-offset))
    inner = np.abs(taus - peak) <= ui + 1e-15
    log_base = np.log(np.maximum(base, FLOOR))
    moved = taus[inner][:, None] + offsets[None, :]
    jittered = np.exp(np.interp(moved, taus, log_base)) @ weights
    phases = taus[inner]

    # Height: the ones' level at `ber`, first without jitter at every phase (the best of
    # them found), then under the jitter binned to the phase grid at the phases about it.
    shift = np.round(offsets / dphase).astype(int)
    bins = np.unique(shift)
    binned = np.array([weights[shift == b].sum() for b in bins])
    first = int(np.nonzero(inner)[0][0])
    levels = dv * np.arange(-int(math.ceil((np.max(np.abs(h0)) + 1e-3) / dv)) - 1,
                            int(math.ceil((np.max(np.abs(h0)) + 1e-3) / dv)) + 2)

    def ones_level(row: int, members: list[tuple[int, float]]) -> float:
        """v1: sum_r w_r P(h0_r + X_r < v1) = ber, interpolated on the grid `levels`."""
        mass = sum(w * _cdf_at(*cdfs[r], dv, levels - h0[r]) for r, w in members)
        above = np.nonzero(mass >= ber)[0]
        if len(above) == 0:
            return float(levels[-1])
        i = int(above[0])
        if i == 0:
            return float(levels[0])
        a, b = math.log(max(mass[i - 1], FLOOR)), math.log(mass[i])
        return float(levels[i - 1] + dv * (math.log(ber) - a) / (b - a))

    plain = np.array([ones_level(first + row, [(first + row, 1.0)]) for row in range(len(phases))])
    centre = _middle(plain >= plain.max() - 1e-9, int(np.argmax(plain)))
    heights = {}
    for row in range(max(0, centre - 8), min(len(phases), centre + 9)):
        members = [(first + row + b, w) for b, w in zip(bins, binned) if 0 <= first + row + b < len(taus)]
        heights[row] = 2 * (ones_level(first + row, members) - offset)
    best = max(heights, key=heights.get)
    height = heights[best]

    span = 0.0
    below = jittered < ber
    if below.any() and not below[best]:
        runs = np.split(np.arange(len(below)), np.nonzero(np.diff(below.astype(int)))[0] + 1)
        longest = max((run for run in runs if below[run[0]]), key=len)
        best = int(longest[len(longest) // 2])
    if below[best]:
        logs = np.log(np.maximum(jittered, FLOOR))
        target = math.log(ber)
        low = best
        while low > 0 and below[low - 1]:
            low -= 1
        high = best
        while high < len(phases) - 1 and below[high + 1]:
            high += 1
        left = phases[low] - (dphase * (target - logs[low]) / (logs[low - 1] - logs[low]) if low > 0 else 0.0)
        right = phases[high] + (dphase * (target - logs[high]) / (logs[high + 1] - logs[high]) if high < len(phases) - 1 else 0.0)
        span = (right - left) / ui
    return StatEye(phases=phases, ber=jittered, height=height, best_phase=float(phases[best]), span=span,
                   margin=span - tracking / ui, ber_target=ber)


@dataclasses.dataclass
class BerMap:
    phases: np.ndarray  # s: sampling phases (after the far end starts the bit)
    levels: np.ndarray  # V: thresholds at the sampler input
    ber: np.ndarray  # BER at each phase (rows) and threshold (columns)


def ber_map(pulse: Pulse, noise: float, jitter: Jitter, levels: np.ndarray, ui: float = UI, dv: float = DV,
            dphase: float = DPHASE, every: int = 4) -> BerMap:
    """BER(tau, v) of the module's docstring at the thresholds `levels` (V) and at every
    `every`-th phase of stat_eye's bathtub (peak +/- ui on its grid of dphase); noise V rms."""
    levels = np.asarray(levels, float)
    if not (noise >= 0 and jitter.rj >= 0) or levels.ndim != 1 or levels.size == 0 or every < 1:
        raise EyeError("a map needs noise and rj of zero or more, a list of thresholds and a step of 1 or more")
    offsets, weights = jitter.distribution()
    peak, taus, cdfs, h0 = _rows(pulse, noise, float(np.max(np.abs(offsets))), ui, dv, dphase)
    logs = np.log(np.maximum([0.5 * (_cdf_at(c, m, dv, levels - h) + _cdf_at(c, m, dv, -levels - h))
                              for (c, m), h in zip(cdfs, h0)], FLOOR))
    phases = taus[np.abs(taus - peak) <= ui + 1e-15][::every]
    moved = phases[:, None] + offsets[None, :]
    out = np.array([np.exp(np.interp(moved, taus, logs[:, k])) @ weights for k in range(len(levels))]).T
    return BerMap(phases=phases, levels=levels, ber=out)


def _middle(mask: np.ndarray, index: int) -> int:
    """The middle of the run of True in mask that holds index (a plateau's centre)."""
    low = high = index
    while low > 0 and mask[low - 1]:
        low -= 1
    while high < len(mask) - 1 and mask[high + 1]:
        high += 1
    return (low + high) // 2


def residual_offset(thresholds: list[np.ndarray]) -> float:
    """One trim step (V): the largest step between adjacent codes of the given threshold tables."""
    steps = [np.max(np.abs(np.diff(np.asarray(t, float)))) for t in thresholds]
    if not steps or not np.all(np.isfinite(steps)):
        raise EyeError("no threshold table to take a trim step from")
    return float(max(steps))


def mean_step(phase: np.ndarray, period: float = PERIOD) -> float:
    """The phase table's mean step (s): its full turn over its codes."""
    return period / len(phase)
