v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa: StrongARM sampler with an SR output latch, evaluates on CK rising (ports INP INN CK QP QN VDD VSS TRP TRN).
TRP/TRN are added to the seven ports of blocks.md: they are the gates of a second input pair, which is where this
design injects the trim, so the OP/ON outputs of sa_dac5 (data and edge samplers) and of sa_dac7 (monitor) go to TRP/TRN.

Topology
- Reset (CK low): pfets M7/M8 precharge LP/LN and M9/M10 precharge XP/XN to VDD; tail switches M11/M12 are off.
- Evaluate (CK high): M11 grounds TAIL (input pair M1 INP -> XP, M2 INN -> XN) and M12 grounds TAILA (trim pair
  M2A TRN -> XP, M1A TRP -> XN). XP/XN discharge, then the cross-coupled nfets M3/M4 (sources XP/XN) and pfets
  M5/M6 regenerate LP/LN: INP > INN pulls LP to VSS and LN back to VDD.
- The trim pair is crossed, so the threshold moves with +(V(TRP) - V(TRN)):
  QP = 1 when V(INP) - V(INN) > 1.09 x (V(TRP) - V(TRN)) + the offset of the pairs.
- Inverters M41/M42 (LP -> LPB), M43/M44 (LN -> LNB), 0 in reset; then M45/M46 (LPB -> LPBB), M47/M48
  (LNB -> LNBB), VDD in reset.
- SR latch on QPI/QNI, set push-pull: LP low turns on M25 (LPB, QNI to VSS) and M27 (LPBB, QPI to VDD); LN low
  turns on M26 (LNB, QPI to VSS) and M28 (LNBB, QNI to VDD). All four are off in reset, and the weak cross-coupled
  inverters M21/M22 (QNI -> QPI), M23/M24 (QPI -> QNI) hold the decision, so QP/QN show no reset state.
  The latch has no reset of its own: QP/QN are undefined until the first CK edge (DC solution: QPI = QNI = 0.83 V).
- Output inverters M31/M32 (QNI -> QP) and M33/M34 (QPI -> QN): QP = 1 after INP > INN, held for the whole cycle.

Operating point (tt 1.8 V 27 C, input CM 1.25 V through 500 ohm, code 16; schematic, benches/blocks/sa_tb.sp at tt)
- Reset: LP = LN = XP = XN = 1.8 V, LPB = LNB = 0, LPBB = LNBB = 1.8 V; TAIL 0.98 V, TAILA 0.96 V in the DC solution
  (TAIL reaches 0.66 V by the end of the 500 ps reset in transient). The DAC holds TRP/TRN at a CM of 1.257 V.
- Thresholds -52.8 mV (code 0), +0.03 mV (code 16), +49.4 mV (code 31): trim LSB 3.30 mV, trim gain 1.09;
  hysteresis 0.07 mV (the search steps 0.2 mV).
- Clock to output, 5 mV overdrive, 50 % crossings after CK: QP rises 247 ps, QP falls 281 ps; failures 0.
  Stage by stage (a copy of the bench's clock-to-QP transient with probes on the inner nodes, tt): LP at mid-rail 70 ps,
  LPB 147 ps, LPBB 183 ps, QNI falls 184 ps, QPI rises 227 ps, QP 247 ps, QN 281 ps; the slower edge goes through
  the second inverter and the set pfet. The losing side dips to 0.885 V and its inverter output peaks at 0.19 V.
  After CK falls, LN and XN are back at 90 % of VDD in 210 and 212 ps (of the 500 ps reset). Peak IDD 0.83 mA.
- Kickback (500 ohm and 20 fF source): 1.8 mV differential, 58 mV common mode; 0.59 mV at TRP/TRN, 0.08 mV left
  after the cycle.
- Input capacitance at 100 MHz: 3.9 fF in reset, 10.6 fF after a decision; CK 18.6 fF.
- IDD 198 uA mean at 1 GHz (0.36 pJ a decision), decisions alternating.
- ss 1.71 V 100 C (lib ss, same bench): clk-q 317 ps rise / 375 ps fall, trim LSB 3.15 mV, IDD 197 uA (hysteresis 1.27 mV).
- ff 1.89 V 0 C (lib ff, same bench): clk-q 191 ps rise / 217 ps fall, trim LSB 3.40 mV, IDD 204 uA.

Sizes and why (all L = 0.15 um except the two pairs)
- M7-M10 reset pfets W=1: the core nodes are back at 90 % of VDD 212 ps after CK falls at tt (260 ps at ss), well
  inside the 500 ps reset; wider would only add to the 18.6 fF CK load and to LP/LN.
- M1/M2 input pair W=4 nf=2 L=0.3: twice the minimum length for twice the gate area, so less threshold mismatch for the
  trim to cover (mismatch not simulated here); W sets the pull on XP/XN (LP at mid-rail 70 ps after CK) against
  3.9/10.6 fF at the ctle's 500 ohm output and 1.8 mV of differential kickback.
- M1A/M2A trim pair W=4 nf=2 L=0.3, the input pair's size: one mV at TRP/TRN moves the threshold about one mV
  (1.09), so the DAC's 3 mV step gives 3.30 mV. Its own tail M12 keeps it off the input pair's source node TAIL:
  each pair conducts by its own gate CM (1.25 V input, 1.257 V from the DAC).
- M11/M12 tail switches W=8 nf=4: wide, so that TAIL falls to VSS (below 0.1 mV) within the evaluation;
  0.83 mA peak IDD.
- M3/M4 nfets W=2, M5/M6 pfets W=1: the regenerative latch; with the input pair they bring LP/LN to mid-rail 70 ps
  after CK (98 ps ss, 50 ps ff, same probed copy of the bench at those corners).
- M41-M44 first inverters p 1.5 / n 0.75: one set nfet (1.5) and one inverter as load, small on LP/LN; trip point
  0.874 V at tt (DC sweep of the same sizes; 0.867 V ss, 0.901 V ff), below the losing side's dip at tt and ss
  (0.885, 0.872 V in the probed copies) and just above it at ff (0.897 V; the losing inverter output peaks at 0.33 V).
- M45-M48 second inverters p 1 / n 0.5: drive only the set pfet M27/M28 (W=2).
- M25/M26 set nfets W=1.5, M27/M28 set pfets W=2: set QNI/QPI from both sides at once, 184/227 ps after CK.
- M21-M24 keepers W=0.42 (kit minimum): weak, so the set devices overpower them at once; they only hold through reset.
- M31/M33 pfets W=4, M32/M34 nfets W=2: drive the demux D input (kit inverter n 2 / p 4, about 10 fF) and 20 fF of
  wire in the bench (the sampler level adds 4 fF a side): QP crosses mid-rail 247/281 ps after CK.} -500 -1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=LP}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 620 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l13 lab=LN}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=LP}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=LN}
