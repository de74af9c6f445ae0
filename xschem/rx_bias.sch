v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_bias: mirrors the 20 uA reference IREF to ten 20 uA outputs, one for each block's IB port.

Topology
- MN0: diode-connected nfet into which the 20 uA of IREF is pushed from outside.
- MN1, MN2: nfet mirror outputs of MN0, 20 uA each. MN1 feeds the pmos input branch, MN2 the
  cascode bias.
- MP0 + MC0: pmos input branch, a mirror device and its cascode; the diode connection is taken
  from the cascode drain (PG), so MP0 works at the same drain voltage as every output device
  (wide-swing cascode mirror).
- MB: diode-connected pmos with a sixteenth of the cascode's W/L, driven by MN2: it makes PCAS,
  the gate of all cascodes, about one overdrive below the mirror gates' level.
- MP1..MP10 + MC1..MC10: ten cascoded pmos outputs, each sourcing 20 uA out of its IB_* pin into
  the diode-connected nfet of its block (V(IB) 0.45 to 0.9 V); IB_CTLE1 and IB_CTLE2 go instead into
  each ctle stage's Vgs multiplier, its common-mode reference, at 1.28 to 1.29 V (ctle_vref_v of
  benches/blocks/ctle_tb.sp), inside the 1 % compliance below.
  IB_CTLE1, IB_CTLE2: the two ctle stages; IB_PID, IB_PIE, IB_PIM: the data, edge and monitor
  interpolators; IB_TD0, IB_TD1, IB_TE0, IB_TE1: the sa_dac5 of the data and edge samplers;
  IB_TM: the monitor's sa_dac7.
No loop, so no start-up circuit: with IREF present every branch is defined.

Operating point (tt 1.8 V 27 C / ss 1.71 V 100 C / ff 1.89 V 0 C, outputs into nfet W=2 L=1 diodes)
- V(IREF) 0.736 / 0.731 / 0.729 V; PG 0.669 / 0.678 / 0.729 V; PCAS 0.440 / 0.415 / 0.515 V.
- Output mirror devices: |Vds| 0.27 / 0.31 / 0.26 V against a Vdsat of 0.12 / 0.14 / 0.11 V;
  cascodes Vdsat 0.10 / 0.11 / 0.09 V.
- Output current 19.95 / 19.96 / 20.00 uA; 110 Mohm output resistance; within 1 % up to
  V(IB) = 1.57 / 1.46 / 1.67 V. VDD current 240 uA (20 uA input branch, 20 uA cascode bias,
  10 x 20 uA outputs), IREF's 20 uA besides.

Sizes and reasons
- MN0, MN1, MN2: W=16 L=4 (2 fingers). A long channel makes the mirror ratio insensitive to the
  drain voltage difference between MN0 (V(IREF)) and MN1 (PG), about 70 mV here; W/L = 4 puts
  V(IREF) near 0.73 V with a Vdsat of 0.18 V, so MN2 stays saturated with PCAS at 0.41 V (ss).
- MP0..MP10: W=80 L=2 (8 fingers). The kit pmos has |Vth| near 1.05 V at this length: W/L = 40
  keeps the overdrive near 0.12 V so that a cascode still fits under VDD - 0.9 V = 0.81 V at ss;
  160 um2 of gate a device keeps the mismatch of the outputs near 1 % (one sigma, estimate).
- MC0..MC10: W=40 L=0.5 (4 fingers): short enough for a small Vdsat (0.1 V), long enough for
  gain; the output resistance is the cascode's gain times that of MP.
- MB: W=10 L=2 (2 fingers), W/L = 5 against the cascode's 80: its larger Vsg places PCAS so that
  the mirror devices keep |Vds| about twice their Vdsat at every corner.} -900 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MN0 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -580 430 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -620 400 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} -580 400 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MN2 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l5 lab=PCAS}
