# ctle: output common mode below 1.20 V at the slow corner

**What failed.** With the tails as a pure 50:1 mirror of IB (20 uA, so 1 mA a side) and 557 ohm poly
loads, the output CM at an input CM of 1.25 V came out at 1.245 V at tt (1.8 V, 27 C), 1.326 V at ff
(1.89 V, 0 C) and 1.170 V at ss (1.71 V, 100 C). The ss figure is below the 1.20 V that stage 2 and
the nmos-input samplers need.

**Cause.** The output CM is VDD - I x RL. With I fixed and RL close to constant, it moves with the whole
supply step (-90 mV at ss, +90 mV at ff), which is more than the 150 mV window allows about any centre;
the tail current also loses a little at ss. Moving to res_high_po loads (see ctle-load-mismatch.md)
made it worse: their body TC (+0.51e-3 per K) raises RL by 3.7 % at 100 C, and the output CM was
1.202 V (stage 2) and 1.197 V (stage 1) at ss.

**Fix.** A supply-tracking part of the tail current: R5 (res_high_po_0p35) from VDD and the
diode-connected M6 feed Ix = (VDD - V(IB) - Vgs6) / R5 into the IB diode M5, and the tails mirror
31 x (20 uA + Ix). Only about 0.12 V sits across R5 at tt, so Ix is a steep function of VDD
(7, 11, 16 uA at ss, tt, ff) and the drop on the loads follows the supply. R5 and the mirror ratio
were swept together (R5 L = 9 to 30 um, tails 56 to 76 fingers); L = 10 um with 62 fingers centres
the window: output CM 1.296 V tt, 1.242 V ss, 1.306 V ff, and 1.23 to 1.32 V over an input CM of
1.15 to 1.40 V at all three corners.

**Runs.** One-stage operating point at the three corners (input CM 1.15, 1.25, 1.40 V) before the
fix; cascade operating point swept over R5 and the tail fingers after it; then benches/blocks/ctle_tb.sp
at tt, ss and ff (ctle_vcm_v, ctle1_vcm_v, ctle_vcm_lo_v, ctle_vcm_hi_v).
