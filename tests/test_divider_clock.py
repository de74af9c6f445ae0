"""flow/rx_digital.sdc's rx_divider_q: the flop that drives a port, found from the port's net back
through single-input cells whatever its name, as the SDC puts clk125 on it. Run in OpenROAD on
small netlists of the kit's hd cells: the divider behind an output buffer and a clock buffer is
found (not the inverter on its feedback); a port behind a two-input gate, one driven from an
input port, and one nine buffers from its flop stop with an error. No OpenROAD, no kit: fails."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def divider_proc() -> str:
    text = (ROOT / "flow" / "rx_digital.sdc").read_text()
    found = re.findall(r"^proc rx_divider_q .*?^}\n", text, re.M | re.S)
    assert len(found) == 1, "rx_digital.sdc holds no single proc rx_divider_q"
    return found[0]


def trace(tmp_path: Path, body: str) -> subprocess.CompletedProcess:
    assert shutil.which("openroad"), "no openroad on PATH"
    assert (HD / "lef" / "sky130_fd_sc_hd.lef").is_file(), f"no hd cells under {HD}"
    (tmp_path / "n.v").write_text("module top (clk_i, rst_ni, a_i, q_o);\n"
                                  "  input clk_i; input rst_ni; input a_i; output q_o;\n" + body + "endmodule\n")
    (tmp_path / "t.tcl").write_text(
        f"read_lef {HD}/techlef/sky130_fd_sc_hd__nom.tlef\nread_lef {HD}/lef/sky130_fd_sc_hd.lef\n"
        f"read_liberty {HD}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\nread_verilog n.v\nlink_design top\n"
        + divider_proc() + 'puts "found = [get_full_name [rx_divider_q q_o]]"\n')
    return subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "t.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


FLOP = ("  wire q, qn;\n"
        "  sky130_fd_sc_hd__dfrtp_1 div_cell (.CLK(clk_i), .D(qn), .RESET_B(rst_ni), .Q(q));\n"
        "  sky130_fd_sc_hd__inv_1 fb_cell (.A(q), .Y(qn));\n")


def test_the_divider_behind_a_tree_and_an_output_buffer_is_found(tmp_path):
    done = trace(tmp_path, FLOP + "  wire b;\n  sky130_fd_sc_hd__clkbuf_4 tree_cell (.A(q), .X(b));\n"
                 "  sky130_fd_sc_hd__buf_2 out_cell (.A(b), .X(q_o));\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.findall(r"^found = (\S+)$", done.stdout, re.M) == ["div_cell/Q"]


@pytest.mark.parametrize("body, why", [
    (FLOP + "  sky130_fd_sc_hd__and2_1 gate_cell (.A(q), .B(a_i), .X(q_o));\n", "not as a buffer"),
    ("  sky130_fd_sc_hd__buf_2 out_cell (.A(a_i), .X(q_o));\n", "0 drivers"),
    (FLOP + "".join(f"  wire w{i};\n  sky130_fd_sc_hd__buf_1 b{i} (.A({'q' if i == 0 else f'w{i - 1}'}), .X(w{i}));\n"
                    for i in range(8)) + "  sky130_fd_sc_hd__buf_1 b8 (.A(w7), .X(q_o));\n", "no register within"),
])
def test_a_port_not_driven_by_a_flop_through_buffers_stops(tmp_path, body, why):
    done = trace(tmp_path, body)
    assert done.returncode != 0 and "found =" not in done.stdout
    assert why in done.stdout + done.stderr
