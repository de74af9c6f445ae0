# rtl: scan edges against a model that stood still

**Version that failed.** The scan's edges compared with the model's map at one data code (the
circular mean of the codes read while the scan ran), then with the model at every code seen
while polling, a point marked when any of them gave a mismatch.

**What was seen.** `tb/run_logic.py`: at the mean code, `scan.bottom` was 8 DAC codes (two grid
steps) off in the column at phase -12; with every polled code, `scan.top` 12 codes off at
phase -10 (the scan's edge at +36, the model's at +24). With the codes recorded in the dwell
only, every edge lay within one grid step, but several exactly one step inside the band.

**Cause.** The CDR dithers about one code each way while the scan counts, and on the eye's
slopes the inner levels move 20 to 25 mV a code, about two grid steps. One code is too narrow a
model; every polled code (settling and reporting included) is too wide, since a code held for a
cycle or two rarely meets the worst pattern. The last step was noise: the link run alone at
data code 17, phase +6 and threshold +44 had its lowest one 1.5 mV above the threshold, and
counted one mismatch with the stated 1.1 mV of noise, none without it.

**Fix.** A coroutine records, each 125 MHz cycle that rx_scan counts (its Dwell state), the
(data, monitor) code pair at the point being counted; the model's edge for a walk is a band from
the first point where a mismatch is possible at a pair seen there, with the stated noise and
jitter at 3 sigma, to the first where it is certain at every pair (`tb/measures.py scan_edges`,
`tb/cocotb_logic.py model_maps`), and the scan's edge must lie within one grid step of that
band. All four edges then fell within it (worst: 0, 0, 2 and 0 codes).
