v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: CMOS divide-by-four with active-low reset, one per sampler (ports CK RSTB CK4 VDD VSS).
Topology: two-stage Johnson (twisted-ring) counter of static master-slave transmission-gate
flip-flops, both on CK rising: ff1 takes d1 = NOT q2, ff2 takes q1; states q1 q2 = 00, 10, 11, 01.
CK4 = q1, driven by its own inverter from ff1's slave node q1_n: CK4 is high for two CK cycles
and low for two, 50 % duty by construction (only the CK4 rise/fall delay difference skews it).
Clocks: the flip-flops take CK itself as their true clock and ck_n = NOT CK from one inverter,
so CK4 is only three gates behind CK: CK -> ff1 slave pass gate -> q1_n -> CK4 driver.
Reset: RSTB -> inverter -> rst -> inverter -> rst_n_i, which drives a NAND2 as each master's forward
gate and a NAND2 as each slave's keeper: RSTB low forces q1 = q2 = 0, so CK4 is low whatever CK
does (asynchronous assertion; the forced gates drive their nodes alone, nothing fights).
First edge: after RSTB rises, the first CK rising edge moves the counter 00 -> 10, so CK4 rises ON
THAT FIRST CK RISING EDGE (edge 1), then on edges 5, 9 ...; it falls on edges 3, 7 ...
Recovery: that edge counts when RSTB (50 %) rises at least 120 ps (tt) / 200 ps (ss) before it;
a later release counts the next edge instead. Five div4 released by one RSTB start on the same
edges of their own clocks when the release is at least 200 ps before each clock's rising edge.
Operating point: 1.8 V, CMOS, no bias current. Mean current from VDD at 1 GHz with the CK4 load
(demux4 + 25 fF): 63 uA at tt 27 C (benches/blocks/div4_tb.sp). Input load on CK: one inverter
(n 2.0 / p 2.0 um) and 8 pass-gate gates: 10.4 fF at tt (demux4_tb.sp).
Measured (div4_tb.sp): CK to CK4 rising 105 ps tt, 130 ps ss 1.71 V 100 C, 85 ps ff 1.89 V 0 C;
duty 50.4 / 50.5 / 50.2 %.
Sizes (L = 0.15 um everywhere, the minimum, for speed):
- ff1 slave pass gate n 2.0 / p 3.0 um and ff1 master NAND2 n 4.0 (series pair) / p 3.0 um: they
  charge and discharge q1_n, which carries the CK4 driver's gate, within about 45 ps.
- CK4 driver n 3.5 / p 5.0 um: drives about 30 fF with 20-80 % edges near 50 ps; its threshold
  sits below mid-supply so that the slower rise of q1_n is seen earlier (balances the duty).
- clock inverter n 2.0 / p 2.0 um: ck_n falls fast to open ff1's slave pass gate pmos.
- other pass gates n 0.42 / p 0.55 um (each drives one gate); forward inverters n 0.5 / p 1.0 um;
  keepers n 0.42 / p 0.42 um (NAND2 keepers n 0.84 series / p 0.42 um) behind clocked pass gates,
  so they never fight a write; ff2 master NAND2 n 1.0 series / p 1.0 um.
