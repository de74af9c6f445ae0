# sa_dac7: the largest step over 4 mV at ss under mismatch, the step following the resistors' corner

**Version that failed.** sa_dac7 of docs/failures/sa-dac7-carry-step.md attempt 2: the binary DAC of
W=0.5 L=20 units mirrored from the diode M0 at IB / 40 (IB the 20 uA of rx_bias's IB_TM, itself a
copy of the slice's IREF), loads RP/RN res_high_po_1p41 L=13.35.

**What was seen.** benches/blocks/sa_dac7_mm_tb.sp with the kit's mismatch at each sign-off corner
(the header of model/corners.py with MC_MM_SWITCH set to 1, seeds 1..20, as its header now says;
schematic): the largest step between codes 19 and 109 reached 3.966 mV at tt, 4.525 mV at ss and
3.451 mV at ff, each at seed 5's 63 -> 64 carry; without mismatch every step was 3.343 / 3.926 /
2.854 mV. At the sampler input (times the trim gain of benches/blocks/sa_dac7_tb.sp at ss, 0.943)
the ss carry is 4.27 mV, over the specification's 4 mV. Bench `monitor` judges the largest step
under mismatch at tt alone (its samples run at tt), so its rows did not see it.

**Cause.** The step is 2 Iu R. Iu came from IB, a copy of IREF that no corner moves, and R is a
poly resistor whose corner and temperature move it: res_high_po's sheet is 325 ohm/sq nominal,
370 at the high corner and 277 at the low one, and its heads 12.5 % either way, with ss hot (100 C)
and ff cold (0 C) on top. The step therefore rose 17 % at ss and fell 15 % at ff, and the mismatch
of the carry (about +18 % at the worst of 20 seeds) came on top of the high one.

**Fix, kept: the unit current from a replica of the loads.** The diode that took IB (now MB, 40
units) sets a voltage V(IB); a loop (nfet pair MA1/MA2 with tail MT, pfet mirror MA3/MA4, pfet MR,
Miller capacitor CR, 5 pF) holds the top RX of 31 res_high_po_1p41 L=13.35 in series, each the same device
as RP and RN, at V(IB), and MR2 copies MR's current into the diode M0 (20 units) that the units
mirror. Iu = V(IB) / (20 x 31 R), so a step is V(IB) / 310 and R cancels between the replica and
the loads at every corner and temperature; what moves the step is V(IB), the Vgs of MB (0.991 /
1.055 / 0.946 V at tt / ss / ff), which rises where the sampler's transfer slope falls (ss) and
falls where it rises (ff). The ports are the same; 40 devices more (31 of them the resistors, one a capacitor);
IDD 118.9 uA at tt against 101.8 (the reference's 9.5 uA twice and its tail). Figures (schematic):
- sa_dac7_mm_tb.sp, seeds 1..20 at each corner: the largest step 3.788 / 3.946 / 3.656 mV at tt /
  ss / ff (seed 5's carry each; mean 3.366 / 3.558 / 3.226, sd 0.125 / 0.116 / 0.127), without
  mismatch 3.196 / 3.404 / 3.054 mV; outputs at codes 0 / 64 / 127 without mismatch -204.5 / 0.0 /
  +201.3 mV at tt, -217.8 / 0.0 / +214.4 at ss, -195.4 / 0.0 / +192.3 at ff, over the 20 seeds
  -208.9 to -201.8 / -2.3 to +0.9 / +197.5 to +204.5 mV at tt, -222.4 to -214.9 / -2.4 to +0.9 /
  +210.5 to +217.7 at ss, -199.6 to -192.7 / -2.3 to +0.8 / +188.6 to +195.4 at ff; monotonic in
  every seed; the LSB's spread 0.77 % (sd) against 1.34 % before; the loop's error V(RX) - V(IB)
  -0.2 / -0.03 / -0.2 mV without mismatch.
- sa_dac7_tb.sp: the transfer slope over codes 14 to 114 1.027 / 0.981 / 1.027 at tt / ss / ff;
  thresholds at codes 0 / 127 -207.0 / +202.0 mV at tt, -210.8 / +205.2 at ss, -198.0 / +193.8 at ff.
- Bench `monitor`, `signoff sim -j 1 signoff/lane.toml monitor --corner C --samples 0` on this
  schematic: largest step 3.235 / 3.242 / 3.241 mV at tt / ss / ff (3.38 / 3.71 / 3.04 before),
  a slope of 1.012 / 0.952 / 1.061 over the DAC's step; reach about the trimmed zero 188.2 / 186.2 /
  181.2 mV (195.2 / 209.6 / 172.3 before), trimmed offset 0.82 / 0.85 / 1.45 mV. With the larger
  of the two slopes seed 5's carry is 3.89 / 3.87 / 3.88 mV at the sampler input (at most 4). Its 20 samples at tt were not run on this change; the 168.7 mV
  least reach of 20 before would be about 162 mV with tt's reach 7 mV shorter.
- The loop's step response (the DAC at code 127, IREF 20 -> 22 uA; a transient outside the benches):
  RX settled to 2 % in 0.81 / 0.67 us at tt / ff with 9.6 / 10.6 % overshoot, at ss without
  overshoot but 9.6 mV above V(IB) (MA1 out of saturation at 22 uA: open, see below);
  the output followed by +2.4 % at tt, four times less than IB's own share before (the step then
  moved with IB one for one).

**Not kept on the way.** A first prototype with MR of W=4 L=8 x 4 and 16 resistors (18 uA) ran out
of gate drive (RX 108 mV below V(IB) at tt, the loop open); with MR and MR2 of 64 um2 each and a
pair of W=8 L=2 the LSB spread 0.98 % over the 20 seeds at tt, against 0.71 % with the sizes kept.
With the sizes kept and CR of 20 x 20 um (0.8 pF) the step response rang (44 % overshoot at tt, the
pole of MA3/MA4's gates near the crossover); the figures of sa_dac7_tb.sp at ss and ff and of bench
`monitor` at ss and ff above were run on that version, whose DC operating point is the same (the mm
bench's 60 samples gave the same figures to the microvolt on both). A pair of W=4 L=16 with loads of
W=4 L=4 and 1.8 pF settled without overshoot but left RX 4.8 mV below V(IB) at ss and failed the mm
bench's 5 mV check of the loop at every corner (first at seed 5 at ss and seed 20 at tt and ff; the
load's Vsg no longer near MR's); not kept.

**Open.** At ss the loop's pair works at a Vds of 66 mV (VDD 1.71 V less a pfet Vsg of 1.22 V above,
V(IB) 1.055 V less its Vgs below): with IB at its 20 uA it holds RX within 1.7 mV over the 20 seeds, but
with IB 10 % high (22 uA) RX settles 9.6 mV above V(IB), 0.9 % on the step (a transient of the DAC at
code 127). pfet_01v8_lvt loads and mirror (MA3, MA4, MR, MR2; a netlist variant, not the cell) held it
to 0.13 mV there and gave 3.818 / 3.973 / 3.683 mV worst over the 20 seeds at tt / ss / ff (0.03 mV more:
the lvt pfet's threshold spread, 10.9 against 5.9 mV um in the kit): not taken. Bench `monitor`'s 20
samples at tt have not run on this change.
