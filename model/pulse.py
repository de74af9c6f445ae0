"""The pulse response at the sampler input, from the far end through board, channel and front end.

Units: s, V, Hz, ohm. The chain, differential, at each frequency f of the grid:

    far end Vs (100 ohm: 50 ohm a side) -> board caps (100 nF a side) -> channel -> front end
    V_pad / Vs = Z_in / (A Z_in + B + Z_s (C Z_in + D)),   [A B; C D] = caps . channel
    V_out / Vs = H_fe(f) V_pad / Vs

with Z_in the front end's differential input impedance at the pads and H_fe = V_out / V_pad
(model/frontend.py: an ngspice AC run, or a stated stand-in). The far end's pulse is one UI
of `amplitude` (V, open circuit, differential) with straight edges of `edge` from 0 to 100 %,
the leading edge starting at t = 0 (benches/lib/farend.py: 0.8 V, the 1.6 Vppd swing's upper
half, and 100 ps, i.e. 60 ps from 20 to 80 %). The pulse at the sampler input is
p = IFFT(FFT(source) * V_out/Vs) on the grid below.

Frequency grid (Grid): dt = 5 ps, 8192 points, a window of 40.96 ns; bins every 24.41 MHz up
to the 100 GHz Nyquist frequency. The chain is evaluated at the bins up to f_max = 20 GHz and
taken as zero above: the channel's ladder is beyond its LC cut-off (10.2 GHz) there, its SDD21
at 20 GHz below -1000 dB (tests/test_model_channel.py holds it below -200 dB). The DC bin is
the chain at f_dc = 1 MHz with the board caps as shorts: the caps pass no DC, and their
10 us tail (100 nF a side into 200 ohm of loop) spreads a bit's area over 20000 UIs, 5e-5
of a cursor a UI, which a 41 ns window would otherwise fold back as a false offset of
every cursor (board caps so small that they are not shorts at the first bin, over 1 % of the
200 ohm loop there, are refused). Causality check: whatever the chain holds that is not causal, or a tail longer
than the window, folds into the window's end; the last 10 % (4.1 ns) must stay below 1e-3 of
the pulse's peak, or the pulse is refused. The pulse returned is the window less that guard.
"""

from __future__ import annotations

import dataclasses
from typing import Callable

import numpy as np

from model import channel as channel_mod
from model.params import UI, Pulse

AMPLITUDE = 0.8  # V: the far end's open-circuit differential level, half its 1.6 Vppd swing
EDGE = 100e-12  # s, 0 to 100 % (60 ps from 20 to 80 %)
Z_SOURCE = 100.0  # ohm, the far end's differential source impedance
GUARD = 0.1  # share of the window at its end held for the causality check
CAUSAL_LIMIT = 1e-3  # largest |p| in the guard, over the pulse's peak


class PulseError(ValueError):
    """A pulse that cannot be made: a front end off the grid, or a response that is not causal."""


@dataclasses.dataclass(frozen=True)
class Grid:
    """The time and frequency grid of the pulse."""
    dt: float = 5e-12  # s, time step
    count: int = 8192  # points in the window
    f_max: float = 20e9  # Hz: the chain is zero above it
    f_dc: float = 1e6  # Hz: the frequency that stands for DC

    @property
    def bins(self) -> np.ndarray:
        """Hz: the FFT's bins, 0 to Nyquist."""
        return np.fft.rfftfreq(self.count, self.dt)

    @property
    def used(self) -> int:
        """Bins evaluated (the DC bin and those up to f_max)."""
        return int(np.count_nonzero(self.bins <= self.f_max * (1 + 1e-12)))

    def ac_freqs(self) -> np.ndarray:
        """Hz: where the front end must be known: f_dc, then the bins above 0 up to f_max."""
        return np.concatenate([[self.f_dc], self.bins[1:self.used]])


GRID = Grid()


@dataclasses.dataclass
class FrontEnd:
    """The front end, pads to sampler input, at the frequencies of a Grid's ac_freqs():
    h = V_out / V_pad (differential, V/V), z_in = V_pad / I_pad (differential, ohm)."""
    freqs: np.ndarray  # Hz
    h: np.ndarray  # V/V, complex
    z_in: np.ndarray  # ohm, complex
    source: str  # where it comes from: the run, or the stand-in's statement


def source_pulse(t: np.ndarray, amplitude: float = AMPLITUDE, edge: float = EDGE, ui: float = UI) -> np.ndarray:
    """The far end's pulse (V): amplitude * (r(t) - r(t - ui)), r rising 0 to 1 over [0, edge]."""
    ramp = lambda x: np.clip(x / edge, 0.0, 1.0)  # noqa: E731
    return amplitude * (ramp(t) - ramp(t - ui))


