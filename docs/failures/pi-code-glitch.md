# pi: code updates that glitched (binary carries and quadrant changes, code not retimed)

**Version that failed.** The binary-weighted pi (cells of 1, 2, 4, 8 units and a fixed unit, pair A
on the leading clock with 16 - k units, pair B on the trailing one with k, a 4:1 quadrant mux on each
pair), its six code bits decoded combinationally and applied as they came.

**What was seen.** The live sweep of benches/pi/run_pi.py (schematic, tt 1.8 V 27 C, the deck of
that bench with a 10 ps step, one transient: code 0 for 40 ns, then one step every 8 ns up through
all 64 codes and the wrap, then down through the wrap to 0 again; the code bits change 0.37 ns after
a CKI rising edge, through 1 kohm with 60 ps edges), OUT periods and high times around each step:
- 48 -> 47 (downward quadrant change): one OUT period of 2022 ps, a high time of 1492 ps: a missing
  edge. The edge count of the sweep gave 1 missing OUT edge and 2 missing OUTB edges.
- 32 -> 31 (downward quadrant change and binary borrow): periods of 1167 and 838 ps, a high time of
  261 ps; 16 -> 15: periods of 1103 and 911 ps, a high time of 331 ps.
- 31 -> 32 (upward): periods of 944 and 1065 ps, the phase going 56 ps back before it went 65 ps on;
  23 -> 24 (binary carry): 968 and 1054 ps for a step of 15.6 ps; 63 -> 0 and 0 -> 63 (the wrap):
  1027/972 and 954/1053 ps.
- After each of these steps the phase drifted on by up to 27 ps over the next 7 ns (32 -> 31: 948.7
  to 921.0 ps after CKI), so a code's last four periods spread 5.9 ps and the bench stopped there.
  One-step changes within a binary group settled within 1 ps.

**Cause.** A carry (7 -> 8, 23 -> 24) switches every current cell between the pairs at once, and the
code bits and the decoder's paths differ by tens of ps, so for a moment the weights took codes far
from either end of the step. A quadrant change (15 -> 16, 31 -> 32, ...) moved all 16 units and
swapped both pairs' clocks, while pair A, which took the new clock, carried current. Nothing tied
the moment of the change to the output, so at some codes it fell on a crossing of the summing nodes
and removed or added an edge. The weight of a pair jumping from 1 to 16 units also changes its gates'
load, which the 9 ns gate coupling then settles.

**Fix.** xschem/pi.sch: 16 equal unit cells steered one at a time (a thermometer of the position in
the quadrant, counted from the other end in odd quadrants), pairs X (CKI/CKIB) and Y (CKQ/CKQB)
taking turns so that a pair changes its clock only at the code where it carries no unit, and the 15
thermometer bits, the unit-16 bit and both clock selects retimed in 18 registers clocked from the
pi's own buffer, so each update lands a quarter period from the summing crossings. One code step now
moves one decoded level. The same sweep on it (benches/pi/run_pi.py through signoff, both turns) is
in the pi's operating point; wrong_edges is 0 at tt, ss and ff.
