"""The logic benches' own readers: the reset test's list of rx_digital's outputs (tb/run_reset.py
output_ports) and the simulator log's broken rules of the RTL (tb/sim.py broken_rules); and the
crossing's metastability model (tb/harness.py Metastability): which bits of a synchroniser it
may hold back, and the clocks it knows."""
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


# ---- the crossing's metastability model (tb/harness.py) ----

from types import SimpleNamespace  # noqa: E402

sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "lib")]
import harness  # noqa: E402


def test_the_first_flop_is_the_lower_half():
    assert harness.first_flop_moved(0b00, 0b01, 2) == 0b01
    assert harness.first_flop_moved(0b00, 0b10, 2) == 0  # the second flop alone moved
    assert harness.first_flop_moved(0b11, 0b10, 2) == 0b01
    # [1:0][14:0]: [0] is bits 14 .. 0, [1] bits 29 .. 15
    assert harness.first_flop_moved(0, (1 << 15) | (1 << 3) | (1 << 14), 30) == (1 << 3) | (1 << 14)
    for width in (0, 3):
        with pytest.raises(ValueError):
            harness.first_flop_moved(0, 1, width)


def test_late_bits_take_one_draw_each_from_the_lowest_up():
    draws = iter([0.1, 0.9])
    assert harness.late_bits(0b101, lambda: next(draws), 0.5) == 0b001
    draws = iter([0.9, 0.1])
    assert harness.late_bits(0b101, lambda: next(draws), 0.5) == 0b100
    taken = []
    assert harness.late_bits(0b1011, lambda: taken.append(1) or 0.0, 1.0) == 0b1011 and len(taken) == 3
    assert harness.late_bits(0b1011, lambda: 0.0, 0.0) == 0
    assert harness.late_bits(0, lambda: 0.0, 0.5) == 0
    with pytest.raises(ValueError):
        harness.late_bits(1, lambda: 0.0, 1.5)


class FakeScope:
    """A stand-in for rx_bus_cdc's scope: its signals by name, iterable like a cocotb scope."""

    def __init__(self, names):
        self.signals = {name: SimpleNamespace(_name=name) for name in names}

    def __iter__(self):
        return iter(self.signals.values())

    def __getattr__(self, name):
        try:
            return self.__dict__["signals"][name]
        except KeyError:
            raise AttributeError(name) from None


def test_the_model_knows_each_synchroniser_s_clock_and_stops_on_one_it_does_not():
    dut = SimpleNamespace(u_cdc=FakeScope(["snap_ack_sync_q", "snap_req_sync_q", "snap_q", "pulse_sync_q"]))
    model = harness.Metastability(dut, seed=1)
    assert [h._name for h in model.bus] == ["snap_ack_sync_q"]
    assert [h._name for h in model.lane] == ["pulse_sync_q", "snap_req_sync_q"]
    with pytest.raises(ValueError, match="new_sync_q"):
        harness.Metastability(SimpleNamespace(u_cdc=FakeScope(["snap_ack_sync_q", "new_sync_q"])), seed=1)
    with pytest.raises(ValueError):
        harness.Metastability(SimpleNamespace(u_cdc=FakeScope(["snap_q"])), seed=1)
