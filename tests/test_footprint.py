"""benches/lib/footprint.py: device boxes of a netlist with known answers, and garbled input."""

import pytest

from benches.lib import footprint

NET = """.subckt t A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0 as=0
+ mult=3 m=3
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=5 mult=1 m=1
xsub A B VSS other
.ends
"""


def test_known_boxes():
    kinds = footprint.devices(NET)
    assert kinds["mos"]["count"] == 3
    assert kinds["mos"]["box_um2"] == pytest.approx(3 * 2 * 2.43 * 2.28)
    assert kinds["mos"]["core_um2"] == pytest.approx(6.0)
    assert kinds["mim"]["box_um2"] == pytest.approx(11.86 * 10.4)
    assert kinds["res"]["box_um2"] == pytest.approx(1.48 * 10.29)


def test_floor_area_takes_the_larger_layer_in_both_orders():
    small_mim = {"mos": {"box_um2": 100.0}, "mim": {"box_um2": 40.0}}
    big_mim = {"mos": {"box_um2": 40.0}, "mim": {"box_um2": 100.0}}
    assert footprint.floor_area(small_mim, factor=2) == pytest.approx(200.0)
    assert footprint.floor_area(big_mim, factor=2) == pytest.approx(200.0)
    assert footprint.floor_area(big_mim) == pytest.approx(300.0)
    assert footprint.floor_area({"mos": {"box_um2": 40.0}, "res": {"box_um2": 10.0}}, factor=3) == pytest.approx(150.0)


@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 nf=1",          # no L
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=x W=2",           # L not a number
    "XQ1 A B VSS sky130_fd_pr__npn_05v5 L=1 W=1",                # a device it cannot size
])
def test_garbled_fails(line):
    with pytest.raises(footprint.FootprintError):
        footprint.devices(line + "\n")


def test_no_device_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt e A\n.ends\n")
    with pytest.raises(footprint.FootprintError):
        footprint.main([str(path)])
