# Closing the first lane: behavioural twins, then transistors block by block

The lane bench (benches/lane/run_lane.py) was first closed on the behavioural twins of all ten
leaves (benches/behavioural), then each leaf was swapped for its transistor schematic, one at a
time, with the other leaves still twins, and at last all together. Each row is one run of
`build/venv/bin/python benches/lane/run_lane.py --dev FOLDER --twins ...` at tt (1.8 V, 27 C),
300 bits sent, 256 compared (32 CK250 periods of D0 and D1), schematic netlists.
A swap that broke the lane has its note in docs/failures/. Rows 0 to 9 ran with the sparse
solver and a 5 ps step; the lane bench now runs KLU with a 10 ps step (benches/lane/run_lane.py).
The pi twin is a delay of 150 ps plus 15.625 ps a code, the transistor pi 449 ps at code 0 at tt
(benches/blocks/pi_tb.sp), so runs with the pi twin set PID=0 (`--set PID=0`) and those with the
transistor pi use the table's code; both put CKD about 151 ps after CKI.

| step | transistor leaves | errors / bits | monitor mismatches / bits | eye at the sampler input | energy |
|---|---|---|---|---|---|
| 0 | none (all twins) | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.19 pJ/bit (twins draw only bias) |
| 1 | rx_pad | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.19 pJ/bit |
| 2 | rx_term | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.21 pJ/bit |
| 3 | rx_bias | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.22 pJ/bit |
| 4 | div4 | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.44 pJ/bit |
| 5 | demux4 | 0 / 256 | 0 / 128 | 251 mV, 0.91 UI | 0.67 pJ/bit |
| 6 | ctle | 0 / 256 | 0 / 128 | 343 mV, 0.84 UI | 3.48 pJ/bit |
| 7 | sa (its DACs and pi still twins; pi twin at code 0) | 0 / 256 | 0 / 128 | 349 mV, 0.83 UI | 4.83 pJ/bit |
| 8 | sa, sa_dac5, sa_dac7 (pi still a twin, at code 0) | 0 / 256 | 0 / 128 | 349 mV, 0.83 UI | 5.12 pJ/bit |
| 9 | pi alone over step 6 (sa and its DACs twins; pi at code 45) | 0 / 256 | 0 / 128 | 344 mV, 0.84 UI | 7.27 pJ/bit |
| 10 | every leaf (pi at code 45) | 0 / 256 | 0 / 128 | 346 mV, 0.83 UI | 8.34 pJ/bit |
