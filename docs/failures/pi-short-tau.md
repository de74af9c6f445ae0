# pi: summing-node time constant too short

**Version that failed.** Loads 2.2 k with a 7 x 7 um MIM capacitor (about 100 fF) per summing node,
sized for a 0.4 ns time constant on the assumption of about 60 fF of parasitics.

**What was seen.** benches/blocks/pi_tb.sp at tt over all 64 codes: monotonic, but INL 7.5 deg
with steps of 6.5 to 8 deg in the first half of each quadrant and 3.2 to 4.5 deg in the second.
The waveforms showed the summing nodes settling within about 300 ps of each edge.

**Cause.** The parasitics at the summing node are much smaller than assumed, so the time constant
was about 0.25 ns. An RC-filtered square is an exponential, not a ramp, over the 250 ps between
the I and Q edges, and the crossing of the weighted sum of two exponentials moves nonlinearly
with the weight.

**Fix.** 10 x 10 um MIM (206 fF) and 2.58 k loads: tau about 0.6 ns. The INL over one quadrant at
tt fell from 6.8 to 2.9 deg with the rest of the circuit unchanged. A two-pole RC ladder with the
same total capacitance was tried and was worse (5.5 deg).