def chain_transfer(front: FrontEnd, grid: Grid = GRID,
                   channel: Callable[[np.ndarray], object] = channel_mod.channel_network,
                   board_cap: float | None = channel_mod.BOARD_CAP, z_source: float = Z_SOURCE) -> np.ndarray:
    """V_out / Vs at grid.ac_freqs() (first entry: DC, the caps as shorts)."""
    freqs = grid.ac_freqs()
    if len(front.freqs) != len(freqs) or not np.allclose(front.freqs, freqs, rtol=1e-9, atol=0):
        raise PulseError("the front end is not known at the grid's frequencies (Grid.ac_freqs())")
    if not (np.all(np.isfinite(front.h)) and np.all(np.isfinite(front.z_in))):
        raise PulseError("the front end's response holds NaN or infinite values")
    abcd = channel(freqs).a
    if board_cap is not None:
        # The DC bin's rule holds while the caps are near shorts at the first bin: under 1 % of
        # the loop's impedance (source and load, 200 ohm) there.
        if 2 / (2 * np.pi * freqs[1] * board_cap) > 0.01 * 2 * z_source:
            raise PulseError(f"board caps of {board_cap:g} F are not shorts at the grid's first bin "
                             f"({freqs[1]:g} Hz): the DC bin's rule does not hold")
        caps = channel_mod.board_caps_network(freqs, board_cap).a
        caps[0] = np.eye(2)  # DC: the caps as shorts (see the module's docstring)
        abcd = caps @ abcd
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    zl = front.z_in
    pad = zl / (a * zl + b + z_source * (c * zl + d))
    return front.h * pad


def pulse_response(front: FrontEnd, grid: Grid = GRID,
                   channel: Callable[[np.ndarray], object] = channel_mod.channel_network,
                   board_cap: float | None = channel_mod.BOARD_CAP, amplitude: float = AMPLITUDE,
                   edge: float = EDGE, ui: float = UI, z_source: float = Z_SOURCE) -> Pulse:
    """The pulse at the sampler input: IFFT(FFT(source_pulse) * chain_transfer), on grid.
    Raises PulseError when the guard at the window's end holds more than 1e-3 of the peak."""
    t = grid.dt * np.arange(grid.count)
    response = np.zeros(len(grid.bins), complex)
    transfer = chain_transfer(front, grid, channel, board_cap, z_source)
    response[:grid.used] = transfer
    response[0] = transfer[0].real
    v = np.fft.irfft(np.fft.rfft(source_pulse(t, amplitude, edge, ui)) * response, grid.count)
    keep = int(round(grid.count * (1 - GUARD)))
    peak = np.max(np.abs(v[:keep]))
    if not np.isfinite(peak) or peak <= 0:
        raise PulseError("the pulse is zero or not finite")
    folded = np.max(np.abs(v[keep:]))
    if folded > CAUSAL_LIMIT * peak:
        raise PulseError(f"the pulse is not causal within its window: {folded / peak:.2e} of its peak "
                         f"in the window's last {GUARD:.0%} (limit {CAUSAL_LIMIT:g})")
    return Pulse(dt=grid.dt, t0=0.0, v=v[:keep])


def cursors(pulse: Pulse, phase: float, ui: float = UI) -> np.ndarray:
    """Cursor values (V) p(phase + n ui) for n = 0, 1, ... while inside the pulse's record."""
    span = pulse.t0 + pulse.dt * (len(pulse.v) - 1)
    return pulse.at(phase + ui * np.arange(int((span - phase) // ui) + 1))


def main_cursor(pulse: Pulse, ui: float = UI) -> tuple[float, np.ndarray]:
    """The phase (s) of the pulse's peak (the middle of its top where it is flat) and the cursors
    (V) at that phase, the main one at index round((peak - phase0) / ui) of cursors(pulse,
    phase0), phase0 = peak mod ui."""
    top = int(np.argmax(pulse.v))
    flat = np.abs(pulse.v - pulse.v[top]) <= 1e-9 * max(abs(pulse.v[top]), 1e-30)
    low = high = top
    while low > 0 and flat[low - 1]:
        low -= 1
    while high < len(flat) - 1 and flat[high + 1]:
        high += 1
    peak = pulse.t0 + pulse.dt * 0.5 * (low + high)
    return peak, cursors(pulse, peak % ui, ui)
