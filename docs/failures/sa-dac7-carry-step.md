# sa_dac7: the step at the 63 -> 64 carry over 4 mV under mismatch

**Version that failed.** sa_dac7 as a binary current-steering DAC: cell k a sink of 2^k units
(nfet_01v8 W=1 L=8 at 0.5 uA), RP/RN res_high_po_0p35 L=2.40, RS L=0.42 (below the kit's drawable
minimum length of 0.50 um for that resistor).

**What was seen.** benches/blocks/sa_dac7_mm_tb.sp (made for this: the DAC's DC output
V(OP) - V(ON) at every code, IB from rx_bias, tt_mm, seeds 1..20; schematic) on that version: the step
from 63 to 64 spread with a sigma of 0.50 mV about 3.40 mV (2.47 to 4.80 mV), the largest step
between codes 19 and 109 reached 4.80 mV and passed 4 mV in 2 of the 20 seeds (mean 3.73, sd 0.31 mV),
the smallest step fell to 2.47 mV, and the LSB (range / 127) spread by 2.5 % (sd). Without mismatch
(the same bench, tt) every step was 3.36 to 3.37 mV. The monitor bench's row on the largest step
judges 20 such samples at the sampler input, where a step is the DAC's times a slope of about one.

**Cause.** At the 63 -> 64 carry the 64 units of bit 6 go from OP to ON and the 63 units of bits 0..5
the other way: the step is the difference of two banks of 64 and 63 units, so its mismatch is that
of 127 units, sqrt(127) = 11 times a unit's, against a nominal step of one unit. The kit's mismatch is
a threshold shift (delvto over sqrt(W L)), so a unit's current spread is gm/Id times it; at W=1 L=8
the units ran at a low overdrive (V(IB) 0.734 V, against 0.941 V for the W=0.5 L=16 unit below, same
bench, tt). The carries at 31 -> 32 and 95 -> 96 (63 units) and 15 -> 16 ... are
smaller versions of the same. The LSB itself spread by a few per cent from sample to sample: the 0p35
loads' heads (6.3 % / sqrt(W) in the kit's model) make each load about 2.7 % sigma by the kit's formula.

**Attempt 1, not kept: a segmented DAC.** Bits 0 and 1 binary, bits 2..6 decoded inside the cell
(static CMOS from kit transistors) into 31 thermometer segments of 4 units, so that no step switches
more than 4 units against 3; units of W=0.5 L=16 (the same 8 um2 of gate, a higher overdrive);
RP/RN res_high_po_1p41 L=13.35 (the same 3.36 kohm, a quarter of the spread); RS L=0.50; 437 devices
against 49. Figures: the same bench, 20 seeds: the step 63 -> 64 sd 0.086 mV; the largest step between
codes 19 and 109 3.35 to 3.64 mV (mean 3.46, sd 0.084, mean + 3 sd 3.71 mV), the smallest 3.11 mV, the
LSB sd 1.3 %; 3.34 mV every step without mismatch; monotonic everywhere; at ss (res high) 3.93 mV a step
and at ff 2.86 mV without mismatch. The monitor bench at tt (`signoff sim signoff/lane.toml monitor
--corner tt --samples 3`): largest step 3.38 mV, reach about the trimmed zero 195.1 mV, trimmed offset
0.57 mV; its three samples 3.23 to 3.45 mV and 171.3 to 197.2 mV (their tables built from the one-bit
codes, which a segmented DAC does not obey under mismatch: the bench's DAC model would have to measure
0, 1, 2 and every fourth code 4 ... 124). Why it was not kept: the decoder's 388 devices sit in every
trial of the sampler fixture (the DUT of bench `monitor`, the monitor load of bench `sampler`) and in
the lane's monitor session. In that tt run a level trial took 35 s against 17 s for the binary DAC's
in a run of the same day with a like load on the machine (761 s for 45 trials): the monitor bench and
its 20 samples about twice as long, which by the run times of docs/failures/ci-time.md would have
put CI near its 120-minute limit. The decoder belongs in the logic, which then drives the
segments' switches from flops (as the interpolator's decoder moves there): the DAC keeps only its
sinks, switches and loads.

**Attempt 2, kept: the binary DAC with longer units and wider loads.** The same circuit and device
count (49), its units nfet_01v8 W=0.5 L=20 (10 um2 of gate against 8; the kit's longest bin; about
twice the W=1 L=8 unit's overdrive: V(IB) 0.991 against 0.734 V at tt), so that a unit's current
spreads less for its threshold spread; RP/RN res_high_po_1p41 L=13.35 (3.36 kohm, the 0p35 L=2.40's
value, a quarter of its spread). No decoder: the monitor fixture's trial costs what it did.
Figures (schematic): benches/blocks/sa_dac7_mm_tb.sp, tt_mm, seeds 1..20: the largest step between
codes 19 and 109 3.35 to 3.89 mV (mean 3.55, sd 0.13 mV; 4.80 mV worst before), the smallest 2.77 to
3.32 mV, monotonic in every seed. Bench `monitor` (`signoff sim signoff/lane.toml monitor --samples
20`, the corners and 20 samples at tt, on this change): the largest step at the sampler input 3.77 mV worst of 20 (3.09 to 3.77)
(4.48 mV before, sample 7; now 3.77 mV there), at the corners 3.38 / 3.71 / 3.04 mV at tt / ss / ff (3.40 / 3.61 /
3.17 before; at ss the LSB is 3.70 mV, the 1p41's head resistance at the high corner), the reach
about the trimmed zero 195.6 / 209.6 / 172.3 mV and 168.8 mV least of 20 (at least 150), the trimmed
offset 0.82 / 0.85 / 1.45 mV and 3.18 mV worst of 20 (at most 10). The monitor's floorplan grows to
80 x 135 (the DAC's array 80 x 100, about 37 um2 a unit with its spacing); TRP/TRN route along the
switch strip at the array's top edge as before, so their wire loads stay.

**Attempt 3, not kept: a thermometer top with a small decoder in the cell.** Built beside attempt 2
on a branch of its own: bits 0..3 binary, bits 4..6 decoded in the cell into seven segments of 16
units (one static gate a segment and an inverter: 46 decoder devices and 8 more inverters, 101 in
all), units W=0.5 L=16, RP/RN res_high_po_1p41 L=13.35, TRP/TRN 20 fF; the bench's DAC model then
measures code 0, codes 1, 2, 4 and 8, every segment code and the top, and builds a code from its
segment code and its low bits' steps. Figures (schematic): benches/blocks/sa_dac7_mm_tb.sp over
seeds 1..20, the largest step 3.78 mV worst (mean 3.51, sd 0.14 mV; four thermometer bits gave 3.68
mV with a decoder of 126 devices); bench `monitor` over its 20 samples 3.13 to 3.59 mV, at the
corners 3.39 / 3.71 / 3.05 mV; the fixture's circuit 4137 equations against 3853, a level trial 0
to 5 % longer in side-by-side runs. Both attempts meet the row; attempt 2 needs no decoder, keeps
the bits' superposition that the bench's DAC model rests on and costs the fixture nothing, so it
was kept.

