"""tb/cdr_model.py, the CDR loop's equations that state the logic bench's window for its
frequency-offset case (tb/inputs.py PPM_CASE), held to rtl/rx_cdr.sv in Icarus (the code and the
integral word edge by edge for a fixed sequence of words' votes: one update of delay more or
less is told apart), to known answers of the model itself (it is deterministic) and to the
loop's own arithmetic: the integral word's units and sign, its saturation, the one-step code,
and the window that a doubled or halved ki falls outside."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tb import cdr_model, inputs

ROOT = Path(__file__).resolve().parents[1]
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
    2 updates) first within 10 ppm after 1076 updates with the RTL's pipeline (3 updates from
    the word's edge to the code's), 1090 and 1058 with one update less and more, 1082 without
    the two added stages, 540 at twice ki and 2154 at half."""
    def reach(**kw):
        run = cdr_model.run(700.0, 4096, **kw)
        return cdr_model.reach(cdr_model.readings(run.freq, 2), cdr_model.ppm_units(700.0), TOL_10PPM, 32, 2)
    assert cdr_model.RTL_PIPELINE == 3
    assert reach() == 1076
    assert reach(pipeline=2) == 1090
    assert reach(pipeline=4) == 1058
    assert reach(pipeline=1) == 1082
    assert reach(ki=128) == 540
    assert reach(ki=32) == 2154


@pytest.mark.parametrize("ppm", [700.0, -700.0])
def test_known_dither(ppm):
    """The integral word's rms over the last 1024 of 4096 updates (tb/inputs.py's figure): 4.17
    ppm with the RTL's pipeline, 1.71 with one update less, 5.00 with one more."""
    def dither(pipeline):
        return cdr_model.dither_ppm(cdr_model.run(ppm, 4096, pipeline=pipeline).freq, 1024)
    assert dither(cdr_model.RTL_PIPELINE) == pytest.approx(4.17, abs=0.02)
    assert dither(2) == pytest.approx(1.71, abs=0.02)
    assert dither(4) == pytest.approx(5.00, abs=0.02)


def test_dither_known_answer():
    # +/-1 ppm alternating about any mean: 1 ppm rms; the first updates left out
    unit = cdr_model.ppm_units(1.0)
    assert cdr_model.dither_ppm([1e6, 1e6] + [5 * unit + unit, 5 * unit - unit] * 4, 8) == pytest.approx(1.0)
    assert cdr_model.dither_ppm([0.0, 0.0, 2 * unit, 2 * unit], 2) == 0.0
    for settled in (0, 1, 5):
        with pytest.raises(ValueError):
            cdr_model.dither_ppm([0.0, 1.0, 2.0, 3.0], settled)


def rtl_response(tmp_path, votes):
    """rx_cdr's code (mod 64) and integral word after each edge n, given votes[n] as the vote of
    the word registered at edge n (tests/cases/cdr_loop_tb.sv)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    vvp = tmp_path / "cdr_loop.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "cdr_loop_tb", str(ROOT / "rtl" / "rx_cdr.sv"),
                           str(ROOT / "tests" / "cases" / "cdr_loop_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    hexfile = tmp_path / "votes.hex"
    hexfile.write_text("".join({1: "1\n", 0: "0\n", -1: "f\n"}[v] for v in votes))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+votes={hexfile}", f"+count={len(votes)}"],
                          capture_output=True, text=True, timeout=60)
    lines = done.stdout.split("\n")
    assert done.returncode == 0 and "done" in lines, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    rows = [[int(x) for x in line.split()] for line in lines if len(line.split()) == 3]
    assert [row[0] for row in rows] == list(range(len(votes) + 4))
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def test_the_rtl_loop_is_the_models_edge_by_edge(tmp_path):
    # 300 words mostly up, 300 mostly down, 200 at random: the code climbs, turns and wanders
    rng = np.random.default_rng(1)
    votes = np.concatenate([rng.choice([1, 0, -1], 300, p=[0.8, 0.1, 0.1]),
                            rng.choice([1, 0, -1], 300, p=[0.1, 0.1, 0.8]),
                            rng.choice([1, 0, -1], 200)])
    votes = [int(v) for v in votes] + [0] * 4
    code, freq = rtl_response(tmp_path, votes[:-4])
    assert np.ptp(code) > 8 and np.ptp(freq) > 4096  # the case moves both
    for pipeline in (2, 3, 4):
        model_freq, model_code = cdr_model.respond(votes, pipeline=pipeline)
        same = np.array_equal(model_code % 64, code) and np.array_equal(model_freq, freq)
        assert same == (pipeline == cdr_model.RTL_PIPELINE), f"pipeline {pipeline}"


def test_respond_known_answer():
    # two up votes, then none: the integral word 64 after edge 2 (one vote), 128 after edge 3;
    # the increments 16384 (edge 2), 16448 (3), then 128 an edge: the code steps at the edge
    # after the accumulated increments pass 2^16 (16384 + 16448 + 128 * k >= 65536: k = 256)
    freq, code = cdr_model.respond([1, 1] + [0] * 300)
    assert list(freq[:4]) == [0, 0, 64, 128] and freq[-1] == 128
    assert np.flatnonzero(np.diff(code))[0] + 1 == 3 + 256 + 1
    down_freq, down_code = cdr_model.respond([-1, -1] + [0] * 300)
    assert list(down_freq[:4]) == [0, 0, -64, -128]
    assert np.array_equal(down_code, -code)


def test_saturation_and_clamp():
    # 1500 ppm is beyond the integral's reach (0.5 code an update, about 977 ppm): it saturates,
    # and stays there but for the code's slips of a UI, which turn a few votes round (over the
    # second half of the run 92.7 % of the updates at -FREQ_MAX, never above -30719)
    run = cdr_model.run(1500.0, 4096)
    assert run.freq.min() == -cdr_model.FREQ_MAX
    assert np.mean(run.freq[2048:] == -cdr_model.FREQ_MAX) == pytest.approx(0.927, abs=0.002)
    assert run.freq[2048:].max() == -cdr_model.FREQ_MAX + 32 * 64  # 32 votes of ki up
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


@pytest.mark.parametrize("bad", [dict(updates=0), dict(kp=1 << 16), dict(ki=-1), dict(pipeline=0),
                                 dict(inc_delay=-1)])
def test_garbled_arguments_fail(bad):
    args = dict(ppm=700.0, updates=100) | bad
    with pytest.raises(ValueError):
        cdr_model.run(**args)


@pytest.mark.parametrize("votes", [[1, 2], [1, -2], [0.5]])
def test_garbled_votes_fail(votes):
    with pytest.raises(ValueError):
        cdr_model.respond(votes)


def test_garbled_reach_arguments_fail():
    with pytest.raises(ValueError):
        cdr_model.reach([1.0], 1.0, 0.0, 0)
    with pytest.raises(ValueError):
        cdr_model.reach([1.0], 1.0, 0.0, 1, step=0)


def test_the_benchs_window_separates_ki_off_by_two():
    low, high = inputs.ppm_reach_window()
    assert (low, high) == (780, 1598)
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
