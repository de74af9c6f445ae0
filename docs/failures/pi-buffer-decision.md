# pi: slow buffer front end and a cross-coupled output pair

**Version that failed.** Buffer MO1 1/2, MO2 1/2 (later 2/4, 2/4), a cross-coupled inverter pair
(1/2) between ZP and ZN to align OUT and OUTB.

**What was seen.** benches/blocks/pi_tb.sp at ss (1.71 V, 100 C), 64 codes: INL 5.0 deg while the
differential crossing of the summing nodes had 2.5 deg. Diagnostic crossings inside the buffer
showed YP and YN (first-stage outputs) still linear (1.6 and 1.8 deg) and the error appearing
at ZP, largest for k = 12 to 15.

**Cause.** At ss the first stages gave a slow, nearly sinusoidal YP, so the decision at the next
inverter came after the next input edge had already bent the summing waveform; that bend depends
on the code. The cross-coupled pair, fighting the two sides whenever their edges were not exactly
complementary, added a code-dependent delay: at ss a 2/4 pair gave 3.6 deg, a 0.42/0.42 pair 1.6 deg,
none 1.7 deg over one quadrant.

**Fix.** MO1 4/8, MO2 3/6, MO3 4/8, MO4 10/20 and no cross-coupling. OUT and OUTB come from two
independent sides; the bench reports how far OUTB's rising edge is from OUT's plus 500 ps.
