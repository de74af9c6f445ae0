# pi layout: the channel router of the first layout script

**Version that failed.** layout/pi.tcl up to 582f2eb (516 lines): the devices in rows, and a general
channel router for the wiring: every pin a stub to its net's track in its row's channel, the tracks
packed from the left, one metal3 riser per net searched for at the free column nearest its pins.

**What was seen.** On the extraction of that layout (`signoff extract signoff/pi.toml pi`, parasitics
c): X and Y placed mirrored but wired unmirrored, so twins differed: OP 47.0 / ON 52.4 fF, TX 54.1 /
TY 49.9, GXN 18.7 / GYN 20.8, OUT 19.1 / OUTB 20.4; 17.4 fF coupled the pair gates, the muxes and
the clock inputs into the buffer's nets (with that coupling alone removed, INL at ss fell from 5.02
to 3.43 deg). The extracted pi drew 2.06 mA at tt against 1.47 mA on the schematic and gave code 0
at 543 against 343 ps: CKR and CKRB carried 85 and 90 fF of wire (0.38 mA), and the buffer's inner
nets ran rows away from its first inverter. Each rail had one metal3 riser and one label and no
decoupling (the mirror's source 12.8 mV above the VSS label with the core current alone), the guard
strip stood between the units and the pairs, not between the registers and the units, and the
registers were dynamic (docs/failures/pi-register-keeper-fight.md for their static version).

**Cause.** Packing and searching decide where a wire lies from the order in which nets come, not
from the circuit: the mirror of the placement is lost in the wiring, and nothing keeps the buffer's
nets away from the inputs or the clocks short.

**Fix.** layout/pi.tcl drawn anew for this block alone: every row at stated coordinates, every
track's place in its channel and every riser's x written in the script (the Y side the mirror of
the X side, cells turned sideways), VSS shields between the groups, the registers in four rows
under the clock buffers with the guard between them and the units, metal3 supply straps over every
row and two decoupling MIMs (docs/failures/pi-layout-facing-stubs.md, pi-layout-twin-cells.md).
