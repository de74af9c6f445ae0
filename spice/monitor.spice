* monitor: the fifth, monitor sampler, which scans the eye while data flows. Its 7-bit
* threshold DAC sa_dac7 (offset binary, 64 = 0 mV, about 3 mV a code at the input) sets the
* threshold and holds the monitor's offset trim too; its clock comes from its own pi.
*   INP/INN -> sa (on CK rising) -> QP -> demux4; sa_dac7 (M0..M6) -> TRP/TRN; div4
* Ports: as sampler, with M0..M6 (LSB first) in place of T0..T4 and no SYNC (CKR is CKM
* itself in the slice, RSTB is D0's RSTBO, already synchronous: div4's SYNC is tied low here;
* RSTBO unused).
* Floorplan (um; estimated, nothing is drawn): an 80 x 140 block at the bottom of the sampler
* bank. Its top 25 um are a row as in sampler.spice (sa at the left edge beside the input spine,
* div4 and demux4 behind it, 60 wide); below it sa_dac7, 80 x 115 (its sheet's estimate): the
* strip of its 31 segments and two bits (switches, decoder gates) along the row's lower edge,
* 80 x 18, with OP/ON along it and their resistors and filter capacitors at its left end, under
* the sa's trim pair; the common-mode branch beside them, 80 x 12; the array of 178 unit sinks
* and its dummies below, 80 x 85 with its routing channels, the MIM capacitors CP/CN/CC above it.
* Wire loads (C_WL_*) from it, 0.2 fF a um of route plus 2 fF of pins:
*   QP 10 um (4 fF); QN 10 um to a stub of the same length (4 fF); CK4 div4 -> demux4 10 um
*   (4 fF); CK inside the row, sa + div4 + demux4, 40 um (10 fF); CKR to div4 10 um (4 fF):
*   as in sampler.spice, the row being the same;
*   TRP/TRN: from the DAC's output at the segment strip's left end up to the trim pair, 15 um,
*   plus OP/ON along the strip to its 33 switch pairs, 80 um (the DAC's own wiring, standing
*   here until it is drawn): 95 um and the pins, 21 fF each.
.subckt monitor INP INN CK CKR RSTB M0 M1 M2 M3 M4 M5 M6 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac M0 M1 M2 M3 M4 M5 M6 TRP TRN IB VDD VSS sa_dac7
xdiv CK CKR RSTB VSS CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 4f
C_WL_QN QN VSS 4f
C_WL_TRP TRP VSS 21f
C_WL_TRN TRN VSS 21f
C_WL_CK4 CK4 VSS 4f
C_WL_CK CK VSS 10f
C_WL_CKR CKR VSS 4f
.ends monitor
