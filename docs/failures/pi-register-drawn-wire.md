# pi registers: the static register too slow for its drawn wire at ss

**Version that failed.** The static registers of xschem/pi.sch (clocked feedback on M and DY, every
device n 0.5 / p 1 um) in the new layout/pi.tcl, where a register spans four rows: the master's
node M carries 14.3 fF of wire, DY 13.8 fF, DX 11.9 fF (build/extracted/pi.spice).

**What was seen.** `signoff sim signoff/pi.toml pi --corner ss` refused the run: "a code's delays
spread 7.69 ps over its settled periods, more than 5.00 ps"; code 0 came 767 ps after CKI. Every
code step reached OUT only in the 5th of its slot's six periods, with a 21 to 24 ps overshoot
still relaxing in the 6th. A copy of the bench's first quarter (34 ns, inner nodes saved): T1 rose
at 24.38 ns, M fell only to 0.65 V before CKR rose at 24.85 ns and the master's feedback pulled it
back to 1.45 V; it fell again one period later, DY1 crossed mid-rail at 26.2 ns and DX1 at 27.4 ns,
three periods after the bit. CKR there: 240 ps from 10 to 90 %, high for about 450 ps.
benches/blocks/pi_register.py with those loads (M 15 fF, DY and DX 14 fF, CKR 240 ps): 62 of 62
copies wrong; with the stacks alone at n 1 / p 2, 0 wrong but one copy (the bit 260 ps before
CKR's mid-rise) with DY at 0.68 V and DX at 1.17 V at the period's end.

**Cause.** The register deck of the first static version had no wire on M, DY and DX and a 214 ps
CKR; a clocked latch that has not crossed its trip point when its clock turns restores the old
level, so an underpowered master loses the write for a whole period, and weak feedback resolves a
near-metastable level slowly.

**Fix.** Every register device n 1 / p 2, MCKP MCKN n 9 / p 18 for the doubled clock gates. The
register deck with the drawn loads (M 16 fF, DY and DX 15 fF, CKR 240 ps): see xschem/pi.sch's
header for its figures, and the bench's.
