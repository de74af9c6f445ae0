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
- The circuit of sa_dac5 with two more bits. Cell k (k = 0..6): the sink MCk (2^k units of 0.5 uA) and two
  switches: MSNk (gate Mk) steers it to ON, MSPk (gate MkB) to OP. The local inverter MIPk/MINk makes MkB
  from Mk, so every unit always flows to one side and the total is code-independent.
- Fixed cell: MF (1 unit) through MFS (gate at VDD, the same switch as a unit's) always into OP.
  I(ON) = code x Iu, I(OP) = (128 - code) x Iu, so code 64 gives 64 units a side and OP - ON = 0;
  OP - ON = R x Iu x (2 code - 128): 63 steps of 2 Iu R above code 64, 64 below.
- Unit current: IB (20 uA sourced by rx_bias) sinks in the diode M0 (40 units), so Iu = IB / 40.
- Common mode: MX (40 units, 20 uA) feeds the pfet diode MPD (8 x W=4 L=1); MPF (34 x) sources 34/8 of
  it into CMN. The nfet diode stack MK1 over MK2 takes what the DAC does not use and holds CMN at two
  Vgs; CC filters CMN. RS carries the DAC's whole current from CMN to CMR; RP and RN load OP and ON from CMR.
  CP and CN filter the sampler's kickback on OP and ON.

Operating point (tt 1.8 V 27 C, code 64, IB from rx_bias (its IB_TM output, fed with a 20 uA IREF), sa as load:
benches/blocks/sa_dac7_tb.sp, schematic)
- V(IB) = 0.991 V; Iu = IB / 40, about 0.5 uA; DAC total 128 Iu, about 64 uA.
- V(OP) = V(ON) = 1.257 V (the CM); the sink drains near 0.96 V (bit 6's, MC6, 0.961 V at code 64 and 0.952 V at
  code 127, against its Vdsat of 0.390 V: benches/blocks/sa_dac7_mm_tb.sp at tt): the on switch works as a cascode
  above the sink.
- Input-referred thresholds: -215.4 / -171.6 / -0.2 / 170.0 / 210.0 mV at codes 0 / 14 / 64 / 114 / 127;
  LSB 3.35 mV, steps 3.6 mV from 63 to 64 and from 64 to 65 (the bench's search resolves 0.2 mV); trim gain 1.00;
  OP - ON steps 3.35 mV at every code, monotonic.
- IDD 101.8 uA (MPD and MPF; in the bench rx_bias and its 20 uA are on a supply of their own).
- Corners (copies of the bench with the headers of model/corners.py: ss 1.71 V 100 C with the resistor and
  capacitor corners high, ff 1.89 V 0 C with them low, IB from rx_bias):
  ss: -238.4 / 0.0 / 231.6 mV at codes 0 / 64 / 127, LSB 3.70 mV, steps 4.0 and 4.0 mV about 64 (0.2 mV resolution;
  the DAC's own step 3.93 mV times the trim gain 0.943), CM 1.183 V, IDD 101.6 uA, V(IB) 1.055 V, bit 6's sink drain
  0.854 V against its Vdsat of 0.489 V.
  ff: -186.4 / -0.2 / 182.4 mV at codes 0 / 64 / 127, LSB 2.90 mV, steps 3.2 and 3.0 mV about 64, CM 1.283 V, IDD 102.7 uA.
  OP - ON monotonic at both corners. The narrower side of the range about code 64 is 182.4 mV at worst (ff): the scan
  rows want 150 mV about the trimmed zero, which the monitor's offset moves (10.3 mV sigma with the ctle, sa.sch);
  the monitor bench judges it about each trimmed zero, at the corners and over 20 mismatch samples.
- Mismatch (benches/blocks/sa_dac7_mm_tb.sp, tt_mm, seeds 1..20, the DAC's own output OP - ON): the largest step
  between codes 19 and 109 3.35 to 3.89 mV (mean 3.55, sd 0.13 mV), the smallest 2.77 to 3.32 mV, monotonic in every
  seed; at the sampler input a step is this times the transfer slope of about 0.93 (the monitor bench's samples).
  The binary DAC's largest step is its 63 -> 64 carry, the difference of 64 units against 63: see Sizes.

Sizes and why
- M0, MX, MF, MC0..MC6: one device, nfet_01v8 W=0.5 L=20, counted 40, 40, 1, 1, 2, 4 ... 64: the binary
  weights and the fixed cell are device counts of one unit, mirrored from M0 at IB / 40. W=0.5 L=20 for matching:
  10 um2 of gate a unit (2080 um2 for the 208), and a unit at about twice the overdrive of the W=1 L=8 units that
  stood here (V(IB) 0.991 against 0.734 V), so that a unit's current spreads less for the same threshold spread
  (the kit's mismatch is a threshold shift over sqrt(W L)). The 63 -> 64 carry switches 64 units against 63, so
  its spread is that of 127 units; with W=1 L=8 units and 0p35 loads the largest step reached 4.80 mV over the
  20 seeds (docs/failures/sa-dac7-carry-step.md), with these 3.89 mV. L=20 is the kit's longest nfet_01v8 bin.
  A unit's gds is far below the load's 1/3.4 kohm, as before. Headroom: the sink's Vdsat (0.39 V tt, 0.49 V ss)
  under its drain (0.96 V tt, 0.85 V ss).
- MSPk, MSNk: nfet_01v8 W=0.42 L=0.15, counted as their sink (2^k), so each unit sees the same switch;
  MFS the same as a unit switch, gate at VDD, so the fixed unit sees the same drop as a steered one.
- MIPk/MINk: pfet W=0.84 / nfet W=0.42, L=0.15: a minimum inverter per bit for the complement.
- RP, RN: res_high_po_1p41 L=13.35, about 3.36 kohm (the res_high_po_0p35 L=2.40 before them, about the same
  value): a step of 2 Iu R of about 3.35 mV at the input at tt (2.90 ff, 3.70 ss), under 4 mV between adjacent
  codes, with room for the monitor's offset (2.90 kohm gave +193 mV at ss: docs/failures/sa-dac7-reach.md). The
  wider resistor spreads less: the kit's model gives the 0p35's head a mismatch of 6.3 % / sqrt(W), about 2.7 %
  a resistor, the 1p41 L=13.35 about 0.6 %, and the two loads' mean sets the step of every code.
- RS: res_high_po_0p69 L=1.82 (1383 ohm at tt, against 1381 ohm of the res_high_po_0p35 L=0.42 that stood here below
  the kit's drawable 0.5 um: an ngspice operating point of both at tt): it sets the drop from CMN to CMR so that the CM (CMR less 32 uA x RP) stays at 1.257 V,
  inside the samplers' input CM window, where the trim pair has about the input pair's bias.
- MK1, MK2: nfet_01v8 W=16 L=1 nf=2, as in sa_dac5: two Vgs (0.79 + 0.66 V) give CMN 1.45 V. MPD 8 x and
  MPF 34 x pfet W=4 L=1: 82.3 uA leaves 17.9 uA in the stack, the same as in sa_dac5, so CMN is the same;
  MPF still saturated at ss (Vds 0.30 V, Vdsat 0.16 V).
- CC: cap_mim_m3_1 14 x 14 um, 0.40 pF: with the stack's 1/gm (about 6.6 kohm) a pole near 60 MHz on CMN.
- CP, CN: cap_mim_m3_1 20 x 20 um, about 0.8 pF each: they take the sampler's kickback on the trim gates, which the
  trim pair of 8/0.6 um makes about four times that of the old 4/0.3 pair; R x C about 2.7 ns.} -900 -2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M0 L=20 W=0.5 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MX L=20 W=0.5 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=IB}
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
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=IB}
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
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=IB}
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
C {lab_pin.sym} 1780 300 0 0 {name=l69 lab=IB}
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
C {lab_pin.sym} 2380 300 0 0 {name=l89 lab=IB}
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
C {lab_pin.sym} 2980 300 0 0 {name=l109 lab=IB}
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
C {lab_pin.sym} 3580 300 0 0 {name=l129 lab=IB}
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
C {lab_pin.sym} 4180 300 0 0 {name=l149 lab=IB}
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
C {lab_pin.sym} 4780 300 0 0 {name=l169 lab=IB}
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
