"""The stated inputs of the logic's benches: the link's parameters with stated sampler offsets,
the far end's sequences, the model's eye centre and the benches' limits (all by count).

The parameters are model/nominal.py's typical-corner stand-in (no process corner bears on the
logic). Each sampler is given a stated input-referred offset, so that the calibration has a
code to find away from the mid code, in both directions:
  D0 +10 mV, D1 -7 mV, E0 +20 mV, E1 -15 mV, MON +40 mV  (within the trims' reach: sa_dac5
  reaches about +/-51 mV at 3.2 mV a code, sa_dac7 +/-205 mV)
and, for the case where the calibration cannot succeed, E1 at +80 mV, beyond sa_dac5's reach.
"""

from __future__ import annotations

import copy

import numpy as np

from model.nominal import nominal_params
from model.params import LinkParams, Sampler

OFFSETS = {"D0": 10e-3, "D1": -7e-3, "E0": 20e-3, "E1": -15e-3, "MON": 40e-3}  # V
OUT_OF_REACH = ("E1", 80e-3)  # V: beyond the 5-bit trim's +/-51 mV

LIMITS = {
    "cal_cycles": 1500,      # calibration done within (160 steps of 9 cycles: 1440)
    "timeout_cycles": 400,   # a 40-step time-out within (40 steps of 9 cycles: 360)
    "lock_cycles": 1500,     # CDR lock flag within (12 us; two 256-update windows and the pull-in)
    "centre_cycles": 256,    # the data code averaged over, after lock
    "centre_codes": 4,       # data code within this of the model's eye centre (1/8 UI)
    "prbs_words": 1000,      # 16,000 bits without a PRBS7 error after each lock
    "flip_fields": ["d0", "d1", "d0", "d1", "d0", "d1", "d0", "d1", "d0", "d1"],  # 10 errors injected
    "flip_spacing": 50,      # CK250 periods between injected errors
    "scan_grid_steps": 1,    # scan edges within one grid step of the model's
}
# The scan's grid: phase offsets -16 .. 14 codes in steps of 2 (the UI about the data code),
# threshold offsets -52 .. 72 DAC codes in steps of 4 (about -166 to +230 mV about the trimmed
# zero, 52 with MON's +40 mV: the DAC's reach); the dwell in words (128 monitor bits: every UI
# position of PRBS7's 127, at the monitor's even UIs, once).
SCAN_GRID = {"ph_min": -16, "ph_max": 14, "ph_step": 2, "thr_min": -52, "thr_max": 72, "thr_step": 4,
             "dwell": 16}


def with_offsets(params: LinkParams, offsets: dict[str, float]) -> LinkParams:
    """A copy of params whose samplers' thresholds carry these input-referred offsets (V)."""
    params = copy.deepcopy(params)
    for name, offset in offsets.items():
        params.samplers[name] = Sampler(threshold=np.asarray(params.samplers[name].threshold) + offset)
    return params


def bench_params() -> tuple[LinkParams, LinkParams]:
    """The bench's parameters, and those of the case where calibration cannot succeed."""
    base = with_offsets(nominal_params(), OFFSETS)
    name, offset = OUT_OF_REACH
    return base, with_offsets(base, {name: offset - OFFSETS[name]})
