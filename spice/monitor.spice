* monitor: the fifth, monitor sampler, which scans the eye while data flows. Its 7-bit
* threshold DAC sa_dac7 (offset binary, 64 = 0 mV, about 3 mV a code at the input) sets the
* threshold and holds the monitor's offset trim too; its clock comes from its own pi.
*   INP/INN -> sa (on CK rising) -> QP -> demux4; sa_dac7 (M0..M6) -> TRP/TRN; div4
* Ports: as sampler, with M0..M6 (LSB first) in place of T0..T4 and no SYNC (CKR is CKM
* itself in the slice, RSTB is D0's RSTBO, already synchronous: div4's SYNC is tied low here;
* RSTBO unused).
* Floorplan (um; estimated, nothing is drawn): an 80 x 135 block at the bottom of the sampler
* bank. Its top 25 um are a row as in sampler.spice (sa at the left edge beside the input spine,
* div4 and demux4 behind it, 60 wide); below it sa_dac7, 80 x 110: its 208 unit sinks of W=0.5
* L=20 (2080 um2 of gate; about 37 um2 a unit with its spacing, 7.7k um2) and dummies in an array
* 80 x 100 with the current mirror and the common-mode branch at its ends, the seven bits'
* switch pairs and inverters in a strip 80 x 10 along the row's lower edge, OP/ON along it and
* their resistors at its left end under the sa's trim pair, the MIM capacitors CP/CN (20 x 20)
* and CC (14 x 14) over the array. Wire loads (C_WL_*) from it, 0.2 fF a um of route plus 2 fF of
* pins:
*   QP 10 um (4 fF); QN 10 um to a stub of the same length (4 fF); CK4 div4 -> demux4 10 um
*   (4 fF); CK inside the row, sa + div4 + demux4, 40 um (10 fF); CKR to div4 10 um (4 fF):
*   as in sampler.spice, the row being the same;
*   TRP/TRN: from the DAC's output at the switch strip's left end up to the trim pair, 15 um,
*   plus OP/ON along the strip to its switch pairs, 60 um (the DAC's own wiring, standing here
*   until it is drawn): 75 um and the pins, 17 fF each.
.subckt monitor INP INN CK CKR RSTB M0 M1 M2 M3 M4 M5 M6 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac M0 M1 M2 M3 M4 M5 M6 TRP TRN IB VDD VSS sa_dac7
xdiv CK CKR RSTB VSS CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 4f
C_WL_QN QN VSS 4f
C_WL_TRP TRP VSS 17f
C_WL_TRN TRN VSS 17f
C_WL_CK4 CK4 VSS 4f
C_WL_CK CK VSS 10f
C_WL_CKR CKR VSS 4f
.ends monitor
