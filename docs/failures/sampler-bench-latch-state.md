# sampler bench: a threshold that hung on the latches' starting state

**Version that failed.** Each trial of the sampler bench's threshold search started its
transient from an operating point at the trial's level and read the fourth decision, with no
stated first decision.

**What was seen.** Schematic, tt, the same netlists: code 16 came out at +0.030 mV in the
threshold session (`signoff sim ... sampler --corner tt`, where a DC sweep of the code comes
before the search) and at -0.278 mV in a copy of the session without the sweep. At the same
level (the source at zero) the first gave a decision of 0 and the second of 1.

**Cause.** The five samplers' latches (and the DUT's demux and divider) are bistable; the
operating point that starts a transient takes its solution from the analysis before it, so
their state in it, and the kick-back that follows from it, differed from run to run. Four
decisions at the level did not wash it out.

**Fix.** Each trial now states the first decision of every sampler: the source lies 20 mV (at
the input) below the level until 1.1 ns, so that D0, the monitor, E0, D1 and E1 all decide 0
first, and is at the level from 1.2 ns to the fourth edge. At the trimmed code the second
session also searches from decisions of 1; the two differ by -1.55 mV at tt and -1.58 mV at
ss (monitor; printed as hysteresis_mv): after decisions of 0 the threshold lies 0.8 mV lower,
after decisions of 1 0.8 mV higher. Whether that band is the sampler's memory (DAC kick-back,
latch) or the input's own settling after the 20 mV step (1.2 ns before the decisive edge) was
not separated; offset_trimmed_mv is the worse of the two edges of the band.
