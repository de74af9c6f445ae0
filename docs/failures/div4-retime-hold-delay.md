# div4: E0 and the monitor released one CK period late (slow hold delay in the reset retiming)

Version that failed: the first retiming div4 (rt1 on CKR rising, rt2 on CK falling, RSTBO from
rt1), with the hold delay between rt1_q and rt2's input made of two long-channel inverters
(L 0.5 um, n 0.42 / p 0.42 um), and a two-inverter input buffer on RSTB.

Run that showed it: a one-moment deck of `benches/blocks/div4_align.py` (RSTB released at
8.30 ns, tt 1.8 V 27 C, run folder build/div) gave CK4 lags after CK250 of 1250.6 ps
for E0 (stated: 250), 500.2 for D1 and 750.0 for E1, and 1000.2 ps for the monitor at the data
phase (stated: 0). Crossing times in a copy of the deck: E0's rt1_q rose at 9.860 ns (CKE
rising 9.75 ns + 110 ps), its rt1_d only at 10.206 ns, after CKE's falling edge at 10.25 ns less
rt2's setup, so rt2 took it at 11.25 ns instead.

Cause: the delay was sized without a number: two weak long inverters took 346 ps, and E0 and
the monitor (rt1 on their own CK rising, rt2 on its falling edge) leave only 500 ps between the
two flip-flops. D1 and E1 (750 and 1000 ps) hid it.

Fix: the two delay inverters at L 0.15 um, n 0.42 / p 0.84 um: rt1_q to rt1_d about 60 ps at tt,
93 ps at ss, enough for the only case it is there for (D0, whose CKR = CKDB rises as its CK
falls: rt2 must not take rt1's new output on that edge). Same deck at tt afterwards: lags 250.5,
500.2, 750.0 ps and 0.2 ps for the monitor at the data phase.
