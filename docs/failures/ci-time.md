# CI takes far longer than its aim of 30 minutes

Seen: `.ci/run` on a fresh clone (8 cores) took about 100 minutes, against an aim of 30 and a
limit of 120. Nearly all of it is `signoff run signoff/lane.toml`: 55 ngspice runs of the
spec rows (the lane and the model at three corners, the sampler and monitor benches at three
corners and 20 mismatch samples each, the pi bench at three corners), then the planted faults,
each rerunning its row's corners.

Cause, as measured (schematic netlists, tt unless named):
- Under signoff's ngspice settings every operating point begins from scratch with gmin
  stepping (docs/failures/dac-sweep-gmin-stepping.md); a level trial of the sampler fixture is
  about 1400 Newton iterations (4 or so a time point): about 5 s with five or six other runs on
  the machine and 10 to 14 s in CI's run, with eight.
- A mismatch sample searches 5 or 6 thresholds to 0.1 mV (about 35 to 50 trials): 8 to 11
  minutes with the machine full. The 40 samples are about half of the spec phase's work.
- The lane's transient: 13.5 s of run time a nanosecond at tt (152 ns; KLU; matrix load 96 of
  127 s in an 8 ns piece), about 35 minutes with the machine full; its block runs before it
  another 16 minutes alone.
- signoff gives each fault `cores // faults` cores: with three faults, 2 each, so a fault
  that reruns a bench at three corners takes two rounds.

Attempt 1 (the change before this one): the ctle fault taken out of the configuration.
CI passed in 5748 s (96 minutes).

Attempt 2 (this change): the DAC's output by superposition at its bit codes instead of a
sweep of every code (9 operating points for the monitor against 128, 7 against 32 for the
sampler); `.option noopiter` (a third fewer iterations an operating point); first guesses at
code 0 from measured gains; the lane's and model's phase table in 6 ns slots (408 ns against
552 ns, docs/failures/pi-table-short-slots.md); bench `model` without the monitor's session
and with the drift's apertures from one short session at the mid code (and its own corner's
from its block runs), where it ran two threshold sessions and two aperture sessions. Block
figures are unchanged: the sampler bench's corner figures of the fresh-clone run equal the
previous change's to the printed digit (offset 0.59 / 0.72 / 1.28 mV, trimmed 0.74 / 0.69 /
1.32 mV, span 61.9 / 66.0 / 57.8 mV, clock-to-QP 284 / 383 / 227 ps at 5 mV). With the ctle
fault put back, the fresh-clone run was stopped: 40 minutes into its spec phase 12 of the 20
sampler samples had ended and no monitor run; the fault is out again (signoff/pending).
Without it, in a fresh-clone run of c526d8f on this machine: the tests 5 minutes; in the spec
phase the lane ended after 58 to 63 minutes at its three corners (18 of them its block runs,
then the transient), the sampler's corners and 20 samples after 55; the monitor's 23 runs,
the interpolator's 3 and the model's 3 only then began to end, so the spec phase is still
well over an hour here, with the faults after it.

Not tried in attempt 2, and what each would give by the figures above (attempt 3 below took
the last; the first gave nothing measurable): the sampler fixture's divider
and demux as the gate load they put on QP and CK (the pi bench's way with its clock load:
236 of the fixture's 660 devices); fewer trials a search (a resolution of 0.2 mV saves about
one trial in seven); a larger largest step in the lane (20 ps against 10 ps: 28 % less
transient time on an 8 ns piece, the input differential within 2.7 mV and CKD's edges within
about 4 ps).

Attempt 3 (this change). Each figure from `signoff sim signoff/lane.toml BENCH --corner tt`
(schematic) on a clone of the change, with up to ten other runs on the machine, against a run
of the change before it at the same time or just before:
- The sampler fixture solves with KLU (`.option klu`): a level trial's factor and solve took
  1.3 s against 5.3 s with Sparse (of 12 to 19 s in all). Mismatch samples 1 and 2 of bench
  `sampler` gave every printed figure equal to the Sparse run's; the tt corner run gave a raw
  offset of 0.589 mV (0.59 before), a trim span of 61.88 mV (61.9), clock-to-QP at 5 mV of
  284.0 ps (284) and a trimmed offset of 0.708 mV (0.74 in c526d8f's run: a different path
  of the search within its 0.1 mV bracket).
- A mismatch sample of bench `sampler` searches the mid code alone in its first session; the
  walk's other codes come from the DAC's output with the corner runs' slope
  (sampler_bench.predicted_table), and the second session searches the codes the walk ends at
  as before. Samples 1 and 2: 23 and 35 trials against 36 and 51, the raw offset, trim code and
  trimmed offset equal to the printed digit. The sampled rows judge only those; the trim span
  is judged at the corners.
- The lane and model benches run their block measurements side by side (the phase table; the
  sampler's session, then its aperture; the monitor's session): the lane's took 8 minutes at tt
  against about 18. Bench `model` runs the drift's apertures at the other corners beside its
  blocks: 595 s at tt, every figure equal to the previous run's but the drift (36.73 against
  36.74 ps).
- The lane's transient: a largest step of 20 ps against 10 ps, and the four clock sources into
  the interpolators smooth squares (the pi bench's tanh of a sine, the same mid-points and
  20-80 % edges) in place of trapezoids, whose corners were breakpoints. Over the first 10 ns
  at tt, four decks side by side: 1366 time points and 294 s (10 ps, trapezoids), 937 and 228 s
  (20 ps, trapezoids), 610 and 162 s (20 ps, smooth). Against 10 ps with the smooth clocks over
  16 ns, 20 ps kept the input differential within 5.0 mV (of 232 mV peak) and CKD's rising
  edges within 1.8 ps. The tt lane: 20.4 minutes of transient (about 35 before), 0 errors of
  256, eye 325.8 mV and 0.929 UI (330.9 mV and 0.93 UI before), model against lane 5.5 % and
  0.5 %, codes 15 / 31 / 15.
- Tried and dropped: smooth clocks in the sampler fixture (docs/failures/sampler-fixture-smooth-
  clocks.md: the threshold at code 0 moved by 9.5 mV), and the DUT's divider standing as its
  clock gates (100 of 660 devices): a trial took as long as with the whole divider, as a
  divider held in reset switches nothing and its devices cost next to nothing a time point.

A fresh-clone `.ci/run` of 0596792 (attempt 3 with the ctle fault back in the configuration),
on this machine, was stopped 28 minutes into its spec phase: the tests took 5 minutes; the lane's
block runs took 12 minutes at each corner and its transients had run 16 minutes; of the
sampler's 23 runs, 15 had ended (its corner runs after 17 to 18 minutes, its samples after 6 to
11), and the monitor's 23 runs, the interpolator's, the model's and the faults were still to
come. With eight runs on the eight cores, each run took about twice as long as alone. By those
rates the spec phase would have ended after about 93 minutes and the faults, three of them at 2
cores each (two rounds of about 15 minutes), after about 30 more: some 130 minutes in all.

Attempt 4 (this change), on top of attempt 3:
- The sampler bench makes clock-to-QP and the aperture (56 short transients of its corner run's
  106) only with SAMPLER_TIMING=1, by `make sampler-timing`, outside CI. No row judges them; the
  lane and model benches measure the aperture they use themselves. The planted sampler fault
  reruns the bench at three corners, so this shortens the fault phase too.
- The threshold search's resolution is 0.2 mV (0.1 mV before): one trial fewer a search, the
  threshold within 0.1 mV, a fiftieth of the tightest row (10 mV).
- The ctle fault is out of the configuration again (signoff/pending, fault_circuit_model).

The fresh-clone `.ci/run` of 7d04a65 (attempt 4) on this machine, with an empty HOME: 85 minutes
(5097 s), SIGNOFF OPEN with only the three flow rows open. The tests took 5 minutes, the spec
phase 71 (4250 s) and the two faults 8 (493 s). Each run's time in the spec phase, start to end,
with eight runs on the machine: the lane 33 to 38 minutes a corner; the sampler's corners 11
minutes and its samples 3 to 8; the monitor's corners 12 to 15 and its samples 4 to 10; the
interpolator 12 to 13; the model 12 to 13. The previous change's official CI did not end within
its 7200 s; the change before that passed in 5748 s.

Still far from about 30 minutes. Each of the 40 mismatch samples and six corner runs of the
sampler fixture is a sequence of searches whose trials cannot run side by side, and eight runs
on the eight cores each take about twice as long as one alone, so the spec phase follows the
total work: the runs' times above add up to about 500 minutes (the lane's and model's block
runs and the interpolator's two transients each side by side within their run's time). What would cut it further, and what each costs:
fewer clock periods a trial (the decision after the third edge, not the fourth: about a quarter
of each trial, but the DAC's output at codes 0 and 31 settles over about three periods and the
ctle's tail after the trial's 20 mV precondition over more); the interpolator bench's live sweep
in the table's 6 ns slots (about a quarter of its 560 ns, with the CDR's 8 ns interval no
longer what it sweeps at); and the monitor's corner runs with fewer searched codes (its largest
step then rests on straight lines over 64 codes instead of 16).

