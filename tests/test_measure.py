"""The lane's measurements on signals with known answers, and on garbled input."""
import numpy as np
import pytest

import measure
from measure import MeasureError
from prbs import prbs7

UI, STEP = 500e-12, 5e-12


def nrz(bits, amplitude=0.2, post=0.0, jitter=0.0, t0=1e-9, pad=3e-9):
    """Sharp-edged NRZ (+/-amplitude) with a first post-cursor of post * amplitude, and a
    transition into bit k at t0 + k UI + jitter * (+1 if bit k+1 is 1 else -1)."""
    t = np.arange(0, t0 + len(bits) * UI + pad, STEP)
    s = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    v = np.zeros_like(t)
    for k in range(len(bits)):
        shift = jitter * (s[k + 1] if k + 1 < len(bits) else 1.0)
        start = t0 + k * UI + shift
        end = t0 + (k + 1) * UI + (jitter * (s[k + 2] if k + 2 < len(bits) else 1.0))
        inside = (t >= start) & (t < end)
        v[inside] = amplitude * (s[k] + post * (s[k - 1] if k else 0.0))
    return t, v


def test_eye_height_and_width_known():
    bits = prbs7(200)
    t, v = nrz(bits, amplitude=0.2, post=0.1, jitter=50e-12)
    eye = measure.eye(t, v, bits, UI, 3e-9, 3e-9 + 150 * UI)
    assert eye.height == pytest.approx(2 * 0.2 * (1 - 0.1), rel=1e-6)  # 360 mV, not 720 or 180
    assert eye.width == pytest.approx((UI - 2 * 50e-12) / UI, abs=0.011)  # 0.8 UI
    # The best phase lies inside the open part of the UI, 50 ps or more from each boundary.
    offset = (3e-9 + eye.phase - 1e-9) % UI
    assert 50e-12 <= offset <= UI - 50e-12
    assert bits[eye.latency] == (1 if np.interp(3e-9 + eye.phase, t, v) > 0 else 0)


def test_eye_of_inverted_signal_is_closed():
    bits = prbs7(200)
    t, v = nrz(bits, amplitude=0.2, post=0.1, jitter=50e-12)
    eye = measure.eye(t, -v, bits, UI, 3e-9, 3e-9 + 150 * UI)
    assert eye.height < 0 and eye.width == 0


def test_eye_worst_one_early_or_late():
    bits = prbs7(200)
    t, v = nrz(bits)
    ones = [k for k, b in enumerate(bits) if b and 10 <= k <= 140]
    for k in (ones[0], ones[-1]):  # one weak bit, early in the window or late
        w = v.copy()
        w[(t >= 1e-9 + k * UI) & (t < 1e-9 + (k + 1) * UI)] = 0.05
        eye = measure.eye(t, w, bits, UI, 3e-9, 3e-9 + 150 * UI)
        assert eye.height == pytest.approx(0.05 + 0.2, rel=1e-6)


def test_eye_refuses_bad_input():
    bits = prbs7(200)
    t, v = nrz(bits)
    with pytest.raises(MeasureError):
        measure.eye(t, v, bits, UI, 3e-9, t[-1] + 1e-9)  # window outside the waveform
    with pytest.raises(MeasureError):
        measure.eye(t, v, bits[:20], UI, 3e-9, 3e-9 + 150 * UI)  # fewer bits sent than UIs
    with pytest.raises(MeasureError):
        measure.eye(np.sort(np.random.default_rng(1).uniform(0, t[-1], len(t))), v, bits, UI, 3e-9, 60e-9)
    with pytest.raises(MeasureError):
        measure.eye(t, v, bits, 501e-12, 3e-9, 60e-9)  # a step that does not divide the UI


def test_align_finds_latency_and_counts_errors():
    sent = np.array(prbs7(400))
    for latency, wrong in ((37, [3]), (90, [250])):  # an error early, then one late
        got = sent[latency:latency + 256].copy()
        got[wrong] ^= 1
        found = measure.align(sent, got)
        assert (found.latency, found.errors, found.bits) == (latency, 1, 256)


def test_align_refuses_inverted_or_empty():
    sent = np.array(prbs7(400))
    with pytest.raises(MeasureError, match="no latency aligns"):
        measure.align(sent, 1 - sent[10:266])
    with pytest.raises(MeasureError):
        measure.align(sent, np.array([], dtype=int))
    with pytest.raises(MeasureError):
        measure.align(sent[:100], sent[:200])
    with pytest.raises(MeasureError):
        measure.align(sent, np.full(256, 2))


def test_interleave_order():
    a = np.array([[1, 2, 3, 4], [5, 6, 7, 8]])
    b = a + 10
    assert list(measure.interleave(a, b)) == [1, 11, 2, 12, 3, 13, 4, 14, 5, 15, 6, 16, 7, 17, 8, 18]
    with pytest.raises(MeasureError):
        measure.interleave(a, b[:1])


def test_crossings_and_read_bits():
    t = np.arange(0, 10e-9, 5e-12)
    ck = np.where((t % 4e-9) < 2e-9, 0.0, 1.8)  # rises at 2, 6 ns; falls at 4, 8 ns
    assert measure.crossings(t, ck, 0.9, "rise") == pytest.approx([2e-9, 6e-9], abs=5e-12)
    assert measure.crossings(t, ck, 0.9, "fall") == pytest.approx([4e-9, 8e-9], abs=5e-12)
    q = np.where(t < 5e-9, 1.8, 0.0)
    assert measure.read_bits(t, [q, 1.8 - q], np.array([3e-9, 7e-9]), 1.8).tolist() == [[1, 0], [0, 1]]
    with pytest.raises(MeasureError):
        measure.read_bits(t, [q], np.array([]), 1.8)
    with pytest.raises(MeasureError):
        measure.crossings(t, ck, 0.9, "up")


def test_energy_known_and_sign():
    t = np.arange(0, 100e-9, 5e-12)
    i_vdd = np.full_like(t, -10e-3)  # ngspice: a source that delivers has negative current
    v_iref = np.full_like(t, 0.7)
    e = measure.energy_per_bit(t, i_vdd, 1.8, v_iref, 20e-6, 10e-9, 90e-9, 2e9)
    assert e == pytest.approx((1.8 * 10e-3 + 0.7 * 20e-6) / 2e9, rel=1e-9)  # 9.007 pJ
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.energy_per_bit(t, -i_vdd, 1.8, v_iref * 0, 20e-6, 10e-9, 90e-9, 2e9)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, i_vdd, 1.8, v_iref, 20e-6, 90e-9, 10e-9, 2e9)


def test_load_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    table = measure.load_table(good, ["v(a)", "V(B)"])
    assert list(table["V(B)"]) == [2, 2, 2]
    with pytest.raises(MeasureError, match="lacks"):
        measure.load_table(good, ["v(c)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(MeasureError, match="not numbers"):
        measure.load_table(bad, ["v(a)"])
    with pytest.raises(MeasureError, match="no waveform"):
        measure.load_table(tmp_path / "none.txt", ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1 2\n1e-12 1\n2e-12 1\n")
    with pytest.raises(MeasureError):
        measure.load_table(short, ["v(a)"])
