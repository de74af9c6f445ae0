# pi drawn: at ss a code's delay has not settled within its slot

**Version that failed.** layout/pi.tcl at 202 x 105 um with the drawn sizes of xschem/pi.sch (CG 3.5 x
3.5, CD 3 x 3, CC 8.5 x 8.5, MCK n 4.5 / p 9), RF 32.9 k and then 62 k.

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

**Traced further.** Diagnostic copies of the bench's ss deck (the same sources and loads, 30 ns at
the first code, then 8 ns slots, inner nodes saved; the extracted pi with RF 62 k unless said):
- Every step overshoots, not only some: codes 52 to 57 upward each jump 20 to 34 ps in their 3rd or
  4th period and relax by about 10 ps over the next four (e.g. code 53: 565.9, 562.6, 559.5, 557.2,
  556.1 ps), a time constant of about 2 ns; on the schematic with the same sizes the overshoot is
  about 5 ps and gone within a period. The summing nodes' and XP/XN's means move by 2 to 7 mV
  after the step and creep back over the same 4 ns, and YP/YN's means (MO1's duty) swing by up to
  50 mV: the buffer's self-bias loop (RF from YP to XP around MO1), whose loop gain in duty is only
  about 2, recovers with about RF (CC + XP's load) / 3, several ns with 62 k.
- A part of the codes also meet the registers' open window: the step comes about 0.2 ns before CKR
  rises, the master's node (two series 1 um pfets) has reached only 0.8 to 1.0 V when the slow CKR
  (about 300 ps 10-90 %, with 107 fF of wire of which 40 fF to CKRB) closes it, and the dynamic
  slave then holds DY near 1.2 V for one period, both unit switches half off (the unit's C node
  near 0.05 to 0.2 V): one unit's current lost for a period, a kick into the same slow loop.
- Each cause tried alone on that netlist (codes 52 to 54 or 52 to 57, ss): the TX/TY wire removed:
  code 53 564.6 -> 553.4 ps over its last periods, no better; OP/ON's wire removed: no better; the
  CKR-CKRB coupling removed: no better; the clock buffers MCK 2 and 3 times wider (with MO3 up to 2
  times): no better (OUT later, the same relaxation); the unit switches' inverters MRjI made ratioed
  (n 0.42/0.5 or 0.42/1, p 1 or 2, a higher trip point): no better; RF halved (a second 9 um segment in
  parallel): code 53's last four periods 544.0, 542.0, 541.1, 541.1 ps (2.9 ps); RF a third
  (three in parallel, about 21 k): codes 55 to 59 within 1.4 to 1.8 ps, code 57 (a window hit) 597.8,
  596.3, 596.0, 596.2 ps; with RF halved code 57 still spread 4.6 ps.

- With RF a third drawn (three 9 um in parallel) `signoff sim signoff/pi.toml pi --corner ss` was
  refused again, at one slot: "7.52 ps", the downward step 48 -> 47 (X's clock swapped and unit 16
  back on X): 467.2, 457.9, 459.9, 455.9, 453.1, 452.4 ps; codes 44 to 46 downward 3.9 to 4.5 ps,
  every other code within 3 ps. A diagnostic copy (codes 49 to 45 downward, that extraction): the swap
  kicks the X gates' means by up to 110 mV for a period and the summing nodes' by 10 mV; YN's and XN's
  means then creep back over about 4 ns. On that netlist a fourth and a fifth 9 um resistor in
  parallel gave code 47 downward 441.9, 439.1, 437.7, 437.4 ps (4.5 ps) and 426.3, 424.3, 423.6,
  423.5 ps (2.8 ps); with the fifth, codes 55 to 58 upward within 1 ps and codes 1 to 3 at tt within
  1 ps.

**Fix.** RFP RFN are five xhigh_po 0.35 x 9 in parallel (in the schematic the scalable res_xhigh_po W
0.35 L 9 m = 5: the fixed-width res_xhigh_po_0p35 with m = 5 simulated as one 62 k, as in
docs/failures/rx_term-res-wrapper-mult.md; an operating point with 1 V across gave 15.2 k against
76.1 k for one at the ss models, 27 C; LVS matches the drawn five either way), about 12 k; each body as long as
before, so the voltage coefficient's field is that of the 9 um that passed, docs/failures/
pi-rf-short-overflow.md), and the registers' gate channels put two free tracks between CKR and
CKRB (layout/pi.tcl; 15 fF between them against 40, CKR 85 fF of wire against 107); the block is
202.1 x 108.1 um. The registers' window is still there (a dynamic master-slave register): with the
faster bias loop a window hit settles within the slot.

**Result.** `signoff run signoff/pi.toml` on this version: DRC and LVS pass; bench pi on the extracted
pi: tt INL 3.72 deg, a code's settled periods within 1.7 ps; ss INL 4.88 deg, within 2.6 ps; ff INL
4.98 deg, within 1.1 ps; 0 wrong edges at all three. The price: DNL max 3.0 to 3.5 deg against 2.2
to 2.3 with 62 k (tt, ff), and code 0 at 543.6 ps at tt against 604.1.
On the schematic (signoff sim signoff/lane.toml pi --corner tt) RF 12 k gave INL 5.17 deg against
2.61 with 62 k (DNL max 2.37 against 1.12, code 0 at 343.3 ps against 431.4): within the row's
15 deg, but the lane's benches, which use the schematic, were not run again.
