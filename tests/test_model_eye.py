"""model/eye.py: the deterministic and statistical eyes, against known answers."""
import math

import numpy as np
import pytest

from model import eye
from model.params import UI, Pulse
from prbs import prbs7

BITS = prbs7(300)
DT = 5e-12


def q_inverse(p):
    """x with Q(x) = 0.5 erfc(x / sqrt 2) = p, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if 0.5 * math.erfc(mid / math.sqrt(2)) > p else (low, mid)
    return 0.5 * (low + high)


def rect(amplitude, cursors=(), dt=DT, start=1e-9):
    """A pulse of `amplitude` (V) over one UI from `start`, and cursors (n, V) one UI each."""
    t = dt * np.arange(int(40e-9 / dt))
    v = np.where((t >= start) & (t < start + UI - 1e-15), amplitude, 0.0)
    for n, value in cursors:
        v = v + np.where((t >= start + n * UI) & (t < start + (n + 1) * UI - 1e-15), value, 0.0)
    return Pulse(dt=dt, t0=0.0, v=v)


NONE = eye.Jitter(0.0, np.array([0.0]), np.array([1.0]))


# ---- deterministic eye ---------------------------------------------------------------------

def test_pulse_of_amplitude_a_gives_an_eye_of_2a():
    found = eye.det_eye(rect(0.1), BITS)
    assert found.height * 1e3 == pytest.approx(200.0, abs=0.01)
    assert found.width == pytest.approx(1.0, abs=0.03)
    assert found.bits == 256


def test_swapped_sign_closes_the_eye():
    # every phase but the bits' boundary (where the grid's sample sees neither) holds -2A
    found = eye.det_eye(rect(-0.1), BITS)
    assert found.height <= 0 and found.width == 0


@pytest.mark.parametrize("n, value", [(1, 0.03), (1, -0.03), (-1, 0.03), (2, -0.01)])
def test_one_cursor_takes_twice_its_size(n, value):
    # PRBS7 holds every pattern of seven bits: the worst case 2 (A - |c|) is in the bits
    found = eye.det_eye(rect(0.1, [(n, value)]), BITS)
    assert found.height * 1e3 == pytest.approx(2 * (100 - abs(value) * 1e3), abs=0.01)


def test_two_cursors_add():
    found = eye.det_eye(rect(0.1, [(1, 0.03), (2, -0.01)]), BITS)
    assert found.height * 1e3 == pytest.approx(2 * (100 - 30 - 10), abs=0.01)


def test_waveform_is_the_sum_of_pulses():
    t, v = eye.waveform(rect(0.1), [1, 0, 1, 1])
    at = lambda when: v[int(round(when / 10e-12))]  # noqa: E731
    assert at(1e-9 + 0.25e-9) == pytest.approx(0.1)  # bit 0, a one
    assert at(1e-9 + 0.75e-9) == pytest.approx(-0.1)  # bit 1, a zero
    assert at(1e-9 + 1.25e-9) == pytest.approx(0.1)


def test_bad_bits_fail():
    with pytest.raises(eye.EyeError):
        eye.det_eye(rect(0.1), [0, 1, 2] * 100)
    with pytest.raises(eye.EyeError):
        eye.det_eye(rect(0.1), [])
    with pytest.raises(eye.EyeError, match="too few"):
        eye.det_eye(rect(0.1), BITS[:100])


# ---- statistical eye -----------------------------------------------------------------------

def test_no_isi_gaussian_noise_gives_2_a_less_7_03_sigma():
    a, sigma = 0.1, 2e-3
    found = eye.stat_eye(rect(a), sigma, NONE)
    assert q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert found.height * 1e3 == pytest.approx(2 * (a - 7.034 * sigma) * 1e3, abs=0.05)


def test_noise_twice_as_large():
    one = eye.stat_eye(rect(0.1), 2e-3, NONE).height
    two = eye.stat_eye(rect(0.1), 4e-3, NONE).height
    assert (0.2 - two) == pytest.approx(2 * (0.2 - one), rel=0.01)


@pytest.mark.parametrize("value", [0.02, -0.02])
def test_one_cursor_with_noise(value):
    # ones' level: A - |c| below which half the ones (those with the cursor against them) hold
    # 2e-12, so the 1e-12 level of all ones lies Q^-1(2e-12) sigma below it
    a, sigma = 0.1, 1e-3
    found = eye.stat_eye(rect(a, [(1, value)]), sigma, NONE)
    expected = 2 * (a - abs(value) - q_inverse(2e-12) * sigma)
    assert found.height * 1e3 == pytest.approx(expected * 1e3, abs=0.05)


def test_offset_takes_twice_itself():
    plain = eye.stat_eye(rect(0.1), 1e-3, NONE).height
    shifted = eye.stat_eye(rect(0.1), 1e-3, NONE, offset=5e-3).height
    assert (plain - shifted) * 1e3 == pytest.approx(10.0, abs=0.05)


def test_dual_dirac_jitter_narrows_the_span_by_twice_itself():
    p = rect(0.1, dt=1e-12)
    plain = eye.stat_eye(p, 1e-3, NONE)
    dj = eye.Jitter(0.0, np.array([-20e-12, 20e-12]), np.array([0.5, 0.5]))
    narrowed = eye.stat_eye(p, 1e-3, dj)
    assert plain.span == pytest.approx(1.0, abs=0.01)
    assert narrowed.span == pytest.approx(1.0 - 2 * 20e-12 / UI, abs=0.01)


def test_random_jitter_narrows_the_span():
    # past the pulse's end a sample sees the neighbour's +/-A: an error half the time, so
    # BER(d) = 1/2 Q(d / rj) at a distance d from each end; 1e-12 at d = Q^-1(2e-12) rj
    rj = 5e-12
    found = eye.stat_eye(rect(0.1, dt=1e-12), 1e-3, eye.Jitter(rj, np.array([0.0]), np.array([1.0])))
    assert found.span == pytest.approx(1.0 - 2 * q_inverse(2e-12) * rj / UI, abs=0.01)
    assert found.span < 0.9  # 2 x 6.9 x 5 ps = 69 ps: not 35 ps, not 138 ps


def test_margin_is_the_span_less_tracking():
    found = eye.stat_eye(rect(0.1, dt=1e-12), 1e-3, NONE, tracking=25e-12)
    assert found.margin == pytest.approx(found.span - 0.05, abs=1e-9)


def test_bathtub_is_low_inside_and_half_outside():
    found = eye.stat_eye(rect(0.1), 1e-3, NONE)
    inside = np.abs(found.phases - found.best_phase) < 0.3 * UI
    assert np.all(found.ber[inside] < 1e-12)
    assert np.max(found.ber) == pytest.approx(0.5, abs=0.01)


def test_closed_eye_has_no_span():
    found = eye.stat_eye(rect(0.1, [(1, 0.06), (2, 0.06)]), 1e-3, NONE)
    assert found.height < 0
    assert found.span == 0.0


def test_bad_arguments_fail():
    with pytest.raises(eye.EyeError):
        eye.stat_eye(rect(0.1), -1e-3, NONE)
    with pytest.raises(eye.EyeError):
        eye.stat_eye(rect(0.1), 1e-3, NONE, ber=0.7)
    with pytest.raises(eye.EyeError):
        eye.stat_eye(Pulse(DT, 0.0, np.zeros(1000)), 1e-3, NONE)


# ---- jitter and offset from the tables -----------------------------------------------------

def test_ideal_table_gives_the_dither_alone():
    phase = np.arange(64) * 15.625e-12
    offsets, weights = eye.deterministic_jitter(phase)
    assert sorted(set(np.round(offsets * 1e12, 6))) == [-15.625, 15.625]
    assert weights.sum() == pytest.approx(1.0)


def test_inl_moves_the_data_sample():
    # code 20 late by 5 ps: its steps become 20.625 and 10.625 ps; the spacing to the edge
    # code (c + 16) shrinks at c = 20 and grows at c = 4
    phase = np.arange(64) * 15.625e-12
    phase[20] += 5e-12
    offsets, _ = eye.deterministic_jitter(phase)
    inl = np.round((offsets.reshape(64, 2).mean(axis=1)) * 1e12, 6)
    assert inl[20] == pytest.approx(-5.0 - 0.0, abs=1e-6)
    assert inl[4] == pytest.approx(5.0, abs=1e-6)
    assert np.max(np.abs(offsets)) * 1e12 == pytest.approx(20.625 + 5.0, abs=1e-6)


def test_garbled_phase_table_fails():
    with pytest.raises(eye.EyeError):
        eye.deterministic_jitter(np.array([0.0, np.nan, 1e-12]))


def test_residual_offset_is_the_largest_step_of_either_table():
    even = (np.arange(32) - 16) * 3.2e-3
    uneven = even.copy()
    uneven[20:] += 1e-3  # one step of 4.2 mV
    assert eye.residual_offset([even, uneven]) * 1e3 == pytest.approx(4.2)
    assert eye.residual_offset([uneven, even]) * 1e3 == pytest.approx(4.2)
    with pytest.raises(eye.EyeError):
        eye.residual_offset([])


def test_many_small_cursors_off_the_grid_match_the_binomial():
    # 40 cursors of 0.73 mV (off the 0.1 mV grid): X = 0.73 mV (2 B - 40), B binomial(40, 1/2),
    # plus noise sigma; the ones' 1e-12 level q solves sum_b P(b) Phi((q - x_b) / sigma) = 1e-12
    a, c, sigma, count = 0.1, 0.73e-3, 1.5e-3, 40
    found = eye.stat_eye(rect(a, [(n, c) for n in range(1, count + 1)]), sigma, NONE)
    b = np.arange(count + 1)
    weight = np.array([math.comb(count, k) for k in b]) / 2.0 ** count
    x = c * (2 * b - count)
    phi = lambda q: float(np.sum(weight * 0.5 * np.array([math.erfc(-(q - xb) / (sigma * math.sqrt(2))) for xb in x])))  # noqa: E731
    low, high = -0.2, 0.0
    for _ in range(100):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if phi(mid) < 1e-12 else (low, mid)
    assert found.height * 1e3 == pytest.approx(2 * (a + low) * 1e3, abs=0.1)
    # and not the worst case of all cursors against the bit, nor ISI ignored
    assert abs(found.height - 2 * (a - count * c - 7.034 * sigma)) > 0.5e-3 * 2
    assert abs(found.height - 2 * (a - 7.034 * sigma)) > 0.5e-3 * 2


def test_the_interpolators_excursion_widens_the_dither_only_beyond_a_step():
    phase = np.arange(64) * 15.625e-12
    offsets, _ = eye.deterministic_jitter(phase, excursion=27e-12)
    assert sorted(set(np.round(offsets * 1e12, 6))) == [-27.0, 27.0]
    offsets, _ = eye.deterministic_jitter(phase, excursion=54e-12)  # twice as far: twice the dither
    assert sorted(set(np.round(offsets * 1e12, 6))) == [-54.0, 54.0]
    offsets, _ = eye.deterministic_jitter(phase, excursion=10e-12)  # under one step: the step stands
    assert sorted(set(np.round(offsets * 1e12, 6))) == [-15.625, 15.625]
    for bad in (-1e-12, float("nan")):
        with pytest.raises(eye.EyeError):
            eye.deterministic_jitter(phase, excursion=bad)


def test_the_stated_excursion_holds_at_any_corner():
    from model import stated
    # one figure, not a table by corner name: beyond one step, far under a UI
    assert isinstance(stated.PI_EXCURSION, float) and 15.625e-12 < stated.PI_EXCURSION < 60e-12
    assert not hasattr(stated, "pi_excursion")


# ---- the stated bounded terms: far end's DJ, supply-induced jitter, D1's shift, kick-back -----

IDEAL = np.arange(64) * 15.625e-12  # s: one step a code, no INL


def distinct_ps(offsets):
    return sorted(set(np.round(np.asarray(offsets) * 1e12, 6)))


def test_far_end_dj_is_a_dual_dirac_of_half_its_peak_to_peak():
    offsets, weights = eye.deterministic_jitter(IDEAL, far=8e-12)
    assert distinct_ps(offsets) == [-19.625, -11.625, 11.625, 19.625]  # +/-15.625 dither, +/-4
    assert weights.sum() == pytest.approx(1.0) and len(set(weights)) == 1


def test_supply_jitter_is_a_dual_dirac_of_its_peak():
    offsets, _ = eye.deterministic_jitter(IDEAL, supply=9.75e-12)
    assert distinct_ps(offsets) == [-25.375, -5.875, 5.875, 25.375]


def test_d1_shift_puts_the_two_data_samplers_half_of_it_each_way():
    offsets, _ = eye.deterministic_jitter(IDEAL, d1_shift=5.3e-12)
    assert distinct_ps(offsets) == [-18.275, -12.975, 12.975, 18.275]


def test_all_terms_convolve_with_equal_weights():
    offsets, weights = eye.deterministic_jitter(IDEAL, far=8e-12, supply=9.75e-12, d1_shift=5.3e-12)
    assert len(offsets) == 64 * 2 ** 4 and weights.sum() == pytest.approx(1.0)
    assert np.max(offsets) * 1e12 == pytest.approx(15.625 + 4 + 9.75 + 2.65, abs=1e-6)
    assert np.min(offsets) == pytest.approx(-np.max(offsets), abs=1e-18)
    # the far end's and D1's halves swapped: the same set of offsets
    swapped, _ = eye.deterministic_jitter(IDEAL, far=5.3e-12, supply=9.75e-12, d1_shift=8e-12)
    assert distinct_ps(swapped) == distinct_ps(offsets)


@pytest.mark.parametrize("name", ["far", "supply", "d1_shift"])
@pytest.mark.parametrize("bad", [-1e-12, float("nan"), float("inf"), None, "5e-12"])
def test_a_missing_or_garbled_term_fails(name, bad):
    with pytest.raises(eye.EyeError):
        eye.deterministic_jitter(IDEAL, **{name: bad})


def test_each_term_narrows_the_span_by_its_spread():
    # a sample is right wherever every offset lands inside the pulse: the span is 1 UI less the
    # offsets' spread, so each term takes its own spread off beside the dither's
    p = rect(0.1, dt=1e-12)
    offsets, weights = eye.deterministic_jitter(IDEAL)
    plain = eye.stat_eye(p, 1e-3, eye.Jitter(0.0, offsets, weights)).span
    assert plain == pytest.approx(1.0 - 31.25e-12 / UI, abs=0.01)
    for kwargs, spread in ((dict(far=20e-12), 20e-12), (dict(supply=10e-12), 20e-12), (dict(d1_shift=10e-12), 10e-12)):
        offsets, weights = eye.deterministic_jitter(IDEAL, **kwargs)
        narrowed = eye.stat_eye(p, 1e-3, eye.Jitter(0.0, offsets, weights)).span
        assert (plain - narrowed) * UI == pytest.approx(spread, abs=1.5e-12), kwargs


def test_kick_takes_twice_itself_off_the_height_and_adds_to_the_offset():
    plain = eye.stat_eye(rect(0.1), 1e-3, NONE).height
    kicked = eye.stat_eye(rect(0.1), 1e-3, NONE, kick=4.8e-3).height
    assert (plain - kicked) * 1e3 == pytest.approx(9.6, abs=0.05)
    both = eye.stat_eye(rect(0.1), 1e-3, NONE, offset=3.2e-3, kick=4.8e-3).height
    alone = eye.stat_eye(rect(0.1), 1e-3, NONE, offset=8.0e-3).height
    assert both == pytest.approx(alone, abs=1e-9)
    for bad in (-1e-3, float("nan")):
        with pytest.raises(eye.EyeError):
            eye.stat_eye(rect(0.1), 1e-3, NONE, kick=bad)


def test_the_stated_terms_are_one_figure_each_from_their_sources():
    from model import stated
    # the largest magnitude of the pi bench's corners, typed in from its run (tt, ss, ff)
    assert stated.PI_VDD_SLOPE * 1e-3 * 1e12 == pytest.approx(max(abs(v) for v in (-0.736, -0.975, -0.416)))
    assert stated.PI_SUPPLY_JITTER * 1e12 == pytest.approx(9.75)  # 0.975 ps/mV x 10 mV
    assert stated.D1_SHIFT * 1e12 == pytest.approx(max(abs(v) for v in (-3.6, 5.1, -5.3, 5.3, -3.5, 5.1)))
    assert stated.SAMPLER_NOISE * 1e3 == pytest.approx(max(1.5606, 1.7806, 1.4697), abs=0.005)
    assert stated.KICK * 1e3 == pytest.approx(max(4.4, 3.5, 3.8, 4.82, 3.59, 4.04, 3.8, 3.1, 3.5))
    assert stated.RJ * 1e12 == pytest.approx(1.5, abs=1e-9)  # sqrt(1.0^2 + 0.5^2 + 1.0^2)
    assert stated.DJ_FAR * 1e12 == pytest.approx(8.0)
    for name in ("SAMPLER_NOISE", "RJ_FAR", "DJ_FAR", "PI_SUPPLY_JITTER", "D1_SHIFT", "KICK"):
        assert isinstance(getattr(stated, name), float) and getattr(stated, name) > 0, name


def test_the_map_counts_a_cursor_half_the_time_each_way():
    # ones at A +/- c: errors below v of 1/2 Q((A + c - v)/sigma) + 1/2 Q((A - c - v)/sigma), the
    # zeros' likewise above v; at v = 50 mV (A 100, c 20, sigma 10 mV) the zeros' is nil
    a, c, sigma = 0.1, 0.02, 0.01
    found = eye.ber_map(rect(a, [(1, c)]), sigma, NONE, np.array([-0.05, 0.0, 0.05]))
    best = np.argmin(np.abs(found.phases - (1e-9 + UI / 2)))
    ones = lambda v: 0.5 * q(a + c - v, sigma) + 0.5 * q(a - c - v, sigma)  # noqa: E731
    for k, v in enumerate(found.levels):
        assert found.ber[best, k] == pytest.approx(0.5 * (ones(v) + ones(-v)), rel=0.02)
    assert found.ber[best, 2] == pytest.approx(0.25 * (q(0.03, sigma) + q(0.07, sigma)), rel=0.02)
    assert found.ber.shape == (len(found.phases), 3) and np.max(found.ber) == pytest.approx(0.5, abs=0.01)


def q(x, sigma):
    return 0.5 * math.erfc(x / sigma / math.sqrt(2))


def test_a_map_without_thresholds_fails():
    with pytest.raises(eye.EyeError):
        eye.ber_map(rect(0.1), 1e-3, NONE, np.array([]))
