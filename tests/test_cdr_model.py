"""tb/cdr_model.py, the CDR loop's equations that state the logic bench's window for its
frequency-offset case (tb/inputs.py PPM_CASE), held to known answers of the model itself (it is
deterministic) and to the loop's own arithmetic: the integral word's units and sign, its
saturation, the one-step code, and the window that a doubled or halved ki falls outside."""
import numpy as np
import pytest

from tb import cdr_model, inputs

TOL_10PPM = 10 * abs(cdr_model.ppm_units(1.0))


def test_units_and_sign():
    # 1 ppm: 16 UI x 32 codes x 1e-6 = 5.12e-4 code an update, 33.554432 units of 2^-16 code;
    # a faster far end moves the eye centre earlier: a negative word
    assert cdr_model.ppm_units(1.0) == pytest.approx(-33.554432, abs=1e-9)
    assert cdr_model.ppm_units(-700.0) == pytest.approx(23488.1024, abs=1e-6)
    assert cdr_model.units_ppm(cdr_model.ppm_units(300.0)) == pytest.approx(300.0, abs=1e-9)


@pytest.mark.parametrize("ppm", [700.0, -700.0])
def test_tracks_the_offset_with_its_sign(ppm):
    run = cdr_model.run(ppm, 4096)
    settled = np.mean(run.freq[-1024:])
    assert abs(settled - cdr_model.ppm_units(ppm)) < 0.2 * abs(cdr_model.ppm_units(1.0))
    assert np.max(np.abs(np.diff(run.code))) <= 1  # one step an update at most


def test_known_reaches():
    """The model's own answers at +700 ppm from the eye centre: the mean of 32 reads (one each
    2 updates) first within 10 ppm after 1092 updates with the RTL's pipeline, 1098 without it,
    548 at twice ki and 2148 at half."""
    def reach(**kw):
        run = cdr_model.run(700.0, 4096, **kw)
        return cdr_model.reach(cdr_model.readings(run.freq, 2), cdr_model.ppm_units(700.0), TOL_10PPM, 32, 2)
    assert reach() == 1092
    assert reach(pipeline=0) == 1098
    assert reach(ki=128) == 548
    assert reach(ki=32) == 2148


def test_saturation_and_clamp():
    # 1500 ppm is beyond the integral's reach (0.5 code an update, about 977 ppm): it saturates
    run = cdr_model.run(1500.0, 4096)
    assert run.freq.min() == -cdr_model.FREQ_MAX and run.freq[-1] == -cdr_model.FREQ_MAX
    # a proportional gain of a code a vote is clamped below a code an update: still one step
    run = cdr_model.run(300.0, 3000, kp=65535)
    assert np.max(np.abs(np.diff(run.code))) == 1


def test_reach_reads_the_first_window_inside():
    freq = [0, 0, 0, 10, 10, 10, 10, 10]
    assert cdr_model.reach(freq, 10.0, 0.0, 1) == 4
    assert cdr_model.reach(freq, 10.0, 0.0, 2) == 5
    assert cdr_model.reach(freq, 10.0, 0.0, 2, step=2) == 10  # readings each 2 updates: the 5th
    assert cdr_model.reach(freq, 10.0, 5.0, 2) == 4  # mean 5 within 5 of 10
    assert cdr_model.reach(freq, -10.0, 1.0, 1) == -1
    assert cdr_model.reach([1, 2], 1.0, 0.0, 3) == -1


def test_readings_each_step():
    # the word after updates 2, 4, 6 of a run: run_freq[1], [3], [5]
    assert list(cdr_model.readings([1, 2, 3, 4, 5, 6, 7], 2)) == [2, 4, 6]
    with pytest.raises(ValueError):
        cdr_model.readings([1, 2], 0)


@pytest.mark.parametrize("bad", [dict(updates=0), dict(kp=1 << 16), dict(ki=-1), dict(pipeline=-1),
                                 dict(inc_delay=-1)])
def test_garbled_arguments_fail(bad):
    args = dict(ppm=700.0, updates=100) | bad
    with pytest.raises(ValueError):
        cdr_model.run(**args)


def test_garbled_reach_arguments_fail():
    with pytest.raises(ValueError):
        cdr_model.reach([1.0], 1.0, 0.0, 0)
    with pytest.raises(ValueError):
        cdr_model.reach([1.0], 1.0, 0.0, 1, step=0)


def test_the_benchs_window_separates_ki_off_by_two():
    low, high = inputs.ppm_reach_window()
    assert (low, high) == (790, 1570)
    case = inputs.PPM_CASE
    for ppm in case["ppms"]:
        target = cdr_model.ppm_units(ppm)
        for start in (-16.0, -8.0, 0.0, 8.0):
            def reach(ki):
                run = cdr_model.run(ppm, case["run_updates"], ki=ki, start_error=start)
                reads = cdr_model.readings(run.freq, case["read_updates"])
                return cdr_model.reach(reads, target, TOL_10PPM, case["mean_reads"], case["read_updates"])
            assert low <= reach(64) <= high
            assert reach(128) < low
            assert reach(32) > high
