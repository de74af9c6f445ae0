# sa, sa_dac5: offset against trim reach

**Version that failed.** sa with the trim pair M1A/M2A the size of the input pair (4/0.3 um, two
fingers) and sa_dac5 with RP/RN of L = 2.05 um (3.01 kohm, 3.02 mV a step at OP - ON).

**What was seen.** benches/blocks/sa_offset_mc_tb.sp (made for this: sa with sa_dac5 at code 16
behind rx_term, both ctle stages and rx_bias, the kit's mismatch, tt_mm, seeds 1..20, one ctle
netlist for all the runs of this note): the sampler's own threshold 15.9 mV
sigma, 45.4 mV worst; the ctle cascade's output offset 4.8 mV sigma; the offset that the trim
search has to cover (threshold less the ctle's idle output) 13.5 mV sigma, 37.4 mV worst. The
trim reached +47.8 mV at ss (sa_tb at ss, the narrower side), 3.5 sigma, and 3.3 sigma against the
14 mV sigma of an earlier estimate of the same offset.

**Cause.** sky130's nfet_01v8 mismatch at 1.2 um2 of gate a device is large, and the trim pair,
of the input pair's size, adds its own mismatch with a gain of about one: a 10-seed comparison
with only the trim pair made 8/0.6 (four times the area, the same W/L) gave 16.0 mV rms of
threshold against 20.6 mV on the same seeds. The DAC's step had been set for a 40 mV span only.

**Fix.** The trim pair is 8/0.6 (two fingers); its gates sit on the DAC's 0.4 pF, so its area
adds no load on the shared input and no kick there. The input pair stays 4/0.3: its area sets the
kick and the ctle's load. The latch went to 2/0.15 pfets for the output race (sa-output-latch-race.md).
sa_dac5's RP/RN are L = 3.1 um (4.06 mV a step at OP - ON, 4.4 mV at the input at tt) and RS is
L = 8.95 um, which keeps the DAC's common mode at 1.259 V. The same 20 seeds give 12.4 mV sigma
(33.9 worst) for the sampler's threshold and 10.4 mV sigma (25.8 mV worst) for the offset that
calibration sees; the trim reach at its narrowest corner and common mode, and the reach in sigma,
are in sa.sch and sa_dac5.sch. One step, the most the trimmed offset can be off by the search's
rule, stays under 5 mV at every corner.
