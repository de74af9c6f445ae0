v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: stage 1 of the two cascaded source-degenerated CTLE stages (ports INP INN OUTP OUTN IB VDD VSS, none added).
The two stages are two cells, ctle (stage 1) and ctle2 (stage 2), alike but for R4 and C1: xschem writes no
parameters on the .subckt line of a top-level schematic, so one cell with instance parameters was not possible.
Stage 1 holds the low zero and the smaller boost at 1 GHz (+5.7 dB at tt).

Topology
- M1/M2: nmos differential pair (nfet_01v8_lvt). R1/R2: poly load resistors to VDD.
- M3/M4: one tail current source on EACH side (S1, S2), gates at TG, set by the common-mode loop below.
- Between S1 and S2: R3 (Rs) in parallel with R4 (Rc) in series with C1 (Cs). At low frequency the
  degeneration is Rs; above the zero Cs shorts it down to Rs || Rc, which sets the boost.

Bias and common mode (the same in both cells)
- Reference: IB (20 uA from rx_bias, which mirrors the external IREF through cascoded outputs of
  110 Mohm, so IB does not follow VDD) flows into a Vgs multiplier: M5 (nfet_01v8 W=16 L=4) with R8
  (res_high_po_0p35 L=158, IB to RG) and R9 (L=195, RG to VSS). V(IB) = VREF = Vgs5 x (1 + R8/R9):
  a ratio of like resistors, so the res corners cancel, and a Vgs at a density (W/L = 4, 16 uA)
  where ss-hot and ff-cold nearly cancel: VREF 1.293 / 1.285 / 1.278 V (tt / ss / ff). The IB
  pin therefore sits at about 1.29 V, inside rx_bias's compliance (1 % up to 1.46 V at ss).