Attempt 5 (this change), on top of attempt 4, with the ctle fault back in the configuration:
- A run cache (benches/lib/runcache.py): spice.run keeps each ngspice run that succeeded under a
  SHA-256 of all that ngspice reads (the deck with its folder and the project's root written as
  placeholders; each included file by its content, comment lines left out, its own includes
  followed; the kit's files by path, size and time; each .spiceinit; the binary), when
  VERNIER_SPICE_CACHE names a folder; `make signoff` empties build/spice_cache and sets it. The
  lane and model benches make the same block runs at each corner (the phase table, the
  sampler's session and aperture, the front end's AC and .noise), and every model run the
  drift's apertures and front end at ss and ff: the second to ask waits for the first's run and
  takes it. In `signoff sim` runs of lane and model at tt side by side, the lane took the phase
  table, the sampler's session and the front end's two runs from the model's runs, the model
  the aperture from the lane's. The planted faults run in copies of the project under /var/tmp
  with signoff's environment: in a `signoff run signoff/lane.toml --only faults` with the cache
  of those two runs, the ctle fault's rerun of bench `model` at tt took the phase table, the
  sampler's session, its aperture and the drift's two apertures from it (the patch changes
  spice/rx_afe.spice, which none of those decks reads), and made the front end's runs again.
  The dac5 fault's patch changes the netlist that every sampler deck includes: all its runs are
  made again.
- The threshold search stops at a 0.5 mV bracket (0.2 mV before): the threshold within 0.25 mV,
  a fortieth of the trimmed offsets' 10 mV. `signoff sim ... sampler --corner tt --samples 2`:
  30 trials at the corner against 45, 13 and 23 in the samples against 19 and 30; raw offset
  0.63 mV (0.56), trimmed 0.57 mV (0.66), trim span 61.94 mV (61.81), the samples' trimmed
  offsets 0.55 and 2.65 mV (0.64 and 2.66). Bench `monitor`: 79 trials at the corner against
  95, 26 and 35 in the samples against 35 and 49; trimmed offset 0.82 mV (0.73), scan range
  196.63 mV (196.60), largest step 3.403 mV (3.401), the samples' trimmed offsets 3.33 and
  3.82 mV (3.30 and 3.79). The model at tt: every figure equal but the drift, 36.39 ps against
  36.74 (its aperture runs search their threshold to the new bracket).
- The monitor's anchors between codes 0, mid and top start from a bent line (CURVATURE in
  sampler_bench.py) instead of the straight one, which missed the tt thresholds by 3.3 to 5.9 mV
  and cost 4 or 5 trials of stepping out at each of the six anchors.
- Tried and not kept: a larger largest step in the lane's transient and Gear integration (the
  lane's deck of that tt run, its first 24 ns, five decks side by side): 20 ps trapezoidal took
  223 s, 30 ps 241 s and 40 ps 254 s (fewer accepted points, 1227 and 1212 against 1394, but
  three times as many rejected), Gear 324 s at 20 ps and 332 s at 40 ps; no demux bit changed.
  A larger largest step in the sampler fixture's trials: over the same searches at codes 16 and 0
  to 0.05 mV, 20, 40 and 80 ps took 346, 352 and 347 s, and at 40 ps the threshold at code 0
  moved by 2.9 mV (-68.17 against -65.27 mV), at 80 ps by 2.7 mV and that at code 16 by 0.12 mV.

The fresh-clone `.ci/run` of ef972af (attempt 5) on this machine, with an empty HOME: 69 minutes
(4135 s), SIGNOFF OPEN with only the three flow rows open, and all three planted faults caught.
The tests took 4.5 minutes, the spec phase 53 (3199 s) and the faults 10 (613 s: the ctle fault
358 s, its three reruns of bench `model` taking 17 runs from the cache, 12 made in the spec phase
and 5 by its own rerun at another corner; the dac5 fault 607 s,
three sampler corner runs on its 2 cores; the logic fault 123 s). Each run's time in the spec
phase, from the times of each run's folder (its command file written, its log ended), with eight
runs on the machine: the lane 31 to 37 minutes a corner (its block runs and training about 11 of
them); the sampler's corners 8 to 9 and its samples 2 to 7; the monitor's corners 7, 8 and 12 (at
ff the bent first guess missed its six anchors by 1.0 to 8.6 mV, the straight line would have by
4.8 to 10.8: 10, 8, 4, 8, 10 and 10 trials) and its samples 4 to 11; the interpolator 10 to 11;
the model 4 to 8. The runs' times add up to about 410 minutes, against about 500 in attempt 4
(there added from the ranges above), so the spec phase still follows the total work. signoff starts the runs in the order of the limits' rows (lane, sampler,
monitor, interpolator, model): a trial with the [[bench]] entries reordered (the interpolator
and the model first, every command a stand-in that exits at once) started the lane's and the
sampler's runs first all the same, so the interpolator's three 10-minute runs end the spec
phase. The rows' figures are those of the README's table. Against attempt 4's run the block
figures moved within the searches' brackets (the sampler's trimmed offset 0.57 / 0.85 / 1.45 mV
against 0.66 / 0.79 / 1.26), and at ss the logic found codes one step later (data 9 against 8,
edge 25 against 24), with which the lane's figures at ss moved further: eye 359.2 against
361.8 mV, the eye at the decision instants 342.5 against 330.8 mV, sample_offset -49 against
-69 ps, model against lane 6.3 against 5.5 % in height, the scan against the lane 5.7 against
4.9 %; 0 of 256 errors.

A trial of three periods (the decisive decision the third, TRIAL_EDGE 2, against the fourth),
tried after that run and not kept: over searches at codes 16, 0 and 31 to 0.05 mV at each corner
(the sampler bench's fixture and headers of that run, six decks side by side) it took 152 / 176 /
213 s against 187 / 241 / 257 s at tt / ss / ff, but moved the thresholds by up to 0.53 mV at
codes 0 and 31 and by 1.82 mV at code 16 at ss (+1.08 against -0.73 mV): the decisive decision
then follows one made while the input was still leaving its precondition, so the threshold
depends on that history, where the fourth decision's does not.

After a second reading of the change, the run cache runs without keeping (every run made) a deck that
includes a file by a relative path (ngspice looks for it in its folder, along sourcepath and
beside the includer: the key followed only the last), one whose included files hold a .control
section, and one that writes files other than by wrdata or write FILE; '*#' lines, which ngspice
runs as commands, count in the key; its paths are replaced only where they end; a run whose
inputs changed while it ran is not kept; and only `make signoff` uses it (the sim targets make
every run), so that ngspice's own scripts and the kit, which the key holds only by the top
files' size and time, cannot change under a kept run. All 147 decks of the ef972af run are still
kept, and the lane's and the model's block decks still share their keys at each corner.

What would cut further, and what each costs, beyond the list after attempt 4: the interpolator
bench's two 552 ns transients split into four, side by side (its runs end the spec phase on a
machine with free cores; each split needs its own 40 ns of settling, about 15 % more work). The
confirmation session's two runs of 11 periods at idle, about a fifth of a sample's transient
time, are the contract's check of the walk and stay.

