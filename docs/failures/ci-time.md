# CI takes far longer than its aim of 30 minutes

**Symptom.** `.ci/run` on a fresh clone (8 cores) took about 100 minutes, against an aim of 30 and
a limit of 120 (now a bound of 70, never above 90: signoff/pending, ci_time). Nearly all of it was
`signoff run signoff/lane.toml`: 55 ngspice runs of the spec rows (the lane and the model at three
corners, the sampler and monitor benches at three corners and 20 mismatch samples each, the pi
bench at three corners), then the planted faults, each rerunning its row's corners. The latest
runs pass in 39.7 to 48.3 minutes (9a917a0, 07bebb2, 18b6ec9), within the bound, not the aim; the
fresh clone of d0c4f7c on a slower machine of the same kind ran out of memory.

**Cause, as measured** (schematic netlists, tt unless named):
- Under signoff's ngspice settings every operating point begins from scratch with gmin stepping
  (docs/failures/dac-sweep-gmin-stepping.md); a level trial of the sampler fixture was about 1400
  Newton iterations (4 or so a time point): about 5 s with five or six other runs on the machine,
  10 to 14 s in CI's run, with eight.
- A mismatch sample searched 5 or 6 thresholds to 0.1 mV (about 35 to 50 trials): 8 to 11 minutes
  with the machine full. The 40 samples were about half of the spec phase's work.
- The lane's transient: 13.5 s of run time a nanosecond at tt (152 ns; KLU; matrix load 96 of
  127 s in an 8 ns piece), about 35 minutes with the machine full; its block runs another 16
  minutes alone.
- signoff gives each fault `cores // faults` cores: with three faults, 2 each, so a fault that
  reruns a bench at three corners takes two rounds.
- signoff starts a configuration's runs in the order of the specification's rows (the locked
  signoff/lane.limits.toml), not of the [[bench]] entries: reordering them changed nothing
  (attempts 5 and 10), and the logic's rows, bench flow's among them, come last.
- With every core busy a run takes about twice its time alone, so the spec phase follows the
  total work: 704 CPU minutes in daa6809's run (88 minutes on 8 cores with none idle), 634 in
  c2b049d's (79).
- Memory: a lane's transient holds 2.3 to 2.8 GB (set-up, not waveform), a front-end AC run of the
  lane and model benches 1.5 to 1.7 GB (the expanded circuit: 321,443 deck lines, 1.48 GB before
  the first operating point), a run of the drawn pi about 0.52 GB, on a machine of 24 GB.

**Fixes that stand**, each still making every run it reads (no run shared or kept between
benches, corners, samples or the faults' reruns; no check, row, sample, corner, bit count or
fault less): the attempts below, but for the run cache of attempt 5 (withdrawn) and the twelve
runs in flight of attempt 11 (not kept). The minutes of a run come from its run folder's times
(benches/lib/run_times.py); "runs" is their sum, "span" the first start to the last end.

