v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa: StrongARM sampler with an SR output latch, evaluates on CK rising (ports INP INN CK QP QN VDD VSS TRP TRN).
TRP/TRN are added to the seven ports that 'Blocks and ports of the receiver slice' (section 'Analog leaves') gives: they are the gates of a second input pair, which is where this
design injects the trim, so the OP/ON outputs of sa_dac5 (data and edge samplers) and of sa_dac7 (monitor) go to TRP/TRN.

Topology
- Reset (CK low): pfets M7/M8 precharge LP/LN and M9/M10 precharge XP/XN to VDD; tail switches M11/M12 are off.
- Evaluate (CK high): M11 grounds TAIL (input pair M1 INP -> XP, M2 INN -> XN) and M12 grounds TAILA (trim pair
  M2A TRN -> XP, M1A TRP -> XN). XP/XN discharge, then the cross-coupled nfets M3/M4 (sources XP/XN) and pfets
  M5/M6 regenerate LP/LN: INP > INN pulls LP to VSS and LN back to VDD.
- The trim pair is crossed, so the threshold moves with +(V(TRP) - V(TRN)), the contract's sign (a higher DAC code
  gives a higher OP - ON and a higher threshold): QP = 1 when V(INP) - V(INN) > 1.07 x (V(TRP) - V(TRN)) + the offset.
- Race-free set stage: inverters M41/M42 (LP -> LPB) and M43/M44 (LN -> LNB) with a low trip point (strong lvt nfet,
  regular pfet), 0 in reset; then M45/M46 (LPB -> LPBB), M47/M48 (LNB -> LNBB), VDD in reset. Their output stays below
  0.3 V (off for the set nfets) down to an input well below the level at which LP and LN sit while the latch resolves a
  small input (its metastable level), so the losing side never trips, whatever the overdrive.
- SR latch on QPI/QNI, set push-pull: LP low turns on M25 (LPB, QNI to VSS) and M27 (LPBB, QPI to VDD); LN low
  turns on M26 (LNB, QPI to VSS) and M28 (LNBB, QNI to VDD). All four are off in reset, and the weak cross-coupled
  inverters M21/M22 (QNI -> QPI), M23/M24 (QPI -> QNI) hold the decision, so QP/QN show no reset state.
- Output inverters M31/M32 (QNI -> QP) and M33/M34 (QPI -> QN): QP = 1 after INP > INN, held for the whole cycle.
- Power-up: the latch has no reset of its own. Before the first CK rising edge QP/QN are undefined (the DC solution is
  QPI = QNI = 0.79 V, QP/QN near mid-rail); the first evaluation sets the SR latch, so QP/QN are the decision of the
  first CK rising edge from then on, and the demux's first nibble after power-up holds one undefined bit at most.

Operating point (tt 1.8 V 27 C, input CM 1.25 V through 500 ohm, code 16, IB from rx_bias; schematic,
benches/blocks/sa_tb.sp at tt unless named)
- Reset: LP = LN = XP = XN = 1.8 V, LPB = LNB = 0, LPBB = LNBB = 1.8 V. The DAC holds TRP/TRN at a CM of 1.259 V.
  Code 16 sits at -0.6 mV: the ramp sees the threshold after 0s, which the memory below moves.
- Thresholds -69.8 / -0.6 / +64.4 mV at codes 0 / 16 / 31: trim LSB 4.33 mV, trim gain 1.07;
  hysteresis -0.93 mV (ramps).
  Input CM 1.20 / 1.35 V: -73.2 / 67.4 and -64.6 / 59.6 mV at codes 0 / 31 (LSB 4.54, 4.01 mV).
  ss (1.71 V 100 C): -67.8 / -0.4 / 62.4 mV, LSB 4.20; CM 1.20 V -70.4 / 65.0, 1.35 V -63.6 / 59.0 mV.
  ff (1.89 V 0 C): -70.4 / -0.4 / 65.4 mV, LSB 4.38; CM 1.20 V -74.2 / 68.8, 1.35 V -65.0 / 60.4 mV.
  Trim span, the lesser direction: 59.2 mV at worst (ss, CM 1.35 V), at least 40 mV everywhere; with CP/CN at 0.8 pF
  the same run gives -62.4 / +0.2 / +58.6 mV, 58.4 mV.
