"""The logic benches' own readers: the reset test's list of rx_digital's outputs (tb/run_reset.py
output_ports) and the simulator log's broken rules of the RTL (tb/sim.py broken_rules)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_reset  # noqa: E402
import sim  # noqa: E402


def test_the_outputs_of_rx_digital():
    names = run_reset.output_ports()
    assert len(names) == 13 and names[0] == "pid_ctl_o" and names[-1] == "bus_rdata_o"
    assert "clk125_o" in names and "bus_clk_i" not in names and "bus_rst_ni" not in names


def test_a_header_comment_does_not_end_the_port_list(tmp_path):
    top = tmp_path / "rx_digital.sv"
    top.write_text("// a note (a, b);\n// output logic [3:0] fake_o\nmodule rx_digital (\n"
                   "  input  logic a_i,\n  output logic [3:0] b_o,\n  output logic c_o\n);\n"
                   "  output logic late_o;\nendmodule\n")
    assert run_reset.output_ports(top) == ["b_o", "c_o"]


def test_a_top_without_outputs_fails(tmp_path):
    top = tmp_path / "rx_digital.sv"
    top.write_text("module rx_digital (\n  input logic a_i\n);\nendmodule\n")
    with pytest.raises(sim.SimError):
        run_reset.output_ports(top)


def test_broken_rules_are_read_from_the_log(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("     0.00ns INFO  cocotb  running\n"
                   "ERROR: rtl/rx_bus_cdc.sv:325: rx_bus_cdc rule 2: pulse toggles 100 flipped\n"
                   "       Time: 1000  Scope: rx_digital.u_cdc\n"
                   "ERROR: some other tool's error without a rule\n"
                   "ERROR: rtl/rx_scan.sv:230: rx_scan rule 3\n"
                   "  pass rule 1 of a check: not an error\n")
    found = sim.broken_rules(log)
    assert found == ["ERROR: rtl/rx_bus_cdc.sv:325: rx_bus_cdc rule 2: pulse toggles 100 flipped",
                     "ERROR: some other tool's error without a rule",
                     "ERROR: rtl/rx_scan.sv:230: rx_scan rule 3"]
    log.write_text("     0.00ns INFO  cocotb  running\n")
    assert sim.broken_rules(log) == []


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.broken_rules(tmp_path / "none.log")
