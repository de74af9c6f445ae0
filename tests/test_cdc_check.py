"""The crossings' structure check (flow/cdc_check.py): rx_digital's own netlist passes with every
crossing of rx_bus_cdc found and named; copies of the RTL with one planted crossing bug each
(tests/cases/cdc_*.patch) fail on the flops they break; small designs of its other cases, and a
check that cannot run (no Yosys, a missing file, a netlist it cannot read), fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import cdc_check  # noqa: E402


def run(capsys, *args):
    code = cdc_check.main([str(a) for a in args])
    out, err = capsys.readouterr()
    return code, out, err


def patched(tmp_path, patch):
    """A copy of rtl/ with one planted bug applied."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    done = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "cases" / patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "rtl"


def small(tmp_path, source, top="t"):
    """A small design of two clocks through YOSYS_SCRIPT into a JSON netlist."""
    sv = tmp_path / f"{top}.sv"
    sv.write_text(source)
    netlist = tmp_path / f"{top}.json"
    script = tmp_path / "synth.ys"
    script.write_text(cdc_check.YOSYS_SCRIPT.format(top=top, files=sv, json=netlist))
    done = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return netlist


def line(out, kind, destination):
    """The report's line of this kind whose destination is this vector."""
    found = [text for text in out.splitlines() if text.startswith(f"{kind}: {destination}")]
    assert len(found) == 1, f"{kind} {destination} in:\n{out}"
    return found[0]


def test_the_real_netlist_passes_and_names_every_crossing(tmp_path, capsys):
    code, out, err = run(capsys, "--keep", tmp_path)
    assert code == 0, out + err
    assert "cdc_violations = 0" in out and "cdc_check: PASS" in out
    assert out.startswith("domains: bus_clk_i ") and ", clk250_i " in out.splitlines()[0]
    # rx_bus_cdc's header: every 2-flop synchroniser, bus to lane and lane to bus.
    for first, source, output in [
            ("u_cdc.set_req_sync_q[0]", "u_cdc.set_req_q (bus_clk_i)", "u_cdc.set_req_sync_q[1]"),
            ("u_cdc.set_ack_sync_q[0]", "u_cdc.set_ack_q (clk250_i)", "u_cdc.set_ack_sync_q[1]"),
            ("u_cdc.pulse_sync_q[0:2]", "u_cdc.pulse_tgl_q[0:2] (bus_clk_i)", "u_cdc.pulse_sync_q[3:5]"),
            ("u_cdc.ack_sync_q[0]", "u_cdc.ack_tgl_q (bus_clk_i)", "u_cdc.ack_sync_q[1]"),
            ("u_cdc.snap_req_sync_q[0]", "u_cdc.snap_req_q (bus_clk_i)", "u_cdc.snap_req_sync_q[1]"),
            ("u_cdc.snap_ack_sync_q[0]", "u_cdc.snap_ack_q (clk250_i)", "u_cdc.snap_ack_sync_q[1]"),
            ("u_cdc.lane_in_rst_sync_q[0]", "u_cdc.lane_run_q (clk250_i)", "u_cdc.lane_in_rst_sync_q[1]")]:
        assert line(out, "synchroniser", first + " ").endswith(f"<- {source}: output {output}")
    # The two handshakes' words, each under its synchronised request or acknowledgement.
    assert line(out, "handshake", "u_cdc.set_lane_q[0:106] (clk250_i; clk125_q rising; 107 flops)").endswith(
        "<- u_cdc.set_hold_q[0:106] (bus_clk_i): enable from u_cdc.set_req_sync_q[1]")
    # The flags (STATUS) ride the snapshot with the words: no flag has a synchroniser of its own.
    assert line(out, "handshake", "u_cdc.snap_shadow_q[0:133] (bus_clk_i; bus_clk_i rising; 134 flops)").endswith(
        "<- u_cdc.snap_q[0:133] (clk250_i): enable from u_cdc.snap_ack_sync_q[1]")
    assert "flag_sync_q" not in out and "flag_launch_q" not in out
    assert line(out, "reset synchroniser", "u_cdc.bus_rst_lane_sync_q[0] ").endswith(
        "<- bus_rst_sync_q[1] (bus_clk_i): output u_cdc.bus_rst_lane_sync_q[1]")
    assert "crossings = 251 (handshake 241, reset synchroniser 1, synchroniser 9)" in out


@pytest.mark.parametrize("patch, violation, count", [
    ("cdc_sync_inverter.patch", "u_cdc.pulse_sync_q[0:2] (clk250_i; clk125_q rising; 3 flops) <- "
     "u_cdc.pulse_tgl_q[0:2] (bus_clk_i): its output drives a $_NOT_", 3),
    ("cdc_flag_one_flop.patch", "u_cdc.lane_in_rst_sync_q[0] (bus_clk_i; bus_clk_i rising; 1 flops) <- "
     "u_cdc.lane_run_q (clk250_i): its output drives a ", 1),
    ("cdc_word_no_handshake.patch", "u_cdc.snap_shadow_q[0:133] (bus_clk_i; bus_clk_i rising; 134 flops) <- "
     "u_cdc.snap_q[0:133] (clk250_i): its enable reaches no synchroniser's output of its domain", 134),
])
def test_a_planted_crossing_bug_fails(tmp_path, capsys, patch, violation, count):
    code, out, err = run(capsys, "--rtl", patched(tmp_path, patch))
    assert code == 1, out + err
    assert f"VIOLATION: {violation}" in out
    assert f"cdc_violations = {count}\n" in out
    assert sum(text.startswith("VIOLATION") for text in out.splitlines()) == 1


