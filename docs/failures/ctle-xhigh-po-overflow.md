# ctle: an xhigh_po sense resistor overflowed in the lane's operating point

**What failed.** With the common-mode sense resistors R6/R7 and the reference divider R8/R9 in
res_xhigh_po_0p35 (L = 7, 50 and 64 um), the lane bench at ff (benches/lane/run_lane.py, schematic,
1.89 V 0 C, res and cap low) ran its transient to the end, but its log held
`Error: 5.98465e+260, 2 out of range for ^ in line b.xslice.xafe.xctle1.xr7.x0.brbody`, printed
while ngspice stepped gmin for the operating point, and the bench refused the run. The block
benches and the lane at tt and ss had shown no such line.

**Cause.** The kit's xhigh_po body is a voltage-dependent resistor whose value holds
(bq2 |V| Efac)^2 with Efac = 1/L; during the operating point's first iterations a node voltage far
outside the rails made the power overflow. The high_po body is a plain linear resistor model.

**Fix.** R6/R7 res_high_po_0p35 L = 43 um (about 40 kohm), R8/R9 res_high_po_0p35 L = 158 and 195 um
(a ratio of 0.81, 4 uA through them). VREF 1.293 / 1.285 / 1.278 V, output CM 1.281 / 1.270 /
1.265 V (tt / ss / ff), within 1 mV of the xhigh_po version; the eye and cursors moved by under
3 mV (benches/blocks/ctle_tb.sp and ctle_pulse.sp at tt, ss, ff, before and after).

**Runs.** The lane bench at ff with its environment set directly (signoff's netlist does not hold
ctle2 yet), before and after; the block benches at tt, ss and ff after.
