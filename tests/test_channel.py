"""The bench's channel: its loss at 1 GHz, and its pulse in ngspice against the FFT of its SDD21."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "channel"))
import sdd21  # noqa: E402


def test_loss_at_1ghz():
    loss = -20 * np.log10(abs(sdd21.sdd21(np.array([0.5e9, 1e9, 1.5e9]))))
    assert 14.0 <= loss[1] <= 14.6  # the specification's channel: 14 dB at 1 GHz
    assert loss[0] < loss[1] < loss[2]  # more loss with frequency


def test_pulse_matches_fft_of_sdd21():
    t = np.arange(4096) * 5e-12  # 20.48 ns, 48.8 MHz bins
    spice = sdd21.pulse(t)
    fft = sdd21.fft_pulse(t)
    peak = spice.max()
    # a 1 V pulse, halved by the terminations, then this channel's loss: 0.205 V in ngspice and
    # 0.206 V by the FFT (this test's runs); 0.01 V of room, so a pulse of twice or half fails
    assert peak == pytest.approx(0.205, abs=0.01)
    assert np.max(np.abs(spice - fft)) < 0.03 * peak
    # The peak arrives after the 2 ns flight time, in both.
    assert abs(t[np.argmax(spice)] - t[np.argmax(fft)]) <= 10e-12
    assert t[np.argmax(spice)] > 2.3e-9


def test_dc_is_resistive_divider():
    low = sdd21.sdd21(np.array([1e3, 2e3, 3e3]))[0]
    assert low.real == pytest.approx(100 / 103, rel=0.01)  # 3 ohm of line between 50 ohm ends
