# pi layout drawn anew: Y twins that were not the mirror image of their X twins

**Version that failed.** The new layout/pi.tcl with the Y side made from the X side by the twin
procedure (names and nets mapped, order reversed, sources and drains swapped) and placed at the
mirrored x, the cells themselves as the generators draw them.

**What was seen.** `signoff extract signoff/pi.toml pi`: "cap_mim_m3_1: 12 in the layout, 14 in the
schematic", the Y pair gates and muxes without their MIMs. With that mended, the twins' wiring from
benches/blocks/pi_wires.py: CKI 15.9 fF against CKQB 14.6 (8.9 %), OP 53.8 against ON 58.0 (7.8 %),
OUT against OUTB 5.9 %. With the ring stubs of the Y devices moved to their right: LVS refused
again, "port VDD lacks 10 pfet_01v8 body", wells of the Y pfets left floating.

**Cause.** The MIMs' name map {X Y P N} turned both CGXP and CGXN into CGYN (and CDXP, CDXN into
CDYN): two cells of one name, one lost. The group width counted DEV_GAP between MIMs, not
MIM_GAP, so the Y MIMs stood 5 um off their mirror place. A generated cell is not its own mirror
image: its ring has metal1 on its left side only (where every ring stub went), and a MIM's
top-plate contact and bottom-plate pin sit off its centre, so a Y net had the ring's VSS stub or a
longer MIM track on the side where its X twin had none.

**Fix.** The map {X Y P N N P}, MIM_GAP in the group width, and every Y-side cell turned sideways
in place (`sideways`, then findbox and move), its ring stub and MIM pins at the mirrored x. Then
LVS matched and every twin lay within 2.9 % (CKR and CKRB, whose registers are not mirrored), the
rest within 1.8 %, the buffer's coupling to the gates, muxes and clock inputs 3.04 fF.
