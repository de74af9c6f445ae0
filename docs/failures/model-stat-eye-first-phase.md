# model: the statistical eye's height taken at the bathtub's first error-free phase

**Version that failed.** model/eye.py stat_eye took the best phase as the phase of least BER
(numpy's argmin of the jittered bathtub) and searched the height at 1e-12 among the phases
within 8 steps of it.

**What was seen.** The model's stand-in (model/nominal.py, no ngspice) gave a deterministic eye
of 350 mV and 0.84 UI over the lane's 256 UIs, but a statistical eye of 118 mV at 1e-12, at a
phase 160 ps before the pulse's peak. The worst-case ISI alone (peak distortion, every cursor
against the bit) left 296 mV, so 118 mV could not be right.

**Cause.** Inside the eye the BER sits at the floor that the model keeps for a probability of
zero (1e-300) over many phases, and argmin returns the first of equal values: the phase at the
bathtub's left wall, where the eye is far from its widest.

**Fix.** The best phase is now that of the largest 1e-12 height without jitter (the middle of
its plateau where it is flat), and the jittered height is searched about it; the span starts
there, or in the middle of the longest error-free run of phases. The stand-in then gave
309 mV at 1e-12, below the deterministic 350 mV and above the 296 mV of peak distortion, as it
must (with 1.1 mV of noise). tests/test_model_eye.py holds the known answers (2 (A - 7.03 sigma),
a cursor, an offset, dual-Dirac and random jitter), with rectangular pulses, whose flat top
made the same fault show in the bathtub test.
