"""tb/rtl_log.py: the RTL's rule checks counted off a simulator's log (the logic bench fails
one check a line), on logs made for the test (tests/cases/rtl_log_*.log)."""
import subprocess
import shutil
from pathlib import Path

import pytest

from tb import rtl_log

CASES = Path(__file__).resolve().parent / "cases"


def test_a_log_with_known_error_lines():
    errors = rtl_log.rule_errors(CASES / "rtl_log_errors.log")
    # 3 rule 1, 1 rule 2, 1 assertion without a message, 1 $fatal, 1 error without a place;
    # cocotb's own ERROR line and a quoted ERROR are not the RTL's
    assert len(errors) == 7
    assert [e.level for e in errors].count("FATAL") == 1
    assert errors[1] == rtl_log.RuleError("ERROR", "/work/rtl/rx_cdr.sv", 482, "rx_cdr rule 2: acc 70000")
    assert errors[4].message == "" and errors[4].rule == "rx_pi_ctl.sv:107"
    assert errors[6].file == "" and errors[6].line == 0
    grouped = rtl_log.by_rule(errors)
    assert [(rule, count) for rule, count, _ in grouped] == [
        ("rx_digital rule 1", 3), ("rx_cdr rule 2", 1), ("rx_pi_ctl.sv:107", 1), ("rx_cdr rule 8", 1),
        ("the simulator's own error without a place", 1)]
    assert grouped[0][2].line == 231


def test_a_log_without_errors():
    assert rtl_log.rule_errors(CASES / "rtl_log_clean.log") == []
    assert rtl_log.by_rule([]) == []


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(rtl_log.LogError, match="missing"):
        rtl_log.rule_errors(tmp_path / "cocotb_logic.log")


def test_icarus_prints_what_is_counted(tmp_path):
    """The format counted is Icarus 13's: a failing assertion with and without a message, and
    one that passes."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    source = tmp_path / "t.sv"
    source.write_text("module t;\n  initial begin\n    #1 assert (1 == 0) else $error(\"t rule 1: x %0d\", 3);\n"
                      "    #1 assert (0);\n    #1 assert (1) else $error(\"t rule 2\");\n    $finish;\n  end\nendmodule\n")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "t.vvp"), str(source)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True, timeout=60)
    log = tmp_path / "t.log"
    log.write_text(done.stdout + done.stderr)
    errors = rtl_log.rule_errors(log)
    assert [(e.rule, e.line) for e in errors] == [("t rule 1", 3), ("t.sv:4", 4)]