C {lab_pin.sym} -380 430 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 400 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} -380 400 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MN1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l9 lab=PG}
C {lab_pin.sym} -180 430 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -220 400 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} -180 400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MB L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -380 30 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} -420 0 0 0 {name=l15 lab=PCAS}
C {lab_pin.sym} -380 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP0 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -180 30 0 0 {name=l18 lab=ps0}
C {lab_pin.sym} -220 0 0 0 {name=l19 lab=PG}
C {lab_pin.sym} -180 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MC0 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l21 lab=ps0}
C {lab_pin.sym} -180 180 0 0 {name=l22 lab=PG}
C {lab_pin.sym} -220 150 0 0 {name=l23 lab=PCAS}
C {lab_pin.sym} -180 150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=l26 lab=ps1}
C {lab_pin.sym} 80 0 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 120 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MC1 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l29 lab=ps1}
C {lab_pin.sym} 120 180 0 0 {name=l30 lab=IB_CTLE1}
C {lab_pin.sym} 80 150 0 0 {name=l31 lab=PCAS}
C {lab_pin.sym} 120 150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l34 lab=ps2}
C {lab_pin.sym} 280 0 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MC2 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l37 lab=ps2}
C {lab_pin.sym} 320 180 0 0 {name=l38 lab=IB_CTLE2}
C {lab_pin.sym} 280 150 0 0 {name=l39 lab=PCAS}
C {lab_pin.sym} 320 150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l42 lab=ps3}
C {lab_pin.sym} 480 0 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 520 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MC3 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l45 lab=ps3}
C {lab_pin.sym} 520 180 0 0 {name=l46 lab=IB_PID}
C {lab_pin.sym} 480 150 0 0 {name=l47 lab=PCAS}
C {lab_pin.sym} 520 150 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP4 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l50 lab=ps4}
C {lab_pin.sym} 680 0 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 720 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MC4 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l53 lab=ps4}
C {lab_pin.sym} 720 180 0 0 {name=l54 lab=IB_PIE}
C {lab_pin.sym} 680 150 0 0 {name=l55 lab=PCAS}
C {lab_pin.sym} 720 150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l58 lab=ps5}
C {lab_pin.sym} 880 0 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 920 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MC5 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l61 lab=ps5}
C {lab_pin.sym} 920 180 0 0 {name=l62 lab=IB_PIM}
C {lab_pin.sym} 880 150 0 0 {name=l63 lab=PCAS}
C {lab_pin.sym} 920 150 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP6 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l66 lab=ps6}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=PG}
C {lab_pin.sym} 1120 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MC6 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l69 lab=ps6}
C {lab_pin.sym} 1120 180 0 0 {name=l70 lab=IB_TD0}
C {lab_pin.sym} 1080 150 0 0 {name=l71 lab=PCAS}
C {lab_pin.sym} 1120 150 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP7 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l74 lab=ps7}
C {lab_pin.sym} 1280 0 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 1320 0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=MC7 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l77 lab=ps7}
C {lab_pin.sym} 1320 180 0 0 {name=l78 lab=IB_TD1}
C {lab_pin.sym} 1280 150 0 0 {name=l79 lab=PCAS}
C {lab_pin.sym} 1320 150 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP8 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l82 lab=ps8}
C {lab_pin.sym} 1480 0 0 0 {name=l83 lab=PG}
C {lab_pin.sym} 1520 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MC8 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l85 lab=ps8}
C {lab_pin.sym} 1520 180 0 0 {name=l86 lab=IB_TE0}
C {lab_pin.sym} 1480 150 0 0 {name=l87 lab=PCAS}
C {lab_pin.sym} 1520 150 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP9 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=l90 lab=ps9}
C {lab_pin.sym} 1680 0 0 0 {name=l91 lab=PG}
C {lab_pin.sym} 1720 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=MC9 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 120 0 0 {name=l93 lab=ps9}
C {lab_pin.sym} 1720 180 0 0 {name=l94 lab=IB_TE1}
C {lab_pin.sym} 1680 150 0 0 {name=l95 lab=PCAS}
C {lab_pin.sym} 1720 150 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MP10 L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=l98 lab=ps10}
C {lab_pin.sym} 1880 0 0 0 {name=l99 lab=PG}
C {lab_pin.sym} 1920 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 150 0 0 {name=MC10 L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l101 lab=ps10}
C {lab_pin.sym} 1920 180 0 0 {name=l102 lab=IB_TM}
C {lab_pin.sym} 1880 150 0 0 {name=l103 lab=PCAS}
C {lab_pin.sym} 1920 150 0 0 {name=l104 lab=VDD}
C {ipin.sym} -900 300 0 0 {name=p1 lab=IREF}
C {opin.sym} 2300 -100 0 0 {name=p2 lab=IB_CTLE1}
C {opin.sym} 2300 -60 0 0 {name=p3 lab=IB_CTLE2}
C {opin.sym} 2300 -20 0 0 {name=p4 lab=IB_PID}
C {opin.sym} 2300 20 0 0 {name=p5 lab=IB_PIE}
C {opin.sym} 2300 60 0 0 {name=p6 lab=IB_PIM}
C {opin.sym} 2300 100 0 0 {name=p7 lab=IB_TD0}
C {opin.sym} 2300 140 0 0 {name=p8 lab=IB_TD1}
C {opin.sym} 2300 180 0 0 {name=p9 lab=IB_TE0}
C {opin.sym} 2300 220 0 0 {name=p10 lab=IB_TE1}
C {opin.sym} 2300 260 0 0 {name=p11 lab=IB_TM}
C {iopin.sym} -900 340 0 0 {name=p12 lab=VDD}
C {iopin.sym} -900 380 0 0 {name=p13 lab=VSS}
