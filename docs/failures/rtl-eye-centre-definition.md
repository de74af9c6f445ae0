# rtl: the eye centre that the CDR's lock was held to

**Version that failed.** The logic bench's `cdr_lock.*.centre` checks held the locked data code
to the model's eye centre taken as the phase of the largest eye height (benches/lib/measure.py
`eye` on the link's noiseless waveform), code 10 (mod 32).

**What was seen.** `build/venv/bin/python tb/run_logic.py` (model/nominal.py's parameters with
tb/inputs.py's offsets): all 8 starting codes locked in 257 cycles with no PRBS7 error in
16,000 bits, but the mean data code was 15.6 to 16.7 (mod 32), 5.6 to 6.7 codes from 10:
8 failures of a 4-code limit.

**Cause.** The Alexander loop puts the edge samplers on the mean of the crossings, so the data
samplers sit in the middle of the eye's open span, not at its highest point. The pulse's
first post-cursor (-39 mV against a 253 mV main cursor) opens the eye most about 94 ps before
the middle of its span. The loop was right; the reference was not the one it aims at.

**Fix.** The eye centre is the middle of the open run of codes (`model/link.py eye_centre`:
margin = min(lowest one, -highest zero) over a PRBS7 period at each code, open where positive):
codes 3 to 29 open, centre 16. The same run then gave distances of 0.0 to 0.7 codes.
