# The lane's best-phase eye read high at the slow corner

Seen: the first lane's eye at the sampler input at ss (schematic, bench `lane`, 256 bits) was
404 mV at the best phase, against 334 mV from the ctle's block bench and about 339 mV from a
linear AC estimate. Its phase was picked from a waveform that the five samplers' kick-back
disturbs (the input's common mode jumped 62 mV at CKD, and the height against phase had a 26 mV
notch 30 ps after the samplers' own edges), its latency was searched anew rather than taken
from the bit compare, and the data code of the stated table sat 0.1 UI early of the opening.

Cause: the best-phase eye (the shared measure of 'Blocks and ports of the receiver slice', section 'Measures that model and transistors share') takes the phase of the largest height
over the whole UI, on the disturbed waveform, so a phase where the disturbance happens to widen
the opening can win; nothing beside it showed what the samplers themselves saw.

Fix: the lane bench now prints, beside the best-phase eye (whose latency is the bit compare's,
and a mismatch between the two is an error), the eye at D0's and D1's decision instants (CKD
and CKDB rising crossings plus the aperture that the sampler bench measures), and the widths at
0 V and at D0's trimmed threshold (benches/lib/measure.py, with their tests). The front end was
re-split at the same time (docs/failures/ctle-over-equalised.md). In the run of this change
(`signoff sim signoff/lane.toml lane`, schematic, 256 bits a corner) the best-phase eye at ss is
355.9 mV and the decision-instant eye 351.5 mV; the model's noiseless eye over the same bits is
381.7 mV (7.25 % above the lane's).
