v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: one source-degenerated CTLE stage, instanced twice in cascade (ports INP INN OUTP OUTN IB VDD VSS, none added).

Topology
- M1/M2: nmos differential pair (nfet_01v8_lvt). R1/R2: poly load resistors to VDD.
- M3/M4: one tail current source on EACH side (S1, S2), mirrored from the diode M5 at IB.
- Between S1 and S2: R3 (Rs) in parallel with R4 (Rc) in series with C1 (Cs). At low frequency the
  degeneration is Rs; above the zero Cs shorts it down to Rs || Rc, which sets the boost.
- Bias: IB (20 uA sourced by rx_bias) sinks in the diode M5. R5 and the diode-connected M6 add a
  current Ix = (VDD - V(IB) - Vgs6) / R5 into the same diode, so the tails carry 31 x (20 uA + Ix).
  Ix grows with VDD (about 7, 11, 16 uA at ss, tt, ff), the tail current with it, and the drop
  on R1/R2 follows the supply: without it a fixed tail current puts the output CM at 1.17 V at
  ss 1.71 V / 100 C (below the 1.20 V the samplers and stage 2 need) while meeting the window at ff.

Operating point (tt 1.8 V 27 C, input CM 1.25 V, IB = 20 uA)
- V(IB) = 0.711 V, V(VX) = 1.684 V, Ix = 10.7 uA; tail 0.91 mA a side; stage current 1.83 mA
  (ss 1.63 mA, ff 2.14 mA). V(S1) = V(S2) = 0.434 V, tail Vdsat 0.10 V, pair gm 7.8 mS.
- Output CM 1.296 V (ss 1.242 V, ff 1.306 V); over input CM 1.15 to 1.40 V it stays 1.23 to 1.32 V
  at all three corners.
- Small signal: DC gain -2.4 dB, +7.0 dB at 1 GHz over DC, peak near 1.4 GHz when loaded by the
  samplers (stage 2) and near 2 GHz when loaded by stage 2 (stage 1). Two stages: +13.7 dB at
  1 GHz over DC, against the 14 dB channel.

Sizes and why
- R1, R2: res_high_po_5p73 L=8.5 (554 ohm): 0.91 mA x 554 ohm = 0.50 V drop sets the output CM.
  The wide high_po body keeps the load mismatch small (the 2 kohm/sq xhigh_po of the same value
  gave a 12 mV sigma output offset); its positive TC is covered by the VDD-tracking bias.
- M1, M2: nfet_01v8_lvt W=20 L=0.15 nf=4: the low threshold leaves 0.43 V across the tails at an
  input CM of 1.25 V (0.30 V at 1.15 V, ss); gm 7.8 mS so that gm x Rs / 2 = 4 gives the DC loss.
- R3 (Rs): res_high_po_2p85 L=8, 1.05 kohm: DC gain gm RL / (1 + gm Rs / 2) = -2.4 dB and a linear
  range well beyond 700 mVppd (tail current x Rs = 0.96 V); compression at 700 mVppd below 0.1 dB.
- R4 (Rc): res_high_po_2p85 L=1.5, 314 ohm: sets the high-frequency degeneration Rs || Rc, and so
  the boost of about 7 dB.
- C1 (Cs): cap_mim_m3_1 16 x 16 um, 0.52 pF: zero at 1 / (2 pi Cs (Rs + Rc)) = 0.22 GHz, so the
  boost rises from 0.1 GHz on, as the skin and dielectric loss do.
- M3, M4: nfet_01v8 W=310 L=0.5 nf=62, M5: W=10 L=0.5 nf=2 (mirror ratio 31, same finger width
  5 um and length); L=0.5 for output resistance, wide for a 0.10 V Vdsat.
- R5: res_high_po_0p35 L=10 (10.9 kohm), M6: nfet_01v8 W=1 L=0.5: about 0.12 V across R5 at tt, so
  Ix is a strong function of VDD; sized so that the output CM sits mid-window at ss and ff.} -560 -1180 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/res_high_po_2p85.sym} 300 100 0 0 {name=R4 L=1.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 300 130 0 0 {name=l19 lab=SC}
C {lab_pin.sym} 280 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l21 lab=SC}
C {lab_pin.sym} 500 130 0 0 {name=l22 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=M3 L=0.5 W=310 nf=62 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l23 lab=S1}
C {lab_pin.sym} 160 260 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 200 290 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 200 260 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 0 {name=M4 L=0.5 W=310 nf=62 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l27 lab=S2}
C {lab_pin.sym} 560 260 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 600 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 600 260 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 860 260 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 900 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 900 260 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l35 lab=VX}
C {lab_pin.sym} 860 60 0 0 {name=l36 lab=VX}
C {lab_pin.sym} 900 90 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 900 60 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -160 0 0 {name=R5 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -190 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 900 -130 0 0 {name=l40 lab=VX}
C {lab_pin.sym} 880 -160 0 0 {name=l41 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