The fresh-clone `.ci/run` of 64ceaac (the changes to the cache above, the confirmation
session's bracket check) on this machine, with an empty HOME: 72 minutes (4304 s), SIGNOFF OPEN
with only the three flow rows open, all three faults caught; every figure of signoff's
spec/values.csv equal to that of ef972af's run. The tests took 4 minutes (271 passed), the spec
phase 55 (3322 s), the faults 11 (668 s: ctle 420 s with 17 runs from the cache again, dac5
662 s, logic 118 s). Run times from the folders' times: the lane 31 to 39 minutes, the sampler's
corners 7 to 8 and samples 3 to 7, the monitor's corners 7 to 13 and samples 5 to 11, the
interpolator 10 to 11, the model 5 to 8; about 430 minutes in all (410 in ef972af's run: the same
runs, the machine's pace differing by some 5 %).

## The run cache withdrawn

The run cache of attempt 5 (benches/lib/runcache.py, set by `make signoff`) is removed, with its
tests and its variable. It let the lane and model benches share block runs, bench `model` share
the drift's runs between corners, and the planted faults' reruns take runs made by the unpatched
spec phase (the ctle fault took 17 of its runs from it, 12 of them made before its patch was
applied). A planted fault's rerun must make every simulation it reads, and benches share no
results and keep no cache, so that a rerun proves what it claims. Without it every bench makes
every run it reads; the time that costs is won back by the attempts below, not by sharing.

## Attempt 6: no run cache, block runs side by side, shorter chains

With the run cache withdrawn, every bench makes every run it reads (bench `model` its own block
runs at each corner, the ctle fault's reruns all of theirs). What this change does instead, none
of it sharing a run:
- The interpolator's turns in the pi bench each cut into two transients of about 300 ns (40 ns
  of settling at the code where the part before ends, then 32 or 33 slots of 8 ns), the four side
  by side, where two turns of 560 ns ended the spec phase (run_pi.LIVE_PARTS, chunks()): 9 %
  more transient. `signoff sim signoff/lane.toml pi --corner tt` (schematic, with up to 13 runs
  on the eight cores): every figure equal to the README's of 64ceaac's run to the printed digit
  (INL 2.4922 deg, delay at code 0 443.73 ps, 1.3924 mA, 0 wrong edges), 11.9 minutes.
- The lane's and model's phase table in three transients of about 150 ns side by side
  (run_pi.TABLE_PARTS): 14 % more transient than one of 408 ns. Bench `model` at tt: dj_ps 20.93
  against 20.91, every other figure equal.
- The front end's AC and .noise runs beside the block runs (model/run.py front_end_runs), the
  drift's two AC runs at ss and ff beside them (model/drift.py front_ends), and its two aperture
  sessions each a chain of its own, where they ran one after the other after the blocks.
- The lane's eye scan on the model and the channel's AC run beside the lane's transient, which
  ends 1 ns after the latest its last read can fall: 143 ns against 152.
- Bench `model` at tt with these (`signoff sim`, a machine load of 9 to 16): 19.3 minutes, its
  longest chain the sampler's threshold session and aperture (12.2 and 4.9 minutes under that
  load), the phase table's three parts 13 minutes; the run before these changes, at a load of
  about 9, 17.4 minutes (its phase table 12 minutes, then the front end and the drift's runs one
  after the other, 3.3 minutes).

Tried in this change and not kept:
- The sampler fixture's loads parked away from the DUT's threshold, with each threshold centred
  between the loads' two parks (docs/failures/sampler-fixture-load-ring.md): a trial took 11 to
  13 s against 16 to 17 s, but the centring cost one or two mirrored trials a search. With up to
  15 runs on the eight cores, bench `sampler` at tt 446 s against 497 s (38 trials against 30),
  bench `monitor` at tt 464 against 761 s (41 against 45), the sampler's mismatch samples 1 and 2
  315 and 647 s against 204 and 540 s (24 and 32 trials against 13 and 23), the monitor's sample
  1 39 trials against 26 in attempt 5's run. The interpolation of the threshold from the DUT's
  latch differential between two bracketing trials served only to choose the refining trials'
  levels: the differential jumps across the threshold (the DUT's earlier decisions differ on its
  two sides), and in a mismatch sample the latch had an offset of its own. A trial of three
  periods with the loads parked moved the thresholds at codes 0 and 31 by 0.26 to 0.53 mV (the
  DAC's settling), beyond the search's 0.25 mV.
- A segmented sa_dac7, its decoder inside the cell (docs/failures/sa-dac7-carry-step.md): a
  level trial of the monitor fixture took 35 s against 17 s.

The fresh-clone `.ci/run` of 5bd9aeb on this machine (8 cores, empty HOME; another `signoff sim`
lane run of the same code on the machine during its first 5 minutes): the tests 5 minutes (414
passed), the spec phase 80 minutes (4799 s), and it failed there: bench `model` at tt stopped
when the kernel killed one of its ngspice runs for memory (exit code -9: the drift's front-end AC
run at ff). At the end of the spec phase the three model runs each ran four front-end AC runs
at once (the blocks' AC and .noise, the drift's two AC runs), of about 1.5 GB each, beside the
interpolator's twelve transients and the last monitor samples: the load reached 29 on the eight
cores and the memory ran out. Every other row's runs ended; their figures are those of the table
in the README but for these: the lane's eye at ss 358.6 mV (0.882 UI), energy 9.37 pJ/bit at tt
(the demux's delay chain and the dividers' synchroniser: 9.21 before), the monitor's scan range
196.4 / 205.4 / 176.9 mV and largest step 3.40 / 3.61 / 3.17 mV at tt / ss / ff, INL 2.41 / 2.02 /
4.06 deg; over the 20 samples the sampler's trimmed offset 5.28 mV worst, the monitor's 3.32 mV,
the scan range 170.7 mV least and the largest step 4.48 mV (sample 7: the row
scan_voltage_step_mismatch, pending). The fault phase was stopped 2 minutes in. The lane took 36,
54 and 45 minutes at tt, ss and ff; the monitor's last samples, under that load, up to 32.

Mended after it, with no whole CI run since: each bench runs one front-end AC run at a time (the
blocks' AC then .noise, in bench `model` the drift's two AC runs after them in the same chain);
the ctle fault out of the configuration (signoff/pending), since without a run cache its three
reruns of bench `model` take two rounds of about 15 minutes on its two cores after the spec phase.
Measured after the mend: bench `model` at ff alone on the machine (`signoff sim
signoff/lane.toml model --corner ff`, schematic), 7.7 minutes, every figure equal to its run
before the mend (timing margin 0.746 UI, drift 36.42 ps, dj 22.04 ps, 0 slips of 200,000 bits
at +/-300 ppm).

Every run of that CI run's spec phase (benches/lib/run_times.py build/signoff/lane/spec of the
clone; minutes from each run folder's command file to its log):

| bench | corner or sample | minutes |
|---|---|---|
| sampler | ff | 12.0 |
| sampler | ss | 12.5 |
| sampler | tt | 11.0 |
| sampler | tt_sample_2 | 11.2 |
| lane | ff | 45.6 |
| lane | ss | 54.4 |
| sampler | tt_sample_1 | 9.8 |
| lane | tt | 36.0 |
| sampler | tt_sample_3 | 6.8 |
| sampler | tt_sample_4 | 5.0 |
| sampler | tt_sample_5 | 3.6 |
| sampler | tt_sample_6 | 3.6 |
| sampler | tt_sample_7 | 4.1 |
| sampler | tt_sample_8 | 9.3 |
| sampler | tt_sample_9 | 4.5 |
| sampler | tt_sample_10 | 4.0 |
| sampler | tt_sample_11 | 4.1 |
| sampler | tt_sample_12 | 4.4 |
| sampler | tt_sample_13 | 4.2 |
| sampler | tt_sample_14 | 5.0 |
| sampler | tt_sample_15 | 8.5 |
| sampler | tt_sample_16 | 4.1 |
| sampler | tt_sample_17 | 4.0 |
| sampler | tt_sample_18 | 4.0 |
| sampler | tt_sample_19 | 5.3 |
| sampler | tt_sample_20 | 5.6 |
| monitor | tt | 8.8 |
| monitor | ss | 10.3 |
| monitor | ff | 14.8 |
| monitor | tt_sample_1 | 5.2 |
| monitor | tt_sample_2 | 8.4 |
| monitor | tt_sample_3 | 7.1 |
| monitor | tt_sample_4 | 6.1 |
| monitor | tt_sample_5 | 6.5 |
| monitor | tt_sample_6 | 10.5 |
| monitor | tt_sample_7 | 7.2 |
| monitor | tt_sample_8 | 7.2 |
| monitor | tt_sample_9 | 9.8 |
| monitor | tt_sample_10 | 9.8 |
| monitor | tt_sample_11 | 6.7 |
| monitor | tt_sample_12 | 5.9 |
| monitor | tt_sample_13 | 9.7 |
| monitor | tt_sample_14 | 7.9 |
| monitor | tt_sample_15 | 17.7 |
| monitor | tt_sample_16 | 6.1 |
| monitor | tt_sample_17 | 7.9 |
| monitor | tt_sample_18 | 7.1 |
| monitor | tt_sample_19 | 21.6 |
| monitor | tt_sample_20 | 25.6 |
| pi | tt | 15.6 |
| pi | ss | 16.2 |
| pi | ff | 17.1 |
| model | tt | 17.0 |
| model | ss | 18.5 |
| model | ff | 12.8 |
| logic | tt | 3.6 |
| reset | tt | 0.8 |
| all 57 runs | sum | 612.2 |
| all 57 runs | first start to last end | 80.0 |


## Attempt 7: the model bench's chains balanced, the tests side by side, the ctle fault back

What this change does, none of it sharing a run between benches or runs:
- The blocks' sampler chain (benches/lane/blocks.py), the longest of the lane's and model's block
  runs: the aperture's session no longer waits for the threshold session. A session at the mid
  code (sampler_bench.mid_aperture_session) searches the mid code's threshold exactly as the
  threshold session does, then that code's threshold again from it and the two steps, beside the
  threshold session; it stands when the trim walk on the threshold session's table ends at the mid
  code with the same idle input and mid threshold (at every corner), else the aperture at the walk's
  code runs after it as before. About 7 trials more a bench run, and one session less in its chain.
- Bench `model`: the drift's front-end AC runs at ss and ff start beside the blocks, taking turns
  with the blocks' own front-end runs through one lock (model/frontend.py ONE_RUN: still one run of
  about 1.5 GB at a time in a bench), where they waited for the blocks; the two CDR runs (+300 and
  -300 ppm, each an Icarus simulation in its own folder) side by side, their traces plotted after.
- Bench `model` at ff alone on the machine (`signoff sim signoff/lane.toml model --corner ff`,
  schematic, /usr/bin/time): 7.3 minutes before (982 CPU seconds), 4.8 minutes after (1124 CPU
  seconds, with another bench's runs on the machine), every printed figure equal (timing margin
  0.746 UI, dj 22.04 ps, drift 36.42 ps, 0 slips). Its chains now end within half a minute of one
  another: the phase table's three parts, the four front-end runs, the drift's aperture and the
  mid-code aperture session, then the CDR runs (0.6 minutes).
- `make test`: one pytest process a test file, the machine's cores side by side (1.5 minutes
  against 4 on this machine); the scan of a rectangular pulse in a file of its own, beside the scan
  on the nominal parameters, the two longest tests.
- The ctle fault back in the configuration: its three reruns of bench `model` make every run they
  read and take two rounds on the fault's two cores, each round a bench run of about 5 minutes alone.
  On a patched copy, bench `model` at ff gave a timing margin of 0.07 UI (at least 0.15).
- sa_dac7's new units (docs/failures/sa-dac7-carry-step.md, attempt 2) keep its 49 devices: the
  monitor fixture's trials cost what they did (the thermometer top of attempt 3 would have added
  52 devices and 7 % of the fixture's equations).

Tried in this change and not kept:
- ngspice's device bypass (`.option bypass=1`): a level trial of the monitor fixture 31 % faster,
  but the input differential moved by up to 0.19 mV and the decision's edge by 0.9 ps against the
  run without it; in the interpolator's phase-table deck 10 % faster with its output edges moved by
  up to 1.6 ps; in the lane's deck (its first 12 ns) 4 % faster. Not kept: the errors are those of
  the thresholds and phases the benches measure.
- Fewer gmin steps for the fixture's operating points (`.option gminsteps=5`): 593 iterations
  against 1296 for the session's first operating points, but another solution (the DUT's latch in
  another state, QP at 1.15 V against 1.80 V): the operating point that starts each trial is not
  unique, so its method stays.
- Larger first steps of the threshold searches at the monitor's codes 0 and 127: over the errors
  of their first guesses in 5bd9aeb's run (its corners and 20 samples: up to 17.7 mV at ss and 13.9 mV
  in a sample, most within 5 mV), the
  expected trials a search were 5.5 to 6.3 for first steps of 0.5 to 6 mV against 5.6 to 5.8 for
  the 1 mV used: nothing to gain.

