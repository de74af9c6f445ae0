# ctle: output offset from the load resistors' mismatch

**What failed.** The first loads were res_xhigh_po_5p73 with L = 1.5 um (557 ohm). A 12-sample
mismatch run of the cascade (MC_MM_SWITCH = 1, inputs shorted at 1.25 V, tt) gave output offsets up
to -36 mV, about 12 mV rms: a large part of a sampler's +/-40 mV trim range, spent before the sampler.

**Cause.** The 2 kohm/sq body has a mismatch of 4.64 %um / sqrt(W L); a 5.73 x 1.5 um body gives
1.6 % a resistor, i.e. about 12 mV of differential output at 0.55 V of drop. The plan behind that
choice, using the high-resistance poly's negative temperature coefficient against the corners'
output CM shift, does not hold in the kit's ngspice model either: the same resistor measures
557.8 ohm at 0 C and 552.0 ohm at 100 C (the body's TC is not applied).

**Fix.** res_high_po_5p73 with L = 8.5 um (554 ohm): 2.06 %um / sqrt(W L) = 0.3 %. The same
12-sample run gives output offsets within +/-8 mV, about 4.3 mV rms. The corner shift of the
output CM that the positive TC of this body adds is taken up by the bias (ctle-output-cm-at-ss.md).

**Runs.** The 12-seed mismatch deck of the cascade, before and after the change; the resistor
values from an operating point at 0, 27 and 100 C.
