"""The drawn pi's wiring figures (benches/blocks/pi_wires.py) on small netlists with known answers,
and on garbled input. Capacitances in F, compared in fF."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import pi_wires as pw  # noqa: E402


def netlist(extra: dict[str, float] | None = None, lines: list[str] | None = None) -> str:
    """Every twin at 20 fF to VSS, op 1 fF to gxn and 2 fF to CKI, op 0.5 fF to VDD; extra adds
    'a b' -> farads; lines are added as they stand."""
    caps = {f"{a} VSS": 20e-15 for pair in pw.TWINS for a in pair}
    caps.update({"op gxn": 1e-15, "op CKI": 2e-15, "op VDD": 0.5e-15})
    caps.update(extra or {})
    body = [f"C{k} {pair} {value:.6e}" for k, (pair, value) in enumerate(caps.items())]
    return "\n".join(["* test", ".subckt pi CKI VDD VSS", "X0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      *body, *(lines or []), ".ends", ".end"]) + "\n"


def test_known_answer():
    f = pw.figures(netlist())
    # op: 20 + 1 + 2 + 0.5 = 23.5 fF, on 20 fF: 17.5 % apart; gxn and CKI each 21 / 22 fF
    assert f["pi_wire_op_ff"] == pytest.approx(23.5, abs=0.01)
    assert f["pi_wire_on_ff"] == pytest.approx(20.0, abs=0.01)
    assert f["pi_twin_mismatch_pct"] == pytest.approx(17.5, abs=0.01)
    # op's 1 fF to gxn and 2 fF to CKI are buffer-to-input; its 0.5 fF to VDD is not
    assert f["pi_buffer_coupling_ff"] == pytest.approx(3.0, abs=0.001)


def test_worst_twin_either_order():
    base = {"op gxn": 0.0, "op CKI": 0.0, "op VDD": 0.0}
    a = pw.figures(netlist({**base, "tx VSS": 30e-15, "ty VSS": 20e-15}))
    b = pw.figures(netlist({**base, "tx VSS": 20e-15, "ty VSS": 30e-15}))
    assert a["pi_twin_mismatch_pct"] == pytest.approx(50.0, abs=0.01)
    assert b["pi_twin_mismatch_pct"] == pytest.approx(50.0, abs=0.01)
    # the larger of two unequal pairs is the one reported, whichever comes first
    c = pw.figures(netlist({**base, "tx VSS": 21e-15, "xn VSS": 26e-15}))
    d = pw.figures(netlist({**base, "tx VSS": 26e-15, "xn VSS": 21e-15}))
    assert c["pi_twin_mismatch_pct"] == pytest.approx(30.0, abs=0.01)
    assert d["pi_twin_mismatch_pct"] == pytest.approx(30.0, abs=0.01)


def test_coupling_counts_each_pair_once_and_no_rails():
    caps = pw.capacitors(netlist({"gyp on": 1e-15, "on gyp": 1e-15}))
    assert pw.coupling(caps, pw.BUFFER, pw.INPUTS) * 1e15 == pytest.approx(5.0, abs=1e-6)
    assert pw.coupling(caps, pw.BUFFER, {"vdd"}) * 1e15 == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",                                                              # nothing
    ".subckt pi A\nX0 a b c d m\n.ends\n",                          # no capacitor
    netlist(lines=["C99 op on"]),                                   # a capacitor with no value
    netlist(lines=["C99 op on 1e-15x"]),                            # a value that is not a number
])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        pw.figures(text)


def test_missing_twin_fails():
    text = "\n".join(l for l in netlist().splitlines() if " ckqb " not in f" {l} ")
    with pytest.raises(ValueError):
        pw.figures(text)


def test_missing_file_fails(tmp_path):
    assert pw.main(["pi_wires.py", str(tmp_path / "none.spice")]) == 1
