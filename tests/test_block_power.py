"""The lane's power by block: rx_slice's top level with each block's supply pin on its own meter
(every supply pin rewired, the VDD ties left alone, a cell with no supply port or a garbled
instance refused), and the power figures on known cases, one of them run in ngspice."""
import re
from pathlib import Path

import numpy as np
import pytest

import block_power
import run_lane
import spice
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
# The .subckt lines of the leaves that rx_slice calls directly (the levels bring the rest)
LEAVES = """.subckt pi CKI CKIB CKQ CKQB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 SELXN SELYN OUT OUTB IB VDD VSS
.ends
.subckt rx_bias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS
.ends
"""


def real_slice() -> block_power.Metered:
    levels = [(ROOT / level).read_text() for level in run_lane.LEVELS[:-1]]
    return block_power.metered_slice((ROOT / "spice/rx_slice.spice").read_text(), [LEAVES, *levels])


def test_every_supply_pin_of_rx_slice_gets_its_own_port():
    metered = real_slice()
    assert metered.labels == ["xafe", "xpid", "xpie", "xpim", "xd0", "xd1", "xe0", "xe1", "xmon"]
    assert metered.common == ["xbias"]
    lines = {line.split()[0]: line.split() for line in metered.subckt.splitlines() if line.startswith("x")}
    for label, words in lines.items():
        # the supply pin is the second last node of every cell here (VDD VSS); rx_bias's stays
        assert words[-3] == ("VDD" if label == "xbias" else f"SUP_{label}") and words[-2] == "VSS"
    # sampler D0's SYNC (its sixth pin) is a tie to VDD and stays on the common node
    assert lines["xd0"][6] == "VDD" and lines["xd1"][6] == "VSS"
    assert sum(words.count("VDD") for words in lines.values()) == 2
    header = next(line for line in metered.subckt.splitlines() if line.startswith(".subckt"))
    assert header.split()[1] == "rx_slice_metered"
    assert header.split()[-10:] == ["VSS"] + [f"SUP_{label}" for label in metered.labels]
    # every other element of rx_slice's top level is copied as it stands
    body = spice.subckt_body((ROOT / "spice/rx_slice.spice").read_text(), "rx_slice")
    others = [line for line in body.splitlines() if line.strip() and not line.lower().startswith("x")]
    assert others and all(line in metered.subckt.splitlines() for line in others)
    assert metered.feeds("VSUP")[0] == "vm_xafe VSUP sup_xafe 0" and metered.vectors()[-1] == "i(vm_xmon)"


TOY = """.subckt rx_slice A B VDD VSS
xa A VDD VSS load r=1k
xb B VDD VDD VSS tied
rtop A VDD 10k
.ends rx_slice
.subckt load IN VDD VSS
.ends
.subckt tied IN TIE VDD VSS
.ends
"""


def test_a_tie_and_a_parameter_stay_where_they_are():
    metered = block_power.metered_slice(TOY, [TOY], common=())
    lines = metered.subckt.splitlines()
    assert "xa A SUP_xa VSS load r=1k" in lines
    assert "xb B VDD SUP_xb VSS tied" in lines  # TIE on VDD, the supply pin rewired
    assert "rtop A VDD 10k" in lines
    # an instance named in common keeps its supply pin on the common VDD
    metered = block_power.metered_slice(TOY, [TOY], common=("xb",))
    assert "xb B VDD VDD VSS tied" in metered.subckt.splitlines() and (metered.labels, metered.common) == (["xa"], ["xb"])


@pytest.mark.parametrize("text, cause", [
    (TOY.replace(".subckt load IN VDD VSS", ".subckt load IN VCC VSS"), "0 ports named VDD"),
    (TOY.replace(".subckt load IN VDD VSS", ".subckt load IN VDD VDD VSS"), "ports"),
    (TOY.replace("xa A VDD VSS load", "xa A VDD load"), "has 2 nodes and load 3 ports"),
    (TOY.replace("xa A VDD VSS load", "xa A VSS VDD load"), "its VDD port on VSS"),
    (TOY.replace("xa A VDD VSS load r=1k", "xa"), "names no nodes"),
    (TOY.replace("xb B VDD VDD VSS tied", "xb B VDD VDD VSS nothere"), "no .subckt nothere"),
    (TOY.replace(".subckt rx_slice A B VDD VSS", ".subckt rx_slice A B VCC VSS"), "no port VDD"),
    (TOY.replace(".ends rx_slice", "").replace(".subckt rx_slice", "* rx_slice"), "no .subckt rx_slice in the slice"),
])
def test_a_garbled_slice_or_cell_is_refused(text, cause):
    with pytest.raises(spice.BenchError, match=cause):
        block_power.metered_slice(text, [text], common=())