TWO_CLOCKS = """module t (input logic a_clk_i, b_clk_i, rst_ni, d_i, output logic [1:0] q_o);
  logic a_q, b_q;
  logic [1:0] sync_q;
  always_ff @(posedge a_clk_i or negedge rst_ni) if (!rst_ni) a_q <= 1'b0; else a_q <= d_i;
  always_ff @(posedge b_clk_i or negedge rst_ni)
    if (!rst_ni) sync_q <= '0; else sync_q <= {sync_q[0], a_q};
  always_ff @(posedge b_clk_i or negedge rst_ni) if (!rst_ni) b_q <= 1'b0; else b_q <= %s;
  assign q_o = {sync_q[1], b_q};
endmodule
"""


def test_a_small_synchroniser_passes_and_a_crossing_into_logic_fails(tmp_path, capsys):
    good = small(tmp_path, TWO_CLOCKS % "~b_q")
    code, out, _ = run(capsys, "--json", good, "--top", "t")
    assert code == 0 and "synchroniser: sync_q[0] (b_clk_i; b_clk_i rising; 1 flops) <- a_q (a_clk_i)" in out
    (tmp_path / "bad").mkdir()
    bad = small(tmp_path / "bad", TWO_CLOCKS % "a_q ^ b_q")
    code, out, _ = run(capsys, "--json", bad, "--top", "t")
    assert code == 1 and "VIOLATION: b_q (b_clk_i; b_clk_i rising; 1 flops) <- a_q (a_clk_i)" in out
    assert "its D is not a function of one flop of the other domain alone; no enable" in out


def test_a_clock_from_logic_a_latch_and_one_domain_cannot_be_checked(tmp_path, capsys):
    gated = small(tmp_path, "module t (input logic clk_i, en_i, d_i, output logic q_o);\n"
                  "  always_ff @(posedge (clk_i & en_i)) q_o <= d_i;\nendmodule\n")
    code, _, err = run(capsys, "--json", gated, "--top", "t")
    assert code == 2 and "a clock made by logic" in err
    (tmp_path / "latch").mkdir()
    latch = small(tmp_path / "latch", "module t (input logic en_i, d_i, output logic q_o);\n"
                  "  always_latch if (en_i) q_o = d_i;\nendmodule\n")
    code, _, err = run(capsys, "--json", latch, "--top", "t")
    assert code == 2 and "is a latch" in err
    (tmp_path / "one").mkdir()
    one = small(tmp_path / "one", "module t (input logic clk_i, d_i, output logic q_o);\n"
                "  always_ff @(posedge clk_i) q_o <= d_i;\nendmodule\n")
    code, _, err = run(capsys, "--json", one, "--top", "t")
    assert code == 2 and "1 clock domains (clk_i), not 2" in err


def test_a_check_that_cannot_run_fails(tmp_path, capsys, monkeypatch):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"rx_digital": {"cells": ')
    assert run(capsys, "--json", garbled)[0] == 2
    assert run(capsys, "--json", tmp_path / "none.json")[0] == 2
    unknown = tmp_path / "unknown.json"
    unknown.write_text('{"modules": {"rx_digital": {"ports": {}, "netnames": {}, "cells": '
                       '{"c": {"type": "$add", "port_directions": {}, "connections": {"A": [2], "Y": [3]}}}}}}')
    code, _, err = run(capsys, "--json", unknown)
    assert code == 2 and "of a type the check does not know ($add)" in err
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "rtl" / "rx_bus_cdc.sv").write_text("module rx_bus_cdc (input logic a_i);\n  assign = ;\nendmodule\n")
    code, _, err = run(capsys, "--rtl", tmp_path / "rtl")
    assert code == 2 and "yosys stopped" in err
    (tmp_path / "rtl" / "rx_bus_cdc.sv").unlink()
    code, _, err = run(capsys, "--rtl", tmp_path / "rtl")
    assert code == 2 and "missing RTL" in err
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err = run(capsys)
    assert code == 2 and "yosys is not installed" in err


def test_an_unsynchronised_enable_and_a_reset_into_logic_fail(tmp_path, capsys):
    netlist = small(tmp_path, """module t (input logic a_clk_i, b_clk_i, rst_ni, [3:0] d_i, output logic [4:0] q_o);
  logic a_go_q, a_rst_q, b_q;
  logic [3:0] a_q, b_word_q;
  always_ff @(posedge a_clk_i or negedge rst_ni)
    if (!rst_ni) {a_go_q, a_rst_q, a_q} <= '0; else {a_go_q, a_rst_q, a_q} <= {~a_go_q, ~d_i[0], d_i};
  always_ff @(posedge b_clk_i or negedge rst_ni)
    if (!rst_ni) b_word_q <= '0; else if (a_go_q) b_word_q <= a_q;
  always_ff @(posedge b_clk_i or negedge a_rst_q) if (!a_rst_q) b_q <= 1'b0; else b_q <= ~b_q;
  assign q_o = {b_word_q, b_q};
endmodule
""")
    code, out, _ = run(capsys, "--json", netlist, "--top", "t")
    assert code == 1 and "cdc_violations = 5" in out
    assert ("VIOLATION: b_word_q[0:3] (b_clk_i; b_clk_i rising; 4 flops) <- a_go_q (a_clk_i), a_q[0:3] (a_clk_i): "
            "its enable comes from the other domain unsynchronised (a_go_q)") in out
    assert ("VIOLATION: b_q (b_clk_i; b_clk_i rising; 1 flops) <- a_rst_q (a_clk_i): a reset from the other domain "
            "into a flop that is no reset synchroniser (its D is not a constant)") in out
