"""The model of the whole slice at one corner: LinkParams in, the eyes' figures out.

Units: s, V; widths and margins in UI (500 ps) where named so.

run_model(params, bits):
  det_height, det_width   the deterministic eye of sum_k s_k p(t - k UI) over `bits` on the
                          lane's 10 ps grid, by the lane's measure (model/eye.py det_eye)
  eye_height              V at a BER of 1e-12 at the best phase (model/eye.py stat_eye), with
                            noise    params.noise (V rms at the sampler input)
                            rj       params.rj (s rms)
                            dj       the phase table's: the bang-bang dither, +/- its largest
                                     step or the interpolator's excursion after a quadrant step
                                     (params.excursion) if larger, and the INL of the data phase
                                     against the edge's; convolved with the far end's DJ
                                     (params.far_dj), the interpolator's supply-induced jitter
                                     (params.supply_jitter) and D1's shift against D0
                                     (params.d1_shift)
                            offset   one trim step: the largest step of D0's and D1's tables,
                                     and with it the kick-back in the window (params.kick)
  timing_margin           UI: the span of phases with BER below 1e-12, less the tracking error
                          (model/stated.py: one mean step of the phase table)
  bathtub                 BER against the sampling phase (s after the far end starts the bit)

stat_eye_map(params): the statistical eye's BER over the sampling phase and the threshold
(model/eye.py ber_map) with the same noise and jitter, on a grid of 1 mV to 10 mV beyond the
pulse's peak either way, the phases every 10 ps; stat_eye_record(figures, found): the bathtub,
that map and the eye's figures as the JSON that bench model writes (stat_eye.json, for the
datasheet's plots: model/plot_stat_eye.py).

params_at(corner, folder, ...): LinkParams from this corner's ngspice runs of the front end
(model/frontend.py AC and .noise: front_end_runs) and the figures of the other block benches, given as
arguments (phase table, samplers, aperture, t_launch).
"""

from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np

from model import eye, frontend, stated
from model.params import UI, LinkParams, Sampler
from model.pulse import FrontEnd, pulse_response


@dataclasses.dataclass
class Figures:
    """The model's figures at one corner (estimates)."""
    eye_height: float  # V at the target BER, best phase
    timing_margin: float  # UI: span less tracking
    det_height: float  # V
    det_width: float  # UI
    det_phase: float  # s: the noiseless eye's best phase after eye.SETTLE (eye.det_eye's)
    span: float  # UI: phases with BER below the target
    best_phase: float  # s: the statistical eye's best phase, after the far end starts the bit
    bathtub_phase: np.ndarray  # s
    bathtub_ber: np.ndarray
    noise: float  # V rms assumed at the sampler input
    rj: float  # s rms assumed
    dj: float  # s: the largest deterministic excursion (all the DJ terms at once)
    offset: float  # V: the residual offset assumed
    kick: float  # V: the kick-back assumed beside it
    tracking: float  # s: the CDR's tracking error subtracted
    eye_bits: int  # UIs in the deterministic eye
    ber: float  # the target BER


def run_model(params: LinkParams, bits: list[int] | np.ndarray, ber: float = stated.BER,
              tracking: float | None = None) -> Figures:
    """The figures of the module's docstring; tracking (s) defaults to one mean phase step."""
    det = eye.det_eye(params.pulse, bits)
    jitter = _jitter(params)
    data = [params.samplers[name].threshold for name in ("D0", "D1") if name in params.samplers]
    if len(data) != 2:
        raise eye.EyeError("the parameters lack the data samplers D0 and D1")
    offset = eye.residual_offset(data)
    tracking = eye.mean_step(params.phase) if tracking is None else tracking
    found = eye.stat_eye(params.pulse, params.noise, jitter, offset, tracking, UI, ber, kick=params.kick)
    return Figures(eye_height=found.height, timing_margin=found.margin, det_height=det.height, det_width=det.width, det_phase=det.phase,
                   span=found.span, best_phase=found.best_phase, bathtub_phase=found.phases, bathtub_ber=found.ber,
                   noise=params.noise, rj=params.rj, dj=float(np.max(np.abs(jitter.dj))), offset=offset, kick=params.kick,
                   tracking=tracking,
                   eye_bits=det.bits, ber=ber)