| attempt | change | what it gave: minutes / verdict / least free memory | run |
|---|---|---|---|
| 1 | the ctle fault out of the configuration | 96 minutes (5748 s), passed | CI's run of that change |
| 2 | the DACs' outputs by superposition at their bit codes (9 operating points for the monitor against 128, 7 against 32 for the sampler); `.option noopiter` (a third fewer iterations an operating point); first guesses at code 0 from measured gains; the lane's and model's phase table in 6 ns slots (408 ns against 552, docs/failures/pi-table-short-slots.md); bench model without the monitor's session, the drift's apertures from one short session at the mid code; block figures equal to the printed digit | with the ctle fault: stopped 40 minutes into the spec phase (12 of 20 sampler samples ended, no monitor run); without it: the lane 58 to 63 minutes a corner (18 of them its block runs), the sampler's runs after 55, the spec phase well over an hour | fresh clone of c526d8f |
| 3 | the sampler fixture with KLU (a level trial's factor and solve 1.3 s against 5.3 s); a mismatch sample searches the mid code alone, the walk's other codes predicted from the DAC's output (samples 1 and 2: 23 and 35 trials against 36 and 51); the lane's and model's block measurements side by side (the lane's 8 minutes at tt against about 18); the lane's transient at a 20 ps largest step with smooth-square clocks (its first 10 ns at tt: 1366 time points and 294 s at 10 ps with trapezoids, 937 and 228 s at 20 ps, 610 and 162 s at 20 ps smooth; against 10 ps over 16 ns the input differential within 5.0 mV of 232 mV peak, CKD's rising edges within 1.8 ps; the tt transient 20.4 minutes against about 35) | with the ctle fault back: stopped 28 minutes into the spec phase; by its rates about 130 minutes in all | fresh clone of 0596792 |
| 4 | the sampler's clock-to-QP and aperture (56 of a corner run's 106 short transients) only with SAMPLER_TIMING=1 (`make sampler-timing`, outside CI); the search's resolution 0.2 mV (0.1 before); the ctle fault out again | 85 minutes (5097 s), SIGNOFF OPEN (only the three flow rows): tests 5, spec phase 71 (4250 s), faults 8 (493 s); runs about 500 minutes | fresh clone of 7d04a65, empty HOME |
| 5 | a run cache (withdrawn: below); the search stops at a 0.5 mV bracket (the threshold within 0.25 mV); the monitor's anchors start from a bent line (CURVATURE), not a straight one; the ctle fault back | 69 minutes (4135 s), SIGNOFF OPEN (only the flow rows), all three faults caught: spec phase 53 (3199 s), faults 10 (613 s); runs about 410 minutes. With the cache's corrections 72 minutes (4304 s), runs about 430, every value equal | fresh clones of ef972af, 64ceaac |
| 6 | no run cache; the pi bench's two turns each cut into two transients of about 300 ns, four side by side (9 % more transient); the phase table in three transients of about 150 ns side by side (14 % more than one of 408 ns); the front end's AC and .noise runs beside the block runs, the drift's two AC runs beside them; the lane's eye scan and channel AC run beside its transient, which ends at 143 ns (152 before) | failed: spec phase 80 minutes (4799 s), bench model at tt stopped when the kernel killed its drift front-end AC run at ff for memory (exit -9: the three model runs each ran four front-end AC runs of about 1.5 GB at once, load 29 on 8 cores); runs 612.2 minutes, lanes 36 / 54 / 45 at tt / ss / ff. Mended: one front-end AC run at a time a bench, the ctle fault out | fresh clone of 5bd9aeb |
| 7 | the mid-code aperture session beside the threshold session, standing when the trim walk ends at the mid code with the same idle input and threshold (about 7 trials more a bench run, a session less in its chain); bench model's drift AC runs beside the blocks through one lock (model/frontend.py ONE_RUN), its two CDR runs side by side (at ff alone 4.8 minutes against 7.3); `make test` one pytest process a file (1.5 minutes against 4); the ctle fault back | 80 minutes (4816 s), SIGNOFF OPEN (only the flow rows), all three faults caught: spec phase 64 (3834 s), faults 14 (832 s; the ctle fault's reruns two rounds on its two cores); runs 490.0 minutes, span 63.9; about 3 GB of 23 left in the spec phase's last minutes | fresh clone of 933e990 |
| 8 | the fixture's DUT with its divider and demux as their gate load (sampler_bench.fixture_level: a level trial 8.5 s of analysis against 15.1 s; the divider and demux are 296 of the fixture's 681 transistors) | 56 minutes (3379 s), SIGNOFF OPEN (only the flow rows), all three faults caught: spec phase 45 (2718 s), faults 9 (528 s); runs 348.6 minutes (the sampler's 75, the monitor's 98), the lane at ff 43.8 the longest | fresh clone of 247f923 |
| 9 | the pi's 140-transistor decoder moved into the logic; the lane, model and pi benches on the drawn pi's extraction; the pi bench judges code changes as the logic sends them (1955 ns a corner against 1184); lane.toml and pi.toml side by side | 73 minutes (4395 s), lane.toml SIGNOFF OPEN (only the flow rows), pi.toml SIGNOFF PASS, all four faults caught: lane.toml's spec phase 60.3 (runs 454.2 minutes), pi.toml's 24.5 beside it; 26 ngspice processes on the 8 cores for the first half hour | fresh clone of b977c5e (a lane and a pi run beside it for its first 10 minutes) |
| 10 | lane.toml's bench pi makes the phase table alone (`run_pi.py --table`; 2.5 minutes alone at tt); bench flow in lane.toml (29.5 minutes alone on 4 cores) | not ended 76 minutes in: the lanes 52 to 60 minutes, the flow started 71 minutes in, after all else; the landing's run of 0af26fb passed in 98.5 minutes (5913 s) | fresh clone of 8bf47d9 (trial work beside it at times); 0af26fb |
| 11 | `signoff run -j 12`; the logic bench's fifteen tests in four simulations side by side (311.8 s against 608.1 s); `make test` beside `make signoff` | 100.0 minutes, both SIGNOFF PASS; 698.8 minutes of user and 5.8 of system CPU; lanes 67.3 / 68.8 / 72.7 minutes at ss / tt / ff, the flow started 58.4 minutes into the spec phase; runs 802.8 minutes, span 87.1; least free 0.97 GB: twelve in flight not kept. CPU minutes by run folder: the lanes 130.0, pi.toml's pi 105.1, the flow (8 threads) 99.7, the monitor 95.1, the sampler 68.6, the model 65.2, the ctle fault's reruns 64.1, pi --table 22.9, the dac5 fault 11.9, the logic bench and its fault 9.5 + 9.5, the reset test 1.8 | fresh clone of daa6809 |
| 12 | SIGNOFF_JOBS one more than the cores (9): each of three faults on 3 cores, the ctle fault's three model runs in one round; every bench's `minutes` at least twice its longest run in daa6809's run | not run as a whole before it landed | none |
| 13 | first search steps sized to each prediction's error (MID_STEP 0.9 mV, MID_STEP_SAMPLED 7.2, END_STEP 1.8; 2, 2 and 1 before); the confirmation session from the threshold session's common mode and gain, its idle input from one operating point; the front end's AC run with KLU, saving its six vectors (18.6 CPU s and 1,526,008 kB of maximum RSS against 38.3 s and 1,726,536 kB); bench flow with OMP_WAIT_POLICY=PASSIVE (NUM_CORES=3: 30.9 minutes and 71.9 CPU minutes against 39.7 and 90.4, the same result, most of the difference the machine's load) | whole CI not run; four sampler and monitor bench runs 471.1 CPU s against 483.8 (-2.6 %); some 15 to 35 CPU minutes of about 700 by these figures | bench runs against 582f2eb |
| 14 | with the pi drawn anew (559 devices against 371, about 0.52 GB a run): a bench's front-end AC and .noise runs after its phase table (about 2.5 GB at most a bench's blocks, against 4); pi.toml's bench two transients at a time (--jobs 2) | e1d4373's run stopped 4 minutes in with 2.8 GB free (a bench lane at tt beside it, its transient 2.76 GB, killed, exit -9); c2b049d's 85.8 minutes, both SIGNOFF PASS, least free 3.2 GB; 628.5 minutes of user and 4.5 of system CPU; CPU minutes by run folder: pi.toml's pi 136.5, the lanes 123.2, the monitor 89.3, the flow's passive threads 56.9 (99.7 before), the model 53.0, the sampler 51.9, the ctle fault's reruns 50.1, pi --table 27.2; lanes 59.3 / 59.5 / 64.9 minutes (ss / tt / ff), span 75.2, pi.toml's corners 48.2 to 51.0 | fresh clones of e1d4373, c2b049d |
| 15 | the same work on another, faster machine of 8 cores, about 35 % faster run by run (with pi.toml's twelve window pairs and four T16-first pairs a quadrant, about 10 % longer q runs; one more scan in `make test`; the datasheet made in CI); then pi.toml's bench one transient at a time (--jobs 1) | cd05744's 46.9 minutes, both SIGNOFF PASS (lane.toml's spec 2454 s, faults 313 s; pi.toml's spec 1965 s), 126 MB available 27 minutes in (three lane transients at 2.7 GB each); with --jobs 1 6c21f7a's 38.2 minutes, both PASS (lane.toml's spec 1957 s, faults 286 s; pi.toml's spec 2143 s), least free 2.57 GB | fresh clones of cd05744, 6c21f7a |
| 15, runs since | beside other work (the long mismatch sweep, other Icarus and Yosys runs, a `make test` of 26e5aa5) | out of memory 19 minutes in: 0.30 GB available, the lane transients at tt and ss killed (exit -9); stopped, not counted | fresh clone of ed75a83 |
| 15, runs since | beside it only other Icarus and flow runs, paused for 2 minutes when available memory fell to 3.0 GB | 39.8 minutes, both SIGNOFF PASS (lane.toml's spec 2057 s, faults 287 s; pi.toml's spec 2002 s); lanes 32.0 / 29.9 / 34.1 minutes (tt / ss / ff), pi.toml's pi 32.5 / 32.4 / 33.2, flow 14.6; runs 262.2 minutes, span 39.0; least free 2.43 GB | fresh clone of 2450168 |
| 15, runs since | the lane's cursor fit, the logic bench's zero-run case, the crossing check, the CDR model's delay | 39.7 minutes, both SIGNOFF PASS (lane.toml's spec 2075 s, faults 256 s; pi.toml's spec 2032 s); least free 2.50 GB | fresh clone of 9a917a0 |
| 15, runs since | the logic's lock flag, STATUS in the snapshot, the scan's interlock, the flow on each corner alone, the reset test with a scan | 48.3 minutes, both SIGNOFF PASS (lane.toml's spec 2447 s, faults 384 s; pi.toml's spec 2678 s); least free 2.19 GB; its unchanged analog runs 20 to 45 % longer than in 9a917a0's; the logic bench 4.0 minutes, the reset test 3.2, the flow 14.2 | fresh clone of 07bebb2 |
| 15, runs since | the logic bench's helpers and comments | 44.2 minutes, both SIGNOFF PASS (lane.toml's spec 2268 s, faults 329 s; pi.toml's spec 2367 s); least free 2.43 GB; the flow 11.4 minutes, the model 8.4, the monitor 6.9, the pi bench's table 5.9, the sampler 5.3, the logic 2.6, the reset test 2.3 | fresh clone of 18b6ec9 |
| 15, runs since | no change to CI's work; a slower machine of the same kind, nothing beside it | killed for memory: the lane's transient at ss killed 39 minutes in (exit -9, 2.77 GB resident); 54 minutes into the run 1 GB of the 24 free | fresh clone of d0c4f7c |
| 16 | memory bounded by count: every ngspice run takes its deck's estimated peak (150 MB and 0.9 MB a kit MOS instance) from one pool of 18,000 MB before it starts, first come first served, and its measured peak is held to that share (benches/lib/memory_pool.py, benches/lib/spice.py); bench flow holds 2500 MB and each Icarus run 250 MB; the front end's AC and .noise runs with the dividers and demuxes as their gate load (455 against 1314 MB, 2.3 against 10.3 CPU s at tt) | 39.9 minutes, both SIGNOFF PASS (lane.toml's spec 2059 s, faults 283 s; pi.toml's spec 2059 s), 302.2 CPU minutes of user and system (half of c2b049d's 634 or less), least available memory 8.81 GB 20 minutes in; the 229 ngspice runs of the sign-off peaked at 58 to 84 % of their shares; lanes 30.0 / 27.7 / 32.9 minutes (tt / ss / ff), each transient 2719 MB, pi.toml's pi 33.7 / 33.6 / 34.2, the flow 9.4 (its largest step 1803 MB on 8 cores), the model 7.6, the monitor 8.3; runs 279.7 minutes, span 39.0; bfffa9e's (docstrings and docs after it): 40.5 minutes, both SIGNOFF PASS (lane.toml's spec 2069 s, faults 311 s; pi.toml's spec 2319 s), 310.1 CPU minutes, least available 8.82 GB | fresh clones of 48feafb and bfffa9e, empty HOME |

**The run cache, withdrawn.** Attempt 5's cache (benches/lib/runcache.py, set by `make signoff`)
let the lane and model benches share block runs, bench model share the drift's runs between
corners, and the planted faults' reruns take runs of the unpatched spec phase (the ctle fault took
17 of its runs from it, 12 made before its patch was applied). A planted fault's rerun must make
every simulation it reads, so benches share no results and keep no cache; the time is won back by
the other attempts.

**Tried and not kept** (each against a run without it):
- Smooth clocks in the sampler fixture: the threshold at code 0 moved by 9.5 mV
  (docs/failures/sampler-fixture-smooth-clocks.md; attempt 3).
- The lane's transient at a larger largest step or Gear (its first 24 ns at tt, five decks side by
  side): 20 ps trapezoidal 223 s, 30 ps 241 s, 40 ps 254 s (three times as many rejected points),
  Gear 324 s at 20 ps and 332 s at 40 ps (attempt 5).
