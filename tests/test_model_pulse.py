"""model/pulse.py: the pulse at the sampler input by IFFT, against physics and ngspice."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import sdd21 as ngspice_channel  # noqa: E402

from model import channel, pulse  # noqa: E402
from model.params import UI  # noqa: E402

FINE = pulse.Grid(dt=5e-12, count=2048, f_max=100e9)  # no band limit: up to Nyquist


def front(grid, h=1.0, z=100.0):
    f = grid.ac_freqs()
    return pulse.FrontEnd(f, np.full(len(f), h, complex), np.full(len(f), z, complex), "test")


def test_lossless_through_gives_a_rectangle():
    # a matched 100 ohm load halves the 100 ohm source: A/2 over one UI, edges one step long
    p = pulse.pulse_response(front(FINE), FINE, channel.through_network, None, amplitude=0.8, edge=FINE.dt)
    t = p.dt * np.arange(len(p.v))
    inside = (t >= FINE.dt) & (t < UI - 1e-15)
    outside = (t > UI + FINE.dt + 1e-15)
    assert p.v[inside] == pytest.approx(0.4, abs=1e-9)
    assert np.max(np.abs(p.v[outside])) < 1e-9
    assert np.sum(p.v) * p.dt == pytest.approx(0.4 * UI, rel=1e-6, abs=0)


def test_factor_and_sign():
    base = pulse.pulse_response(front(FINE), FINE, channel.through_network, None)
    # an open load takes the source's whole open-circuit swing: twice the matched pulse
    open_end = pulse.pulse_response(front(FINE, z=1e12), FINE, channel.through_network, None)
    assert open_end.v.max() == pytest.approx(2 * base.v.max(), rel=1e-6)
    # an inverting front end gives the pulse's mirror
    inverted = pulse.pulse_response(front(FINE, h=-1.0), FINE, channel.through_network, None)
    assert inverted.v == pytest.approx(-base.v, abs=1e-12)
    assert base.v.max() == pytest.approx(0.4, rel=1e-6)  # 0.8 V open circuit, halved


def test_pulse_matches_ngspice_channel_pulse():
    # channel/sdd21.py's pulse: 1 V, 100 ps edges, 500 ps wide, from 0.5 ns, 50 ohm a side,
    # ngspice transient at 5 ps. Tolerance 0.5 % of the peak (0.08 % seen).
    t = np.arange(4096) * 5e-12
    spice = ngspice_channel.pulse(t)
    model = pulse.pulse_response(front(pulse.GRID), board_cap=None, amplitude=1.0).at(t - 0.5e-9)
    assert np.max(np.abs(model - spice)) < 0.005 * spice.max()
    assert abs(t[np.argmax(model)] - t[np.argmax(spice)]) <= 5e-12
    assert t[np.argmax(spice)] > 2.3e-9  # after the channel's 2 ns flight


def test_board_caps_pass_the_pulse():
    # 100 nF a side: a 10 us corner, nothing of a 500 ps pulse is lost (DC bin: caps shorted)
    plain = pulse.pulse_response(front(pulse.GRID), board_cap=None)
    caps = pulse.pulse_response(front(pulse.GRID))
    assert np.max(np.abs(caps.v - plain.v)) < 1e-3 * plain.v.max()
    # the chain does use the caps: 10 nF a side takes 1/10 of the DC bin's rule's margin, and
    # the pulse moves ten times as far as with 100 nF (the caps' impedance goes as 1/C: 4.8e-4
    # against 4.8e-5 of the peak in this test's run) ...
    smaller = pulse.pulse_response(front(pulse.GRID), board_cap=10e-9)
    moved_10n = np.max(np.abs(smaller.v - plain.v))
    assert moved_10n < 1e-2 * plain.v.max()
    assert moved_10n == pytest.approx(10 * np.max(np.abs(caps.v - plain.v)), rel=0.1)
    # ... and 10 pF, whose corner lies above the first bin, is refused
    with pytest.raises(pulse.PulseError, match="shorts"):
        pulse.pulse_response(front(pulse.GRID), board_cap=10e-12)


def test_non_causal_front_end_is_refused():
    f = pulse.GRID.ac_freqs()
    ahead = pulse.FrontEnd(f, np.exp(2j * np.pi * f * 5e-9), np.full(len(f), 100.0 + 0j), "a 5 ns advance")
    with pytest.raises(pulse.PulseError, match="causal"):
        pulse.pulse_response(ahead)


def test_front_end_off_the_grid_or_garbled_fails():
    f = pulse.GRID.ac_freqs()
    with pytest.raises(pulse.PulseError, match="grid"):
        pulse.pulse_response(pulse.FrontEnd(f[:-1], np.ones(len(f) - 1), np.full(len(f) - 1, 100.0), "short"))
    bad = np.ones(len(f), complex)
    bad[10] = np.nan
    with pytest.raises(pulse.PulseError, match="NaN"):
        pulse.pulse_response(pulse.FrontEnd(f, bad, np.full(len(f), 100.0), "nan"))
    with pytest.raises(pulse.PulseError, match="zero"):
        pulse.pulse_response(pulse.FrontEnd(f, np.zeros(len(f)), np.full(len(f), 100.0), "dead"))


def test_grid_is_fine_enough():
    assert pulse.GRID.dt <= 10e-12
    assert pulse.GRID.ac_freqs()[0] == 1e6
    assert pulse.GRID.ac_freqs()[-1] <= 20e9
    assert np.diff(pulse.GRID.ac_freqs()[1:]) == pytest.approx(1 / (pulse.GRID.dt * pulse.GRID.count), rel=1e-9)


def test_cursors_at_the_peak():
    p = pulse.pulse_response(front(FINE), FINE, channel.through_network, None, edge=FINE.dt)
    peak, values = pulse.main_cursor(p)
    assert 0 < peak < UI
    assert values[0] == pytest.approx(0.4, abs=1e-9)
    assert np.max(np.abs(values[1:])) < 1e-9
