# sa_dac7: scan reach short of 150 mV plus the monitor's offset, bench on an ideal bias

**Version that failed.** sa_dac7 with RP/RN of L = 1.94 um (2.90 kohm, 2.91 mV a step at OP - ON)
and RS of L = 0.64 um, benched with an ideal 20 uA into IB.

**What was seen.** benches/blocks/sa_dac7_tb.sp: -207.2 / +202.8 mV at codes 0 / 127 at tt and
-196.2 / +193.2 mV at ss (schematic). The scan rows want 150 mV each side of the trimmed zero in
every mismatch sample, and the trimmed zero sits where the monitor's own offset and the ctle's
put it: with the offset that calibration sees at 13.5 mV sigma (sa-offset-trim-reach.md, before
its fix), 150 mV + 5 sigma is 217 mV, beyond the +193 mV of ss. The DAC's bias came from an ideal
source, so the spread of the slice's real bias (rx_bias) was not in the figures.

**Cause.** The step was sized for about 3 mV at the input and a +/-200 mV range, with no room for
the offset that the same code has to trim.

**Fix.** RP/RN L = 2.40 um and RS L = 0.42 um (common mode 1.254 V kept), CP/CN 0.8 pF: one step is
3.36 mV at the input at tt (3.28 ss, 3.41 ff), the steps about code 64 at most 3.8 mV, and the range
-216.4 / +210.8 mV at tt, -211.4 / +205.2 mV at ss, -218.6 / +214.0 mV at ff (sa_dac7_tb.sp, IB from
rx_bias). The narrower side at ss, 205.2 mV, covers 150 mV + 5 x 10.3 mV (the offset that calibration
sees, sa.sch) but not 150 mV + 5 x 13.3 mV (the sampler's and the ctle's sigmas taken as independent).
A first step to L = 2.30 um gave +199.6 mV at ss. The DAC benches (sa_dac5_tb.sp, sa_dac7_tb.sp, and
sa_tb.sp) now take IB from the rx_bias cell fed with the 20 uA IREF, on a supply of its own.
