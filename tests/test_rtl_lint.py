"""The logic is clean in the three tools it is written for: Icarus 13 (-g2012), Verilator's lint
and Yosys's read_slang; a missing tool fails, as a check that can't run."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "rtl" / f"{name}.sv") for name in
           ("rx_gearbox", "rx_cdr", "rx_trim_search", "rx_offset_cal", "rx_prbs_check", "rx_scan", "rx_mon_align",
            "rx_regs", "rx_bus_cdc", "rx_pi_ctl", "rx_digital")]


def run(command, tmp_path):
    tool = command[0]
    assert shutil.which(tool), f"the tool {tool} is not installed"
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_icarus_clean(tmp_path):
    code, text = run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "rx.vvp"), "-s", "rx_digital", *SOURCES],
                     tmp_path)
    assert code == 0 and "warning" not in text.lower(), text


def test_verilator_lint_clean(tmp_path):
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_digital", *SOURCES], tmp_path)
    assert code == 0 and "%Warning" not in text, text


def test_yosys_read_slang_clean(tmp_path):
    script = f"read_slang --top rx_digital {' '.join(SOURCES)}; hierarchy -check -top rx_digital; proc; check -assert"
    code, text = run(["yosys", "-q", "-p", script], tmp_path)
    assert code == 0, text


@pytest.mark.parametrize("tool", ["iverilog", "verilator", "yosys"])
def test_a_garbled_source_fails(tool, tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module rx_digital(input logic a_i, output logic b_o);\n  assign b_o = ;\nendmodule\n")
    command = {"iverilog": ["iverilog", "-g2012", "-o", str(tmp_path / "x.vvp"), str(bad)],
               "verilator": ["verilator", "--lint-only", "-Wall", str(bad)],
               "yosys": ["yosys", "-q", "-p", f"read_slang {bad}"]}[tool]
    code, _ = run(command, tmp_path)
    assert code != 0
