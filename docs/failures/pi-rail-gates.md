# pi: rail-to-rail clocks on the interpolating pairs

**Version that failed.** The quadrant mux drove the nfet pair gates directly with the 0 to 1.8 V
clocks; 16 units of 60 uA (0.96 mA) in nfet_01v8 pairs of 6/0.15.

**What was seen.** A one-code transient at tt (code 2, clocks as in benches/blocks/pi_tb.sp) showed
common-mode spikes of about 0.4 V on both summing nodes at every clock edge, larger than the
interpolated signal near its crossing. At the operating point with all clocks at 0.9 V (the moment
the two gates of a pair cross) the summing nodes sat at 1.42 V instead of the 1.08 V that the full
tail current gives: about half of the current was lost.

**Cause.** Complementary rail-to-rail gates cross at VDD/2. An nfet of 6/0.15 needs about 1 V of
Vgs for 0.48 mA, so the tail fell to about 0 V at each crossing and the current cells left
saturation; the tail then had to be recharged through the pair.

**Fix.** The pair gates are AC-coupled (CG 20 fF, CD 27 fF to VSS) and biased at VBG = 0.73 VDD
through 199 k, so they swing 0.6 V pp around 1.31 V (tt); the pairs are nfet_01v8_lvt 8/0.15 and
the core current was halved to 16 x 30 uA. At the crossing the tail now stays at 0.53 V (tt) and
0.43 V (ss), and the common-mode disturbance on the summing nodes fell to about 20 mV (ss, code 15).