- reset inverters n 0.42 / p 0.84 and n 0.84 / p 1.68 um: RSTB sees one small inverter.} -400 -2700 0 0 0.25 0.25 {}
C {ipin.sym} -400 -260 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=RSTB}
C {opin.sym} -400 -180 0 0 {name=p3 lab=CK4}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ck_n}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=ck_n}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 320 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l12 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 320 90 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l16 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=rst_n_i}
C {lab_pin.sym} 620 -90 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 620 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l20 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=rst_n_i}
C {lab_pin.sym} 620 90 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=l24 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M7 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=ff1_m}
C {lab_pin.sym} 20 510 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 20 540 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l28 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 20 690 0 0 {name=l30 lab=ff1_m}
C {lab_pin.sym} 20 660 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l32 lab=ck_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M9 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=ff1_mb}
C {lab_pin.sym} 220 510 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 220 540 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 180 540 0 0 {name=l36 lab=ff1_m}
C {sky130_fd_pr/pfet_01v8.sym} 340 540 0 0 {name=M10 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l37 lab=ff1_mb}
C {lab_pin.sym} 360 510 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 360 540 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=rst_n_i}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=M11 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l41 lab=ff1_mb}
C {lab_pin.sym} 220 690 0 0 {name=l42 lab=ff1_x1}
C {lab_pin.sym} 220 660 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l44 lab=ff1_m}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M12 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l45 lab=ff1_x1}
C {lab_pin.sym} 220 810 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 220 780 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 180 780 0 0 {name=l48 lab=rst_n_i}
C {sky130_fd_pr/pfet_01v8.sym} 500 540 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l49 lab=ff1_mf}
C {lab_pin.sym} 520 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 520 540 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 480 540 0 0 {name=l52 lab=ff1_mb}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=ff1_mf}
C {lab_pin.sym} 520 690 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 520 660 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 660 0 0 {name=l56 lab=ff1_mb}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=M15 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l57 lab=ff1_m}
C {lab_pin.sym} 720 510 0 0 {name=l58 lab=ff1_mf}
C {lab_pin.sym} 720 540 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 680 540 0 0 {name=l60 lab=ck_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l61 lab=ff1_mf}
C {lab_pin.sym} 720 690 0 0 {name=l62 lab=ff1_m}
C {lab_pin.sym} 720 660 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 680 660 0 0 {name=l64 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 900 540 0 0 {name=M17 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=q1_n}
C {lab_pin.sym} 920 510 0 0 {name=l66 lab=ff1_mb}
C {lab_pin.sym} 920 540 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 880 540 0 0 {name=l68 lab=ck_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l69 lab=ff1_mb}
C {lab_pin.sym} 920 690 0 0 {name=l70 lab=q1_n}
C {lab_pin.sym} 920 660 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 880 660 0 0 {name=l72 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1100 540 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l73 lab=q1}
C {lab_pin.sym} 1120 510 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1120 540 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1080 540 0 0 {name=l76 lab=q1_n}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l77 lab=q1}
C {lab_pin.sym} 1120 690 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1120 660 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1080 660 0 0 {name=l80 lab=q1_n}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l81 lab=ff1_sf}
C {lab_pin.sym} 1420 510 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1420 540 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1380 540 0 0 {name=l84 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 1540 540 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l85 lab=ff1_sf}
C {lab_pin.sym} 1560 510 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1560 540 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1520 540 0 0 {name=l88 lab=rst_n_i}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l89 lab=ff1_sf}
C {lab_pin.sym} 1420 690 0 0 {name=l90 lab=ff1_x2}
C {lab_pin.sym} 1420 660 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1380 660 0 0 {name=l92 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l93 lab=ff1_x2}
C {lab_pin.sym} 1420 810 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1420 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 780 0 0 {name=l96 lab=rst_n_i}
C {sky130_fd_pr/pfet_01v8.sym} 1700 540 0 0 {name=M25 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l97 lab=q1_n}
C {lab_pin.sym} 1720 510 0 0 {name=l98 lab=ff1_sf}
C {lab_pin.sym} 1720 540 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1680 540 0 0 {name=l100 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 1700 660 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l101 lab=ff1_sf}
C {lab_pin.sym} 1720 690 0 0 {name=l102 lab=q1_n}
C {lab_pin.sym} 1720 660 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1680 660 0 0 {name=l104 lab=ck_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=M27 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l105 lab=ff2_m}
C {lab_pin.sym} 20 1110 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 20 1140 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -20 1140 0 0 {name=l108 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=q1}
C {lab_pin.sym} 20 1290 0 0 {name=l110 lab=ff2_m}
C {lab_pin.sym} 20 1260 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} -20 1260 0 0 {name=l112 lab=ck_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l113 lab=ff2_mb}
C {lab_pin.sym} 220 1110 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 220 1140 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 180 1140 0 0 {name=l116 lab=ff2_m}
C {sky130_fd_pr/pfet_01v8.sym} 340 1140 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l117 lab=ff2_mb}
C {lab_pin.sym} 360 1110 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 360 1140 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 320 1140 0 0 {name=l120 lab=rst_n_i}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l121 lab=ff2_mb}
C {lab_pin.sym} 220 1290 0 0 {name=l122 lab=ff2_x1}
C {lab_pin.sym} 220 1260 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 180 1260 0 0 {name=l124 lab=ff2_m}
C {sky130_fd_pr/nfet_01v8.sym} 200 1380 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l125 lab=ff2_x1}
C {lab_pin.sym} 220 1410 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 220 1380 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 180 1380 0 0 {name=l128 lab=rst_n_i}
C {sky130_fd_pr/pfet_01v8.sym} 500 1140 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l129 lab=ff2_mf}
C {lab_pin.sym} 520 1110 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 520 1140 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 480 1140 0 0 {name=l132 lab=ff2_mb}
C {sky130_fd_pr/nfet_01v8.sym} 500 1260 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l133 lab=ff2_mf}
C {lab_pin.sym} 520 1290 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 520 1260 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 480 1260 0 0 {name=l136 lab=ff2_mb}
C {sky130_fd_pr/pfet_01v8.sym} 700 1140 0 0 {name=M35 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l137 lab=ff2_m}
C {lab_pin.sym} 720 1110 0 0 {name=l138 lab=ff2_mf}
C {lab_pin.sym} 720 1140 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 680 1140 0 0 {name=l140 lab=ck_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1230 0 0 {name=l141 lab=ff2_mf}
C {lab_pin.sym} 720 1290 0 0 {name=l142 lab=ff2_m}
C {lab_pin.sym} 720 1260 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 680 1260 0 0 {name=l144 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 900 1140 0 0 {name=M37 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l145 lab=ff2_s}
C {lab_pin.sym} 920 1110 0 0 {name=l146 lab=ff2_mb}
C {lab_pin.sym} 920 1140 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 880 1140 0 0 {name=l148 lab=ck_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l149 lab=ff2_mb}
C {lab_pin.sym} 920 1290 0 0 {name=l150 lab=ff2_s}
C {lab_pin.sym} 920 1260 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 880 1260 0 0 {name=l152 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1140 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l153 lab=q2}
C {lab_pin.sym} 1120 1110 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1120 1140 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1080 1140 0 0 {name=l156 lab=ff2_s}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1260 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 0 {name=l157 lab=q2}
C {lab_pin.sym} 1120 1290 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1120 1260 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1080 1260 0 0 {name=l160 lab=ff2_s}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1140 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l161 lab=ff2_sf}
C {lab_pin.sym} 1420 1110 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1420 1140 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1380 1140 0 0 {name=l164 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1140 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l165 lab=ff2_sf}
C {lab_pin.sym} 1560 1110 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1560 1140 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 1520 1140 0 0 {name=l168 lab=rst_n_i}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1260 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l169 lab=ff2_sf}
C {lab_pin.sym} 1420 1290 0 0 {name=l170 lab=ff2_x2}
C {lab_pin.sym} 1420 1260 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1380 1260 0 0 {name=l172 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1380 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 0 {name=l173 lab=ff2_x2}
C {lab_pin.sym} 1420 1410 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 1420 1380 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1380 1380 0 0 {name=l176 lab=rst_n_i}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1140 0 0 {name=M45 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l177 lab=ff2_s}
C {lab_pin.sym} 1720 1110 0 0 {name=l178 lab=ff2_sf}
C {lab_pin.sym} 1720 1140 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1680 1140 0 0 {name=l180 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1260 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 0 {name=l181 lab=ff2_sf}
C {lab_pin.sym} 1720 1290 0 0 {name=l182 lab=ff2_s}
C {lab_pin.sym} 1720 1260 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1680 1260 0 0 {name=l184 lab=ck_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=M47 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l185 lab=d1}
C {lab_pin.sym} 20 1710 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 20 1740 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} -20 1740 0 0 {name=l188 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l189 lab=d1}
C {lab_pin.sym} 20 1890 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 20 1860 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} -20 1860 0 0 {name=l192 lab=q2}
C {sky130_fd_pr/pfet_01v8.sym} 300 1740 0 0 {name=M49 L=0.15 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l193 lab=CK4}
C {lab_pin.sym} 320 1710 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 320 1740 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 280 1740 0 0 {name=l196 lab=q1_n}
C {sky130_fd_pr/nfet_01v8.sym} 300 1860 0 0 {name=M50 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l197 lab=CK4}
C {lab_pin.sym} 320 1890 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 320 1860 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 280 1860 0 0 {name=l200 lab=q1_n}
