"""tb/train.py scan_eye on a rectangular pulse with no ISI, whose eye is known: one run of the
scan in Icarus (about 40 s), in a file of its own so that make test runs it beside the scan on
model/nominal.py's parameters (test_scan_eye.py). Units: mV in the comparisons.
"""

from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from model.nominal import nominal_params
from model.params import Pulse
from tb import train


def test_scan_of_a_rectangular_pulse(tmp_path):
    """A rectangular pulse of 150 mV over one UI (no ISI): the eye is +/-150 mV at every phase,
    a height of 300 mV within two DAC steps (6.4 mV) below and half a step above per edge; its
    width the whole UI less the CDR's dither at the crossing (30 to 32 codes)."""
    amplitude = 0.150
    params = dataclasses.replace(nominal_params(), pulse=Pulse(dt=5e-12, t0=0.0, v=np.full(101, amplitude)),
                                 noise=0.5e-3, rj=0.5e-12)
    scan = train.scan_eye(params, tmp_path / "rect")
    assert 2 * amplitude * 1e3 - 6.4 <= scan.height * 1e3 <= 2 * amplitude * 1e3 + 3.2
    assert scan.top * 1e3 == pytest.approx(-scan.bottom * 1e3, abs=3.2)
    assert 30 / 32 - 1e-9 <= scan.width <= 1 + 1e-9
