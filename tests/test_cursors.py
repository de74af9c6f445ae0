"""measure.cursors: the least-squares cursors of a sampled NRZ waveform against the bits sent."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import measure  # noqa: E402
from prbs import prbs7  # noqa: E402

UI = 500e-12
H = {-1: -0.012, 0: 0.150, 1: 0.041, 2: -0.008, 3: 0.003}  # V: a known pulse's cursors


def waveform(bits, h=H, dc=0.004, step=10e-12, lag=3):
    """A waveform through samples at n UI, v_n = dc + sum_k h_k s_(n + lag - k) (the bit
    bits[n + lag] the main cursor of sample n), linear between them on a grid of step."""
    s = 2.0 * np.asarray(bits, dtype=float) - 1.0
    n = np.arange(len(bits))
    v = np.full(len(bits), dc)
    for k, hk in h.items():
        idx = n + lag - k
        ok = (idx >= 0) & (idx < len(bits))
        v[ok] += hk * s[idx[ok]]
    t_samples = n * UI
    t = np.arange(0, t_samples[-1] + step / 2, step)
    return t, np.interp(t, t_samples, v)


def test_known_cursors_and_latency():
    bits = np.array(prbs7(300))
    t, v = waveform(bits)
    found = measure.cursors(t, v, bits, t0=10 * UI, ui=UI, count=200)
    for k, hk in H.items():
        assert found.h[k] == pytest.approx(hk, abs=1e-9)
    assert found.dc == pytest.approx(0.004, abs=1e-9)
    assert found.residual < 1e-9 and found.samples == 200
    assert (found.latency - 10 - 3) % 127 == 0  # sample n (from t0 = 10 UI) holds bit n + 10 + 3


def test_a_swapped_sign_or_a_doubled_cursor_is_told():
    bits = np.array(prbs7(300))
    swapped = {**H, 1: -H[1]}
    doubled = {**H, 0: 2 * H[0]}
    for h in (swapped, doubled):
        t, v = waveform(bits, h=h)
        found = measure.cursors(t, v, bits, t0=10 * UI, ui=UI, count=200)
        assert found.h[1] == pytest.approx(h[1], abs=1e-9) and found.h[0] == pytest.approx(h[0], abs=1e-9)


def test_noise_leaves_a_residual_and_the_cursors_near():
    bits = np.array(prbs7(300))
    t, v = waveform(bits)
    noisy = v + np.random.default_rng(1).normal(0, 2e-3, len(v))
    found = measure.cursors(t, noisy, bits, t0=10 * UI, ui=UI, count=250)
    assert found.residual == pytest.approx(2e-3, rel=0.3)
    assert found.h[0] == pytest.approx(H[0], abs=1e-3) and found.h[1] == pytest.approx(H[1], abs=1e-3)


@pytest.mark.parametrize("bad", ["bits", "few", "outside", "times"])
def test_garbled_inputs_fail(bad):
    bits = np.array(prbs7(300))
    t, v = waveform(bits)
    kwargs = dict(t0=10 * UI, ui=UI, count=200)
    if bad == "bits":
        bits = bits * 2
    elif bad == "few":
        kwargs["count"] = 20
    elif bad == "outside":
        kwargs["t0"] = t[-1]
    else:
        t = t[::-1]
    with pytest.raises(measure.MeasureError):
        measure.cursors(t, v, bits, **kwargs)
