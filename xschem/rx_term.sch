v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: 100 ohm differential termination with a centre tap that sets the input common mode.

Topology
- RP, RN: two 50 ohm high-precision poly resistors (res_high_po), INP and INN to the centre tap CT.
- C1: MIM capacitor (cap_mim_m3_1) from CT to VSS, the AC ground of the centre tap for
  common-mode signals and supply noise.
- RT1..RT4 (VDD to CT) and RB1..RB9 (CT to VSS): a divider of 13 equal high-value poly units
  (res_high_po_0p35) that sets CT, and through RP and RN the DC level of INP and INN, at 9/13 of
  VDD. It is the only DC path of the inputs behind the board's coupling capacitors.

Operating point (tt, 1.8 V, 27 C): CT = INP = INN = 1.246 V (1.184 V at ss 1.71 V, 1.308 V at
ff 1.89 V: inside the 1.15 to 1.40 V that the ctle accepts); the divider draws 25.4 uA from VDD
(21.2 uA at ss, resistors high; 30.6 uA at ff, resistors low); no DC current in RP and RN once the
coupling capacitors are charged. Figures of this sheet: benches/blocks/rx_term_tb.sp, schematic,
at signoff's corners (tt; ss 1.71 V 100 C with res and cap high; ff 1.89 V 0 C with res and cap
low).

Sizes and reasons
- RP, RN: 4 parallel units of 5.73 um x 2.25 um each. A unit is 345.8 ohm.um / 5.885 um = 58.8
  ohm of heads (the two contact heads of the kit model) plus 325 ohm/sq x (2.25 + 0.247) um /
  5.73 um = 141.3 ohm of body: 200.1 ohm; four in parallel give 50.0 ohm, 100.0 ohm differential
  at 27 C. The heads are 29 % of it and have no temperature coefficient; the body rises by
  0.05 %/C. The cell's differential resistance (term_cell_ohm) is 100.1 ohm at tt, 116.9 ohm at
  ss and 85.4 ohm at ff: the kit's resistor corners, not temperature, set the spread (with nominal
  resistors, the ss and ff transistor sections alone, the cell gave 103.0 ohm at 100 C and
  99.4 ohm at 0 C). At the pads, with the pads' metal in series (term_ohm, the differential
  input resistance at DC): 102.0 / 119.5 / 86.8 ohm at tt / ss / ff. 23 um of total width keeps the signal current density low
  (4 mA peak, 0.2 mA/um) and the units lay out as four matched stripes a side. Their
  poly-to-substrate capacitance (about 10 fF at INP and at INN) adds to the 200 fF of the pad.
- Behind two rx_pad (200 fF each) and with the front end behind it (spice/rx_afe.spice: ctle,
  ctle2, the sampler bank's gates and wire), the differential input impedance at 1 GHz is
  101.4 - j7.8 ohm at tt (ss 118.3 - j12.2, ff 86.5 - j5.0 ohm); SDD11 at 1 / 2 / 4 GHz:
  -28.1 / -22.2 / -16.3 dB at tt, -19.9 / -17.8 / -13.8 dB at ss, -22.3 / -20.6 / -17.0 dB at ff.
  At ss and ff the DC resistance sets most of it (119.5 ohm alone gives -21.0 dB, 86.8 ohm
  -23.0 dB); towards 4 GHz the pads' and the front end's capacitance add to it.
- C1: 4 x 22 um x 22 um, 3.9 pF: 41 ohm at 1 GHz, 160 ohm at 250 MHz for the common mode;
  with the divider's 15 kohm it filters VDD noise on CT above 2.7 MHz. A differential signal
  does not use it (CT is a virtual ground for it).
- Divider: units of res_high_po_0p35, L = 4.5 um, 5.45 kohm each (717 ohm of heads, 4.73 kohm of
  body): 21.8 kohm above CT and 49.1 kohm below, 15.1 kohm at CT, 70.9 kohm from VDD to VSS. Equal
  units make the 9/13 ratio independent of the sheet resistance, of the heads and of temperature.
  Tens of kohm keep the divider's current small and its loading of the 50 ohm resistors
  negligible (0.2 % of the common-mode load).} -800 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RP
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=CT}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RN
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=CT}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=CT}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -250 0 0 {name=RT1
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -280 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 -220 0 0 {name=l10 lab=nt1}
C {lab_pin.sym} 780 -250 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -250 0 0 {name=RT2
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 950 -280 0 0 {name=l12 lab=nt1}
C {lab_pin.sym} 950 -220 0 0 {name=l13 lab=nt2}
C {lab_pin.sym} 930 -250 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -250 0 0 {name=RT3
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -280 0 0 {name=l15 lab=nt2}
C {lab_pin.sym} 1100 -220 0 0 {name=l16 lab=nt3}
C {lab_pin.sym} 1080 -250 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -250 0 0 {name=RT4
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1250 -280 0 0 {name=l18 lab=nt3}
C {lab_pin.sym} 1250 -220 0 0 {name=l19 lab=CT}
C {lab_pin.sym} 1230 -250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=RB1
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l21 lab=CT}
C {lab_pin.sym} 800 280 0 0 {name=l22 lab=nb1}
C {lab_pin.sym} 780 250 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 250 0 0 {name=RB2
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 950 220 0 0 {name=l24 lab=nb1}
C {lab_pin.sym} 950 280 0 0 {name=l25 lab=nb2}
C {lab_pin.sym} 930 250 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 250 0 0 {name=RB3
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 220 0 0 {name=l27 lab=nb2}
C {lab_pin.sym} 1100 280 0 0 {name=l28 lab=nb3}
C {lab_pin.sym} 1080 250 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 250 0 0 {name=RB4
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1250 220 0 0 {name=l30 lab=nb3}
C {lab_pin.sym} 1250 280 0 0 {name=l31 lab=nb4}
C {lab_pin.sym} 1230 250 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 250 0 0 {name=RB5
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 220 0 0 {name=l33 lab=nb4}
C {lab_pin.sym} 1400 280 0 0 {name=l34 lab=nb5}
C {lab_pin.sym} 1380 250 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 250 0 0 {name=RB6
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1550 220 0 0 {name=l36 lab=nb5}
C {lab_pin.sym} 1550 280 0 0 {name=l37 lab=nb6}
C {lab_pin.sym} 1530 250 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 250 0 0 {name=RB7
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 220 0 0 {name=l39 lab=nb6}
C {lab_pin.sym} 1700 280 0 0 {name=l40 lab=nb7}
C {lab_pin.sym} 1680 250 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1850 250 0 0 {name=RB8
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1850 220 0 0 {name=l42 lab=nb7}
C {lab_pin.sym} 1850 280 0 0 {name=l43 lab=nb8}
C {lab_pin.sym} 1830 250 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 250 0 0 {name=RB9
L=4.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 220 0 0 {name=l45 lab=nb8}
C {lab_pin.sym} 2000 280 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1980 250 0 0 {name=l47 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