def _jitter(params: LinkParams) -> eye.Jitter:
    """The eye's jitter: params.rj and the deterministic jitter of the phase table and the stated terms."""
    dj, weights = eye.deterministic_jitter(params.phase, excursion=params.excursion, far=params.far_dj,
                                           supply=params.supply_jitter, d1_shift=params.d1_shift)
    return eye.Jitter(params.rj, dj, weights)


MAP_STEP = 1e-3  # V: the map's threshold grid
MAP_EVERY = 4  # the map's phases: every 4th of the bathtub's (10 ps)


def stat_eye_map(params: LinkParams) -> eye.BerMap:
    """The map of the module's docstring."""
    top = int(np.ceil(np.max(np.abs(params.pulse.v)) / MAP_STEP)) + 10
    return eye.ber_map(params.pulse, params.noise, _jitter(params), MAP_STEP * np.arange(-top, top + 1), UI,
                       every=MAP_EVERY)


def stat_eye_record(figures: Figures, found: eye.BerMap) -> dict:
    """The bathtub and the map about the best phase (time in UI, threshold in mV, BER; the map's
    as log10, two decimals, down to 1e-30) with the eye's figures, as bench model writes them."""
    about = lambda phases: [round(float(x), 6) for x in (np.asarray(phases) - figures.best_phase) / UI]  # noqa: E731
    return {"ber_target": figures.ber, "ui_s": UI, "best_phase_s": figures.best_phase,
            "timing_margin_ui": figures.timing_margin, "span_ui": figures.span, "tracking_ui": figures.tracking / UI,
            "eye_height_mv": figures.eye_height * 1e3, "offset_mv": figures.offset * 1e3, "kick_mv": figures.kick * 1e3,
            "noise_mv": figures.noise * 1e3, "rj_ps": figures.rj * 1e12, "dj_ps": figures.dj * 1e12,
            "bathtub": {"time_ui": about(figures.bathtub_phase), "ber": [float(b) for b in figures.bathtub_ber]},
            "map": {"time_ui": about(found.phases), "v_mv": [round(float(v) * 1e3, 3) for v in found.levels],
                    "log10_ber": np.round(np.log10(np.maximum(found.ber, 1e-30)), 2).tolist()}}


@dataclasses.dataclass
class AtCorner:
    """LinkParams of a corner with what the front end's runs gave."""
    params: LinkParams
    front: FrontEnd  # the AC run's H and Z_in
    front_noise: float  # V rms, the .noise run's output noise at the sampler input


def front_end_runs(corner, folder: Path) -> tuple[FrontEnd, float]:
    """The front end's AC run and then its .noise run at a corner (a benches/lib/spice.py
    Corner), in folder: the FrontEnd and the output noise at the sampler input (V rms). One after
    the other (and never beside another front-end run of the same bench: frontend.ONE_RUN)."""
    folder = Path(folder)
    return (frontend.ac_front_end(corner, folder / "frontend_ac"),
            frontend.noise_front_end(corner, folder / "frontend_noise"))


def params_at(corner, folder: Path, phase: np.ndarray, samplers: dict[str, Sampler], aperture: float,
              t_launch: float, sampler_noise: float = stated.SAMPLER_NOISE, rj: float = stated.RJ,
              runs: tuple[FrontEnd, float] | None = None) -> AtCorner:
    """LinkParams at a corner (a benches/lib/spice.py Corner): the pulse through the front end's
    AC run, the noise from its .noise run (root-sum-square with sampler_noise, V rms); phase (s,
    one a code), samplers, aperture (s) and t_launch (s) from the other benches; rj (s rms); the
    stated bounded terms of model/stated.py (the excursion, the far end's DJ, the supply-induced
    jitter, D1's shift and the kick-back).
    runs: the front end's two runs already made at this corner (front_end_runs), else made here."""
    front, front_noise = runs if runs is not None else front_end_runs(corner, folder)
    params = LinkParams(pulse=pulse_response(front), phase=np.asarray(phase, float), samplers=samplers,
                        t_launch=t_launch, aperture=aperture, noise=stated.total_noise(front_noise, sampler_noise), rj=rj,
                        excursion=stated.PI_EXCURSION, far_dj=stated.DJ_FAR, supply_jitter=stated.PI_SUPPLY_JITTER,
                        d1_shift=stated.D1_SHIFT, kick=stated.KICK)
    return AtCorner(params, front, front_noise)
