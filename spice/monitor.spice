* monitor: the fifth, monitor sampler, which scans the eye while data flows. Its 7-bit
* threshold DAC sa_dac7 (offset binary, 64 = 0 mV, about 3.1 mV a code at the input: the mean
* step within the scan range 3.09 mV at tt in bench monitor, its largest 3.28 mV) sets the
* threshold and holds the monitor's offset trim too; its clock comes from its own pi.
*   INP/INN -> sa (on CK rising) -> QP -> demux4; sa_dac7 (M0..M6) -> TRP/TRN; div4
* Ports: as sampler, with M0..M6 (LSB first) in place of T0..T4 and no SYNC (CKR is CKM
* itself in the slice, RSTB is D0's RSTBO, already synchronous: div4's SYNC is tied low here;
* RSTBO unused).
* Floorplan (um; estimated, nothing is drawn), from the devices' area as in sampler.spice
* (benches/lib/footprint.py: three times the kit generators' device boxes, the MIMs over them):
* a block at the bottom of the sampler bank, 200 wide and 85 high, with sa_dac7's unit array below
* it reaching 120 um further left. Its top 25 um are a row as in sampler.spice (sa at the left
* end beside the input spine, demux4 and div4 behind it, 140 wide); below it sa_dac7 (52,700 um2:
* 680 MOS with 15,989 um2 of boxes and 4,511 of gate, its 34 high_po resistors 1,575 um2 of
* boxes, its four MIMs' 3,496 um2 of plate, CR's 50 x 50 the largest, over the MOS) in two
* parts: under the row a strip 200 x 60 with the seven bits' switch pairs and inverters along
* the row's lower edge, OP/ON along it and their load resistors at its left end under the sa's
* trim pair; below the strip (and below rx_bias, which stands left of it in rx_slice.spice) the
* unit sinks, each two devices in series, and dummies in an array 320 x 132 with the current
* mirror and the reference loop's replica resistors at its ends (the 200 x 192 of the single
* units before: docs/failures/monitor-scan-range-mismatch.md). Wire loads (C_WL_*) from it,
* 0.2 fF a um of route plus 2 fF of pins:
*   QP, QN, CK4, CK and CKR as in sampler.spice, the row being the same;
*   TRP/TRN: from the DAC's output at the switch strip's left end up to the trim pair, 15 um,
*   plus OP/ON along the strip to its switch pairs, 200 um (the DAC's own wiring, standing here
*   until it is drawn): 215 um and the pins, 45 fF each.
.subckt monitor INP INN CK CKR RSTB M0 M1 M2 M3 M4 M5 M6 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac M0 M1 M2 M3 M4 M5 M6 TRP TRN IB VDD VSS sa_dac7
xdiv CK CKR RSTB VSS CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 6f
C_WL_QN QN VSS 6f
C_WL_TRP TRP VSS 45f
C_WL_TRN TRN VSS 45f
C_WL_CK4 CK4 VSS 8f
C_WL_CK CK VSS 27f
C_WL_CKR CKR VSS 8f
.ends monitor
