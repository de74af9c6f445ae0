# div4: CK4 duty 51.6 %, falling edge late

Version that failed: the fast CK4 path (CK -> ff1 slave pass gate -> q1_n -> CK4 driver) with a
slave pass gate of n 1.5 / p 1.5 um, an ff1 master NAND2 of n 3.0 (series) / p 1.5 um, a clock
inverter of n 1.0 / p 2.0 um and a CK4 driver of n 2.5 / p 5.0 um.

Run that showed it: `benches/blocks/div4_tb.sp` at tt 1.8 V 27 C printed
`div4_duty_pct = 51.6197`; a short deck in the run folder measured CK to CK4 at 108 ps rising and
173 ps falling.

Cause: CK4 falls when q1_n rises, and q1_n rises slowly: the pass gate's nmos passes a weak high
and its pmos only opens once ck_n has fallen, one inverter after CK. The CK4 driver, sized for
equal edges, waited for q1_n to reach mid-supply.

Fix: the pass gate's pmos to 3.0 um (nmos 2.0 um), the master NAND2's pmos to 3.0 um, the clock
inverter's nmos to 2.0 um so that ck_n falls sooner, and a CK4 driver of n 3.5 / p 5.0 um whose
threshold sits below mid-supply. Result on the same bench: duty 50.36 % at tt, 50.50 % at ss,
50.25 % at ff; CK to CK4 rising 105 / 130 / 85 ps.
