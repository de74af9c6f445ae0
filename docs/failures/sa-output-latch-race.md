# sa: output latch race at small overdrive

**Version that failed.** sa with set inverters M41-M44 of pfet 1.5 / nfet 0.75 um (regular Vt) on
LP/LN, and latch pfets M5/M6 of 1/0.15 um.

**What was seen.** The set inverters trip at 0.874 V (tt; DC sweep of the same sizes), about 10 mV
below the losing side's common-mode dip at 5 mV of overdrive. At 0.3 mV of overdrive the losing
inverter's output climbed to 0.68 V (tt) and 1.17 V (ff, 100 C), both set nfets conducted, and
clock-to-output grew from 281 to 346 ps. A DC operating point of the core with CK high and the
inputs equal (build/sa/work/vm.sp, schematic) puts the latch's metastable level, where LP and LN
sit while a small input is being resolved, at 0.790 V (tt), 0.805 (ff), 0.776 (ss), 0.869 (fs),
0.720 V (sf): below the inverters' trip point at every corner, so a slow decision trips both
sides. The same bench (benches/blocks/sa_clkq_tb.sp at ss, made for this) also gave a state
memory: thresholds of +0.59 mV after a run of 0s and -0.59 mV after a run of 1s (1.18 mV of
hysteresis), with LP - LN still 2 mV apart at the end of the reset.

**Cause.** The set inverters sense LP/LN single-ended with a trip point above the level at which
the regenerating latch lingers; nothing made the trip point lie below it.

**Fix.** The latch's metastable level is raised and the set inverters' trip point lowered, with a
margin that tracks the corners (both are pfet-against-nfet ratios):
- M5/M6 pfet 2/0.15 (from 1/0.15): metastable level 0.828 V tt (ff 0.856, ss 0.817, fs 0.908,
  sf 0.767 V); a 3/0.15 pfet against 3/0.15 nfets was tried first and did not regenerate at all
  (the pfets hold LP/LN against the current-limited input pair: QP stuck, sa_tb threshold search
  failed at every code), and pfet_01v8_hvt 0.84 um set inverters (with lvt 2 um nfets) regenerated
  but were slow (ss 423 / 476 ps at 5 mV, 24 ps before CK falls).
- M41/M43 pfet 1.5 um, M42/M44 nfet_01v8_lvt 2 um: the inverter output reaches 0.3 V (below the
  set nfet's threshold) at an input well below the metastable level (figures in sa.sch).
- M7-M10 reset pfets 1.5 um (from 1): LP - LN at the end of the reset 0.35 mV at ss (was 2 mV);
  the state memory of sa_clkq_tb at ss fell to 0.02 mV (thresholds +/-0.01 mV) with the trim pair then
  at 4/0.3; the larger trim pair of sa-offset-trim-reach.md brings back -0.60 mV of the opposite sign
  (through its kick on TRP/TRN, with the DAC's 0.4 pF).
The losing inverter's output now peaks at 0.011 V (tt, 5 mV) and 0.038 V (ss, 5 mV) instead of
0.19 V, and both set devices never conduct together.

**Left open.** The slower regeneration of the larger latch costs time at small overdrive (figures
and the demux margin in sa.sch, from sa_clkq_tb at ss): the margin to CK falling is positive
down to about 0.5 mV of overdrive at ss and negative below it. Answered since in demux4, whose
shift register now takes QP 806 ps after CK rises at ss (docs/failures/
demux-capture-before-slow-decision.md).
