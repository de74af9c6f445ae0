# pi: an ngspice error in the feedback resistor at 32.9 k

**Version that failed.** xschem/pi.sch with RFP RFN xhigh_po 0.35 x 4.5 (32.9 k), chosen so that
XP's bias settles in about 6 ns on the drawn pi (docs/failures/pi-layout-wire-loads.md).

**What was seen.** `signoff sim signoff/lane.toml pi --corner tt` (schematic): the transient pi_up2
ran to its end, but its log held "Error: 5.05922e+162, 2 out of range for ^ in line
b.xpi.xrfp.x0.brbody", and the bench refused the run. The same length on the extracted pi
(signoff run signoff/pi.toml) ran at tt, ss and ff without it.

**Cause.** The kit's xhigh_po body resistance holds sqrt(1 + (bq2 |V| Efac)^2), with Efac about
1 / L; on its way to the operating point (dynamic gmin stepping) ngspice tried a voltage across
RFP large enough to overflow the square. Why this run and length and not the others was not
traced.

**Fix.** At 6 the same error came back (bench pi at tt, schematic, all four decks). An operating
point alone (each of the bench's four decks with its `tran` replaced by `op`, the schematic, the
model headers of tt, ss and ff with the tt decks' sources) gave the error at 6 and none at 9, 12 or 18; RFP RFN are now xhigh_po
0.35 x 9 (about 62 k, about 12 ns with CC and XP's wire).
