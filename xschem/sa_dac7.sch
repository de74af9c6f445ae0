v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_dac7: 7-bit threshold DAC of the monitor sampler, 3 mV steps, offset binary, code 64 = 0 mV; the monitor's offset
trim is held in the same code (ports M0..M6 OP ON IB VDD VSS, none added).
OP and ON drive the gates TRP and TRN of the sampler's trim pair (sa M1A/M2A), where the threshold is injected.

Topology
- The circuit of sa_dac5 with two more bits. Cell k (k = 0..6): the sink MCk (2^k units of about 0.48 uA) and two
  switches: MSNk (gate Mk) steers it to ON, MSPk (gate MkB) to OP. The local inverter MIPk/MINk makes MkB
  from Mk, so every unit always flows to one side and the total is code-independent.
- Fixed cell: MF (1 unit) through MFS (gate at VDD, the same switch as a unit's) always into OP.
  I(ON) = code x Iu, I(OP) = (128 - code) x Iu, so code 64 gives 64 units a side and OP - ON = 0;
  OP - ON = R x Iu x (2 code - 128): 63 steps of 2 Iu R above code 64, 64 below.
- Unit current from a replica of the loads: IB (20 uA sourced by rx_bias) sinks in the diode MB (40 units) and
  sets V(IB); a loop (the nfet pair MA1/MA2 with its tail MT and pfet mirror MA3/MA4, the pfet MR, Miller cap CR)
  holds RX at V(IB) across RR1..RR31, 31 resistors in series each the same as RP and RN. MR's current V(IB) / R_RR
  is copied by MR2 (the same device) into the diode M0 (20 units) from which every unit is mirrored (gate NB), so
  Iu = V(IB) / (20 x 31 R) and a step 2 Iu R = V(IB) / 310: the resistors' corner and temperature cancel between
  RR and RP/RN, and the step follows V(IB) alone (a Vgs of MB: 0.991 / 1.055 / 0.946 V at tt / ss / ff).
  With the unit current taken from IB directly, the step moved with the resistors' corner (3.34 / 3.93 / 2.85 mV
  at tt / ss / ff) and reached 4.27 mV at the sampler input at ss under mismatch
  (docs/failures/sa-dac7-step-corner.md).
- Common mode: MX (40 units, about 19 uA) feeds the pfet diode MPD (8 x W=4 L=1); MPF (34 x) sources 34/8 of
  it into CMN. The nfet diode stack MK1 over MK2 takes what the DAC does not use and holds CMN at two
  Vgs; CC filters CMN. RS carries the DAC's whole current from CMN to CMR; RP and RN load OP and ON from CMR.
  CP and CN filter the sampler's kickback on OP and ON.
- Headroom of the loop at ss: MA1 and MA2 work at a Vds of 66 mV (RA 0.493 V over RT 0.427 V: VDD 1.71 V less a
  pfet Vsg of 1.22 V above, V(IB) 1.055 V less their Vgs below). With IB at 20 uA the loop holds RX within 0.03 mV
  (1.7 mV at worst over the 20 seeds, their offsets); with IB 10 % high at ss (22 uA) MA1 leaves saturation and
  RX settles 9.6 mV above V(IB), 0.9 % on the step. pfet_01v8_lvt loads and mirror (MA3, MA4, MR, MR2) held it to
  0.13 mV there, at 0.03 mV more on the worst step of the 20 seeds (their larger threshold spread): not taken.
- No start-up circuit: with IB present MA2's gate is up, RG is pulled low and MR conducts; the loop has one
  operating point with current.

Operating point (tt 1.8 V 27 C, code 64, IB from rx_bias (its IB_TM output, fed with a 20 uA IREF), sa as load:
benches/blocks/sa_dac7_tb.sp, schematic; node voltages from an operating point of benches/blocks/sa_dac7_mm_tb.sp)
- V(IB) = 0.991 V, V(RX) 0.2 mV below it; MR and MR2 9.53 uA each; Iu 0.477 uA; the tail MT 2.38 uA
  (its Vds 0.354 V against a Vdsat of 0.390 V, at the edge: 2.38 uA at every corner, 5/40 of IB being 2.5);
  DAC total 129 Iu, about 61.5 uA.