The fresh-clone `.ci/run` of 933e990 (this change) on this machine, 8 cores, empty HOME, nothing
else on the machine: 80 minutes (4816 s), SIGNOFF OPEN with only the three flow rows open, all
three planted faults caught. The venv and netlists took 1 minute, the tests 1.5 (417 passed), the
spec phase 64 (3834 s, against 80 in 5bd9aeb's run, which then failed) and the faults 14 (832 s):
the dac5 fault's three sampler corner runs on its two cores 13.8 minutes, the ctle fault's three
reruns of bench `model` 11.6 (0.070 UI at ff against the row's 0.15; 0.330 and 0.463 UI at tt and
ss), the logic fault 2. Every row's figure is in the README's table. The spec phase's last four
minutes ran monitor sample 20 alone (20.4 minutes in all: it started beside the interpolator's
and model's runs, at a load of 35). The memory in use reached about 21 of 23 GB at that time
(three model runs and three pi runs side by side), 3 GB left. The official CI of the change
before (the mend after 5bd9aeb, without the ctle fault) passed in 4570 s (76 minutes) in all,
where this machine's run of 5bd9aeb took 80 minutes for its spec phase alone.

Still above the aim of 30 and the bound of 50: ci_time stays in signoff/pending with this figure.
What is left, by the table below: the lane's transient (its three corners 28 to 35 minutes, one
thread each), the interpolator's and model's phase tables (nine and six transients of the
interpolator, whose decoder is about a third of the time of a transient: moving it into the logic
is the drawn interpolator's first part), and the 40 mismatch samples (about 40 % of the sum).

Every run of that CI run's spec phase (benches/lib/run_times.py build/signoff/lane/spec of the
clone; minutes from each run folder's command file to its log):

runs under /tmp/ci.b36U/main/build/signoff/lane/spec:

| bench | corner or sample | minutes |
|---|---|---|
| lane | ss | 28.0 |
| sampler | ss | 11.5 |
| sampler | tt | 10.5 |
| sampler | tt_sample_1 | 8.9 |
| lane | tt | 29.0 |
| sampler | ff | 11.4 |
| lane | ff | 35.3 |
| sampler | tt_sample_2 | 10.7 |
| sampler | tt_sample_3 | 5.9 |
| sampler | tt_sample_4 | 5.7 |
| sampler | tt_sample_5 | 2.8 |
| sampler | tt_sample_6 | 2.6 |
| sampler | tt_sample_7 | 3.5 |
| sampler | tt_sample_8 | 6.9 |
| sampler | tt_sample_9 | 3.7 |
| sampler | tt_sample_10 | 2.9 |
| sampler | tt_sample_11 | 3.1 |
| sampler | tt_sample_12 | 2.7 |
| sampler | tt_sample_13 | 4.0 |
| sampler | tt_sample_14 | 4.0 |
| sampler | tt_sample_15 | 6.7 |
| sampler | tt_sample_16 | 3.5 |
| sampler | tt_sample_17 | 3.4 |
| sampler | tt_sample_18 | 3.5 |
| sampler | tt_sample_19 | 4.5 |
| sampler | tt_sample_20 | 4.7 |
| monitor | tt | 6.6 |
| monitor | ss | 8.0 |
| monitor | ff | 10.7 |
| monitor | tt_sample_1 | 3.9 |
| monitor | tt_sample_2 | 9.1 |
| monitor | tt_sample_3 | 9.4 |
| monitor | tt_sample_4 | 5.6 |
| monitor | tt_sample_5 | 4.3 |
| monitor | tt_sample_6 | 4.8 |
| monitor | tt_sample_7 | 4.9 |
| monitor | tt_sample_8 | 6.1 |
| monitor | tt_sample_9 | 8.7 |
| monitor | tt_sample_10 | 8.2 |
| monitor | tt_sample_11 | 5.8 |
| monitor | tt_sample_12 | 5.5 |
| monitor | tt_sample_13 | 8.4 |
| monitor | tt_sample_14 | 9.7 |
| monitor | tt_sample_15 | 6.8 |
| monitor | tt_sample_16 | 5.6 |
| monitor | tt_sample_17 | 7.1 |
| monitor | tt_sample_18 | 5.8 |
| monitor | tt_sample_19 | 15.7 |
| monitor | tt_sample_20 | 20.4 |
| pi | tt | 14.2 |
| pi | ss | 14.1 |
| pi | ff | 15.0 |
| model | tt | 14.1 |
| model | ss | 14.4 |
| model | ff | 13.8 |
| logic | tt | 3.0 |
| reset | tt | 0.7 |
| all 57 runs | sum | 490.0 |
| all 57 runs | first start to last end | 63.9 |

## Attempt 8: the fixture's DUT without its divider and demux, as their gate load

Measured after attempt 7's run: the monitor fixture's level trial without the DUT's div4 and
demux4 (their outputs tied off by 1 Mohm, so nothing floats; ngspice alone on the machine with
the kit's .spiceinit, the deck of 5bd9aeb's monitor sample 7) took 8.5 s of analysis for the
session's first operating points and two level trials against 15.1 s with them (the transient's
device loading 3.8 against 5.9 s, the iterations 2768 against 2908). The DUT's divider (held in
reset) and demux (idle) are 296 of the fixture's 681 transistors, each evaluated at every
iteration: attempt 3's finding that the divider as its clock gates cost as much as the whole
divider was measured under load and does not stand. The fixture's trials are about three
quarters of the spec phase's work (the sampler and monitor benches and the lane's and model's
threshold and aperture sessions).

This change (sampler_bench.fixture_level): the fixture holds the DUT level with its sa, DAC and
wire loads as they are and its divider and demux as their gate load, the 30 or so devices of
theirs whose gates are on CK, CKR or the demux's data input QP, copied from the netlist with
their sizes and junctions, drain, source and bulk on their rail (the pi bench's way with its
clock load); the level's nibble, CK4 and RSTBO, which only they drive, are not the fixture's
ports. Measured (schematic, `signoff sim signoff/lane.toml BENCH --corner tt`, three such runs
side by side): bench `sampler` at tt 2.8 minutes and 166 CPU seconds (4.7 minutes in a run earlier that day at a
load of 5 to 8),
every figure within the searches' brackets (raw offset 0.626 mV and trimmed 0.566 mV as before,
trim span 61.62 against 61.94 mV); bench `monitor` at tt 3.3 minutes and 198 CPU seconds (trimmed
offset 0.82 mV as before, reach 195.2 against 195.6 mV, largest step 3.38 mV as before). In the
mismatch samples the DUT's own draws are the same (its sa and DAC come before its divider in the
deck, and the ctle before it: the idle input is the same to the printed digit), but the four load
samplers after it draw other mismatch, and their kick-back on the DUT's input (the ring of
docs/failures/sampler-fixture-load-ring.md) moves its thresholds: monitor samples 1 and 2 gave a
raw offset of 1.25 and 25.25 mV (0.25 and 25.25 before), a trimmed offset of 1.04 and 2.13 mV
(0.45 and 1.87), the largest step 3.24 and 3.50 mV as before.

