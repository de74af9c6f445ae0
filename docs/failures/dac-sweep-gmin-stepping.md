# The DAC sweep of the sampler and monitor benches: every point an operating point from scratch

Seen: a monitor mismatch sample of CI's `signoff run` took 5 to 7 minutes, and the monitor's
threshold session within the lane and model benches about as long. Timed with ngspice's `rusage` on the deck of
sample 1 at tt (after each analysis, six other runs on the machine): the DC
sweep of the code over its 128 values took 140 s of the session's first 160 s, about 350
Newton iterations a point with dynamic gmin stepping at most points; each level trial about
5 s, of which 1.2 s is its operating point.

Cause: under the ngspice settings that signoff gives every bench (its .spiceinit:
`ngbehavior=hsa`), a point of a DC sweep does not converge from the point before it. A sweep of
a dummy source that touches nothing needed gmin stepping at all 11 of its points with those
settings and at one without them; rx_bias alone took about 30 iterations a point, the ctle
stage and the DACs needed gmin stepping. So the sweep costs one operating point from scratch a
code. (Newton's method also fails from the all-zero start in the ctle stage and the DACs, so
every operating point of the fixture, and each trial's, needs gmin stepping.)

First attempt, not kept: code bits that move on a straight line over the middle half of each
code's step, swept in eighths of a code. Without signoff's settings it halved the sweep's time
(68 s against 140 s, the same outputs within 0.04 uV); with them every point still began from
scratch, so eight times the points took far longer (a sampler session's sweep had not ended
after 11 minutes; a 4-code piece took 64 s against 10 s).

Fix: the DAC's output is measured at code 0, at each one-bit code and at the top code (9
operating points for the monitor, 7 for the sampler), and every other code is the sum of code
0 and its bits' steps (dac_table in benches/sampler/sampler_bench.py). The DAC is binary
current cells into resistors, so the steps add: against the full sweeps of that day (monitor at
tt, its mismatch samples 1 and 2, the lane's and model's monitor and sampler sessions, the
sampler at ss) superposition was within 7.6 uV at the monitor's 128 codes and 0.1 uV at the
sampler's 32, against a search resolution of 100 uV. Each session prints the residual at the
top code (dac_superposition_mv, measured less superposed) and stops above 50 uV.
Also: `.option noopiter` in the fixture starts each operating point at gmin stepping without
the failed direct iterations first (208 against 309 iterations, the same solution within
3 pV, with signoff's settings), and the first guess at code 0 takes the measured ratio of
threshold to DAC output (1.0 sampler, 0.93 monitor, was 1.1: the monitor's search at code 0
took 16 trials from a guess about 33 mV away at the input).
