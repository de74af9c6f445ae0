"""model/drift.py and model/corners.py: the slow-to-fast delay shift, and the corners' headers."""
from pathlib import Path

import numpy as np
import pytest

from model import corners, drift, pulse

ROOT = Path(__file__).resolve().parents[1]


def delayed(tau, grid=pulse.GRID):
    """A matched front end that is a pure delay tau (s)."""
    f = grid.ac_freqs()
    return pulse.FrontEnd(f, np.exp(-2j * np.pi * f * tau), np.full(len(f), 100.0 + 0j), f"delay {tau:g}")


def test_group_delay_of_a_delay_and_of_an_rc():
    assert drift.group_delay(delayed(37e-12)) * 1e12 == pytest.approx(37.0, abs=1e-6)
    f = pulse.GRID.ac_freqs()
    rc = 100e-12
    front = pulse.FrontEnd(f, 1 / (1 + 2j * np.pi * f * rc), np.full(len(f), 100.0 + 0j), "rc")
    w = 2 * np.pi * f[np.argmin(np.abs(f - 1e9))]  # the bin at 1.000977 GHz
    assert drift.group_delay(front) * 1e12 == pytest.approx(rc / (1 + (w * rc) ** 2) * 1e12, rel=1e-3)


def test_shift_is_slow_less_fast_in_both_orders():
    aperture = {"ss": 80e-12, "ff": 50e-12}
    later = drift.shift({"ss": delayed(60e-12), "ff": delayed(20e-12)}, aperture)
    assert later.front_end * 1e12 == pytest.approx(40.0, abs=0.5)
    assert later.group_delay_shift * 1e12 == pytest.approx(40.0, abs=1e-6)
    assert later.sampler * 1e12 == pytest.approx(30.0)
    assert later.total * 1e12 == pytest.approx(70.0, abs=0.5)
    earlier = drift.shift({"ss": delayed(20e-12), "ff": delayed(60e-12)}, {"ss": 50e-12, "ff": 80e-12})
    assert earlier.total * 1e12 == pytest.approx(-70.0, abs=0.5)


def test_shift_needs_both_corners():
    with pytest.raises(ValueError, match="ff"):
        drift.shift({"ss": delayed(0.0)}, {"ss": 0.0, "ff": 0.0})
    with pytest.raises(ValueError, match="ss"):
        drift.shift({"ss": delayed(0.0), "ff": delayed(0.0)}, {"ff": 0.0})


def test_drift_runs_ss_and_ff_with_their_headers(tmp_path):
    seen = {}

    def fake_ac(corner, folder):
        seen[corner.name] = corner
        return delayed({"ss": 30e-12, "ff": 10e-12}[corner.name])

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaves\n")
    found = drift.drift(netlist, tmp_path, {"ss": 0.0, "ff": 0.0}, ac=fake_ac)
    assert found.front_end * 1e12 == pytest.approx(20.0, abs=0.5)
    assert seen["ss"].netlist == netlist and seen["ss"].vdd == 1.71 and seen["ff"].temp == 0.0
    assert ".temp 100" in seen["ss"].header.read_text()


def test_corner_headers_follow_the_limits_file(tmp_path):
    table = corners.corners()
    assert table["ss"]["vdd"] == 1.71 and table["ss"]["temp"] == 100
    assert table["ff"]["vdd"] == 1.89 and table["ff"]["temp"] == 0
    ss = corners.header("ss", tmp_path).read_text()
    assert "parameters_fet_ss.spice" in ss and "parameters_res_high.spice" in ss and "cap_high" in ss
    assert "res_nom" not in ss and ".param vdd=1.71" in ss and ".temp 100" in ss
    ff = corners.header("ff", tmp_path).read_text()
    assert "parameters_fet_ff.spice" in ff and "parameters_res_low.spice" in ff and "res_low__cap_low" in ff
    tt = corners.header("tt", tmp_path).read_text()
    assert "parameters_res_nom.spice" in tt and "res_typical__cap_typical" in tt and ".param vdd=1.8" in tt
    for text in (ss, ff, tt):
        for line in text.splitlines():
            if line.startswith(".include"):
                assert Path(line.split()[1]).is_file()


def test_unknown_section_fails():
    with pytest.raises(ValueError):
        corners.section_lines("nosuchcorner")
