* monitor: the fifth, monitor sampler, which scans the eye while data flows. Its 7-bit
* threshold DAC sa_dac7 (offset binary, 64 = 0 mV, about 3 mV a code at the input) sets the
* threshold and holds the monitor's offset trim too; its clock comes from its own pi.
*   INP/INN -> sa (on CK rising) -> QP -> demux4; sa_dac7 (M0..M6) -> TRP/TRN; div4
* Ports: as sampler, with M0..M6 (LSB first) in place of T0..T4 and no SYNC (CKR is CKM
* itself in the slice, RSTB is D0's RSTBO, already synchronous: div4's SYNC is tied low here;
* RSTBO unused).
* Wire loads as in sampler.spice (the same row, the DAC a little wider).
.subckt monitor INP INN CK CKR RSTB M0 M1 M2 M3 M4 M5 M6 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac M0 M1 M2 M3 M4 M5 M6 TRP TRN IB VDD VSS sa_dac7
xdiv CK CKR RSTB VSS CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 4f
C_WL_QN QN VSS 4f
C_WL_TRP TRP VSS 4f
C_WL_TRN TRN VSS 4f
C_WL_CK4 CK4 VSS 4f
C_WL_CK CK VSS 10f
C_WL_CKR CKR VSS 4f
.ends monitor
