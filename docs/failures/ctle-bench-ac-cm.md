# ctle bench: AC run at the wrong input common mode, and a slow eye loop

**What failed (1).** After the large-signal DC block of benches/blocks/ctle_tb.sp was moved behind the
AC analysis, stage 1's DC gain read -2.56 dB instead of -2.44 dB with no change to the circuit.

**Cause.** The CM-range operating points leave the sources at 1.40 V (`alter`), and the AC analysis
that followed took its operating point there, not at 1.25 V.

**Fix.** The sources are set back to 1.25 V right after the CM-range points, before the AC analysis;
the stage-1 DC gain is back at the value of a deck with no CM sweep.

**What failed (2).** The first eye measurement looped over 64 phases x 284 bits with one `let` a
sample in the transient's own plot; it took about 4 minutes of a 5.5-minute run.

**Fix.** Only the four nodes the eye needs are saved, and each phase is one `interpolate()` of the
differential output onto a vector of bit-centre times, with min/max over masks of the bits as sent.
The run is now about 1.5 minutes a corner and gives the same eye (341 mV, 27 phases of 32 open,
in the version that showed it).

**Runs.** benches/blocks/ctle_tb.sp at tt, two versions of it.