def test_a_slice_without_instances_or_its_common_instance_is_refused():
    with pytest.raises(spice.BenchError, match="no instance to meter"):
        block_power.metered_slice(".subckt rx_slice A VDD VSS\nr1 A VSS 1k\n.ends\n", [], common=())
    with pytest.raises(spice.BenchError, match="left on the common VDD are none"):
        block_power.metered_slice(TOY, [TOY])  # the toy has no xbias
    with pytest.raises(spice.BenchError, match="of one group"):
        block_power.metered_slice(TOY.replace("rtop", "xc A VDD VSS load\nrtop"), [TOY], common=("xa", "xb"))


def test_the_lane_deck_calls_the_metered_slice_and_keeps_the_rest():
    metered = real_slice()
    bits, codes = [1, 0, 1, 1], {"PID": 45, "PIE": 61, "PIM": 45, "TD0": 16, "TD1": 17, "TE0": 15, "TE1": 16, "TM": 64}
    plain = run_lane.deck("HEADER", "NETLIST", Path("lane.txt"), bits, codes).splitlines()
    text = run_lane.deck("HEADER", "NETLIST", Path("lane.txt"), bits, codes, metered).splitlines()
    added = [line for line in text if line not in plain]
    assert f"vm_xpid {run_lane.SUPPLY} sup_xpid 0" in added and f"vdd {run_lane.SUPPLY} 0 {{vdd}}" in text
    call = next(line for line in text if line.startswith("xslice "))
    assert call == f"xslice {run_lane.slice_ports()} {metered.nodes()} rx_slice_metered"
    # the lines that differ: the call, save, linearize and wrdata (the meters added at the end)
    changed = [line for line in plain if line not in text]
    assert [line.split()[0] for line in changed] == ["xslice", "save", "linearize", "wrdata"]
    for line in changed[1:]:
        assert next(new for new in text if new.startswith(line.split()[0] + " ")) == line + " " + " ".join(metered.vectors())


def test_block_powers_on_a_known_case():
    t = np.linspace(0, 10e-9, 1001)
    ripple = 1e-4 * np.sin(2 * np.pi * t / 1e-9)  # whole periods: no mean over 0..10 ns
    currents = {"xafe": 1e-3 + ripple, "xd0": np.full_like(t, 0.5e-3), "xd1": np.full_like(t, 0.25e-3),
                "xnew": np.full_like(t, 0.1e-3)}
    i_vdd = np.full_like(t, -2.1e-3)  # the supply delivers 2.1 mA: 0.25 mA of it to the common VDD
    powers = block_power.block_powers(t, currents, 1.8, i_vdd, 12e-6, 0, 10e-9)
    assert list(powers) == ["afe", "bias", "samplers", "new", "rest"]
    assert powers["afe"] == pytest.approx(1.8e-3, rel=1e-6)
    assert powers["bias"] == pytest.approx(0.45e-3, rel=1e-5)  # the common VDD's 0.25 mA
    assert powers["samplers"] == pytest.approx(1.35e-3, rel=1e-9)  # xd0 and xd1 together
    assert powers["new"] == pytest.approx(0.18e-3, rel=1e-9)
    assert powers["rest"] == pytest.approx(12e-6, rel=1e-6)  # IREF's input power
    total = 1.8 * 2.1e-3 + 12e-6
    assert sum(powers.values()) == pytest.approx(total, rel=1e-12)
    lines = block_power.power_lines(powers, total)
    assert "power_afe_uw = 1800.0" in lines and "share_afe_pct = 47.47" in lines
    assert "power_bias_uw = 450.0" in lines and "power_rest_uw = 12.0" in lines and "share_rest_pct = 0.32" in lines
    assert lines[-1] == "power_total_uw = 3792.0"
    # no common instance: what the meters do not carry (a tie) goes to the rest
    powers = block_power.block_powers(t, currents, 1.8, i_vdd, 12e-6, 0, 10e-9, common=[])
    assert "bias" not in powers and powers["rest"] == pytest.approx(0.45e-3 + 12e-6, rel=1e-5)
    # the window is energy's: a block that draws only outside it draws nothing in it
    late = {"xafe": np.where(t > 5e-9, 1e-3, 0.0) + 1e-9}
    assert block_power.block_powers(t, late, 1.8, i_vdd, 0, 0, 4e-9)["afe"] == pytest.approx(1.8e-9, rel=1e-6)