- V(OP) = V(ON) = 1.260 V (the CM); the sink drains near 0.96 V (bit 6's, MC6, 0.963 V at code 64 and 0.955 V at
  code 127, against its Vdsat of 0.382 V: benches/blocks/sa_dac7_mm_tb.sp at tt): the on switch works as a cascode
  above the sink.
- Input-referred thresholds: -207.0 / -164.8 / -0.2 / 163.4 / 202.0 mV at codes 0 / 14 / 64 / 114 / 127;
  LSB 3.22 mV, steps 3.4 mV from 63 to 64 and from 64 to 65 (the bench's search resolves 0.2 mV); trim gain 1.01
  over codes 0 to 127, 1.03 over codes 14 to 114; OP - ON steps 3.196 mV at every code, monotonic.
- IDD 118.9 uA (MPD and MPF, the reference's 9.5 uA twice and its 2.4 uA tail; in the bench rx_bias and its 20 uA
  are on a supply of their own).
- Corners (copies of the bench with the headers of model/corners.py: ss 1.71 V 100 C with the resistor and
  capacitor corners high, ff 1.89 V 0 C with them low, IB from rx_bias):
  ss: -210.8 / -167.8 / 0.0 / 166.2 / 205.2 mV at codes 0 / 14 / 64 / 114 / 127, LSB 3.28 mV, steps 3.4 and 3.6 mV
  about 64 (0.2 mV resolution), trim gain 0.963 over 0 to 127 and 0.981 over 14 to 114, the DAC's own step 3.404 mV,
  CM 1.195 V, IDD 108.0 uA, V(IB) 1.055 V, Iu 0.432 uA, bit 6's sink drain 0.854 V against its Vdsat of 0.455 V.
  ff: -198.0 / -157.4 / -0.2 / 156.2 / 193.8 mV at codes 0 / 14 / 64 / 114 / 127, LSB 3.09 mV, steps 3.4 and 3.2 mV
  about 64, trim gain 1.011 over 0 to 127 and 1.027 over 14 to 114, the DAC's own step 3.054 mV, CM 1.280 V,
  IDD 133.6 uA, V(IB) 0.946 V, Iu 0.536 uA.
  OP - ON monotonic at both corners. The scan rows want 150 mV about the trimmed zero, which the monitor's offset
  moves (10.3 mV sigma with the ctle, sa.sch); the monitor bench judges it about each trimmed zero, at the corners
  and over 20 mismatch samples: `signoff sim -j 1 signoff/lane.toml monitor --corner C --samples 0` on this
  schematic gave a reach of 188.2 / 186.2 / 181.2 mV about the trimmed zero at tt / ss / ff (at least 150) and a
  largest step of 3.235 / 3.242 / 3.241 mV (at most 4), trimmed offset 0.82 / 0.85 / 1.45 mV; its 20 samples were
  not run on it.
- Mismatch (benches/blocks/sa_dac7_mm_tb.sp, seeds 1..20 at each corner, the kit's mismatch with the corner's
  header as its run recipe says; the DAC's own output OP - ON): the largest step between codes 19 and 109
  tt 3.216 to 3.788 mV (mean 3.366, sd 0.125), ss 3.416 to 3.946 (mean 3.558, sd 0.116), ff 3.074 to 3.656 mV
  (mean 3.226, sd 0.127), the worst at seed 5's 63 -> 64 carry at each corner; the smallest step 2.81 / 3.05 /
  2.66 mV; monotonic in every seed; the LSB's spread 0.77 / 0.75 / 0.77 % (sd). At the sampler input a step is
  this times the transfer slope, 1.027 (tt), 0.981 (ss) and 1.027 (ff) over codes 14 to 114 in
  benches/blocks/sa_dac7_tb.sp, 1.012 / 0.952 / 1.061 in the monitor bench's tables (its largest step over the
  DAC's): seed 5's carry is then 3.89 / 3.87 / 3.88 mV at the larger slope of the two, under 4 mV. The binary DAC's largest step is its 63 -> 64 carry, the difference of
  64 units against 63: see Sizes.

Sizes and why
- M0, MX, MF, MC0..MC6, MB, MT: one device, nfet_01v8 W=0.5 L=20, counted 20, 40, 1, 1, 2, 4 ... 64, 40, 5: the
  binary weights and the fixed cell are device counts of one unit, mirrored from M0 at I(MR2) / 20. W=0.5 L=20 for
  matching: 10 um2 of gate a unit (2080 um2 for the 208), and a unit at about twice the overdrive of the W=1 L=8
  units that stood here (V(IB) 0.991 against 0.734 V), so that a unit's current spreads less for the same
  threshold spread (the kit's mismatch is a threshold shift over sqrt(W L)). The 63 -> 64 carry switches 64 units
  against 63, so its spread is that of 127 units; with W=1 L=8 units and 0p35 loads the largest step reached
  4.80 mV over the 20 seeds (docs/failures/sa-dac7-carry-step.md). L=20 is the kit's longest nfet_01v8 bin.
  A unit's gds is far below the load's 1/3.4 kohm, as before. Headroom: the sink's Vdsat (0.38 V tt, 0.46 V ss)
  under its drain (0.96 V tt, 0.85 V ss).
  MB is the diode that M0 was (40 units at IB): its Vgs sets the step, and its rise at ss (1.065 x tt's) and fall
  at ff (0.955 x) meet the sampler's transfer slope, lower at ss and higher at ff, so the step at the input stays
  near 3.2 to 3.3 mV at every corner. M0 at 20 units on 9.5 uA has the units' own current density, so NB sits
  where IB did (0.980 V tt) and the units see the same gate drive as before. MT, 5 units on MB's gate, gives the
  loop's pair its 2.4 uA.
- RR1..RR31: res_high_po_1p41 L=13.35, the loads' own device, in series (104 kohm at tt): the same head and body
  in each, so the ratio R_RR / RP holds at every corner and temperature; 31 of them so that MR's current stays
  near 10 uA. Their mean spreads 0.6 % / sqrt(31) under mismatch.
- MA1, MA2: nfet_01v8 W=16 L=4, 64 um2 each, near weak inversion at 1.2 uA (Vdsat 0.07 V): their threshold
  spread is the loop's offset, 0.42 mV a device by the kit's formula, 0.06 % of V(IB) for the pair.
- MA3, MA4: pfet_01v8 W=4 L=8: a long load at about MR's current density, so that RA sits near RG and the
  loop's systematic error stays under 0.3 mV (0.03 mV at ss); its threshold spread refers little to the input.
- MR, MR2: pfet_01v8 W=16 L=8, 2 each (256 um2): the mirror that copies MR's current to M0; at a Vdsat of
  0.23 V their spread is about 0.45 % (sd) of Iu by the kit's formula. In prototype netlists of the mm bench
  (docs/failures/sa-dac7-step-corner.md) MR of W=4 L=8 x 4 ran out of gate drive (RX 108 mV below V(IB) at tt),
  and W=8 L=4 x 2 (64 um2) with a pair of W=8 L=2 gave an LSB spread of 0.98 % over the 20 seeds at tt against
  0.71 % with these sizes.
- CR: cap_mim_m3_1 50 x 50 um (about 5 pF) from RG to RX, Miller compensation across MR: a 10 % step of IB
  (IREF 20 -> 22 uA, the DAC at code 127, a transient outside the benches) settles RX to 2 % in 0.81 us at tt
  and 0.67 us at ff with 9.6 and 10.6 % overshoot, none at ss; with 20 x 20 um the overshoot was 44 % at tt
  (the pole of MA3/MA4's gates near the loop's crossover). The output follows such a step by +2.4 % at tt, V(IB)'s
  share (one for one before). It sits over the unit array with CP, CN and CC.
- MSPk, MSNk: nfet_01v8 W=0.42 L=0.15, counted as their sink (2^k), so each unit sees the same switch;
  MFS the same as a unit switch, gate at VDD, so the fixed unit sees the same drop as a steered one.
- MIPk/MINk: pfet W=0.84 / nfet W=0.42, L=0.15: a minimum inverter per bit for the complement.
- RP, RN: res_high_po_1p41 L=13.35, about 3.36 kohm: with Iu they give a step 2 Iu R of 3.196 mV at tt, 3.404 ss,
  3.054 ff (the DAC's own output), under 4 mV between adjacent codes, with room for the monitor's offset
  (2.90 kohm and an ideal bias gave +193 mV at ss: docs/failures/sa-dac7-reach.md). The wider resistor spreads
  less: the kit's model gives the 0p35's head a mismatch of 6.3 % / sqrt(W), about 2.7 % a resistor, the 1p41
  L=13.35 about 0.6 %, and the two loads' mean sets the step of every code.
- RS: res_high_po_0p69 L=1.82 (1383 ohm at tt, against 1381 ohm of the res_high_po_0p35 L=0.42 that stood here below
  the kit's drawable 0.5 um: an ngspice operating point of both at tt): it sets the drop from CMN to CMR so that the
  CM (CMR less 32 uA x RP) stays near 1.26 V, inside the samplers' input CM window, where the trim pair has about the
  input pair's bias.
- MK1, MK2: nfet_01v8 W=16 L=1 nf=2, as in sa_dac5: two Vgs (0.79 + 0.66 V) give CMN 1.45 V. MPD 8 x and
  MPF 34 x pfet W=4 L=1: MPF sources 170 Iu and the DAC takes 129, the rest in the stack; MPF still saturated at ss
  (Vsd 0.32 V, Vdsat 0.15 V).
- CC: cap_mim_m3_1 14 x 14 um, 0.40 pF: with the stack's 1/gm (about 6.6 kohm) a pole near 60 MHz on CMN.
- CP, CN: cap_mim_m3_1 20 x 20 um, about 0.8 pF each: they take the sampler's kickback on the trim gates, which the
  trim pair of 8/0.6 um makes about four times that of the old 4/0.3 pair; R x C about 2.7 ns.} -900 -2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M0 L=20 W=0.5 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MX L=20 W=0.5 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 220 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPD L=1 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 180 -800 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 220 -830 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -800 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPF L=1 W=4 nf=1 mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l13 lab=CMN}
C {lab_pin.sym} -20 -800 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 20 -830 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -800 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -700 0 0 {name=MK1 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l17 lab=CMN}
C {lab_pin.sym} -420 -700 0 0 {name=l18 lab=CMN}
C {lab_pin.sym} -380 -670 0 1 {name=l19 lab=KM}
C {lab_pin.sym} -380 -700 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=MK2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l21 lab=KM}
C {lab_pin.sym} -420 -500 0 0 {name=l22 lab=KM}
C {lab_pin.sym} -380 -470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -380 -500 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -700 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 -730 0 0 {name=l25 lab=CMN}
C {lab_pin.sym} -600 -670 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -500 0 0 {name=RS L=1.82 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l27 lab=CMN}
C {lab_pin.sym} 0 -470 0 1 {name=l28 lab=CMR}
C {lab_pin.sym} -20 -500 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} -200 -300 0 0 {name=RP L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 1 {name=l30 lab=CMR}
C {lab_pin.sym} -200 -270 0 1 {name=l31 lab=OP}
C {lab_pin.sym} -220 -300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -300 0 0 {name=RN L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l33 lab=CMR}
C {lab_pin.sym} 200 -270 0 1 {name=l34 lab=ON}
C {lab_pin.sym} 180 -300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -300 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 0 {name=l36 lab=OP}
C {lab_pin.sym} -400 -270 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l38 lab=ON}
C {lab_pin.sym} 400 -270 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MF L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l40 lab=CSF}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 620 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MFS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l44 lab=OP}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l46 lab=CSF}
C {lab_pin.sym} 620 100 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MC0 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=CS0}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1220 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MSN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l52 lab=ON}
C {lab_pin.sym} 1280 100 0 0 {name=l53 lab=M0}
C {lab_pin.sym} 1320 130 0 1 {name=l54 lab=CS0}
C {lab_pin.sym} 1320 100 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MSP0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l56 lab=OP}
C {lab_pin.sym} 1080 100 0 0 {name=l57 lab=M0B}
C {lab_pin.sym} 1120 130 0 1 {name=l58 lab=CS0}
C {lab_pin.sym} 1120 100 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l60 lab=M0B}
C {lab_pin.sym} 1180 -300 0 0 {name=l61 lab=M0}
C {lab_pin.sym} 1220 -330 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l64 lab=M0B}
C {lab_pin.sym} 1180 -150 0 0 {name=l65 lab=M0}
C {lab_pin.sym} 1220 -120 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MC1 L=20 W=0.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l68 lab=CS1}
C {lab_pin.sym} 1780 300 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 1820 330 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l72 lab=ON}
C {lab_pin.sym} 1880 100 0 0 {name=l73 lab=M1}
C {lab_pin.sym} 1920 130 0 1 {name=l74 lab=CS1}
C {lab_pin.sym} 1920 100 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l76 lab=OP}
C {lab_pin.sym} 1680 100 0 0 {name=l77 lab=M1B}
C {lab_pin.sym} 1720 130 0 1 {name=l78 lab=CS1}
C {lab_pin.sym} 1720 100 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l80 lab=M1B}
C {lab_pin.sym} 1780 -300 0 0 {name=l81 lab=M1}
C {lab_pin.sym} 1820 -330 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1820 -300 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l84 lab=M1B}
C {lab_pin.sym} 1780 -150 0 0 {name=l85 lab=M1}
C {lab_pin.sym} 1820 -120 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 -150 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MC2 L=20 W=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l88 lab=CS2}
C {lab_pin.sym} 2380 300 0 0 {name=l89 lab=NB}
C {lab_pin.sym} 2420 330 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l92 lab=ON}
C {lab_pin.sym} 2480 100 0 0 {name=l93 lab=M2}
C {lab_pin.sym} 2520 130 0 1 {name=l94 lab=CS2}
C {lab_pin.sym} 2520 100 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MSP2 L=0.15 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l96 lab=OP}
C {lab_pin.sym} 2280 100 0 0 {name=l97 lab=M2B}
C {lab_pin.sym} 2320 130 0 1 {name=l98 lab=CS2}
C {lab_pin.sym} 2320 100 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l100 lab=M2B}
C {lab_pin.sym} 2380 -300 0 0 {name=l101 lab=M2}
C {lab_pin.sym} 2420 -330 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2420 -300 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l104 lab=M2B}
C {lab_pin.sym} 2380 -150 0 0 {name=l105 lab=M2}
C {lab_pin.sym} 2420 -120 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2420 -150 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MC3 L=20 W=0.5 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l108 lab=CS3}
C {lab_pin.sym} 2980 300 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 3020 330 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=l112 lab=ON}
C {lab_pin.sym} 3080 100 0 0 {name=l113 lab=M3}
C {lab_pin.sym} 3120 130 0 1 {name=l114 lab=CS3}
C {lab_pin.sym} 3120 100 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MSP3 L=0.15 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l116 lab=OP}
C {lab_pin.sym} 2880 100 0 0 {name=l117 lab=M3B}
C {lab_pin.sym} 2920 130 0 1 {name=l118 lab=CS3}
C {lab_pin.sym} 2920 100 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l120 lab=M3B}
C {lab_pin.sym} 2980 -300 0 0 {name=l121 lab=M3}
C {lab_pin.sym} 3020 -330 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3020 -300 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l124 lab=M3B}
C {lab_pin.sym} 2980 -150 0 0 {name=l125 lab=M3}
C {lab_pin.sym} 3020 -120 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MC4 L=20 W=0.5 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l128 lab=CS4}
C {lab_pin.sym} 3580 300 0 0 {name=l129 lab=NB}
C {lab_pin.sym} 3620 330 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 3620 300 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MSN4 L=0.15 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=l132 lab=ON}
C {lab_pin.sym} 3680 100 0 0 {name=l133 lab=M4}
C {lab_pin.sym} 3720 130 0 1 {name=l134 lab=CS4}
C {lab_pin.sym} 3720 100 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MSP4 L=0.15 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 70 0 1 {name=l136 lab=OP}
C {lab_pin.sym} 3480 100 0 0 {name=l137 lab=M4B}
C {lab_pin.sym} 3520 130 0 1 {name=l138 lab=CS4}
C {lab_pin.sym} 3520 100 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 1 {name=l140 lab=M4B}
C {lab_pin.sym} 3580 -300 0 0 {name=l141 lab=M4}
C {lab_pin.sym} 3620 -330 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 3620 -300 0 1 {name=l143 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=l144 lab=M4B}
C {lab_pin.sym} 3580 -150 0 0 {name=l145 lab=M4}
C {lab_pin.sym} 3620 -120 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 3620 -150 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MC5 L=20 W=0.5 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l148 lab=CS5}
C {lab_pin.sym} 4180 300 0 0 {name=l149 lab=NB}
C {lab_pin.sym} 4220 330 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 4220 300 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=MSN5 L=0.15 W=0.42 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=l152 lab=ON}
C {lab_pin.sym} 4280 100 0 0 {name=l153 lab=M5}
C {lab_pin.sym} 4320 130 0 1 {name=l154 lab=CS5}
C {lab_pin.sym} 4320 100 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=MSP5 L=0.15 W=0.42 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 70 0 1 {name=l156 lab=OP}
C {lab_pin.sym} 4080 100 0 0 {name=l157 lab=M5B}
C {lab_pin.sym} 4120 130 0 1 {name=l158 lab=CS5}
C {lab_pin.sym} 4120 100 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l160 lab=M5B}
C {lab_pin.sym} 4180 -300 0 0 {name=l161 lab=M5}
C {lab_pin.sym} 4220 -330 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 4220 -300 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -150 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -180 0 1 {name=l164 lab=M5B}
C {lab_pin.sym} 4180 -150 0 0 {name=l165 lab=M5}
C {lab_pin.sym} 4220 -120 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 4220 -150 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MC6 L=20 W=0.5 nf=1 mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l168 lab=CS6}
C {lab_pin.sym} 4780 300 0 0 {name=l169 lab=NB}
C {lab_pin.sym} 4820 330 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 4820 300 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=MSN6 L=0.15 W=0.42 nf=1 mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 70 0 1 {name=l172 lab=ON}
C {lab_pin.sym} 4880 100 0 0 {name=l173 lab=M6}
C {lab_pin.sym} 4920 130 0 1 {name=l174 lab=CS6}
C {lab_pin.sym} 4920 100 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 100 0 0 {name=MSP6 L=0.15 W=0.42 nf=1 mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 70 0 1 {name=l176 lab=OP}
C {lab_pin.sym} 4680 100 0 0 {name=l177 lab=M6B}
C {lab_pin.sym} 4720 130 0 1 {name=l178 lab=CS6}
C {lab_pin.sym} 4720 100 0 1 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=MIP6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 1 {name=l180 lab=M6B}
C {lab_pin.sym} 4780 -300 0 0 {name=l181 lab=M6}
C {lab_pin.sym} 4820 -330 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 4820 -300 0 1 {name=l183 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -180 0 1 {name=l184 lab=M6B}
C {lab_pin.sym} 4780 -150 0 0 {name=l185 lab=M6}
C {lab_pin.sym} 4820 -120 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 4820 -150 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MB L=20 W=0.5 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l188 lab=IB}
C {lab_pin.sym} -20 700 0 0 {name=l189 lab=IB}
C {lab_pin.sym} 20 730 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MT L=20 W=0.5 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l192 lab=RT}
C {lab_pin.sym} 380 1000 0 0 {name=l193 lab=IB}
C {lab_pin.sym} 420 1030 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MA1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l196 lab=RA}
C {lab_pin.sym} 280 800 0 0 {name=l197 lab=RX}
C {lab_pin.sym} 320 830 0 1 {name=l198 lab=RT}
C {lab_pin.sym} 320 800 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MA2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l200 lab=RG}
C {lab_pin.sym} 580 800 0 0 {name=l201 lab=IB}
C {lab_pin.sym} 620 830 0 1 {name=l202 lab=RT}
C {lab_pin.sym} 620 800 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MA3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 280 550 0 0 {name=l205 lab=RA}
C {lab_pin.sym} 320 580 0 1 {name=l206 lab=RA}
C {lab_pin.sym} 320 550 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MA4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 580 550 0 0 {name=l209 lab=RA}
C {lab_pin.sym} 620 580 0 1 {name=l210 lab=RG}
C {lab_pin.sym} 620 550 0 1 {name=l211 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=MR L=8 W=16 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 980 550 0 0 {name=l213 lab=RG}
C {lab_pin.sym} 1020 580 0 1 {name=l214 lab=RX}
C {lab_pin.sym} 1020 550 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 550 0 0 {name=MR2 L=8 W=16 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1280 550 0 0 {name=l217 lab=RG}
C {lab_pin.sym} 1320 580 0 1 {name=l218 lab=NB}
C {lab_pin.sym} 1320 550 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CR model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l220 lab=RG}
C {lab_pin.sym} 800 730 0 0 {name=l221 lab=RX}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1300 0 0 {name=RR1 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l222 lab=RX}
C {lab_pin.sym} 1000 1330 0 1 {name=l223 lab=RR1}
C {lab_pin.sym} 980 1300 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1150 1300 0 0 {name=RR2 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1150 1270 0 1 {name=l225 lab=RR1}
C {lab_pin.sym} 1150 1330 0 1 {name=l226 lab=RR2}
C {lab_pin.sym} 1130 1300 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 1300 0 0 {name=RR3 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1270 0 1 {name=l228 lab=RR2}
C {lab_pin.sym} 1300 1330 0 1 {name=l229 lab=RR3}
C {lab_pin.sym} 1280 1300 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1450 1300 0 0 {name=RR4 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 1270 0 1 {name=l231 lab=RR3}
C {lab_pin.sym} 1450 1330 0 1 {name=l232 lab=RR4}
C {lab_pin.sym} 1430 1300 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1300 0 0 {name=RR5 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l234 lab=RR4}
C {lab_pin.sym} 1600 1330 0 1 {name=l235 lab=RR5}
C {lab_pin.sym} 1580 1300 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 1300 0 0 {name=RR6 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 1270 0 1 {name=l237 lab=RR5}
C {lab_pin.sym} 1750 1330 0 1 {name=l238 lab=RR6}
C {lab_pin.sym} 1730 1300 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 1300 0 0 {name=RR7 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1270 0 1 {name=l240 lab=RR6}
C {lab_pin.sym} 1900 1330 0 1 {name=l241 lab=RR7}
C {lab_pin.sym} 1880 1300 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2050 1300 0 0 {name=RR8 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2050 1270 0 1 {name=l243 lab=RR7}
C {lab_pin.sym} 2050 1330 0 1 {name=l244 lab=RR8}
C {lab_pin.sym} 2030 1300 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1300 0 0 {name=RR9 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1270 0 1 {name=l246 lab=RR8}
C {lab_pin.sym} 2200 1330 0 1 {name=l247 lab=RR9}
C {lab_pin.sym} 2180 1300 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2350 1300 0 0 {name=RR10 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2350 1270 0 1 {name=l249 lab=RR9}
C {lab_pin.sym} 2350 1330 0 1 {name=l250 lab=RR10}
C {lab_pin.sym} 2330 1300 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 1300 0 0 {name=RR11 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1270 0 1 {name=l252 lab=RR10}
C {lab_pin.sym} 2500 1330 0 1 {name=l253 lab=RR11}
C {lab_pin.sym} 2480 1300 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2650 1300 0 0 {name=RR12 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2650 1270 0 1 {name=l255 lab=RR11}
C {lab_pin.sym} 2650 1330 0 1 {name=l256 lab=RR12}
C {lab_pin.sym} 2630 1300 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 1300 0 0 {name=RR13 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1270 0 1 {name=l258 lab=RR12}
C {lab_pin.sym} 2800 1330 0 1 {name=l259 lab=RR13}
C {lab_pin.sym} 2780 1300 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2950 1300 0 0 {name=RR14 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2950 1270 0 1 {name=l261 lab=RR13}
C {lab_pin.sym} 2950 1330 0 1 {name=l262 lab=RR14}
C {lab_pin.sym} 2930 1300 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3100 1300 0 0 {name=RR15 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 1270 0 1 {name=l264 lab=RR14}
C {lab_pin.sym} 3100 1330 0 1 {name=l265 lab=RR15}
C {lab_pin.sym} 3080 1300 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3250 1300 0 0 {name=RR16 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3250 1270 0 1 {name=l267 lab=RR15}
C {lab_pin.sym} 3250 1330 0 1 {name=l268 lab=RR16}
C {lab_pin.sym} 3230 1300 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3400 1300 0 0 {name=RR17 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 1270 0 1 {name=l270 lab=RR16}
C {lab_pin.sym} 3400 1330 0 1 {name=l271 lab=RR17}
C {lab_pin.sym} 3380 1300 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3550 1300 0 0 {name=RR18 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 1270 0 1 {name=l273 lab=RR17}
C {lab_pin.sym} 3550 1330 0 1 {name=l274 lab=RR18}
C {lab_pin.sym} 3530 1300 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3700 1300 0 0 {name=RR19 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 1270 0 1 {name=l276 lab=RR18}
C {lab_pin.sym} 3700 1330 0 1 {name=l277 lab=RR19}
C {lab_pin.sym} 3680 1300 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3850 1300 0 0 {name=RR20 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3850 1270 0 1 {name=l279 lab=RR19}
C {lab_pin.sym} 3850 1330 0 1 {name=l280 lab=RR20}
C {lab_pin.sym} 3830 1300 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4000 1300 0 0 {name=RR21 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1270 0 1 {name=l282 lab=RR20}
C {lab_pin.sym} 4000 1330 0 1 {name=l283 lab=RR21}
C {lab_pin.sym} 3980 1300 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4150 1300 0 0 {name=RR22 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4150 1270 0 1 {name=l285 lab=RR21}
C {lab_pin.sym} 4150 1330 0 1 {name=l286 lab=RR22}
C {lab_pin.sym} 4130 1300 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4300 1300 0 0 {name=RR23 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 1270 0 1 {name=l288 lab=RR22}
C {lab_pin.sym} 4300 1330 0 1 {name=l289 lab=RR23}
C {lab_pin.sym} 4280 1300 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4450 1300 0 0 {name=RR24 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4450 1270 0 1 {name=l291 lab=RR23}
C {lab_pin.sym} 4450 1330 0 1 {name=l292 lab=RR24}
C {lab_pin.sym} 4430 1300 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4600 1300 0 0 {name=RR25 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1270 0 1 {name=l294 lab=RR24}
C {lab_pin.sym} 4600 1330 0 1 {name=l295 lab=RR25}
C {lab_pin.sym} 4580 1300 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4750 1300 0 0 {name=RR26 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4750 1270 0 1 {name=l297 lab=RR25}
C {lab_pin.sym} 4750 1330 0 1 {name=l298 lab=RR26}
C {lab_pin.sym} 4730 1300 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4900 1300 0 0 {name=RR27 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4900 1270 0 1 {name=l300 lab=RR26}
C {lab_pin.sym} 4900 1330 0 1 {name=l301 lab=RR27}
C {lab_pin.sym} 4880 1300 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 5050 1300 0 0 {name=RR28 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5050 1270 0 1 {name=l303 lab=RR27}
C {lab_pin.sym} 5050 1330 0 1 {name=l304 lab=RR28}
C {lab_pin.sym} 5030 1300 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 5200 1300 0 0 {name=RR29 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5200 1270 0 1 {name=l306 lab=RR28}
C {lab_pin.sym} 5200 1330 0 1 {name=l307 lab=RR29}
C {lab_pin.sym} 5180 1300 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 5350 1300 0 0 {name=RR30 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5350 1270 0 1 {name=l309 lab=RR29}
C {lab_pin.sym} 5350 1330 0 1 {name=l310 lab=RR30}
C {lab_pin.sym} 5330 1300 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 5500 1300 0 0 {name=RR31 L=13.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 5500 1270 0 1 {name=l312 lab=RR30}
C {lab_pin.sym} 5500 1330 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 5480 1300 0 0 {name=l314 lab=VSS}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=M0}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=M1}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=M2}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=M3}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=M4}
C {ipin.sym} -900 -300 0 0 {name=p6 lab=M5}
C {ipin.sym} -900 -260 0 0 {name=p7 lab=M6}
C {opin.sym} -900 -220 0 0 {name=p8 lab=OP}
C {opin.sym} -900 -180 0 0 {name=p9 lab=ON}
C {iopin.sym} -900 -140 0 0 {name=p10 lab=IB}
C {iopin.sym} -900 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -900 -60 0 0 {name=p12 lab=VSS}