- A larger largest step in the fixture's trials: 20, 40 and 80 ps took 346, 352 and 347 s, and at
  40 ps the threshold at code 0 moved by 2.9 mV (attempt 5).
- A trial of three periods (TRIAL_EDGE 2): 152 / 176 / 213 s against 187 / 241 / 257 s at tt / ss
  / ff, but the thresholds moved by up to 0.53 mV at codes 0 and 31 and 1.82 mV at code 16 at ss:
  the decisive decision then follows one made while the input still leaves its precondition
  (after attempt 5).
- The fixture's loads parked away from the DUT's threshold: a trial 11 to 13 s against 16 to 17 s,
  but the centring cost one or two mirrored trials a search (the sampler's samples 1 and 2 315 and
  647 s against 204 and 540 s; docs/failures/sampler-fixture-load-ring.md); a segmented sa_dac7: a
  level trial of the monitor fixture 35 s against 17 s (attempt 6).
- ngspice's device bypass: the monitor fixture's trial 31 % faster, the input differential moved
  by up to 0.19 mV and the decision's edge by 0.9 ps; the phase-table deck 10 % faster, edges
  moved by up to 1.6 ps; the lane's deck 4 % faster (attempt 7).
- `.option gminsteps=5`: 593 iterations against 1296, but another solution (QP at 1.15 V against
  1.80 V); larger first steps at the monitor's codes 0 and 127: 5.5 to 6.3 expected trials a
  search against 5.6 to 5.8 (attempt 7). A first step of 0.9 mV at the monitor's inner anchors: 20
  trials against 16 (attempt 13).