- Metastable level of the latch (DC, CK high, inputs equal): 0.827 V tt (0.816 ss, 0.854 ff, 0.907 fs, 0.766 sf); the set
  inverter's output reaches 0.3 V at an input of 0.772 V tt (0.770 ss, 0.777 ff, 0.862 fs, 0.692 sf): 45 mV of margin
  at worst (ss, fs), so a lingering latch leaves both set nfets off.
  In transient the losing inverter's output peaks at 0.011 V (tt) and 0.038 V (ss) at 5 mV of overdrive (0.19 V before).
- Clock to QP (benches/blocks/sa_clkq_tb.sp: a QP transition after four edges of the other sign, overdrive from the
  threshold of that state, found to 0.15 uV; 50 % crossings; margin = CK's falling crossing, where demux4 took QP
  before its shift register's clock was delayed, less QP's crossing, the lesser of rise and fall):
  tt: 5 mV 287 / 320 ps, margin 180 ps; 1 mV 332 / 365 ps, margin 135 ps;
      0.1 mV 405 / 434 ps, margin 66 ps; 10 uV 477 / 484 ps, margin 16 ps
  ss: 5 mV 367 / 417 ps, margin 83 ps; 1 mV 426 / 476 ps, margin 24 ps;
      0.1 mV 521 / 578 ps, margin -78 ps; 10 uV beyond 960 / beyond 960 ps, margin below -460 ps
  ff: 5 mV 227 / 253 ps, margin 247 ps; 1 mV 260 / 285 ps, margin 215 ps;
      0.1 mV 314 / 333 ps, margin 167 ps; 10 uV 412 / 377 ps, margin 88 ps
  The state memory of that bench (threshold after 0s less threshold after 1s): -0.96 mV tt, -0.60 mV ss, -0.84 mV ff;
  negative: a decision moves the next threshold toward the opposite decision, through the kick that the trim pair leaves
  on TRP/TRN (2.9 mV peak on OP - ON, 0.31 mV left after a cycle with the DAC's 0.4 pF). With CP/CN at 0.8 pF, as now
  (sa_tb at tt): 1.55 mV peak, 0.09 mV left; thresholds -68.8 / -0.2 / +64.0 mV at codes 0 / 16 / 31, hysteresis
  -0.33 mV (ramps).
  Against CK's falling edge the margin is positive down to about 0.5 mV of overdrive at ss and down to 10 uV at tt and ff:
  demux4 now takes QP 736 / 806 / 691 ps after CK rises (tt / ss / ff), and benches/blocks/sampler_nibble.py shows decisions
  at 5, 1 and 0.1 mV (and 10 uV, reported) reaching their nibble bit at all three corners, 276 ps of setup at 0.1 mV at ss
  (docs/failures/demux-capture-before-slow-decision.md). Before that change, below those overdrives a decision reached
  QP after the demux had taken the bit (the lane's eye, 404 mV at ss, is far above these overdrives). At ss and 10 uV the
  decision did not reach QP within the cycle (960 ps). The version before the race fix had a margin of 134 / 87 / 26 / -3 ps
  at ss at 5 mV / 1 mV / 0.1 mV / 10 uV (the same bench), with 1.18 mV of memory: the race fix and the larger latch cost
  about 50 to 100 ps at small overdrive.
  Runs for ss and ff were made with the DAC's CP/CN at 0.4 pF (the kick below: at 0.8 pF, as now). sa_tb at 5 mV
  (rise / fall): 289 / 317 ps tt, 371 / 415 ps ss, 227 / 251 ps ff.
- Kickback, five samplers on one input pair at the lane's phases behind the slice's front end (pads, rx_term, ctle,
  ctle2, wire loads; MON at CKD's phase; benches/blocks/sa_kick_tb.sp, schematic, signoff's corners): the input CM
  drops 53.7 mV below its level before CKD rises (D0 and MON), minimum 1.238 V (ss 48.7 mV, 1.233 V; ff 54.9 mV,
  1.218 V). Decision-dependent differential kick (half the difference of the two decision states, against each state's
  DC input), at the lane level (+/-148 mV of input at tt, half the lane's eye): 8.9 mV peak, inside D0's and MON's own
  integration window (ss 8.7, ff 7.9 mV); inside E0's / D1's / E1's window 4.4 / 3.5 / 3.8 mV with all five clocked
  (ss 4.8 / 3.6 / 4.0, ff 3.8 / 3.1 / 3.5 mV), of which D0 and MON leave 1.1 / 1.7 / 0.6 mV (ss 2.3 / 2.3 / 0.4, ff
  0.5 / 1.3 / 0.4 mV). At +/-17 mV of input (tt): 3.8 mV peak (ss 3.7, ff 4.0 mV); D0 and MON leave 1.5 / 1.8 / 2.4 mV
  in E0's / D1's / E1's window (ss 1.7 / 2.3 / 2.7, ff 0.9 / 1.4 / 1.4 mV). The windows run from the clock's 0.5 V
  crossing to the XP/XN mean at VDD - 0.5 V: 52 ps at tt (ss 61, ff 44 ps). The part that does not depend on the
  decision (half the sum) is below 0.02 mV: the 0.060 mV stated here before was that part. No remedy is in this
  version, none holds for the decision-dependent part (docs/failures/sa-kickback-neutralisation.md).
- Input capacitance at 100 MHz: 3.9 fF in reset, 10.6 fF after a decision; CK 21.4 fF.
- IDD 257 uA mean at 1 GHz, decisions alternating (ss 254, ff 264 uA); 198 uA before (larger trim pair, latch,
  reset pfets and set inverters).
- Offset (benches/blocks/sa_offset_mc_tb.sp, 20 fixed seeds, tt_mm, sa with sa_dac5 at code 16 behind rx_term and both
  ctle stages, rx_bias): the sa's own threshold 12.4 mV sigma (33.9 mV worst); the ctle cascade's output offset
  4.8 mV sigma; the offset that calibration sees 10.3 mV sigma, 25.8 mV worst; the trim's reach at the worst
  corner and common mode, 58.4 mV (ss, CM 1.35 V, CP/CN 0.8 pF), is 5.6 sigma of it (6.3 sigma at tt, CM 1.25 V).
  Taken as independent, the sampler's and the ctle's sigmas add to 13.3 mV, of which that reach is 4.4 sigma: 20 samples
  do not tell the two apart. The ctle has changed since that run (its own offset is to be read again).

Sizes and why (all L = 0.15 um except the two pairs)
- M7-M10 reset pfets W=1.5: with 1 um the latch nodes kept 2 mV of LP - LN at the end of the reset at ss, a memory of
  1.2 mV of the last decision; 1.5 um leaves 0.35 mV and the memory falls to -0.60 mV (ss). CK load 21.4 fF.
- M1/M2 input pair W=4 nf=2 L=0.3: not made larger: the kick on the shared input and the load on the ctle grow with its
  area (3.9/10.6 fF at the ctle's output and the CM and decision-dependent kick above).
- M1A/M2A trim pair W=8 nf=2 L=0.6: the W/L of the input pair, so one mV at TRP/TRN moves the threshold about one mV, with
  four times its gate area: the trim pair's mismatch was about half of the sampler's offset (a 10-seed comparison:
  the same seeds gave 16.0 mV rms with it against 20.6 with 4/0.3). Its gates sit on the DAC's 0.4 pF, so its area costs
  no input load; its own tail M12 keeps it off the input pair's source node TAIL.
- M11/M12 tail switches W=8 nf=4: wide, so that TAIL falls to VSS (below 0.1 mV) within the evaluation.
- M3/M4 nfets W=2, M5/M6 pfets W=2: M5/M6 at twice the old 1 um raise the latch's metastable level above the set
  inverters' trip point; 3/0.15 pfets (with 3/0.15 nfets) held LP/LN against the current-limited input pair and did not
  regenerate. The larger latch regenerates more slowly: the clock-to-output at small overdrive above.
- M41/M43 pfet W=1.5, M42/M44 nfet_01v8_lvt W=2: a strong low-Vt pull-down and a weaker pull-up put the trip point below
  the metastable level at every corner (margin above); pfet_01v8_hvt 0.84 um pull-ups were tried and were slow
  (ss 476 ps at 5 mV).
- M45-M48 second inverters p 1 / n 0.5: drive only the set pfet M27/M28 (W=2).
- M25/M26 set nfets W=1.5, M27/M28 set pfets W=2: set QNI/QPI from both sides at once.
- M21-M24 keepers W=0.42 (kit minimum): weak, so the set devices overpower them at once; they only hold through reset.
- M31/M33 pfets W=4, M32/M34 nfets W=2: drive the demux D input (kit inverter n 2 / p 4, about 10 fF) and 20 fF of
  wire in the bench (the sampler level adds 4 fF a side).} -500 -1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=LP}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 620 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l13 lab=LN}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l17 lab=LP}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=LN}
C {lab_pin.sym} 220 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1A L=0.6 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=TRP}
C {lab_pin.sym} 220 230 0 1 {name=l43 lab=TAILA}
C {lab_pin.sym} 220 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2A L=0.6 W=8 nf=2 mult=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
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
