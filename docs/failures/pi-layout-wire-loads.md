# pi drawn: the extracted wiring slowed the clocks and shrank the swings

**Version that failed.** The first layout of layout/pi.tcl (202 x 166 um, the buffers two rows
above the pairs and the MIMs and resistors, up to 35 um tall, above them) with the schematic's
sizes of then: CG 3 x 3, CD 3.5 x 3.5, CC 6 x 6 um MIMs, MCKP/MCKN 3/1.5.

**What was seen.** `signoff sim signoff/pi.toml pi --corner tt` (extracted, parasitics "c"): the
bench stopped with "a code's delays spread 9.12 ps over its settled periods, more than 5.00 ps";
after every step a code's delay moved for two or three periods, and from code 16 to 20 (X's clock
swap) it jumped by up to 180 ps. A 12 ns copy of the bench's deck at code 0 with the inner nodes
saved: CKR swung 0.06 to 1.30 V only (schematic: rail to rail), the pair gates 0.35 Vpp (0.62),
OP - ON 0.60 Vpp (0.85), XP 0.18 Vpp (0.34); OUT rose 721 ps after CKI (442 on the schematic).

**Cause.** The wiring's capacitance, which the schematic does not hold: 125 fF on CKR and on CKRB
(two tracks across the 200 um array), 26 fF on each pair gate and 30 fF on XP/XN beside their
19.8 fF and 75.6 fF coupling caps, 56 to 63 fF on OP/ON. The clock buffers could not charge CKR in
half a period, so the registers moved units at the wrong moment.

**Fix.** The floorplan compacted to 202 x 105 um (the muxes and buffers beside the pairs, the
resistors in segments of at most 10 um, the MIMs right above them): gate wires 18 to 22 fF, XP/XN
22 fF, OP/ON 47 to 52 fF, CKR 107 fF. In the schematic, CG 3.5 x 3.5 and CD 3 x 3 (the gate divider
with the wire in it again gives 0.64 Vpp), CC 8.5 x 8.5 and MCK 9/4.5 (CKR rail to rail). The
12 ns copy of the deck then gave CKR -0.01 to 1.82 V, the gates 0.64 Vpp, OP - ON 0.70 Vpp.