- The DUT's divider standing as its clock gates (100 of 660 devices): a trial as long as with the
  whole divider under load (attempt 3); attempt 8's measurement alone on the machine overturned it.
- Twelve runs in flight: the lanes slower, the run no shorter (attempt 11).

Found on the way: a trial's decision is not always monotonic in the level (the monitor's tt
sample 3 at code 127: 0 at 246.58 mV, 1 from 246.92 to 247.93, 0 from 248.36 to 248.97, 1 from
249.57), so a search finds one of the turns (attempt 13). Not tried: one ngspice session a bench
run where there are two (about 8 s of a sampler sample's 60 to 80 s); the monitor's corner runs
with fewer searched codes (its largest step then resting on straight lines over 64 codes, not 16).

**What is known now.** CI is bound by its CPU minutes, not by the order of its runs: daa6809's run
took 704 CPU minutes, 88 minutes on 8 cores with none idle, and twelve runs in flight only made
each slower; attempt 13's cuts and the flow's passive threads brought it to 634 CPU minutes in
c2b049d's run (the pi drawn anew adding some 35 CPU minutes), and a faster machine did the rest
(attempt 15: the same work about 35 % faster run by run). The last passing runs took 39.7
minutes (9a917a0), 48.3 (07bebb2) and 44.2 (18b6ec9, least free memory 2.43 GB): within the
bound of 70, not the aim of 30. Their longest runs are pi.toml's pi bench (38.2 / 36.8 / 39.2
minutes at tt / ss / ff in 18b6ec9's run) and the three lanes (34.6 / 32.2 / 37.6), beside each
other from the start.

Runs overlap, and their times vary from one whole run to the next with no change of what they
simulate: 07bebb2's analog runs, on the same netlists and decks as 9a917a0's, took 20 to 45 %
longer (pi.toml's pi 40.7 / 40.7 / 44.4 minutes against 33.0 / 33.6 / 33.7, the lanes 37.1 / 35.3
/ 40.6 against 30.7 / 29.4 / 34.4), and 18b6ec9's 9 to 27 % longer (the pi at ff 39.2 against
33.7, the lane at ff 37.6 against 34.4, the sampler at tt 4.7 against 3.7): the machine's, not a
change of the tree's (not otherwise explained here).

