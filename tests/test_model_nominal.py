"""model/nominal.py: the stand-in LinkParams of a typical corner (no ngspice)."""
import numpy as np
import pytest

from model import nominal, stated
from model.params import PERIOD, UI


def stage_db(f, boost, peak, fz):
    zero, fp1, fp2 = nominal.standin_stage(boost, peak, fz)
    return nominal._boost_db(zero, fp1, fp2, f)


def test_standin_zeros():
    # stage 1 keeps the sheet's zero; stage 2's moves down until two poles meet boost and peak
    assert nominal.standin_stage(5.7, 3.0e9, 118e6)[0] == 118e6
    zero = nominal.standin_stage(4.9, 2.1e9, 556e6)[0]
    assert 0.8 * 556e6 < zero < 556e6
    with pytest.raises(ValueError):
        nominal.standin_poles(4.9, 2.1e9, 556e6)


STAGES = list(zip(nominal.CTLE_BOOST_DB, nominal.CTLE_PEAK, nominal.CTLE_ZERO))


@pytest.mark.parametrize("boost, peak, fz", STAGES)
def test_standin_stage_has_the_sheets_boost_and_peak(boost, peak, fz):
    assert stage_db(1e9, boost, peak, fz) == pytest.approx(boost, abs=1e-6)
    f = np.geomspace(0.3e9, 10e9, 40001)
    assert f[np.argmax(stage_db(f, boost, peak, fz))] == pytest.approx(peak, rel=0.005)


def test_standin_cascade_adds_the_stages():
    front = nominal.standin_front_end()
    i = int(np.argmin(np.abs(front.freqs - 1e9)))  # the bin at 1.00098 GHz
    expected = sum(stage_db(front.freqs[i], *stage) for stage in STAGES)
    assert 20 * np.log10(abs(front.h[i] / front.h[0])) == pytest.approx(expected, abs=1e-3)  # h[0] at 1 MHz
    assert expected == pytest.approx(sum(nominal.CTLE_BOOST_DB), abs=0.05)
    assert 20 * np.log10(abs(front.h[0])) == pytest.approx(sum(nominal.CTLE_DC_DB), abs=0.01)
    assert abs(front.z_in[0]) == pytest.approx(100.0, rel=1e-3)


def test_unreachable_standin_fails():
    with pytest.raises(ValueError):
        nominal.standin_poles(40.0, 1.4e9, 0.22e9)


def test_nominal_params():
    params = nominal.nominal_params()
    assert np.diff(params.phase) == pytest.approx(np.full(63, 15.625e-12), rel=1e-12, abs=0)
    assert params.phase[0] == 0.0 and len(params.phase) * 15.625e-12 == pytest.approx(PERIOD, abs=0)
    for name in ("D0", "D1", "E0", "E1"):
        threshold = params.samplers[name].threshold
        assert len(threshold) == 32 and threshold[16] == 0.0
        assert np.diff(threshold) * 1e3 == pytest.approx(np.full(31, 3.2))  # rising with the code
    monitor = params.samplers["MON"].threshold
    assert len(monitor) == 128 and monitor[64] == 0.0 and monitor[65] * 1e3 == pytest.approx(3.2)
    assert params.noise == pytest.approx(stated.total_noise(nominal.FRONT_END_NOISE), abs=0)
    assert params.rj == stated.RJ
    peak = params.pulse.t0 + params.pulse.dt * np.argmax(params.pulse.v)
    assert 2e-9 < peak < 3e-9  # after the channel's 2 ns flight
    # the channel's pulse through the stand-in's poles: 0.198 V (this test's run), well below the
    # 0.8 V open-circuit level; 0.01 V of room, so a pulse of twice or half fails
    assert params.pulse.v.max() == pytest.approx(0.198, abs=0.01)
    assert params.pulse.dt <= 10e-12 and UI == 500e-12
    assert "stand-in" in nominal.__doc__