- Sense: R6, R7 (res_high_po_0p35 L=43, about 40 kohm each) from OUTP and OUTN to CMS.
- Error amplifier: nfet pair M8 (CMS) / M9 (VREF), W=4 L=1, tail M7 (a copy of M5, gate RG,
  16 uA), pfet_01v8_lvt mirror M10 (diode) / M11, W=20 L=1; its output TG drives the tail gates
  of M3/M4 directly. CMS above VREF raises TG, the tails draw more, the outputs fall. The loop
  sets the tail current to (VDD - VREF) / RL; nothing else in the bias follows VDD: besides the
  tails the cell draws only the 16 uA of M7 (a mirror of IB's branch) and IB itself.
- Loop: dominant pole at TG (the 1.8 pF of the tail gates against the amplifier's output
  resistance); the supply-to-CM transfer rises through -3 dB at 25 / 15 / 30 MHz and peaks at
  +1.8 / +1.9 / +1.9 dB (stage 2; +2.2 / +2.1 / +2.4 dB at stage 1) near the loop's crossover:
  stable, with some peaking (AC of circuit A of ctle_tb with the ripple on VDD, 0.1 MHz to 2 GHz,
  a copy of the bench outside the tree). A start-up transient (VDD ramped from 0 in 1 us,
  circuit A, tt ss ff, outside the tree) settles at the operating point below.
- R6 to R9 are high_po, not xhigh_po: xhigh_po's voltage-dependent body overflowed in an
  operating point (docs/failures/ctle-xhigh-po-overflow.md). A first sizing of the amplifier with
  pfet_01v8 W=2 L=2 loads came up with the tails off (docs/failures/ctle-cmfb-weak-load.md).

Operating point (circuit A of benches/blocks/ctle_tb.sp, input CM 1.25 V, schematic;
tt 1.8 V 27 C / ss 1.71 V 100 C res and cap high / ff 1.89 V 0 C res and cap low)
- Output CM 1.281 / 1.270 / 1.265 V (both stages); over VDD 1.71 to 1.89 V it stays within
  1.281 to 1.282 V (tt), 1.270 to 1.271 V (ss), 1.265 to 1.266 V (ff) (ctle_vcm_min_v,
  ctle_vcm_max_v); over input CM 1.15 to 1.40 V it moves by under 0.3 mV. The window is 1.20 to
  1.35 V (the samplers' input floor 1.20 V).
- Supply rejection, output CM against VDD: DC -45 / -61 / -44 dB (1.71 to 1.89 V); AC at 1 MHz
  -34 / -31 / -35 dB, at 10 MHz -14 / -8.8 / -16 dB, at 100 MHz -5.2 / -4.9 / -5.1 dB.
  Differential output against VDD: below -107 dB at 1 MHz and -62 dB at 100 MHz in the symmetric
  schematic.
- Mismatch, six fixed-seed samples (benches/blocks/ctle_mm_tb.sp, tt_mm, seeds 1 to 6): output CM
  1.271 to 1.288 V over VDD 1.71 to 1.89 V; offset at stage 2's output -7.0 to +10.3 mV; differential
  output against VDD -38 to -49 dB at DC and 1 MHz, -44 to -63 dB at 100 MHz.
- Tail current 0.94 / 0.67 / 1.33 mA a side (it is (VDD - VREF) / RL, so it follows VDD and RL);
  TG 0.713 / 0.677 / 0.732 V; RG 0.714 / 0.710 / 0.706 V; OT 0.485 / 0.483 / 0.479 V; DA 1.24 /
  1.18 / 1.37 V; tail Vdsat 0.105 / 0.117 / 0.108 V against V(S1) 0.430 / 0.420 / 0.457 V (about
  65 mV less at ss with the lane's input CM of 1.18 V); pair gm 7.8 / 5.8 / 9.5 mS.
- VDD current a stage 1.89 / 1.36 / 2.68 mA. Both stages at tt: 3.78 mA, 6.80 mW, 3.40 pJ/bit at
  2 Gb/s, against 3.66 mA before this bias (R5 and M6 with a 31:1 tail mirror): +0.10 pJ/bit.
- Output resistance of stage 2 a side 517 / 618 / 426 ohm (RL with R6/R7 and the pair's drain
  in parallel; 1 MHz); its own output capacitance a side 45 / 41 / 52 fF with no load (500 MHz),
  to which the samplers, the wire and rx_afe's 4 fF stub add about 80 fF.
  The first lane's cell in the same circuit (IB from a bench source), tt: 523 ohm and 50 fF;
  the output impedance is not raised.

The split between the stages (chosen against the channel's pulse)
- Stage 1 (ctle) has the low zero and little boost: it takes the long, skin-effect part of the
  loss. Stage 2 (ctle2) has a zero about five times higher and more degeneration at high
  frequency: it takes the part near 1 GHz. One cell in both places (the first lane) put the boost
  of both between 0.22 and 0.6 GHz, which over-equalised the middle band (+2.9 dB at 500 MHz over
  the channel) and gave h2 = -36 mV at tt (docs/failures/ctle-over-equalised.md).
- Chosen from an AC run of channel + rx_pad x2 + rx_term + both stages + the sampler load, the
  channel's pulse taken through it by FFT (outside the tree), over Rc 0.8 to 6 um, Cs 6 to 22 um
  for each stage and Rs 8 and 12 um (288 + 256 points at tt, then 12 candidates at tt, ss, ff, then
  81 points about the choice at tt, ss, ff), for a wide eye at ss with small post-cursors. Then the
  pulse in transient: benches/blocks/ctle_pulse.sp, schematic, 0.8 V symbol at the far end (mV;
  eye = 2 (h0 - sum |hk|), k = -3..40):
    this choice   tt: h-1 7.3  h0 192.5  h1 6.7  h2 -7.0  h3 -3.8, eye 302 mV 0.91 UI
                  ss: h-1 11.2 h0 220.8  h1 4.7  h2 -14.0 h3 -7.7, eye 331 mV 0.88 UI
                  ff: h-1 5.0  h0 144.1  h1 12.1 h2 -0.6  h3 -0.0, eye 212 mV 0.91 UI
  and from the AC-and-FFT method (same nodes, schematic):
    first lane's one cell (Rc 1.5, Cs 16 both): tt h0 230.7 h1 -3.6 h2 -35.7 h3 -5.5, 323 mV 0.78 UI;
                  ss h0 283.2 h1 0.0 h2 -58.5 h3 -19.9, 364 mV 0.72 UI
    one cell, Rc 2.5, Cs 14 both: tt h0 203.0 h1 -1.0 h2 -18.5, 311 mV 0.83 UI; ss h2 -36.6, 351 mV 0.78 UI
    Rc 1.5 Cs 22 / Rc 1.5 Cs 11: tt h0 230.7 h2 -22.3, 362 mV 0.84 UI; ss h2 -36.4, 400 mV 0.78 UI
    near the choice, ss: Rc 3 Cs 20 / Rc 1.0 Cs 10: h2 -18.8, 384 mV 0.86 UI; Rc 5 Cs 18 / Rc 1.0 Cs 9:
                  h2 -7.5, 345 mV 0.91 UI but ff 178 mV 0.86 UI (h1 +16 mV); the choice there: 364 mV 0.86 UI
  The choice trades about 30 mV of height at ss for 0.10 UI of width and h2 from -59 to -14 mV;
  its neighbours move height against width by about 20 mV for 0.03 UI, no more.
- PRBS7 eye at the sampler input through channel, pads and termination (circuit B of ctle_tb,
  254 bits, linear path alone, no kick-back or noise): 327 / 360 / 239 mV, 0.94 / 0.91 / 0.97 UI
  (tt / ss / ff), against 341 mV 0.84 UI (tt) with the first lane's cells.
- Lane bench (benches/lane/run_lane.py, PRBS7 through the whole slice in transistors, schematic,
  256 bits compared, the other leaves and levels as committed before this change, its environment
  set directly because signoff's netlist does not hold ctle2 yet): tt 0 errors, eye 330.5 mV 0.93 UI,
  8.45 pJ/bit (first lane 8.35); ff 0 errors, 261.8 mV 0.96 UI, 11.14 pJ/bit; ss 0 errors, 367.1 mV 0.89 UI, 6.95 pJ/bit
  (first lane: 348 mV 0.83 UI, 404 mV 0.76 UI, 294 mV 0.89 UI at tt, ss, ff). CKD sits 70 / 84 / 53 ps
  (tt / ss / ff) early of the eye's best phase at the stated data codes, set for the first lane.
- Gains (ctle_tb circuit A): stage 1 DC -2.47 / -2.61 / -2.76 dB, +5.7 / +5.8 / +5.3 dB at 1 GHz
  over DC, peak 2.5 / 1.8 / 3.0 GHz; stage 2 DC -2.50 / -2.62 / -2.78 dB, +4.9 / +5.7 / +3.7 dB
  at 1 GHz, peak 2.1 / 1.6 / 2.8 GHz (loaded by the samplers); cascade +10.6 / +11.5 / +9.1 dB at
  1 GHz. Less boost at 1 GHz than the first lane's 13.7 dB, placed where the channel needs it.
  Compression at 700 mVppd: -0.01 dB (stage 1), -0.02 dB (cascade), tt.

Sizes and why
- R1, R2: res_high_po_5p73 L=8.5 (554 ohm): (VDD - VREF) / RL sets the tail current, RL / Rs the gain.
  The wide high_po body keeps the load mismatch small (docs/failures/ctle-load-mismatch.md).
- M1, M2: nfet_01v8_lvt W=20 L=0.15 nf=4: the low threshold leaves 0.42 V and more across the tails;
  gm 7.8 mS at tt so that gm x Rs / 2 = 4 gives the DC loss of -2.5 dB.
- R3 (Rs): res_high_po_2p85 L=8, 1.05 kohm: DC gain gm RL / (1 + gm Rs / 2) = -2.5 dB, and a linear
  range beyond 700 mVppd (tail current x Rs = 1 V at tt).
- R4 (Rc): res_high_po_2p85 L=4, about 600 ohm: the high-frequency degeneration Rs || Rc, so the boost.
- C1 (Cs): cap_mim_m3_1 20 x 20 um, about 0.82 pF: zero at 1 / (2 pi Cs (Rs + Rc)) = 118 MHz, the low zero of the pair.
- M3, M4: nfet_01v8 W=310 L=0.5 nf=62: a 0.11 V Vdsat at 0.7 to 1.3 mA; L=0.5 for output resistance.
- M5, M7: nfet_01v8 W=16 L=4 nf=2: W/L = 4 at 16 uA is where the corners' Vgs nearly cancel
  (0.714 / 0.710 / 0.706 V at RG); L=4 for matching and for M7's current at 0.48 V of drain.
- R8, R9: res_high_po_0p35 L=158 and L=195 (about 150 and 180 kohm): ratio 0.81 for VREF = 1.81 Vgs5,
  centred in the output CM window; 4 uA through them, so M5 carries 16 uA of IB's 20.
- R6, R7: res_high_po_0p35 L=43: large against RL (about 1.4 % of gain), short enough for a small
  parasitic load.
- M8, M9: nfet_01v8 W=4 L=1: Vgs near 0.80 V puts OT at 0.48 V, leaving M9 0.19 V and more to TG.
- M10, M11: pfet_01v8_lvt W=20 L=1 nf=2: a low |Vth| and W/L = 20 keep DA at 1.18 V and more at ss 1.71 V,
  so that M8 stays saturated.} -560 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -340 0 0 {name=R1 L=8.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -310 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 180 -340 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -340 0 0 {name=R2 L=8.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -370 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 600 -310 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 580 -340 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -160 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -190 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 160 -160 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 200 -160 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -160 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -190 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 560 -160 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 600 -130 0 0 {name=l13 lab=S2}
C {lab_pin.sym} 600 -160 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -40 0 0 {name=R3 L=8 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -70 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 400 -10 0 0 {name=l16 lab=S2}
C {lab_pin.sym} 380 -40 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 100 0 0 {name=R4 L=4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 300 130 0 0 {name=l19 lab=SC}
C {lab_pin.sym} 280 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l21 lab=SC}
C {lab_pin.sym} 500 130 0 0 {name=l22 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=M3 L=0.5 W=310 nf=62 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l23 lab=S1}
C {lab_pin.sym} 160 260 0 0 {name=l24 lab=TG}
C {lab_pin.sym} 200 290 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 200 260 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 0 {name=M4 L=0.5 W=310 nf=62 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l27 lab=S2}
C {lab_pin.sym} 560 260 0 0 {name=l28 lab=TG}
C {lab_pin.sym} 600 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 600 260 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -340 0 0 {name=R6 L=43 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -370 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 800 -310 0 0 {name=l32 lab=CMS}
C {lab_pin.sym} 780 -340 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -340 0 0 {name=R7 L=43 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -370 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 900 -310 0 0 {name=l35 lab=CMS}
C {lab_pin.sym} 880 -340 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=M5 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 1080 260 0 0 {name=l38 lab=RG}
C {lab_pin.sym} 1120 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 60 0 0 {name=R8 L=158 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 30 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 1300 90 0 0 {name=l42 lab=RG}
C {lab_pin.sym} 1280 60 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 260 0 0 {name=R9 L=195 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 230 0 0 {name=l44 lab=RG}
C {lab_pin.sym} 1300 290 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M7 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=OT}
C {lab_pin.sym} 1480 260 0 0 {name=l48 lab=RG}
C {lab_pin.sym} 1520 290 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M8 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l51 lab=DA}
C {lab_pin.sym} 1380 60 0 0 {name=l52 lab=CMS}
C {lab_pin.sym} 1420 90 0 0 {name=l53 lab=OT}
C {lab_pin.sym} 1420 60 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=M9 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l55 lab=TG}
C {lab_pin.sym} 1680 60 0 0 {name=l56 lab=IB}
C {lab_pin.sym} 1720 90 0 0 {name=l57 lab=OT}
C {lab_pin.sym} 1720 60 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -160 0 0 {name=M10 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1380 -160 0 0 {name=l60 lab=DA}
C {lab_pin.sym} 1420 -130 0 0 {name=l61 lab=DA}
C {lab_pin.sym} 1420 -160 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -160 0 0 {name=M11 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -190 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1680 -160 0 0 {name=l64 lab=DA}
C {lab_pin.sym} 1720 -130 0 0 {name=l65 lab=TG}
C {lab_pin.sym} 1720 -160 0 0 {name=l66 lab=VDD}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