The fresh-clone `.ci/run` of 247f923 (this change) on this machine, 8 cores, empty HOME, nothing
else on the machine: 56 minutes (3379 s), SIGNOFF OPEN with only the three flow rows open, all
three planted faults caught. The venv, netlists and tests took 2.5 minutes (419 tests passed),
the spec phase 45 (2718 s, against 64 in attempt 7's run) and the faults 9 (528 s: the ctle
fault's three reruns of bench `model` 8.7 minutes, 0.070 UI at ff against the row's 0.15, 0.331
and 0.463 UI at tt and ss; the dac5 fault's three sampler runs 7.8, 30.8 mV of trim span at ff;
the logic fault 20 failed checks). The runs sum to 349 minutes (490 in attempt 7's run): the
sampler's 23 runs 75 minutes (127), the monitor's 98 (181). The lane at ff, 44 minutes, is now
the longest run and nearly the spec phase's length. With the fixture's new draws for the load
samplers and the lane's block runs on it, the logic found the data and edge codes one step
earlier at tt and ss (14 / 30 and 8 / 24 against 15 / 31 and 9 / 25); every row is met, the
figures are in the README's table. Still above the bound of 50 minutes: ci_time stays in
signoff/pending with this figure. What is left, by the table below: the lane's transients (one
thread each, 28 to 44 minutes), the interpolator's decoder (about a third of each interpolator
transient), the 40 mismatch samples (about half the runs' sum).

Every run of that CI run's spec phase (benches/lib/run_times.py build/signoff/lane/spec of the
clone; minutes from each run folder's command file to its log):

runs under /tmp/ci2.sqNA/main/build/signoff/lane/spec:

| bench | corner or sample | minutes |
|---|---|---|
| sampler | ff | 7.3 |
| sampler | tt | 7.3 |
| sampler | tt_sample_1 | 5.5 |
| lane | ss | 27.0 |
| lane | tt | 27.9 |
| lane | ff | 43.8 |
| sampler | ss | 7.9 |
| sampler | tt_sample_2 | 8.4 |
| sampler | tt_sample_3 | 2.1 |
| sampler | tt_sample_4 | 2.5 |
| sampler | tt_sample_5 | 1.8 |
| sampler | tt_sample_6 | 1.6 |
| sampler | tt_sample_7 | 1.6 |
| sampler | tt_sample_8 | 1.9 |
| sampler | tt_sample_9 | 2.1 |
| sampler | tt_sample_10 | 1.6 |
| sampler | tt_sample_11 | 2.9 |
| sampler | tt_sample_12 | 2.2 |
| sampler | tt_sample_13 | 1.9 |
| sampler | tt_sample_14 | 2.1 |
| sampler | tt_sample_15 | 3.3 |
| sampler | tt_sample_16 | 2.8 |
| sampler | tt_sample_17 | 1.5 |
| sampler | tt_sample_18 | 1.3 |
| sampler | tt_sample_19 | 1.7 |
| sampler | tt_sample_20 | 3.2 |
| monitor | tt | 3.2 |
| monitor | ss | 4.0 |
| monitor | ff | 5.5 |
| monitor | tt_sample_1 | 2.2 |
| monitor | tt_sample_2 | 4.6 |
| monitor | tt_sample_3 | 3.0 |
| monitor | tt_sample_4 | 2.8 |
| monitor | tt_sample_5 | 2.0 |
| monitor | tt_sample_6 | 2.5 |
| monitor | tt_sample_7 | 2.3 |
| monitor | tt_sample_8 | 5.6 |
| monitor | tt_sample_9 | 4.1 |
| monitor | tt_sample_10 | 3.2 |
| monitor | tt_sample_11 | 2.9 |
| monitor | tt_sample_12 | 4.7 |
| monitor | tt_sample_13 | 3.1 |
| monitor | tt_sample_14 | 2.9 |
| monitor | tt_sample_15 | 7.3 |
| monitor | tt_sample_16 | 3.5 |
| monitor | tt_sample_17 | 4.5 |
| monitor | tt_sample_18 | 9.3 |
| monitor | tt_sample_19 | 4.5 |
| monitor | tt_sample_20 | 10.3 |
| pi | tt | 11.6 |
| pi | ss | 12.9 |
| pi | ff | 12.9 |
| model | tt | 12.1 |
| model | ss | 12.3 |
| model | ff | 8.9 |
| logic | tt | 5.5 |
| reset | tt | 1.1 |
| all 57 runs | sum | 348.6 |
| all 57 runs | first start to last end | 45.3 |


## Attempt 9: the decoder out of the pi, the drawn pi beside the lane

This change: the pi lost its 140-transistor decoder (its controls come from rx_digital's flops),
the lane, model and pi benches simulate the drawn pi's extracted netlist, the pi bench judges
code changes as the logic sends them (eight transients a corner, 1955 ns against 1184 before),
and `make signoff` runs signoff/lane.toml and signoff/pi.toml side by side (pi.toml: DRC, LVS,
extraction, the pi bench at three corners and its layout fault).

Measured before the CI run: the lane's transient alone on the schematic of bd1ff74 took 24.7,
23.7 and 29.1 minutes at tt, ss and ff with the two others beside it (44 minutes at ff in
attempt 8's run), and 23.6 (tt) and 32.4 (ff) minutes on the drawn pi under about the same load.

The fresh-clone `.ci/run` of b977c5e on this machine, 8 cores, empty HOME, started 23:05 UTC;
for its first 10 minutes a lane run at ff and a pi bench run of this session's checks still ran
beside it. lane.toml's spec phase took 60.3 minutes, its runs summing to 454 minutes (349 in
attempt 8's run), and pi.toml's ran beside it: 24.5 minutes, its three pi runs 72.7 minutes.
For the first half hour 26 ngspice processes ran on the 8 cores. Those were the block phases
of the three lanes and three model runs, 12 pi bench runs of the two configurations, and the
sampler and monitor samples. The lane at ff took 48.1 minutes, tt 39.4 and ss 38.6; the pi bench
took 17.6 to 18.9 minutes a corner (11.6 to 12.9 in attempt 8's run, with fewer, shorter
transients). The whole run's time and its faults' are in signoff/pending (ci_time). The run's
table for lane.toml (benches/lib/run_times.py on its spec folder):

runs of lane.toml in the CI run of b977c5e:

| bench | corner or sample | minutes |
|---|---|---|
| sampler | tt | 12.3 |
| sampler | tt_sample_1 | 7.5 |
| sampler | tt_sample_2 | 14.4 |
| sampler | ss | 13.3 |
| sampler | ff | 12.5 |
| lane | ss | 38.6 |
| lane | tt | 39.4 |
| lane | ff | 48.1 |
| sampler | tt_sample_3 | 5.9 |
| sampler | tt_sample_4 | 6.4 |
| sampler | tt_sample_5 | 4.1 |
| sampler | tt_sample_6 | 4.1 |
| sampler | tt_sample_7 | 4.2 |
| sampler | tt_sample_8 | 5.3 |
| sampler | tt_sample_9 | 5.9 |
| sampler | tt_sample_10 | 4.5 |
| sampler | tt_sample_11 | 7.6 |
| sampler | tt_sample_12 | 5.9 |
| sampler | tt_sample_13 | 5.1 |
| sampler | tt_sample_14 | 4.1 |
| sampler | tt_sample_15 | 5.0 |
| sampler | tt_sample_16 | 3.1 |
| sampler | tt_sample_17 | 1.7 |
| sampler | tt_sample_18 | 1.1 |
| sampler | tt_sample_19 | 1.7 |
| sampler | tt_sample_20 | 3.2 |
| monitor | tt | 3.3 |
| monitor | ss | 4.1 |
| monitor | ff | 5.2 |
| monitor | tt_sample_1 | 2.1 |
| monitor | tt_sample_2 | 4.3 |
| monitor | tt_sample_3 | 2.6 |
| monitor | tt_sample_4 | 2.5 |
| monitor | tt_sample_5 | 1.9 |
| monitor | tt_sample_6 | 2.3 |
| monitor | tt_sample_7 | 2.3 |
| monitor | tt_sample_8 | 5.0 |
| monitor | tt_sample_9 | 3.7 |
| monitor | tt_sample_10 | 2.8 |
| monitor | tt_sample_11 | 2.5 |
| monitor | tt_sample_12 | 3.9 |
| monitor | tt_sample_13 | 2.4 |
| monitor | tt_sample_14 | 2.4 |
| monitor | tt_sample_15 | 6.5 |
| monitor | tt_sample_16 | 3.3 |
| monitor | tt_sample_17 | 4.0 |
| monitor | tt_sample_18 | 8.6 |
| monitor | tt_sample_19 | 4.3 |
| monitor | tt_sample_20 | 9.9 |
| pi | tt | 18.9 |
| pi | ss | 18.3 |
| pi | ff | 17.6 |
| model | tt | 12.8 |
| model | ss | 13.4 |
| model | ff | 10.7 |
| logic | tt | 6.4 |
| reset | tt | 1.3 |
| all 57 runs | sum | 454.2 |
| all 57 runs | first start to last end | 60.3 |


and for pi.toml:

runs of pi.toml in the CI run of b977c5e:

| bench | corner or sample | minutes |
|---|---|---|
| pi | ss | 24.0 |
| pi | tt | 24.2 |
| pi | ff | 24.5 |
| all 3 runs | sum | 72.7 |
| all 3 runs | first start to last end | 24.5 |


The whole run took 73 minutes (4395 s): 3 for the venv, netlists and 444 tests, then the layout,
60.3 for lane.toml's spec phase with pi.toml's beside it, and 9.8 for lane.toml's three faults
(the ctle fault's reruns of bench `model` the longest; pi.toml's layout fault 33 s). lane.toml
ended SIGNOFF OPEN with only the three flow rows open, pi.toml SIGNOFF PASS, all four faults
caught. Above the bound of 50: the spec phase's first half hour ran about three times as many
ngspice processes as cores. Next levers: the pi bench's eight transients (18 minutes a corner
under that load, run twice a corner, once in each configuration), and the lane's transient at ff.

## Attempt 10: bench pi's table alone in lane.toml, the flow in CI

This change: lane.toml's bench `pi` makes only the phase table of one upward turn (`run_pi.py
--table`, three transients; 2.5 minutes alone at tt), where it made the full bench's eight
transients a corner beside pi.toml's same eight; the two-bit code steps and the input-error
turns run in pi.toml's bench alone. The logic gained the bus's own clock, its pipelines and new
cases (the logic bench 8.4 minutes alone against 6.4), and lane.toml gained bench `flow`, the
stock OpenROAD flow (29.5 minutes alone on 4 cores on ce88fe2's RTL).

The fresh-clone `.ci/run` of 8bf47d9 on this machine, 8 cores, empty HOME, started 08:33:51 UTC
(for its first minutes this session's `make test` and, at times until 09:15, trial flow runs and
logic benches of other worktrees ran beside it, stopped when seen). It had not ended when this
was written (09:50 UTC, 76 minutes in): the venv, netlists and 505 tests took about 10 minutes
(the tests side by side with the trial work), then lane.toml's and pi.toml's spec phases ran
side by side. pi.toml's pi bench took 36.1 minutes at tt and ff and 35.3 at ss (24.5 in attempt
9's run), its twelve transients beside lane.toml's first eight runs. lane.toml kept eight runs in
flight and started them in its file's order: the lane at its three corners, the sampler's
corners and samples (longest 24 minutes, tt sample 2), the monitor's (longest 6), then pi; the
lane took 52 minutes at ss, 54 at tt and 60 at ff (39, 39 and 48 in attempt 9's); pi's table 6,
8 and 9 minutes; model, logic and reset started 66 to 71 minutes in, and bench flow 71 minutes
in (09:45 UTC). So the flow's half hour came after everything else, and the run would exceed
the 90 minutes that bound it; it was still running when this was written (09:50 UTC). Next commit: the logic's three benches (logic, reset, flow; one run each) listed first
in lane.toml, so that the flow runs beside the lane's transients; every bench's `minutes` at least
twice its longest run in this run where it had one (lane 150, sampler 50, pi.toml's pi 75). That
commit's CI run is not recorded here.

## Attempt 11: twelve runs in flight, the logic bench's tests side by side, the tests beside the sign-off

The landing's CI run of 0af26fb (after attempt 10's commits) passed in 98.5 minutes (5913 s).
Attempt 10's reordering of lane.toml's benches had no effect: signoff starts a configuration's
runs in the order of the specification's rows (signoff/lane.limits.toml, locked), not in the
order of the [[bench]] entries (seen in a fresh-clone run of 0886cfd, stopped 11 minutes in: the
lanes, then the sampler's corners and samples, with logic, reset and flow not started). The
logic's rows come last, so with eight runs in flight bench flow (about half an hour) started
only when 50 of the 58 runs had ended, and ran at the end of the spec phase, as in 8bf47d9's run.

Measured alone on this machine for this attempt (`/usr/bin/time` of `signoff sim ... --corner
tt`, beside one or two other benches): bench lane at tt 24.7 minutes and 38.4 CPU minutes (the
transient 21.7 CPU minutes and 8007 time points, the logic's training in Icarus 4.4 beside it,
the phase table's three transients 7.0, the sampler's, aperture's and monitor's sessions 3.6);
bench model at tt 5.9 minutes, 21.0 CPU minutes; signoff/pi.toml's pi bench at tt 10.7 minutes,
32.0 CPU minutes; bench flow on 5 cores 29.8 minutes, its detailed route about 50 CPU minutes
(pin access 12.6, the routing 35.6, and after the antenna repair's 6 diodes another 16).
With the sampler's and monitor's 46 runs (about 3 CPU minutes each) the spec phase's work is
about 540 CPU minutes: 68 minutes on 8 cores with none idle.

The change of daa6809, no run shared or kept:
- make signoff ran each configuration with `signoff run -j 12` (half as many again as the
  cores), so that bench flow would start once 46 of lane.toml's 58 runs had ended, and each of
  the three faults reran its benches on 4 cores (12 // 3).
- The logic bench's fifteen tests in four simulations side by side (tb/run_logic.py GROUPS):
  311.8 s against 608.1 s as one simulation, both beside a flow run; the logic fault's rerun
  with it.
- .ci/run runs make test beside make signoff (its two Icarus scans about five minutes alone, the
  other 27 files under two), its log printed whole at the end; either failing fails CI.

The fresh-clone `.ci/run` of daa6809 on this machine (8 cores, empty HOME, nothing else running
but a sampler of /proc that summed each process's CPU time by its run folder, and a log of free
memory) started 12:56:51 UTC and passed in 100.0 minutes: `time` gave 698.8 minutes of user and
5.8 of system CPU, so the run is bound by its work: 704 CPU minutes are 88 minutes on 8 cores
with none idle. lane.toml SIGNOFF PASS (spec 29 of 29 items, 5226 s; faults 3 of 3, 686 s),
pi.toml SIGNOFF PASS (spec 2187 s), make test green (505 tests; its two scans took 19 and 21
minutes beside the sign-off). The CPU by run folder (the /proc sampler; minutes):

| runs | CPU minutes |
|---|---|
| bench lane, 3 corners | 130.0 |
| pi.toml's pi bench, 3 corners | 105.1 |
| bench flow (NUM_CORES = 8, the machine's) | 99.7 |
| bench monitor, 3 corners and 20 samples | 95.1 |
| bench sampler, 3 corners and 20 samples | 68.6 |
| bench model, 3 corners | 65.2 |
| fault ctle_stage2_from_pads (bench model, 3 corners) | 64.1 |
| bench pi --table, 3 corners | 22.9 |
| fault dac5_msb_weight (bench sampler, tt, ss, ff) | 11.9 |
| bench logic, and fault logic_pd_sign's rerun | 9.5 + 9.5 |
| make test's simulators (Icarus, ngspice), outside the run folders | about 10 |
| bench reset | 1.8 |

What it showed:
- Twelve in flight made the lanes slower, not the run shorter: the lanes took 67.3, 68.8 and
  72.7 minutes at ss, tt and ff (52 to 60 with eight in 8bf47d9's run), the flow started 58.4
  minutes into the spec phase (about 66 with eight) and ended it at 87.1. With every core busy
  for the whole run, the order of the runs moves the end little; only less work does.
- Memory: the lanes' transients hold 2.3 GB each and each front-end AC run of the lane and model
  benches 1.5 to 1.7 GB; with the three models started beside the three lanes' transients (with
  eight in flight they had started after them) the machine's 24 GB had 0.97 GB free at the
  worst. Twelve in flight is therefore not kept.
- Bench flow's threads cost CPU: 99.7 CPU minutes on 8 threads beside the other runs; in the
  5-core run of flow-setup-closure.md's attempt 4 its detailed route took 64 CPU minutes by the
  router's own figures (pin access 12.6, the routing 35.6, the antenna repair's second pass 16).

The runs of lane.toml's spec phase in that run (benches/lib/run_times.py):

runs under build/signoff/lane/spec:

| bench | corner or sample | minutes |
|---|---|---|
| sampler | ff | 18.5 |
| sampler | ss | 20.0 |
| sampler | tt_sample_1 | 11.4 |
| sampler | tt | 17.9 |
| sampler | tt_sample_2 | 21.8 |
| sampler | tt_sample_5 | 10.8 |
| sampler | tt_sample_3 | 12.1 |
| sampler | tt_sample_6 | 11.5 |
| sampler | tt_sample_4 | 14.6 |
| lane | ss | 67.3 |
| lane | tt | 68.8 |
| lane | ff | 72.7 |
| sampler | tt_sample_7 | 7.9 |
| sampler | tt_sample_8 | 9.2 |
| sampler | tt_sample_9 | 10.3 |
| sampler | tt_sample_10 | 7.8 |
| sampler | tt_sample_11 | 14.5 |
| sampler | tt_sample_12 | 10.1 |
| sampler | tt_sample_13 | 9.7 |
| sampler | tt_sample_14 | 11.3 |
| sampler | tt_sample_15 | 16.5 |
| sampler | tt_sample_16 | 14.2 |
| sampler | tt_sample_17 | 7.9 |
| sampler | tt_sample_18 | 6.0 |
| sampler | tt_sample_19 | 8.2 |
| sampler | tt_sample_20 | 11.0 |
| monitor | tt | 11.0 |
| monitor | ss | 12.2 |
| monitor | ff | 15.2 |
| monitor | tt_sample_1 | 8.5 |
| monitor | tt_sample_2 | 13.0 |
| monitor | tt_sample_3 | 8.9 |
| monitor | tt_sample_4 | 5.6 |
| monitor | tt_sample_5 | 4.3 |
| monitor | tt_sample_6 | 4.6 |
| monitor | tt_sample_7 | 4.8 |
| monitor | tt_sample_8 | 10.0 |
| monitor | tt_sample_9 | 6.6 |
| monitor | tt_sample_10 | 4.7 |
| monitor | tt_sample_11 | 4.5 |
| monitor | tt_sample_12 | 7.4 |
| monitor | tt_sample_13 | 5.5 |
| monitor | tt_sample_14 | 4.8 |
| monitor | tt_sample_15 | 14.8 |
| monitor | tt_sample_16 | 5.5 |
| monitor | tt_sample_17 | 5.8 |
| monitor | tt_sample_18 | 13.8 |
| monitor | tt_sample_19 | 7.6 |
| monitor | tt_sample_20 | 14.6 |
| pi | tt | 8.9 |
| pi | ss | 9.3 |
| pi | ff | 10.8 |
| model | tt | 15.9 |
| model | ss | 16.4 |
| model | ff | 13.8 |
| logic | tt | 8.1 |
| reset | tt | 5.1 |
| flow | tt | 28.7 |
| all 58 runs | sum | 802.8 |
| all 58 runs | first start to last end | 87.1 |

and pi.toml's:

runs under build/signoff/pi/spec:

| bench | corner or sample | minutes |
|---|---|---|
| pi | ss | 35.2 |
| pi | tt | 35.7 |
| pi | ff | 36.1 |
| all 3 runs | sum | 107.1 |
| all 3 runs | first start to last end | 36.1 |

## Attempt 12: nine in flight

This change: SIGNOFF_JOBS one more than the cores (9 on this machine): each of lane.toml's three
faults reruns its benches on 3 cores (9 // 3), the ctle fault's three model runs in one round
rather than two, with one run more in flight than the eight of 0af26fb's 98.5-minute run, and
the models no longer started beside the lanes' transients as with twelve. Every bench's
`minutes` is at least twice its longest run in daa6809's run. Not run as a whole before this
was written: the landing's CI run is this change's first.

Where the remaining work lies, for the next attempts: the CI is bound by its 704 CPU minutes,
not by the order of its runs. The largest are the three lanes (130; each transient about 22 CPU
minutes at tt, 8007 time points at the 20 ps largest step), pi.toml's eight pi transients a
corner (105), the flow's threads (100), the 40 mismatch samples (about 130 with their corners)
and the model bench with its ctle fault's rerun (129). Under 70 minutes needs about a third of
that work gone without a check less: the flow on fewer threads, the front end's AC run (1.5 to
1.7 GB) saving only the vectors it reads, and fewer operating points a mismatch trial are the
next to measure.

## Attempt 13: fewer trials a threshold search, the confirmation session's common start, KLU for the front end's AC run, the flow's threads passive

This change, every figure still from a simulation of its own corner or sample, nothing shared or
kept between benches or runs, no check, row, sample, corner, bit count or fault less:
- The threshold searches of benches/sampler/sampler_bench.py (the sampler and monitor benches,
  and the lane's and model's short sessions and aperture sessions) start with first steps sized
  to how far each prediction lies from its threshold, each 0.9 RESOLUTION times a power of two
  (MID_STEP 0.9 mV at a corner's mid code, MID_STEP_SAMPLED 7.2 mV at a mismatch sample's,
  END_STEP 1.8 mV at codes 0 and top; 2, 2 and 1 mV before). The steps of 2 and 1 mV halved to
  brackets of 0.504 to 0.507 mV at the input, just over RESOLUTION (0.5 mV), in three of the five
  such searches of the sampler's and monitor's tt runs and tt sample 3, each costing a trial more;
  and a mismatch sample's raw offsets (12.1 mV rms, 25.6 mV worst over the 20 samples) are far
  from 2 mV. The inner anchors and the confirmation session keep 0.4 mV.
- The confirmation session starts from the threshold session's source common mode and gain
  (printed in full by the threshold session), where it found them again by four operating points,
  and finds its idle input from one operating point at the idle level (the operating point that
  starts an idle trial, without the trial's transient), which must still equal the threshold
  session's within 1 uV, as before: four operating points and a transient fewer a bench run.
- The front end's AC run (model/frontend.py, every AC run of the lane and model benches: one a
  lane run, three a model run, the drift's two included) solves with KLU and saves only the six
  vectors that its measures read; its .noise run keeps Sparse.
- Bench flow's make runs with OMP_WAIT_POLICY=PASSIVE unless the environment sets it
  (flow/run_flow.py WAIT_POLICY): its OpenMP threads sleep when idle instead of spinning.

Tried and not kept: a first step of 0.9 mV at the monitor's inner anchors (20 trials at its six
inner anchors at tt against 16 with 0.4 mV), and the trimmed code's search from decisions of 1
started 0.6 mV above the threshold from decisions of 0 instead of at it (the band in these runs:
-0.2 to 1.4 mV): in the first paired runs (below) it took 4, 4, 4 and 2 trials (sampler tt and
sample 3, monitor tt and sample 3) against 4, 2, 6 and 4, within the runs' scatter.
A trial's decision, seen in these runs, is not always monotonic in the level: in the monitor's
tt sample 3 at code 127 the decision was 0 at a source differential of 246.58 mV, 1 from 246.92
to 247.93 mV, 0 from 248.36 to 248.97 mV and 1 from 249.57 mV (a session that ran 250.79, 248.36
and 246.58 mV in three orders gave each the same decision each time), so a search finds one of
the turns: 184.44 mV at the input with the first steps before, 186.31 mV with those of this
change (the scan range 185.87 against 187.75 mV, the trimmed code's own searches unchanged).

Measured for this change, the whole CI not run on it. Bench runs: `/usr/bin/time -v` of
`signoff sim -j 1 signoff/lane.toml BENCH --corner tt --samples 0` (the corner alone: without
`--samples 0` signoff runs the 20 samples too), and of one mismatch sample, tt sample 3, as the
bench's own command (`benches/sampler/run_sampler.py BENCH`) in the environment that signoff gives
it (SIGNOFF_* with sample 3's header.spice and cells.spice from a signoff run, signoff's
.spiceinit): signoff takes no `--corner tt_sample_3`, and `--samples` 2 or more. Each before
(582f2eb, an export of it under build/) ran side by side with its after, the two at the same
time, with the machine's other work on both (a load of about 5 to 10); schematic netlists. CPU
is user seconds.

| run | CPU before (s) | CPU after (s) | trials before / after | figures before / after |
|---|---|---|---|---|
| sampler, tt | 127.9 | 112.9 (-11.7 %) | 35 / 31 | raw offset 0.626 / 0.678 mV, trim code 16 / 16, trimmed 0.566 / 0.522 mV, trim span 61.62 / 61.86 mV |
| sampler, tt sample 3 | 63.2 | 60.3 (-4.6 %) | 18 / 16 | raw 9.875 / 9.674 mV, code 18 / 18, trimmed 1.962 / 1.962 mV |
| monitor, tt | 151.9 | 143.4 (-5.6 %) | 45 / 45 | raw 0.626 / 0.678 mV, code 64 / 64, trimmed 0.824 / 0.522 mV, scan range 195.21 / 195.19 mV, largest step 3.379 / 3.382 mV, LSB 3.1938 / 3.1944 mV |
| monitor, tt sample 3 | 140.8 | 154.5 (+9.7 %) | 33 / 32 | raw 11.375 / 11.472 mV, code 67 / 67, trimmed 2.682 / 2.690 mV, scan range 185.87 / 187.75 mV, largest step 3.184 / 3.188 mV, LSB 3.110 / 3.128 mV |
| the four | 483.8 | 471.1 (-2.6 %) | 131 / 124 | |

The trials count the threshold session's idle trial; the confirmation session's is gone (its
idle input equal to the threshold session's to the printed digit in each run after). In the
monitor's sample 3 the threshold session took 18 trials in 75 s against 20 in 84 s, its
confirmation session 12 in 80 s against 11 (its idle trial among them) in 58 s: the search at
the code before the trimmed one took 4 trials against 2 (its prediction from the line through
the other turn at code 127), and the machine's load moved a trial's time by about a third.
Tolerance: searched thresholds and offsets within 0.5 mV (two brackets of 0.5 mV about the same
turn), trim codes equal, the scan range within 0.5 mV but where a search found another turn
(1.9 mV above), the largest step and the LSB within 0.02 mV. The same four runs alone on the
machine before the change (load 2 to 7) took 133.6, 80.9, 132.6 and 102.7 s.

The front end's AC deck alone at tt (model/frontend.py's deck of the leaves of build/xschem,
`/usr/bin/time -v ngspice -b`, beside one other run): 38.3 CPU s and 1,726,536 kB of maximum RSS
before, 37.2 s and 1,521,488 kB with the save alone, 18.6 s and 1,526,008 kB with the save and
KLU; H within 9.4e-9 of the run before (relative), Z_in within 1.3e-16, the DC point's line
equal. The memory is the expanded circuit (321,443 deck lines, 1.48 GB before the first
operating point), not the vectors, so a front-end run still holds about 1.5 GB and ONE_RUN stays.
Neither the model bench nor the lane bench was run whole on this change.

Bench flow, NUM_CORES=3, `/usr/bin/time -v` of `signoff sim signoff/lane.toml flow`, one run
after the other, the same code, with the machine's other work beside them: without
OMP_WAIT_POLICY 39.7 minutes and 90.4 CPU minutes (5375 s user, 49 s system); with
OMP_WAIT_POLICY=PASSIVE 30.9 minutes and 71.9 CPU minutes (4272 s, 43 s). The same result: 0
router violations and 0 antenna nets, setup slack 0.155 / 0.5068 ns and hold slack 0.2868 /
0.0665 ns at the slow / fast corner, 11,076 cells, 94,558 um2, the global route's result equal
(its hash in the flow's log). The two runs did not have the same load: the single-threaded
synthesis took 39.7 CPU s in the first and 26.1 in the second, the floorplan 15.4 and 10.4, so
most of the 18.5 CPU minutes is the load's. Where the threads' share shows, by each step's CPU
over its time: global placement 200 % and 151 % without (place_gp_skip_io, place_gp), 106 % and
131 % with; the global route 230 % and 244 %, the detailed route 252 % and 253 % (66.5 and 53.1
CPU minutes), so the router's threads were not spinning, and PASSIVE's own saving is that of
placement, a few CPU minutes at most. It did not make the flow slower alone.

What these cut of a whole CI run, by the figures above: the sampler and monitor benches' 164
CPU minutes (daa6809's run) by some 3 to 6 % (5 to 10 CPU minutes), the lane's and model's
threshold and aperture sessions a little; the front end's AC runs (21 in a CI run: 3 of the
lanes, 9 of the models, 9 of the ctle fault's reruns) by 20 CPU s each alone, some 7 CPU minutes
alone and more under CI's load; the flow's threads by up to the paired runs' 18.5 CPU minutes,
most of it probably load. Some 15 to 35 CPU minutes in all: well short of the 150 sought. The
CI's work stays about 700 CPU minutes; the whole CI has not been run on this change.

Not done, with what each would give by these figures: one ngspice session a bench run where
there are two (the trim walk in the control language, checked by the bench afterwards): its
start, four operating points and the idle trial, about 8 s of a sampler sample's 60 to 80 s;
the confirmation session's search at the code before the trimmed one from the transfer's bend
at the mid code (CURVATURE) in a monitor sample, where the line through code 0 or top stands.

## Attempt 14: memory of the pi drawn anew

The fresh-clone `.ci/run` of e1d4373 (the pi drawn anew with static registers, its extraction
559 devices against 371, and attempt 13's cuts), started 20:33:46 UTC, was stopped 4 minutes in, with
2.8 GB of the 24 free: each ngspice run of the drawn pi now held about 0.52 GB (the three lanes'
phase tables, nine runs, pi.toml's three corners, twelve runs at four a corner), the lanes' three
front-end AC runs 1.5 GB each beside their tables, and a bench lane at tt run by hand beside it,
whose transient held 2.76 GB, was killed by the kernel's out-of-memory killer (exit -9). Later
in the spec phase the lanes' transients (about 2.8 GB each) run beside the models' blocks (a
phase table of three runs and a front-end AC run, about 4 GB a bench), so the run would have
passed 24 GB.

The change, before its run:
- benches/lane/blocks.py: a lane's or model's front-end AC and .noise runs start once its phase
  table has ended, not beside it (about 2.5 GB at most a bench's blocks, against 4).
- signoff/pi.toml: the pi bench with --jobs 2 (two of its ten transients at once a corner: about
  3.1 GB for the three corners against 6.2), its minutes 150.
The closing run's figures follow below when it has run.

The closing run: the fresh-clone `.ci/run` of c2b049d on this machine (8 cores, empty HOME,
nothing else running but a sampler of /proc summing each process's CPU time by its run folder,
and a log of free memory) started 20:39:30 UTC and passed in 85.8 minutes: `time` gave 628.5
minutes of user and 4.5 of system CPU. lane.toml SIGNOFF PASS (spec 29 of 29 items, 4512 s;
faults 3 of 3, 556 s), pi.toml SIGNOFF PASS (spec 3078 s, the layout fault caught), make test
green (its two scans 9.0 and 10.0 minutes beside the sign-off). The least free memory was
3.2 GB (21:36:57 UTC: the lanes' three transients, two models' phase tables beside their drift
AC runs, pi.toml's runs and a pi --table); no process was killed. The CPU by run folder (the
/proc sampler; minutes), against daa6809's run of attempt 11:

| runs | CPU minutes | in daa6809's run |
|---|---|---|
| pi.toml's pi bench, 3 corners (the pi drawn anew, ten transients a corner, two at a time) | 136.5 | 105.1 |
| bench lane, 3 corners | 123.2 | 130.0 |
| bench monitor, 3 corners and 20 samples | 89.3 | 95.1 |
| bench flow (NUM_CORES = 8, OMP_WAIT_POLICY=PASSIVE) | 56.9 | 99.7 |
| bench model, 3 corners | 53.0 | 65.2 |
| bench sampler, 3 corners and 20 samples | 51.9 | 68.6 |
| fault ctle_stage2_from_pads (bench model, 3 corners) | 50.1 | 64.1 |
| bench pi --table, 3 corners | 27.2 | 22.9 |
| fault dac5_msb_weight, fault logic_pd_sign, bench logic, bench reset | 9.1 + 6.6 + 6.7 + 1.2 | 11.9 + 9.5 + 9.5 + 1.8 |
| all the sampled processes | 633.9 | about 704 |

The spec phase's runs (benches/lib/run_times.py): lanes 59.3 / 59.5 / 64.9 minutes (ss / tt /
ff), model 8.6 to 11.9, pi --table 7.8 to 8.7, logic 5.8, reset 3.0, flow 15.8 (28.7 in
daa6809's run), all 58 runs from first start to last end 75.2 minutes; pi.toml's three corners
48.2 / 49.8 / 51.0 minutes (ss / tt / ff, two transients at a time). What it showed: the flow's
passive threads halved its CPU (99.7 to 56.9 minutes) and its time (28.7 to 15.8), more than its
alone trials showed (attempt 13); the sampler's and monitor's search steps and the front end's KLU
took some 40 CPU minutes off the sampler, monitor and model benches with the fault's rerun; the
pi drawn anew (559 devices against 371, about 0.52 GB a run) added some 35 CPU minutes to
pi.toml's bench and the phase tables. 85.8 minutes is within the bound of 90, not the 70 of the
bound's aim: CI is still bound by its work (634 CPU minutes, 79 minutes on 8 cores with none
idle). Next: pi.toml's ten transients of the drawn pi (136.5, the largest now), the lanes'
transients.

## Attempt 15: the same work on this session's machine; pi.toml's bench one transient at a time

What changed for CI between c2b049d and cd05744: pi.toml's pi bench places twelve pairs (not
eleven) in the registers' window at ss and four more T16-first pairs a quadrant (T16_EXTRAS: its q
runs about 10 % longer; at ss alone 18.8 against 16.7 CPU minutes beside other work); make test
one more scan in Icarus (the listed miss of tests/test_scan_eye.py, about 1.5 minutes) and the
tests of this session's parts; `.ci/run` makes the datasheet and its plot from the run (seconds).
Nothing was taken out.

The run: the fresh-clone `.ci/run` of cd05744 on this machine (8 cores, empty HOME, nothing
else running after its first minute but a log of free memory from its 30th minute) started
08:01:31 UTC and passed in 46.9 minutes: lane.toml SIGNOFF PASS (spec 29 of 29 items, 2454 s;
faults 3 of 3, 313 s), pi.toml SIGNOFF PASS (spec 1965 s, the layout fault caught), make test
green, make datasheet wrote build/datasheet.md and build/eye_scan.png. Its runs
(benches/lib/run_times.py build/signoff/lane build/signoff/pi): lanes about 37 minutes each,
model 6.9 to 9.9, pi --table 6.1 to 7.4, flow 11.9 (15.8 in c2b049d's), logic 4.0, reset 2.7,
the 65 runs of lane.toml from first start to last end 46.1 minutes (75.2 in c2b049d's);
pi.toml's three corners 32.1 / 32.4 / 32.6 minutes (tt / ss / ff; 48.2 to 51.0 in c2b049d's). The
same work ran about 35 % faster run by run than in c2b049d's run: this session's machine, not a
change of the project's, gave most of it (the pi bench alone at ss took 8.6 to 9.6 minutes here
with other work beside it, against 10.2 to 10.9 on the earlier machine alone).

Memory: a reading by hand at 08:28 UTC, 27 minutes in, gave 126 MB available of the 24 GB (the
three lane transients at 2.7 GB each, the model bench at ff's drift AC run at 1.5 GB, pi.toml's six
transients and the models' phase tables at about 0.5 GB each); 1.1 GB a minute later, 5.9 GB or
more from 08:31 on. No process was killed, but the margin was none. So pi.toml's bench now runs
one transient at a time (--jobs 1; 1.5 GB less at that moment): its ten transients' own times at
tt add up to 63.8 minutes beside the rest, so pi.toml's spec phase was expected to take about an
hour. The fresh-clone `.ci/run` of 6c21f7a (the same, with --jobs 1; free memory logged every
5 s) passed in 38.2 minutes: lane.toml SIGNOFF PASS (spec 1957 s, faults 286 s), pi.toml SIGNOFF
PASS (spec 2143 s: 32.1 / 32.4 / 35.6 minutes at ss / tt / ff, no longer than two at a time beside
the rest), make test green; its least free memory 2.57 GB (19 minutes in). CI is within its
bound of 70, not its aim of 30.

A run that shared the machine (not an attempt at the aim): the fresh-clone `.ci/run` of ed75a83,
started 12:53 UTC beside the long mismatch sweep (four monitor runs niced, about 0.35 GB each),
two workers' Icarus and Yosys runs and a `make test` of 26e5aa5 on two cores, ran out of memory
19 minutes in: available memory fell to 0.30 GB at 13:11:50 and the kernel killed the lane
transients at tt and ss (2.7 GB each, exit -9; the lane bench failed at both corners). The run was
stopped there and its result is not counted. CI alone leaves about 2.6 GB of the 24 GB free at
its peak (6c21f7a's run), so nothing may run beside it: the next runs had the machine to
themselves but for light work held back by memory (a watch that stops other workers' simulators
below 6 GB available).

The fresh-clone `.ci/run` of 2450168 (8 cores, empty HOME; beside it only a worker's Icarus and
flow runs, stopped by that watch for 2 minutes at 13:45 UTC, when available memory fell to 3.0 GB)
started 13:27:48 UTC and passed in 39.8 minutes: lane.toml SIGNOFF PASS (spec 29 of 29, 2057 s;
faults 3 of 3, 287 s), pi.toml SIGNOFF PASS (spec 2002 s), make test green, make datasheet wrote
the datasheet and its plots. Its lanes 32.0 / 29.9 / 34.1 minutes (tt / ss / ff), pi.toml's pi
32.5 / 32.4 / 33.2, flow 14.6, model 4.6 to 6.2; lane.toml's 65 runs 262.2 run minutes, 39.0 from
first start to last end; least free memory 2.43 GB (13:46 UTC).

The fresh-clone `.ci/run` of 9a917a0 (the same with the lane's cursor fit, the logic bench's
zero-run case, the crossing check and the CDR model's delay; nothing else running) started
14:44:36 UTC and passed in 39.7 minutes: lane.toml SIGNOFF PASS (spec 29 of 29, 2075 s; faults 3
of 3, 256 s), pi.toml SIGNOFF PASS (spec 2032 s), make test green, the datasheet made; least free
memory 2.50 GB (15:03 UTC). docs/datasheet.md and its plots are generated from it.

The fresh-clone `.ci/run` of 07bebb2 (the CDR's idle-aware lock flag, STATUS in the crossing's
snapshot, the scan's interlock, the flow judged on each corner alone, the reset test with a scan
running; nothing else running) started 18:20:13 UTC and passed in 48.3 minutes: lane.toml
SIGNOFF PASS (spec 29 of 29, 2447 s; faults 3 of 3, 384 s), pi.toml SIGNOFF PASS (spec 2678 s),
make test green, the datasheet made; least free memory 2.19 GB (18:41 UTC). It is 8.6 minutes
longer than 9a917a0's 39.7, and the runs that set it changed in nothing they simulate: pi.toml's
pi took 40.7 / 40.7 / 44.4 minutes at tt / ss / ff against 33.0 / 33.6 / 33.7 in 9a917a0's run,
the lanes 37.1 / 35.3 / 40.6 against 30.7 / 29.4 / 34.4, the sampler bench at tt 5.4 against 3.7
and the model bench at tt 10.0 against 7.7 (each run's minutes from its command.log's start and
end in the two runs' folders), 20 to 45 % longer on the same netlists and decks. The benches
that changed end before the longest runs: the logic bench 4.0 minutes (2.8 in 9a917a0's run:
169 checks against 150, and the same slowing), the reset test 3.2 (1.8), the flow 14.2 (12.0),
all done by 38 minutes. The run is within the bound, not the aim; the slowing of unchanged runs
is the machine's, not a change of this tree's (not otherwise explained here).

The fresh-clone `.ci/run` of 18b6ec9 (07bebb2's tree with the review's changes to the logic
bench's helpers and comments; nothing else running) started 19:20:37 UTC and passed in 44.2
minutes: lane.toml SIGNOFF PASS (spec 29 of 29, 2268 s; faults 3 of 3, 329 s), pi.toml SIGNOFF
PASS (spec 2367 s), make test green; least free memory 2.43 GB (19:41 UTC). Its longest runs:
pi.toml's pi 38.2 / 36.8 / 39.2 minutes (tt / ss / ff), the lanes 34.6 / 32.2 / 37.6, the flow
11.4, the model 8.4, the monitor 6.9, the pi bench's table 5.9, the sampler 5.3, the logic 2.6,
the reset test 2.3: each half its time-out or less. Still 9 to 27 % longer than 9a917a0's on
the same analog runs (the pi at ff 39.2 against 33.7, the lane at ff 37.6 against 34.4, the
sampler at tt 4.7 against 3.7), less so than 07bebb2's an hour before.
