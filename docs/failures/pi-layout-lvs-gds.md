# pi layout: resistors lost in the GDS handed to LVS

**Version that failed.** signoff/pi.toml gave the pi's layout as build/layout/pi.gds, the GDS that
layout/pi.tcl writes with `gds write`.

**What was seen.** `signoff extract signoff/pi.toml pi`: "res_generic_po: 10 in the layout, 0 in
the schematic; res_high_po: 0 in the layout, 2 in the schematic; res_xhigh_po: 0 in the layout, 8
in the schematic", and every net on a resistor head unmatched. The transistors and MIMs matched.

**Cause.** Read back from the GDS that Magic wrote, the ten generated poly resistors were
extracted as generic poly resistors; why the GDS loses their kind was not traced further. From the
.mag, whose device cells are the generators' own, they extract as the kit's resistors.

**Fix.** The configuration gives the layout as build/layout/pi.mag with mag_path build/layout,
which signoff writes to GDS itself; LVS then matches (signoff extract, signoff run --only lvs).
