# sampler fixture: the load samplers rang with the DUT

**Version that failed.** The sampler and monitor benches' fixture loaded the input pair with
the four other samplers, each at its DAC's mid code, so at about the DUT's own threshold when
the DUT was searched near its mid code.

**What was seen.** The trimmed code's threshold searched from decisions of 1 lay below the one
searched from decisions of 0: hysteresis_mv of -1.0 / -1.4 / -2.6 mV at tt / ss / ff (bench
`sampler`, corner runs; -1.4 mV for bench `monitor` at tt), a band that a latch's own memory
would give the other way round; offset_trimmed_mv is the worse of its two edges, and a mismatch
sample once stopped on decisions at idle that disagreed with the searched thresholds
(sampler-bench-idle-memory.md).

**Cause.** Five samplers at one threshold on one input: each decision kicks the shared input
the other way, and the next sampler to decide (250 ps later) sits at the same threshold, so it
follows; the DUT's decision then depends on the loads' decisions before it, which depend on its
own. The band measured was that ring, not the sampler.

**Tried, not kept.** Parking the loads for each code searched: at their mid code where its
nominal threshold lies 44 mV or more from the DUT's, else at code 0 or top, split two and two
where both ends are far enough. A load parked so still decides the same way in every trial, and
its kick-back still moves the DUT's threshold: at tt, mid code, the monitor load (deciding at the
DUT's own instant) by 1.8 mV, D1, E0 and E1 by -0.6, +0.4 and +0.25 mV, each from deciding 0 to
deciding 1 (latch-differential estimates from two trials per park, sampler fixture at tt), so
with the loads split the DUT's threshold lay 2.6 mV from the centre one way or the other, and no
fixed park cancelled the kicks (the best left 0.57 mV). Random data averages them out, so each
search took the centre of the parked threshold and the mirrored park's (each split load at its
other end), the latter from one or two trials' latch differential, a move beyond 6 mV searched
instead; with all four parks and their mirrors the centres agreed within 0.07 mV (four pairs at
tt). Bench `sampler` so (`signoff sim signoff/lane.toml sampler`, schematic, the fixture of the
day's netlists before the demux and divider changes): hysteresis +0.20 / -0.48 / +0.22 mV at tt /
ss / ff (-1.0 / -1.4 / -2.6 before), +0.20 and +0.12 mV in mismatch samples 1 and 2 (+0.20 and
-0.20 before); offset after trim 0.15 / 0.29 / 0.33 mV (0.57 / 0.85 / 1.45 before). Bench
`monitor` at tt: hysteresis -0.04 mV (-1.40), trimmed offset 0.13 mV (0.82). A trial took 11 to
13 s against 16 to 17 s (parked loads regenerate from a large input), but the centring cost one
or two mirrored trials a search and the decisions at idle two runs in place of one: the corner
runs 10 % (sampler) and 39 % (monitor) shorter at tt, the sampler's two mismatch samples 55 and
20 % longer (315 and 647 s against 204 and 540 s), and the monitor's first sample 39 trials
against 26. With the 40 mismatch samples about half of CI's spec phase, that was not taken in a
change whose aim was CI's time (docs/failures/ci-time.md, attempt 6).

**Left open.** The fixture still has the ring. Its effect on the rows errs on the safe side: it
widens the band whose worse edge offset_trimmed_mv reports, so the trimmed offsets stand 0.7 to
1.3 mV above the sampler's own (at the corners above; 4.90 and 5.12 mV worst of 20 samples against
the rows' 10 mV). The next attempt: the parks' centre from one transient with the loads' codes
switched part-way, or a park whose kicks cancel measured per corner, so that the centring costs
no trial.
