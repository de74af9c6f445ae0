# ctle: too little boost at 1 GHz in the first sizing

**What failed.** First sizing: Rs 1.03 kohm, Rc 457 ohm, Cs = MIM 10 x 10 um (0.21 pF). In the cascade
(stage 2 loaded by five sampler gates and 40 fF a side) stage 1 gave -2.4 dB at DC and only
+4.4 dB of boost at 1 GHz, with its peak at 3.2 GHz; the cascade reached +8.4 dB at 1 GHz against a
14 dB channel loss.

**Cause.** The zero 1 / (2 pi Cs (Rs + Rc)) sat at 0.5 GHz, and the output poles are well above
2 GHz with these loads, so at 1 GHz the boost had barely begun.

**Fix.** Cs 16 x 16 um (0.52 pF) and Rc 314 ohm, chosen from a sweep of Rc and Cs in which the
channel, pads and termination stood in front of the cascade and an eye was worked out from the
AC response: zero at 0.22 GHz, boost +7.0 dB at 1 GHz (stage 1), +6.7 dB (stage 2), +13.7 dB for
the cascade; PRBS7 eye through the channel 345 mV, 0.84 UI at tt.

**Runs.** AC of the cascade behind a 100 ohm source (first sizing); the Rc x Cs sweep; then
benches/blocks/ctle_tb.sp at tt, ss and ff.
