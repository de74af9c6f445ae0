# sampler bench: no clock-to-QP 10 uV past the threshold

**Version that failed.** The clock-to-QP measure of the sampler bench searched the threshold
for its own history (two decisions 5 mV the other way, the source stepping 540 ps before the
decisive edge) by bisection over +/-1 mV about the trimmed code's searched threshold, then set
the input 10 uV past it.

**What was seen.** Schematic, tt (`signoff sim ... sampler --corner tt`): `measure tq
when(WHEN) : out of interval`, QP did not rise after the decisive edge at 10 uV; the same at
reltol 1e-5 in a copy of the session. 5 mV gave 249 ps (rise) and 282 ps (fall).

**Cause.** The threshold with this history lies further than 1 mV from the one that the level
trials find (the input has 540 ps to settle after the step; the sampler's memory of its last
decisions is about 0.8 mV, see sampler-bench-latch-state.md), so the bisection ran into the
end of its bracket and the 10 uV level was still below the threshold.

**Fix.** The bisection spans +/-4 mV, 13 halvings (1 uV at the source), and fails the bench when
either end never moved. The next tt run gave 484 ps (rise) and 465 ps (fall) at 10 uV.
