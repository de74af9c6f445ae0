# rtl: a scan grid inside the eye

**Version that failed.** The logic bench's scan on a grid of threshold offsets -48 to +48 DAC
codes (about +/-154 mV) about the monitor's trimmed zero, 16 phases of 2 codes, and the edges
compared at the data phase and the zero threshold only.

**What was seen.** `tb/run_logic.py`: `scan.top` and `scan.bottom` found no edge, on the scan or
on the model ("turns non-zero at None"): 2 failures. The phase edges agreed (14 and -14 codes).

**Cause.** The model's eye at the data phase is open by about 175 mV below and more above
(`eye_centre` margins), beyond the grid's reach. The grid stood for the specification's
+/-150 mV of scan range, which is a range the scan must reach, not where the eye's edges lie.

**Fix.** The grid now spans what the monitor's DAC reaches about its zero (52 with the stated
+40 mV offset): -52 to +72 codes in steps of 4, and the edges are compared in every phase column
(top, bottom) and every threshold row (left, right), not at one point.