Memory sets the margin. Where it was read, the least free memory came when the three lane
transients (2.7 to 2.8 GB each) ran beside the model benches' front-end runs (about 1.5 GB) and
the drawn pi's runs (about 0.5 GB each). On the faster machine, since pi.toml's bench runs one
transient at a time, the least free memory of the passing runs was 2.19 to 2.57 GB of 24; on a
slower machine of the same kind the runs overlapped more, and d0c4f7c's fresh clone, with nothing
beside it, had 1 GB free 54 minutes in when the kernel killed the lane's transient at ss (39
minutes in, exit -9, 2.77 GB resident). What is in flight at the peak followed the timing of the
runs, not a count; attempt 16 bounds it by count: the shares held never pass the pool's 18,000 MB,
whatever the machine's speed, and its fresh-clone run left 8.81 GB of 24 available at its least.
The same run took 302.2 CPU minutes against 634 in c2b049d's: its front-end runs are a fifth of
their former CPU, but most of the difference is not explained here (its lane transients took 2.88
to 3.72 CPU seconds a bit, where 8.2 at tt were read from a072eac's run);
the wall time, 39.9 minutes, is still above the aim of 30.

The fresh-clone run of 61f827e (comments changed from 1066856's, no netlist, deck or bench) passed
in 52.4 minutes with 399.3 CPU minutes, least available 8.93 GB: lane.toml's spec took 2648 s
against 2178 in 1066856's run, pi.toml's 3071 s against 2432, and the lane transients 4.10 / 3.75
/ 4.93 CPU seconds a bit at tt / ss / ff against 3.15 / 2.88 / 3.72 in 48feafb's, so the same work
took about 20 to 30 % more CPU time; the machine's, as above, not the tree's (not otherwise
explained here). Its longest runs, from the first and last file times of each run folder: pi.toml's
pi about 50 minutes at each corner, the lanes 36 / 34 / 40.
50695b8's run, on the same netlists and decks again, passed in 37.9 minutes with 286.6 CPU minutes
(least available 8.78 GB; the lanes 2.77 to 3.55 CPU seconds a bit), its longest runs pi.toml's
pi 31.5 minutes and the lane 31.3, both at ff, read the same way.
