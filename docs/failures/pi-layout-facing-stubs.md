# pi layout drawn anew: stubs of two facing rows at one x, and the guard's stubs

**Version that failed.** The first build of the new layout/pi.tcl: one channel between two rows, the
lower row's pins stubbed up and the upper row's down to their tracks; in the registers a flipped
row (its cells upside down) faces an upright one, so that each stack's two devices stand one above
the other; the guard strip's stubs every 10 um down into the unit row's channel.

**What was seen.** Magic's DRC: 120 met1.2 and 6 via.2 errors where the guard's stubs met the unit
devices' stubs. After the guard's stubs were turned up (into the registers' first channel): DRC 0,
and `signoff extract signoff/pi.toml pi` refused the match: "nfet_01v8: 229 in the layout, 249 in
the schematic ... port VDD ... also has 52 nfet_01v8 gate, 72 nfet_01v8 source/drain". The
extracted netlist had the registers' M and DX nets on VDD, and CKR on CKRB.

**Cause.** Where a device of the lower row and one of the upper row have a stub at the same x
(the aligned stacks: sources and drains at the same x, gates at the same x), the lower stub runs up
to its track and the upper one down to its own; if the lower net's track lies above the upper net's,
the two stubs overlap on metal1 and join the nets, with no DRC error. The pfet rows put VDD (the
upper row's sources) at the channel's bottom, under the lower row's M and DX tracks; the clock
channel had the upper row's CKR gates over the lower row's CKRB gates. Also `upsidedown` turns a
cell about the origin, not in place (placed back with findbox and move).

**Fix.** The devices that face each other carry the same net where their stubs meet (the pfet rows
in the order SP MP IP KSP KMP, so that every clock gate faces the same clock), VDD's rail at the top
of the pfet rows' channel, the buffer chain's nets in channel 7 under WP; and the script now stops
on any pair of facing stubs closer than 0.4 um whose lower net's track is not the lower one. Then
LVS matched.
