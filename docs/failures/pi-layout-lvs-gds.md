# pi layout: resistors lost in the GDS handed to LVS

**Version that failed.** signoff/pi.toml gave the pi's layout as build/layout/pi.gds, the GDS that
layout/pi.tcl writes with `gds write`.

**What was seen.** `signoff extract signoff/pi.toml pi`: "res_generic_po: 10 in the layout, 0 in
the schematic; res_high_po: 0 in the layout, 2 in the schematic; res_xhigh_po: 0 in the layout, 8
in the schematic", and every net on a resistor head unmatched. The transistors and MIMs matched.

**Cause.** Read back from that GDS, the generated poly resistors come out as generic poly
resistors: the layers that tell Magic's extraction a high or extra-high poly resistor are not
recovered from the GDS as written here.

**Fix.** The configuration gives the layout as build/layout/pi.mag with mag_path build/layout,
which signoff writes to GDS itself; LVS then matches (signoff extract, signoff run --only lvs).
