# Closing the first lane: behavioural twins, then transistors block by block

The lane bench (benches/lane/run_lane.py) was first closed on the behavioural twins of all ten
leaves (benches/behavioural), then each leaf was swapped for its transistor schematic, one at a
time, with the other leaves still twins, and at last all together. Each row is one run of
`build/venv/bin/python benches/lane/run_lane.py --dev FOLDER --twins ...` at tt (1.8 V, 27 C),
300 bits sent, 256 compared (32 CK250 periods of D0 and D1), schematic netlists.
A swap that broke the lane has its note in docs/failures/. Rows 0 to 9 ran with the sparse
solver and a 5 ps step; the lane bench later ran KLU with a 10 ps step, and now a 20 ps largest
step with smooth clock sources (benches/lane/run_lane.py, docs/failures/ci-time.md).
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

## The second lane: repaired leaves, on the codes the logic found

After the first lane stood, the leaves were repaired one block at a time (each
repair has its note in docs/failures/): the ctle re-split into two cells (ctle, ctle2) with a
common-mode loop; the sa's output latch made race-free, its trim pair and latch widened; the
DACs' steps and reach resized; the pi made glitch-free (thermometer units, clock swaps at zero
weight, the code retimed by its own output); each div4's reset release retimed on its own clock.
The stated table of codes and reset times went: the lane bench now measures the blocks at its
corner, builds the model, trains rx_digital on it in Icarus, and runs the transistors at the
codes and trims that the logic found.

| step | run | tt | ss | ff |
|---|---|---|---|---|
| 11 | the re-split ctle cells, every other leaf as in step 10, the stated table's codes (a copy of the bench of step 10 with signoff's corner headers) | 0 / 256, 330.5 mV, 0.93 UI, 8.45 pJ/bit | 0 / 256, 367.1 mV, 0.89 UI, 6.95 pJ/bit | 0 / 256, 261.8 mV, 0.96 UI, 11.14 pJ/bit |
| 12 | every repaired leaf, the logic's codes (`signoff sim signoff/lane.toml lane`, all three corners) | 0 / 256, 330.9 mV, 0.93 UI, 9.20 pJ/bit; codes (data / edge / monitor) 14 / 30 / 14, trims 16 | 0 / 256, 355.9 mV, 0.88 UI, 7.65 pJ/bit; codes 10 / 26 / 10 | 0 / 256, 260.2 mV, 0.96 UI, 11.98 pJ/bit; codes 52 / 4 / 53 |

In step 12 the decision-instant eye was 306.3 / 351.5 / 248.2 mV, D0 decided 51 / 40 / 41 ps
before the ngspice eye's best phase (sample_offset_ps; its cause is not yet separated: the
model's timing reference, the aperture, or the loop's lock point), and the model's noiseless eye over the same
bits was within 3.9 / 7.3 / 2.9 % of the lane's height and 0.6 / 1.1 / 0.3 % of its width.
