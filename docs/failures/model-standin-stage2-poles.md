# model: the stand-in's second CTLE stage has no two poles for its sheet's figures

**Version that failed.** model/nominal.py's stand-in front end: each stage two poles and one
zero, the zero typed in from the stage's sheet (1 / (2 pi Cs (Rs + Rc))) and the two poles solved
for the sheet's boost at 1 GHz and its peak frequency.

**What was seen.** With the figures of xschem/ctle2.sch (zero 556 MHz, +4.9 dB at 1 GHz, peak at
2.1 GHz) nominal_params() raised "no two poles give 4.9 dB at 1 GHz with the peak at 2.1 GHz";
stage 1 (118 MHz, +5.7 dB, 3.0 GHz) solved. A scan of the first pole showed that with its zero at
556 MHz and its peak at 2.1 GHz a two-pole stage reaches 4.66 dB at 1 GHz at most.

**Cause.** The sheet's zero is the degeneration's first-order figure; the stage's response also
holds the degeneration's own pole and the output pole, so its three figures are not those of one
zero and two poles.

**Fix.** standin_stage keeps the sheet's zero where two poles meet boost and peak, and else moves
the zero down 1 % at a time until they do: 534 MHz for stage 2. The stand-in's pulse then gave a
deterministic eye of 344 mV and 0.94 UI at tt against 345 mV and 0.93 UI from the front end's own
AC run in ngspice at that time (model/dev_run.py, schematic, 2026-12-19 04:00 UTC);
tests/test_model_nominal.py holds both stages' boost and peak.
