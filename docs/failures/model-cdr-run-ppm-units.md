# The model bench's CDR run at 0.0003 ppm instead of 300 ppm

Seen: the first dev run of bench `model` (benches/lane/run_lane.py --model-only, tt, schematic)
printed cdr_slips = 0 over 200,000 bits for each of +300 and -300 ppm, but its training trace was
titled "+0.0003 ppm" and its frequency word hovered about 0 ppm: the loop had tracked the drift
ramp (38.8 ps) alone, with no frequency offset to follow.

Cause: the bench passed `ppm * 1e-6` to tb/train.py's cdr_run, whose argument is in ppm (its
docstring: "the far end `ppm` fast"); nothing printed the frequency the loop found, so the zero
slips looked like a pass.

Fix: cdr_run gets the ppm as it is, and the bench prints, for each run, the mean of the
frequency word over the run's second half in ppm of the far end (cdr_freq_ppm_plus300ppm,
cdr_freq_ppm_minus300ppm), beside the slips, so that a run that did not see its offset shows it.