@pytest.mark.parametrize("currents, i_vdd, iref, cause", [
    ({"xafe": -1e-3}, -2e-3, 0, "sign"),  # a meter the wrong way round
    ({"xafe": 3e-3}, -2e-3, 0, "more than the supply"),  # the meters above the supply: bias below 0
    ({"xafe": 1e-3}, 2e-3, 0, "sign"),  # the supply's current the wrong way round
    ({"xafe": 1e-3}, -2e-3, -1e-6, "reference input power"),
    ({}, -2e-3, 0, "no meters"),
])
def test_block_powers_refuse_a_wrong_sign_or_an_overdrawn_supply(currents, i_vdd, iref, cause):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match=cause):
        block_power.block_powers(t, {k: np.full_like(t, v) for k, v in currents.items()}, 1.8, np.full_like(t, i_vdd),
                                 iref, 0, 1e-9)
    if currents and i_vdd < 0:  # and with no common instance
        with pytest.raises(MeasureError, match=cause):
            block_power.block_powers(t, {k: np.full_like(t, v) for k, v in currents.items()}, 1.8,
                                     np.full_like(t, i_vdd), iref, 0, 1e-9, common=[])


def test_a_garbled_waveform_is_refused():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        block_power.block_powers(t, {"xafe": np.ones(50)}, 1.8, -np.ones(101), 0, 0, 1e-9)


def test_the_meters_in_ngspice_give_each_block_its_power(tmp_path):
    """A toy slice whose blocks are resistors to VSS (1 k; 2 k, with a tie through 3 k on the
    common VDD; 4 k left on the common VDD): each meter reads its own block's V^2 / R, the
    common VDD the rest of the supply's current."""
    toy = """.subckt rx_slice A VDD VSS
xa A VDD VSS load1
xb A VDD VDD VSS load2
xc A VDD VSS load3
.ends rx_slice
.subckt load1 IN VDD VSS
r1 VDD VSS 1k
.ends
.subckt load2 IN TIE VDD VSS
r2 VDD VSS 2k
r3 TIE VSS 3k
.ends
.subckt load3 IN VDD VSS
r4 VDD VSS 4k
.ends
"""
    metered = block_power.metered_slice(toy, [toy], common=("xc",))
    deck = "\n".join(["* meters", toy, metered.subckt, "vdd vsup 0 1.8", *metered.feeds("vsup"),
                      f"xs a vsup 0 {metered.nodes()} {block_power.METERED}", "ra a 0 1k",
                      ".control", "op", "print i(vdd) i(vm_xa) i(vm_xb)", "echo meters_done", ".endc", ".end"])
    path = tmp_path / "meters.sp"
    path.write_text(deck)
    text = spice.run(path, "meters' run", "meters_done")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(i\(\w+\))\s*=\s*(\S+)", text)}
    assert found["i(vm_xa)"] == pytest.approx(1.8e-3, rel=1e-6)
    assert found["i(vm_xb)"] == pytest.approx(0.9e-3, rel=1e-6)
    assert -found["i(vdd)"] == pytest.approx(1.8e-3 + 0.9e-3 + 0.6e-3 + 0.45e-3, rel=1e-6)
    t = np.linspace(0, 1e-9, 11)
    currents = {label: np.full_like(t, found[f"i(vm_{label})"]) for label in metered.labels}
    powers = block_power.block_powers(t, currents, 1.8, np.full_like(t, found["i(vdd)"]), 0.0, 0, 1e-9, metered.common)
    assert powers["a"] == pytest.approx(3.24e-3, rel=1e-6) and powers["b"] == pytest.approx(1.62e-3, rel=1e-6)
    assert powers["c"] == pytest.approx(1.8 * (0.6e-3 + 0.45e-3), rel=1e-5)  # xc and the tie on the common VDD
    assert powers["rest"] == pytest.approx(0.0, abs=1e-12)
