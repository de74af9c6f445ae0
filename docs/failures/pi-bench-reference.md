# pi bench: reference edge taken at the clock's own threshold, phases measured in the start-up drift

**Version that failed.** benches/blocks/pi_tb.sp as it stood with the binary-weighted pi: CKI rests
at vsup/2 until 0.758 ns, the reference is `meas ... when v(cki)=vh rise=7`, and each code's phase
is taken from one 10 ns transient, at about 7 to 8 ns.

**What was seen.** That bench, run on the binary-weighted netlist at tt (ngspice -b, 64 codes, with
the raw reference and output times echoed): for 10 of 64 codes (1 2 5 6 29 33 34 37 38 61) the
reference came out at 6.001 ns, for the other 54 at 7.001 ns: for those 10 the rest at vsup/2 was
counted as a first rising crossing. The waveform starts on the measured level, and whether that
start counts as a crossing changed with the code. Those 10 codes were timed against another
period, one period earlier in the drift. The drift itself: in the live-sweep deck of
benches/pi/run_pi.py (an early version with the whole sa, div4 and demux4 as loads and a 5 ps
step; same design, tt) code 0's delay goes from 430.6 ps at 4.4 ns to 441.4 ps by 25 ns, then holds
within 0.1 ps. The pair gates' AC coupling settles with 9 ns, the buffer's with 20 ns. Against
that deck's settled phases, the block bench's phases differed by up to 10.7 ps (code 0; the two
benches also differ in bias source and loads).

**Cause.** A clock that starts exactly at the level that a `when ... rise=N` measure counts makes
N ambiguous. A 10 ns run cannot wait out 9 and 20 ns time constants.

**Fix.** The sign-off bench benches/pi/run_pi.py times each OUT rising crossing against the CKI
rising crossing that precedes it by less than one period (pimeasure.delays_after_reference),
holds code 0 for 40 ns first and prints that start period by period (settle_up.txt; at tt the last 4 periods
of the start lie 0.13 ps from the 4 periods 10 earlier), and measures each code over the last 4 of its 8 periods.
benches/blocks/pi_tb.sp now takes the same reference (the first CKI rising crossing after
OUT - 1 ns). It stays a quick design bench whose header says that its phases are taken in the drift.
