"""The slow-to-fast shift of the slice's delay, for the CDR's drift ramp. Units: s, Hz.

    shift = (t_peak(ss) - t_peak(ff)) + (aperture(ss) - aperture(ff))

t_peak is the time of the pulse response's peak at the sampler input (model/pulse.py: far end,
board, channel and the front end's AC run at that corner; the peak found by a parabola through
the three samples about the largest): the channel is the same at both corners, so the shift is
the front end's, and it is where the eye's centre goes, which the CDR must follow. The front
end's group delay at 1 GHz (the Nyquist frequency of 2 Gb/s),
    tau_g(f) = -d arg H(f) / d(2 pi f),
the phase of its AC run differentiated at the grid's bin nearest 1 GHz (1.001 GHz), by the
central difference across its two neighbours (24.4 MHz each side),
is reported beside it; it can move much less than the peak, because the corners move the
CTLE's boost and bandwidth, not only its delay. The ss and ff headers are written here from
the kit's combined library (model/corners.py: sections ss and ff at 1.71 V and 100 C, 1.89 V
and 0 C, the passive corners that signoff/lane.limits.toml states), since one bench run sees one
corner. The sampler's part, its aperture delay at ss and at ff, comes from the sampler bench:
it is an argument here. A positive shift: the slow corner is later.
"""

from __future__ import annotations

import dataclasses
from pathlib import Path
from typing import Callable

import numpy as np

from model import corners, frontend
from model.params import Pulse
from model.pulse import FrontEnd, pulse_response

F_DELAY = 1e9  # Hz


@dataclasses.dataclass
class Drift:
    front_end: float  # s: t_peak(ss) - t_peak(ff)
    sampler: float  # s: aperture(ss) - aperture(ff)
    total: float  # s: their sum, the ramp's size
    group_delay_shift: float  # s: tau_g(ss) - tau_g(ff) at 1 GHz (read beside)
    peaks: dict[str, float]  # s: t_peak at each corner
    delays: dict[str, float]  # s: tau_g at each corner


def group_delay(front: FrontEnd, f: float = F_DELAY) -> float:
    """-d arg H / d omega (s) at the frequency of front.freqs nearest f, by the central
    difference of the phase (unwrapped) at its two neighbours."""
    freqs = np.asarray(front.freqs)
    i = int(np.argmin(np.abs(freqs - f)))
    if i < 2 or i >= len(freqs) - 1:
        raise ValueError(f"the front end is not known on both sides of {f:g} Hz")
    phase = np.unwrap(np.angle(front.h[i - 1:i + 2]))
    return float(-(phase[2] - phase[0]) / (2 * np.pi * (freqs[i + 1] - freqs[i - 1])))


def peak_time(pulse: Pulse) -> float:
    """The pulse's peak (s): a parabola through the largest sample and its neighbours."""
    i = int(np.argmax(pulse.v))
    if i == 0 or i == len(pulse.v) - 1:
        return pulse.t0 + pulse.dt * i
    a, b, c = pulse.v[i - 1], pulse.v[i], pulse.v[i + 1]
    return pulse.t0 + pulse.dt * (i + 0.5 * (a - c) / (a - 2 * b + c))


def shift(fronts: dict[str, FrontEnd], aperture: dict[str, float]) -> Drift:
    """The Drift from the front end at 'ss' and 'ff' and the sampler's aperture there (s)."""
    missing = [name for name in ("ss", "ff") if name not in fronts or name not in aperture]
    if missing:
        raise ValueError(f"the drift needs the corners ss and ff; missing {', '.join(missing)}")
    delays = {name: group_delay(fronts[name]) for name in ("ss", "ff")}
    peaks = {name: peak_time(pulse_response(fronts[name])) for name in ("ss", "ff")}
    front_end = peaks["ss"] - peaks["ff"]
    sampler = aperture["ss"] - aperture["ff"]
    return Drift(front_end=front_end, sampler=sampler, total=front_end + sampler,
                 group_delay_shift=delays["ss"] - delays["ff"], peaks=peaks, delays=delays)


def drift(netlist: Path, folder: Path, aperture: dict[str, float],
          ac: Callable[..., FrontEnd] = frontend.ac_front_end) -> Drift:
    """Run the front end's AC at ss and ff (headers from model/corners.py, the leaves of
    `netlist`) in folder, and give the Drift with the sampler's aperture (s) at 'ss' and 'ff'."""
    return shift(front_ends(netlist, folder, ac), aperture)


def front_ends(netlist: Path, folder: Path, ac: Callable[..., FrontEnd] = frontend.ac_front_end) -> dict[str, FrontEnd]:
    """The front end's AC runs at ss and then ff (headers from model/corners.py, the leaves of
    `netlist`) in folder/ss and folder/ff, one after the other (each holds about 0.46 GB, and takes
    its turn with the bench's other front-end runs: frontend.ONE_RUN)."""
    fronts = {}
    for name in ("ss", "ff"):
        corner = corners.corner(name, Path(folder) / name, Path(netlist))
        fronts[name] = ac(corner, Path(folder) / name / "frontend_ac")
    return fronts
