# Monitor: the scan's reach about the trimmed zero under 150 mV in 2 of 80 mismatch seeds

**Version that failed.** The monitor (spice/monitor.spice: sa + sa_dac7 + div4 + demux4) with
sa_dac7's single-device units (nfet_01v8 W=0.5 L=20, M0 of 20 units: a step of V(IB) / 310,
docs/failures/sa-dac7-step-corner.md).

**What was seen.** `make sweep-mismatch MISMATCH_SAMPLES=80` on ada6f62 (docs/long_sweeps.md;
schematic, signoff's samples 1 to 80 at tt): scan_half_range_mv 147.04 to 184.46 mV (sd 8.28), 2 of
80 under the specification's 150 mV (sample 46: 147.04 mV), 182.7 / 191.8 / 180.7 mV at tt / ss /
ff without mismatch. CI's 20 seeds all met the row (151.9 mV least, sample 2).

**Cause.** The DAC that scans the threshold also trims the monitor's offset, so the reach on the
side toward which the offset lies is the DAC's half range less the offset: about 183 mV less
|offset| at tt, the offset (the sampler's own and the ctle's, offset_raw_signed_mv) spreading by
13.6 mV (sd) over the 80 seeds. At 2.6 to 2.8 sd, the extremes of 80 to 100 seeds, that leaves 145
to 148 mV. The half range cannot simply grow with the LSB: the largest step under mismatch is the
binary DAC's 63 -> 64 carry (64 units against 63, the spread of 127 units), and
benches/blocks/sa_dac7_mm_tb.sp's seed 5 already put it at 3.788 mV of DAC output at tt, 3.89 mV at
the sampler input at the larger transfer slope (sa_dac7.sch): a step 5 % larger would take it
to about 4.1 mV, over the specification's 4 mV.

**Fix, kept: units of two devices in series, and 19 units in M0.** Every unit sink (M0, MF,
MC0..MC6) is two nfet_01v8 W=0.5 L=20 in series, one device of L=40 in effect: twice the gate
area and, at the same current, about 1.4 times the overdrive, so about half the unit current's
spread; the carry's spread with it. M0 of 19 units instead of 20 raises the step by 20/19
(V(IB) / 294.5). MX, which sets only the common mode, is 20 single devices on NB (about the
current of 40 stacked units): the common mode stays where it was. The ports, the reference loop,
the loads and the switches are unchanged; the DAC has 126 devices more (multipliers counted) and a floorplan of
52,700 um2 against 38,300 (spice/monitor.spice, spice/rx_slice.spice: its unit array reaches
under rx_bias, no edge of the slice moves and no wire load changes).

**Attempts** (schematic; the DAC alone: benches/blocks/sa_dac7_mm_tb.sp, its largest step between
codes 19 and 109 of DAC output, at the corners without mismatch ("nom") and over seeds 1..N;
the monitor: `signoff sim signoff/lane.toml monitor --corner C --samples N -j 3 --out build/mine/...`):

| # | what changed | what it gave | kept |
|---|---|---|---|
| 0 | (ada6f62, as above) | DAC alone, seeds 1..20: worst step 3.788 / 3.946 / 3.656 mV at tt / ss / ff (mean 3.366 at tt, sd 0.125); monitor over 80 seeds: reach 147.04 mV least, 2 under 150 | failed |
| 1 | M0 19 units alone, single-device units (analysis, not run) | seed 5's carry 3.89 mV at the input times 20/19: about 4.1 mV | no |
| 2 | units two in series (MX too, 40 stacks), M0 19 | DAC alone: step 3.349 / 3.564 / 3.197 mV nom (3.196 / 3.404 / 3.054 before), worst 3.653 mV over seeds 1..100 at tt (mean 3.438, sd 0.062), 3.757 / 3.430 mV over seeds 1..20 at ss / ff; monitor at tt: reach 187.92 mV, largest step 3.288 mV, mean step 3.072 mV (182.73 / 3.136 / 2.946 before) | as 4 |
| 3 | as 2, M0 18 units | DAC alone: step 3.531 / 3.749 / 3.373 mV nom, worst 3.846 mV over seeds 1..100 at tt, 3.955 / 3.612 mV over 1..20 at ss / ff: 3.95 mV at the input at tt at sa_dac7_tb.sp's slope of 1.027 | no: too near 4 mV |
| 4 | as 2, MX 20 single devices | common mode 1.261 / 1.192 / 1.282 V at tt / ss / ff (1.257 / 1.189 / 1.277 with 40 stacks, 1.260 / 1.195 / 1.280 before); 60 devices and 6,900 um2 of floorplan fewer than 2 | yes |
| 5 | (weighed, not kept) the DAC's common mode: RS L=0.5 or 3.2 um in place of 1.82, with 2 | benches/blocks/sa_dac7_tb.sp at tt: CM 1.297 / 1.216 V; the transfer's compression at the ends unchanged (the mean step from code 114 to 127 over that from 64 to 114: 0.908 / 0.902 against 0.903) | no |
| 6 | (weighed, not kept) a sampler of lower offset: sa's latch (M3..M6) W=4, or its input pair W=8 nf=4 | benches/blocks/sa_offset_mc_tb.sp, the sa's own threshold, seeds 1 / 2 / 3: 9.54 / 36.17 / -2.52 mV as it stands; latch W=4 9.81 / 26.34 / 1.91; input pair W=8 -: 7.26 / 26.84 / not run; no consistent fall in three seeds, and each would change the load and kick on SIP/SIN that the lane sees | no |

Attempt 2's reach rose less than its step: 2.8 % against 4.8 %. The monitor's threshold bends
about the DAC's output (the bench's CURVATURE: the ends of the scan compressed), so a larger step
buys less than its share of reach at the ends, and attempt 5 showed that the DAC's common mode
does not straighten it.

