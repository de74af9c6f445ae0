"""The interpolators' control bits: benches/lib/pi_controls.py (the benches' table) against
rtl/rx_pi_ctl.sv (the logic's flops) in Icarus over all 64 codes, and the table's own rules."""
import shutil
import subprocess
from pathlib import Path

import pytest

import pi_controls

ROOT = Path(__file__).resolve().parents[1]


def rtl_words(tmp_path, rtl=ROOT / "rtl" / "rx_pi_ctl.sv"):
    """{code: word} that the RTL's flops hold one clock after each step to a code (the bench steps
    the code register up through all 64 codes and down through them again), and its reset word."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    vvp = tmp_path / "pi_ctl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "pi_ctl_tb", str(rtl),
                           str(ROOT / "tests" / "cases" / "pi_ctl_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    lines = done.stdout.split("\n")
    assert done.returncode == 0 and "done" in lines, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    words, reset = {}, None
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0] == "reset":
            reset = int(fields[1])
        elif len(fields) == 2:
            words[int(fields[0])] = int(fields[1])
    return words, reset


def test_the_rtl_sends_the_benches_table_for_every_code(tmp_path):
    words, reset = rtl_words(tmp_path)
    assert sorted(words) == list(range(64))
    assert {code: words[code] for code in range(64)} == {code: pi_controls.word(code) for code in range(64)}
    assert reset == pi_controls.word(0) == 0x30000  # code 0: every unit on X, X on CKI, Y on CKQ


def test_a_decoder_with_a_select_inverted_is_told_apart(tmp_path):
    # SELYN sent with the wrong sense: the comparison above must see it
    bad = tmp_path / "rx_pi_ctl.sv"
    text = (ROOT / "rtl" / "rx_pi_ctl.sv").read_text()
    assert "ctl[17] = ~code[5];" in text
    bad.write_text(text.replace("ctl[17] = ~code[5];", "ctl[17] = code[5];"))
    words, _ = rtl_words(tmp_path, bad)
    assert sum(words[code] != pi_controls.word(code) for code in range(64)) == 64


def test_known_codes():
    # code 0: no unit on Y; 15: units 1..15 on Y; 16: all 16 on Y, X on CKIB; 47: units 1..15, X and Y swapped
    assert pi_controls.controls(0) == (0,) * 16 + (1, 1)
    assert pi_controls.controls(15) == (1,) * 15 + (0,) + (1, 1)
    assert pi_controls.controls(16) == (1,) * 16 + (0, 1)
    assert pi_controls.controls(17) == (1,) * 14 + (0, 1) + (0, 1)
    assert pi_controls.controls(32) == (0,) * 16 + (0, 0)
    assert pi_controls.controls(47) == (1,) * 15 + (0,) + (0, 0)
    assert pi_controls.controls(63) == (0,) * 15 + (1,) + (1, 0)
    assert [pi_controls.units_on_y(c) for c in (0, 5, 15, 16, 21, 31, 32, 37, 48, 53, 63)] == \
        [0, 5, 15, 16, 11, 1, 0, 5, 16, 11, 1]


def test_one_step_moves_one_unit_and_a_quadrant_step_one_select_more():
    for code in range(64):
        for step in (1, -1):
            a, b = pi_controls.controls(code), pi_controls.controls((code + step) % 64)
            units = sum(x != y for x, y in zip(a[:16], b[:16]))
            selects = sum(x != y for x, y in zip(a[16:], b[16:]))
            crossing = (code % 16 == 15 and step == 1) or (code % 16 == 0 and step == -1)
            assert units == 1 and selects == (1 if crossing else 0), (code, step)


def test_code_of_inverts_and_refuses_what_is_no_code():
    assert [pi_controls.code_of(pi_controls.word(c)) for c in range(64)] == list(range(64))
    with pytest.raises(ValueError):
        pi_controls.code_of(pi_controls.word(5) ^ (1 << 9))  # a hole in the thermometer
    with pytest.raises(ValueError):
        pi_controls.code_of(1 << 18)
    for bad in (-1, 64, 3.0, "7"):
        with pytest.raises(ValueError):
            pi_controls.controls(bad)
