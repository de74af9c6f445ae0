"""The pi register deck's judgement (benches/blocks/pi_register.py) on measures with known answers,
and the register lines it takes from a netlist, garbled ones included. Levels in V."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import pi_register as pr  # noqa: E402

VDD = 1.71


def values(levels):
    """Measures for cases [(dy_a, dx_a, dy_b, dx_b), ...]."""
    out = {}
    for k, (dya, dxa, dyb, dxb) in enumerate(levels):
        out.update({f"dy5_{k}_a": dya, f"dx5_{k}_a": dxa, f"dy5_{k}_b": dyb, f"dx5_{k}_b": dxb})
    return out


def test_rail_distance():
    assert pr.rail_distance(0.2, VDD) == pytest.approx(0.2)
    assert pr.rail_distance(1.51, VDD) == pytest.approx(0.2)
    assert pr.rail_distance(-0.01, VDD) == 0.0


def test_known_answer():
    # case 0: the bit rises, DY ends 0.2 V under VDD; case 1: it falls, a clean register
    cases = [(0, -300), (1, -300)]
    f = pr.judge(values([(1.51, 0.0, 1.71, 0.0), (0.0, 1.71, 0.0, 1.71)]), cases, VDD)
    assert f == {"pi_register_worst_mv": 200.0, "pi_register_half_levels": 0, "pi_register_wrong": 0}


@pytest.mark.parametrize("order", [0, 1])
def test_half_level_found_in_either_order(order):
    good, half = (0.0, 1.71, 1.71, 0.0), (0.85, 0.9, 1.71, 0.0)
    levels = [good, half] if order == 0 else [half, good]
    f = pr.judge(values(levels), [(0, -200), (0, -180)], VDD)
    assert f["pi_register_half_levels"] == 1
    assert f["pi_register_worst_mv"] == pytest.approx(850.0, abs=0.1)  # DY 0.85 V from VSS


def test_wrong_final_level():
    # the bit fell (direction 1) but DY still high a period later: wrong
    f = pr.judge(values([(1.71, 0.0, 1.71, 0.0)]), [(1, 0)], VDD)
    assert f["pi_register_wrong"] == 1


def test_missing_measure_fails():
    with pytest.raises(KeyError):
        pr.judge({"dy5_0_a": 0.0}, [(0, 0)], VDD)


def test_register_lines():
    dev = "X{n} a b c d sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
    names = ["MR5MN1", "MR5MN2", "MR5SN1", "MR5SN2", "MR5IN", "MR5MP1", "MR5MP2", "MR5SP1", "MR5SP2", "MR5IP"]
    text = "\n".join(dev.format(n=n) for n in names + ["MR5KIN", "MR50MN1"])
    assert len(pr.register_lines(text, keepers=True)) == 11
    assert len(pr.register_lines(text, keepers=False)) == 10
    with pytest.raises(ValueError):   # a register with a device missing
        pr.register_lines("\n".join(dev.format(n=n) for n in names[1:]), keepers=True)
