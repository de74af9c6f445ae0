"""The benches' ngspice helpers: reading measures from a log, refusing failed or missing ones,
and refusing a netlist that lacks a block."""
import pytest

import spice


LOG = """Circuit: * deck
thr_16 = -5.000000e-04
gain = 8.5e-01
width_16                = 1.0e-04
thr_0 failed
"""


def test_measures_read_known_values():
    found = spice.measures(LOG, ["thr_16", "gain", "width_16"], "test")
    assert found["thr_16"] * 1e3 == pytest.approx(-0.5, abs=1e-9)  # in mV, its sign kept
    assert found["gain"] == pytest.approx(0.85, abs=1e-12)
    assert found["width_16"] * 1e3 == pytest.approx(0.1, abs=1e-9)


def test_measures_take_the_last_value_printed():
    assert spice.measures("x = 1\nx = 2\n", ["x"], "test")["x"] == 2


@pytest.mark.parametrize("name", ["thr_0", "missing"])
def test_measures_refuse_failed_or_missing(name):
    with pytest.raises(spice.BenchError):
        spice.measures(LOG, [name], "test")


def test_require_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sa INP INN CK QP QN VDD VSS TRP TRN\n.ends\n.SUBCKT pi A B\n.ends\n")
    spice.require_blocks(netlist, ["sa", "pi"])
    with pytest.raises(spice.BenchError, match="div4"):
        spice.require_blocks(netlist, ["sa", "div4"])


def test_run_refuses_an_ngspice_error(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nr1 a 0 1k\nxnope a nosuchcell\n.control\nop\necho done_mark\n.endc\n.end\n")
    with pytest.raises(spice.BenchError):
        spice.run(deck, "bad deck", "done_mark")


def test_run_refuses_a_missing_done_mark(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("* short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.BenchError, match="done_mark"):
        spice.run(deck, "short deck", "done_mark")
    good = tmp_path / "good.sp"
    good.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho done_mark\n.endc\n.end\n")
    assert "done_mark" in spice.run(good, "good deck", "done_mark")


@pytest.mark.parametrize("value", ["1.2.3e-3", "--1e-3", "-", "e", "eight", "1.0e-03x", "nan", "inf", ""])
def test_measures_refuse_a_garbled_value(value):
    with pytest.raises(spice.BenchError, match="not a number|not finite"):
        spice.measures(f"x = {value}\n", ["x"], "test")


def test_measures_do_not_take_the_next_lines_number_for_an_empty_value():
    with pytest.raises(spice.BenchError):
        spice.measures("x =\n5\n", ["x"], "test")


def test_measures_read_ngspice_meas_lines_with_their_padding():
    found = spice.measures("vin                 =  -1.234560e-03\nmq3                 =  1.799000e+00  \n",
                           ["vin", "mq3"], "test")
    assert found == {"vin": -1.23456e-3, "mq3": 1.799}


def test_wire_load_reads_the_level(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "lvl.spice").write_text(
        ".subckt lvl A B\nC_WL_CK CK VSS 27f\nC_WL_CKR CKR VSS 8f\nC_WL_BAD BAD VSS x\n"
        "C_WL_TWO TWO VSS 1f\nC_WL_TWO TWO VSS 2f\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.wire_load("lvl", "CK") == "27f"
    assert spice.wire_load("lvl", "CKR") == "8f"
    for net in ("BAD", "TWO", "NONE"):
        with pytest.raises(spice.BenchError):
            spice.wire_load("lvl", net)


def test_wire_load_of_the_levels():
    assert spice.wire_load("sampler", "CK").endswith("f")
    assert spice.wire_load("rx_slice", "CKD").endswith("f")


def test_farads():
    assert spice.farads("27f") == pytest.approx(27e-15)
    assert spice.farads("1.5p") == pytest.approx(1.5e-12)
    for text in ("27", "x", "2n", ""):
        with pytest.raises(spice.BenchError):
            spice.farads(text)


def test_subckt_body_joins_continuations_and_skips_the_ports():
    text = ".subckt c A B\n+ C\nX1 A B\n+ C m\n.ends\n.subckt d A\nX2 A\n.ends\n"
    assert spice.subckt_body(text, "c").splitlines() == ["X1 A B  C m"]
    assert spice.subckt_body(text, "d").splitlines() == ["X2 A"]
    with pytest.raises(spice.BenchError):
        spice.subckt_body(text, "e")