C {lab_pin.sym} 220 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l21 lab=LN}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=LP}
C {lab_pin.sym} 620 -230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=LP}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=LN}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=LN}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=XN}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.3 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=XP}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2 L=0.3 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1A L=0.3 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=TRP}
C {lab_pin.sym} 220 230 0 1 {name=l43 lab=TAILA}
C {lab_pin.sym} 220 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2A L=0.3 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=TRN}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=TAILA}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M12 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=TAILA}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M11 L=0.15 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M41 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l57 lab=LPB}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 lab=LP}
C {lab_pin.sym} 1120 -230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M42 L=0.15 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l61 lab=LPB}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=LP}
C {lab_pin.sym} 1120 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l65 lab=LNB}
C {lab_pin.sym} 1280 -200 0 0 {name=l66 lab=LN}
C {lab_pin.sym} 1320 -230 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1320 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M44 L=0.15 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l69 lab=LNB}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=LN}
C {lab_pin.sym} 1320 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l73 lab=LPBB}
C {lab_pin.sym} 1080 300 0 0 {name=l74 lab=LPB}
C {lab_pin.sym} 1120 270 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1120 300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l77 lab=LPBB}
C {lab_pin.sym} 1080 500 0 0 {name=l78 lab=LPB}
C {lab_pin.sym} 1120 530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l81 lab=LNBB}
C {lab_pin.sym} 1280 300 0 0 {name=l82 lab=LNB}
C {lab_pin.sym} 1320 270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1320 300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l85 lab=LNBB}
C {lab_pin.sym} 1280 500 0 0 {name=l86 lab=LNB}
C {lab_pin.sym} 1320 530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l89 lab=QPI}
C {lab_pin.sym} 1580 -200 0 0 {name=l90 lab=QNI}
C {lab_pin.sym} 1620 -230 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l93 lab=QPI}
C {lab_pin.sym} 1580 0 0 0 {name=l94 lab=QNI}
C {lab_pin.sym} 1620 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l97 lab=QNI}
C {lab_pin.sym} 1780 -200 0 0 {name=l98 lab=QPI}
C {lab_pin.sym} 1820 -230 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1820 -200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l101 lab=QNI}
C {lab_pin.sym} 1780 0 0 0 {name=l102 lab=QPI}
C {lab_pin.sym} 1820 30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l105 lab=QNI}
C {lab_pin.sym} 1780 200 0 0 {name=l106 lab=LPB}
C {lab_pin.sym} 1820 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l109 lab=QPI}
C {lab_pin.sym} 1580 200 0 0 {name=l110 lab=LNB}
C {lab_pin.sym} 1620 230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l113 lab=QPI}
C {lab_pin.sym} 1580 -400 0 0 {name=l114 lab=LPBB}
C {lab_pin.sym} 1620 -430 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l117 lab=QNI}
C {lab_pin.sym} 1780 -400 0 0 {name=l118 lab=LNBB}
C {lab_pin.sym} 1820 -430 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l121 lab=QP}
C {lab_pin.sym} 2080 -200 0 0 {name=l122 lab=QNI}
C {lab_pin.sym} 2120 -230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2120 -200 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l125 lab=QP}
C {lab_pin.sym} 2080 0 0 0 {name=l126 lab=QNI}
C {lab_pin.sym} 2120 30 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l129 lab=QN}
C {lab_pin.sym} 2280 -200 0 0 {name=l130 lab=QPI}
C {lab_pin.sym} 2320 -230 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2320 -200 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l133 lab=QN}
C {lab_pin.sym} 2280 0 0 0 {name=l134 lab=QPI}
C {lab_pin.sym} 2320 30 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2320 0 0 1 {name=l136 lab=VSS}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=CK}
C {opin.sym} -500 -280 0 0 {name=p4 lab=QP}
C {opin.sym} -500 -240 0 0 {name=p5 lab=QN}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
C {ipin.sym} -500 -120 0 0 {name=p8 lab=TRP}
C {ipin.sym} -500 -80 0 0 {name=p9 lab=TRN}
