v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_pad: one receiver pad, its ESD pair and the route to the termination.

Topology
- D1 n+/p-well ESD diode (diode_pw2nd_05v5_esd): anode VSS, cathode PAD. It clamps PAD below
  VSS; a positive zap against VSS goes through D2 to VDD and the ring's supply clamp (not in
  this block).
- D2 p+/n-well ESD diode (diode_pd2nw_05v5_esd): anode PAD, cathode VDD. It clamps PAD above VDD.
- C1 MIM capacitor (cap_mim_m3_1) from PAD to VSS, standing for the pad plate's capacitance to
  the substrate.
- R1 metal route (res_generic_m4, 5 um wide, 100 um long, 0.92 ohm at 27 C) from PAD to INT, the
  node that the termination and the first ctle stage see.

Operating point (tt, 1.8 V, 27 C): PAD and INT at the input common mode that rx_term sets,
1.246 V; D1 reverse biased by 1.25 V, D2 by 0.55 V; no DC current (diode leakage, about 1 pA at
27 C and 0.2 nA at 100 C).

Sizes and reasons
- D1, D2: each 6 fingers of 9 um x 1 um of junction, 54 um2 and 120 um of perimeter. An ESD
  diode's current scales with its perimeter: at about 10 mA per um it carries the 1.3 A peak of
  a 2 kV human-body-model zap, with about 0.8 V on the junction and 1.5 V on the model's 1.11 ohm
  series resistance (an estimate; no ESD event was simulated). The ESD models are used, not the
  plain junction diodes: those carry a series resistance of picoohms whose round-off puts tens
  of uA of false current and about a millivolt of noise on the pad.
- At the operating point D1 is about 77 fF and D2 about 60 fF (tt); C1, W = L = 5.48 um, is
  63 fF, the rest of the budget: about the plate of a 60 um pad with its metal stack.
- Total at PAD: 200 fF at tt, 221 fF at ss, 181 fF at ff (pad_cap_ff of
  benches/blocks/rx_pad_tb.sp): the kit's junction capacitance moves by about 15 % at the
  corners.
- Clamp voltages at 10 mA: PAD at VDD + 0.92 V and at VSS - 0.83 V (tt).
- R1: a route, small against the 50 ohm of the termination (under 1 % of the 100 ohm seen
  from the board, 1.15 ohm at 100 C) and enough to tell INT from PAD} -700 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=54
perim=120
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=PAD}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/diode.sym} 400 0 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=54
perim=120
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=PAD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.48 L=5.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=PAD}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_generic_m4.sym} 800 0 0 0 {name=R1
W=5
L=100
model=res_generic_m4
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=PAD}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=INT}
C {iopin.sym} -200 0 0 0 {name=p1 lab=PAD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=INT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
