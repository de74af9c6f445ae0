"""model/frontend.py: the front end's AC and .noise runs, on a circuit with known answers, on the
slice's own leaves, and on missing or garbled ngspice output."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import memory_pool  # noqa: E402
from spice import BenchError, Corner  # noqa: E402

from model import corners, frontend, pulse  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = pulse.Grid(dt=5e-12, count=1024)  # bins every 195 MHz up to 20 GHz
R, C, R_LOAD = 1e3, 1e-12, 50.0
K, T = 1.380649e-23, 300.15


def known_circuit(corner):
    """The deck's sources and probes into a passive network with known H, Z_in and noise:
    50 ohm from each pad to ground, and 1 kohm + 1 pF from each pad to SIP/SIN."""
    return ["* known-answer circuit for tests/test_model_frontend.py", ".temp 27",
            "vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac -0.5", "rsp sp cp 50", "rsn sn cn 50",
            "cbp cp xp 100n", "cbn cn xn 100n", "vip xp PADP dc 0", "vin xn PADN dc 0",
            f"rlp PADP 0 {R_LOAD:g}", f"rln PADN 0 {R_LOAD:g}",
            f"r1p PADP SIP {R:g}", f"r1n PADN SIN {R:g}", f"c1p SIP 0 {C:g}", f"c1n SIN 0 {C:g}"]


def fake_corner(tmp_path):
    return Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


def test_ac_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "circuit", known_circuit)
    front = frontend.ac_front_end(fake_corner(tmp_path), tmp_path / "ac", SMALL)
    f = SMALL.ac_freqs()
    w = 2 * np.pi * f
    h = 1 / (1 + 1j * w * R * C)
    side = 1 / (1 / R_LOAD + 1 / (R + 1 / (1j * w * C)))
    assert front.h == pytest.approx(h, rel=1e-4)
    assert front.z_in == pytest.approx(2 * side, rel=1e-4)  # differential: twice a side
    assert front.freqs == pytest.approx(f, rel=1e-12)


def test_noise_known_answer(tmp_path, monkeypatch):
    # a passive network at one temperature: v^2 = integral of 4 k T Re(Z_out) df a side, the two
    # sides independent; Z_out = (R + Z_pad) || 1/(j w C), Z_pad = 50 || (50 + 1/(j w 100 nF))
    monkeypatch.setattr(frontend, "circuit", known_circuit)
    got = frontend.noise_front_end(fake_corner(tmp_path), tmp_path / "noise")
    f = np.geomspace(1e6, 20e9, 200001)
    w = 2 * np.pi * f
    pad = 1 / (1 / R_LOAD + 1 / (50 + 1 / (1j * w * 100e-9)))
    out = 1 / (1 / (R + pad) + 1j * w * C)
    density = 4 * K * T * out.real
    expected = math.sqrt(2 * np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f)))
    assert got * 1e6 == pytest.approx(expected * 1e6, rel=0.02)
    assert got * 1e6 == pytest.approx(math.sqrt(2 * K * T / C) * 1e6, rel=0.1)  # nearly kT/C a side


def klu_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith(".option") and "klu" in line.lower()]


def test_deck_has_no_klu_and_states_its_band(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "circuit", known_circuit)
    for text in (frontend.frontend_deck(fake_corner(tmp_path), tmp_path, SMALL),
                 frontend.frontend_deck(fake_corner(tmp_path), tmp_path, SMALL, ac=False)):
        assert not klu_lines(text)  # a deck with .noise keeps Sparse
        assert "noise v(SIP,SIN) vsp dec 20 1.0000e+06 2.0000e+10" in text
        assert "set num_threads=1" in text
        assert frontend.AC_SAVE not in text


def test_ac_deck_alone_has_klu_and_saves_what_it_reads(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "circuit", known_circuit)
    text = frontend.frontend_deck(fake_corner(tmp_path), tmp_path, SMALL, noise=False)
    assert len(klu_lines(text)) == 1 and "noise " not in text
    lines = text.splitlines()
    save = lines.index(frontend.AC_SAVE)
    assert lines.index(".control") < save < min(i for i, line in enumerate(lines) if line.startswith("ac "))
    # every vector that the measures read is saved
    saved = set(frontend.AC_SAVE.lower().split()[1:])
    for line in lines:
        if line.startswith("let "):
            for vector in re.findall(r"[vi]\([a-z]+\)", line.lower()):
                assert vector in saved, vector


def test_netlist_without_the_blocks_fails(tmp_path):
    (tmp_path / "n.spice").write_text(".subckt ctle INP INN OUTP OUTN IB VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="lacks the blocks"):
        frontend.circuit(fake_corner(tmp_path))


STUB = CASES / "sampler_cells_stub.spice"  # div4 and demux4 as an inverter on each load pin
FRONT_CELLS = ".subckt rx_pad PAD INT VDD VSS\n.ends\n.subckt rx_term INP INN VDD VSS\n.ends\n"


def test_deck_holds_the_samplers_divider_and_demux_as_their_gate_load(tmp_path):
    """The four samplers and the monitor as the sampler bench's fixture holds its DUT: no div4 or
    demux4 instance, no level that instances them, and their gate load in the held levels."""
    (tmp_path / "n.spice").write_text(STUB.read_text() + FRONT_CELLS)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(frontend.circuit(fake_corner(tmp_path))) + "\n.end\n")
    lines = deck.read_text().splitlines()
    assert not [line for line in lines if line[:1].lower() == "x" and line.split()[-1] in ("div4", "demux4")]
    included = [line for line in lines if line.startswith(".include")]
    assert not [line for line in included if line.endswith(("sampler.spice", "monitor.spice"))]
    for level in ("sampler", "monitor"):  # the stub's gates on CK, CKR and CK (not RSTB, not CK4)
        body = lines[lines.index(next(l for l in lines if l.startswith(f".subckt {level}_held "))):]
        body = body[:body.index(f".ends {level}_held")]
        assert [l.split()[:6] for l in body if l.startswith(("Xdiv_", "Xdmx_"))] == [
            ["Xdiv_M1", "VDD", "CK", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"],
            ["Xdiv_M2", "VSS", "CK", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
            ["Xdiv_M3", "VSS", "CKR", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"],
            ["Xdmx_M1", "VDD", "CK", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"],
            ["Xdmx_M2", "VSS", "QP", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]]
        assert "xsa INP INN CK QP QN VDD VSS TRP TRN sa" in body and "C_WL_CK4 CK4 VSS 8f" not in body
    held = [line for line in lines if line[:1] == "x" and line.split()[-1] in ("sampler_held", "monitor_held")]
    assert [line.split()[0] for line in held] == ["xd0", "xd1", "xe0", "xe1", "xmon"]
    assert all(line.split()[1:5] == ["SIP", "SIN", "CKLOW", "CKLOW"] for line in held)
    # what the deck expands to: 5 gate-load devices a level and the three pi bias diodes (the
    # stub's sa and DACs are empty); with the whole div4 and demux4 it would be 7 a level
    assert memory_pool.device_counts(deck, ROOT) == (5 * 5 + 3, 0)


def test_deck_without_a_divider_or_demux_cell_fails(tmp_path):
    text = STUB.read_text() + FRONT_CELLS
    no_demux = re.sub(r"(?s)\.subckt demux4 .*?\.ends\n", "", text)
    assert ".subckt demux4" not in no_demux
    (tmp_path / "n.spice").write_text(no_demux)
    with pytest.raises(BenchError, match="demux4"):
        frontend.circuit(fake_corner(tmp_path))
    # a div4 with no device on CK or CKR gives no gate load: refused, not left out
    (tmp_path / "n.spice").write_text(re.sub(r"(?m)^XM[123] .*\n", "", text, count=3))
    with pytest.raises(BenchError, match="div4"):
        frontend.circuit(fake_corner(tmp_path))


def test_wire_load_is_read_from_the_slice(tmp_path):
    found = frontend.wire_load()
    assert set(found) == {"SIP", "SIN"} and found["SIP"] == found["SIN"]
    (tmp_path / "slice.spice").write_text("* no wire load\n.subckt rx_slice A\n.ends\n")
    with pytest.raises(frontend.FrontEndError):
        frontend.wire_load(tmp_path / "slice.spice")


def test_missing_or_garbled_ac_tables_fail(tmp_path):
    freqs = np.array([1e6, 2e6, 3e6])
    with pytest.raises(frontend.FrontEndError, match="no table"):
        frontend.read_ac(tmp_path / "none.txt", freqs)
    for case in ("model_ac_garbled.txt", "model_ac_short.txt", "model_ac_nan.txt", "model_ac_offgrid.txt"):
        with pytest.raises(frontend.FrontEndError):
            frontend.read_ac(CASES / case, freqs)
    h, z = frontend.read_ac(CASES / "model_ac_good.txt", freqs)
    assert h == pytest.approx([0.5 - 0.1j, 0.4 - 0.2j, 0.3 - 0.3j])
    assert z == pytest.approx([100 + 0j, 99 - 1j, 98 - 2j])


@pytest.mark.parametrize("case", ["model_noise_missing.log", "model_noise_nan.log", "model_noise_zero.log",
                                  "model_noise_failed.log"])
def test_missing_or_garbled_noise_fails(case):
    with pytest.raises(frontend.FrontEndError):
        frontend.read_noise((CASES / case).read_text())


def test_noise_read():
    assert frontend.read_noise("inoise_total = 1.2e-02\nonoise_total = 1.455325e-03\n") == pytest.approx(1.455325e-3)


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend, "circuit", lambda corner: known_circuit(corner) + ["xbad SIP SIN nosuchcell"])
    with pytest.raises(BenchError):
        frontend.ac_front_end(fake_corner(tmp_path), tmp_path / "bad", SMALL)


def test_the_slice_at_tt(tmp_path):
    """The real leaves at tt: physics only, no figure of today's design (it is being redesigned).
    Without the leaves' netlists it fails (it cannot run), naming the command that makes them."""
    missing = [leaf.stem for leaf in sorted((ROOT / "xschem").glob("*.sch"))
               if not (ROOT / "build" / "xschem" / f"{leaf.stem}.spice").is_file()]
    if missing:
        pytest.fail(f"no netlist in build/xschem for {', '.join(missing)}: run `make netlists` first")
    corner = corners.dev_corner("tt", tmp_path)
    front = frontend.ac_front_end(corner, tmp_path / "ac")
    i = int(np.argmin(np.abs(front.freqs - 100e6)))
    assert 80 < abs(front.z_in[i]) < 120  # the 100 ohm termination, behind 200 fF a side
    assert np.all(np.isfinite(front.h)) and abs(front.h[0]) > 0.1
    noise = frontend.noise_front_end(corner, tmp_path / "noise")
    assert 1e-5 < noise < 2e-2
