# lane at ss: no CKD for the first 6 ns, and a reset timed for tt

**Version that failed.** benches/lane/run_lane.py with the quadrature clocks as PULSE sources
from their rail levels (CKI and CKQ low, CKIB and CKQB high until their first edge at 1 ns) and
one delay from CKI to CKD (151 ps) timing the reset at every corner.

**What was seen.** `signoff sim signoff/lane.toml lane --corner ss`: the bench stopped with
"RSTB rose 1356 ps before CKD". The waveform table showed CKD flat until 7.27 ns, then edges
that drifted from 8.215 to 14.155 ns (60 ps over six periods) before settling. At ff the run
passed but CKD stood 52 ps early of the eye's best phase at code 50.

**Cause.** The interpolator's pair gates are AC coupled (20 fF to the clock, 27 fF to VSS) and
biased through 199 kohm, a time constant of about 9 ns. With the clocks at their rails at the
operating point, each coupled gate started about 0.38 V off its running average (the clock's
0.9 V from its mean through the 20 / 47 divider), more than half of its 0.6 V swing, so the
pairs stayed unbalanced until the gates had settled; at ss this held CKD still for 6 ns.
The pi's delay also moves by 149 ps from ss to ff (benches/blocks/pi_tb.sp), so a code and a
reset time fixed at tt put the ss and ff reset 310 to 316 ps before CKD, at the edge of the 200
to 320 ps that rx_slice asks for.

**Fix.** The bench's clocks idle at mid-rail until 250 ps before their first edge (the
operating point is then the running average of the coupled gates, as once the clocks have run
a while), and the stated table gives each corner its data code and its CKI-to-CKD delay, as
the CDR would set the code (tt 45 / 167 ps, ss 40 / 185 ps, ff 53 / 192 ps). At ss the lane
then compared 256 bits with 0 errors; CKD stood 4 ps from the best phase.

**Since.** The stated table and its per-corner reset times are gone: each div4 now retimes the
reset's release on its own clock (docs/failures/div4-retime-r1-late.md, rx_slice's header), the
lane releases RSTB at one moment at every corner, and the codes come from the logic trained on
the model of the corner (benches/lane/run_lane.py).