**What it gave (kept, attempt 4).** Figures (schematic, the kept netlist):
- bench monitor, 100 samples at tt (`signoff sim signoff/lane.toml monitor --corner tt --samples 100 -j 3
  --out build/mine/mon100`, 38.8 minutes, 112.7 CPU minutes): scan_half_range_mv 156.28 to 191.55 mV,
  mean 180.17, sd 8.14 (mean - 3 sd 155.7), none under 150 or 155, the least at sample 46 again (its
  offset +33.1 mV; 147.04 mV before); samples 1 to 20, CI's: 158.92 mV least (sample 2). The raw offset
  13.4 mV (sd of offset_raw_signed_mv) as before: the change is the DAC's reach, not the offset.
  Largest step 2.95 to 3.36 mV (3.48 worst of 80 before), trimmed offset 0.19 to 4.80 mV (4.34 of 80
  before), all rows of the bench met.
- bench monitor at the corners (`--corner tt --samples 0` within the run above; `--corner ss,ff --samples 0
  -j 2 --out build/mine/mon_c`): reach 190.2 / 199.3 / 188.2 mV at tt / ss / ff (182.7 / 191.8 / 180.7
  before), largest step 3.283 / 3.394 / 3.242 mV (3.14 / 3.27 / 3.10), mean step 3.087 / 3.258 / 3.044 mV
  (2.95 / 3.12 / 2.90), trimmed offset 0.52 / 0.52 / 1.32 mV (as before).
- benches/blocks/sa_dac7_mm_tb.sp: the largest step 3.347 / 3.556 / 3.197 mV nom at tt / ss / ff; over seeds
  1..20 3.615 / 3.796 / 3.468 mV worst (mean 3.445 / 3.646 / 3.297, sd 0.081 / 0.073 / 0.082), over seeds
  1..100 at tt 3.631 mV worst (mean 3.454, sd 0.071); at the input, at the larger of sa_dac7_tb.sp's and
  the monitor bench's transfer slopes (1.024 / 0.977 / 1.026), 3.72 / 3.71 / 3.56 mV at worst; monotonic
  in every seed.
- benches/blocks/sa_dac7_tb.sp (`ngspice -b`, each corner's header): thresholds -216.0 / +210.6 mV at
  codes 0 / 127 at tt, -219.4 / +213.2 at ss, -206.8 / +202.4 at ff; common mode 1.261 / 1.192 / 1.282 V;
  the DAC's supply 124.0 / 111.9 / 139.8 uA (118.9 / 108.0 / 133.6 before: 5 to 6 uA more, about 0.005
  pJ/bit of the slice's energy).

Not run on this change: the lane at ss and ff, the whole sign-off and CI, and
make sweep-mismatch itself (bench monitor alone ran its 100 seeds above).
