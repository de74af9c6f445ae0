# pi drawn: at ss a code's delay has not settled within its slot

**Version that failed.** layout/pi.tcl at 202 x 105 um with the drawn sizes of xschem/pi.sch (CG 3.5 x
3.5, CD 3 x 3, CC 8.5 x 8.5, MCK n 4.5 / p 9), RF 32.9 k and then 62 k. Not fixed.

**What was seen.** `signoff run signoff/pi.toml` (bench pi on the extracted pi): tt and ff gave
their figures (INL 2.55 and 3.57 deg, a code's settled periods within 2.4 and 2.5 ps), ss 1.71 V
100 C was refused: "a code's delays spread 5.87 ps over its settled periods, more than 5.00 ps".
The ss waveforms: in the downward turn after the step to 47 (X's clock swapped at 48 and its
first unit back) the rising delays per period were 466, 466, 468, 454, 467, 462, 457, 455 ps;
the steps 46 to 41 dip 15 to 20 ps in their 4th or 5th period and recover over three more. At tt
and ff the same dip comes in the 2nd period and is over by the 4th, before the 4 periods that
the bench measures.

With RF 62 k (the next `signoff run signoff/pi.toml`): tt INL 3.25 deg with a code's settled
periods within 4.3 ps, ff 3.00 deg within 2.8 ps, ss refused again ("5.22 ps", the first slot the
bench met; over all its slots the last four periods of a code spread up to 10.7 ps, for example
code 54 upward: 556, 555, 555, 589, 583, 579, 575, 573 ps, a step's overshoot that decays over
about four periods).

**Cause (as far as traced).** On the drawn pi OUT comes 604 ps after CKI at code 0 (tt; 431 ps
on the schematic with the same sizes) and 713 ps at ss, so the registers' update falls later
against the summing crossings. A diagnostic copy of the ss deck of the upward turn's second part
(to code 54, inner nodes saved, means over each 1 ns of a slot): after each step the delay jumps
by 28 to 34 ps against 15.6 nominal and then relaxes over about four periods, while the tails'
mean levels creep with it (TX 0.6858, 0.6868, 0.6871, 0.6875, 0.6878 V over periods 3 to 7 of
code 52; TY alike) and VBG and the pair gates' means stay within 1 mV. The tails carried 55 to
60 fF of drawn wire (the TX and TY tracks along the 180 um of the unit row) beside some 15 fF of
devices, so after a unit moves they settle several times slower than on the schematic.

With free slots beside TX and TY (50 to 54 fF) the run was repeated: tt INL 3.49 deg (settled
periods within 4.1 ps), ff 3.00 deg, ss refused again ("5.06 ps" at the first slot; up to 10.5 ps
over all slots).

**Next.** Not done: a shorter TX/TY (the unit row in two rows of eight), or the buffer's delay
brought back towards the schematic's so that the registers update where the schematic's timing
analysis puts them.
