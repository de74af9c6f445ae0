# div4: the retimed reset R1 late, the monitor's data phase 90 ps from its step

Version that failed: the retiming div4 with a two-inverter input buffer on RSTB (n 0.42 / p 0.84
and n 0.42 / p 0.84 um) in front of the retiming flip-flops' clears, and RSTBO driven by
n 0.42 / p 0.84 then n 1.0 / p 2.0 um inverters.

Run that showed it: a one-moment deck of `benches/blocks/div4_align.py` at tt 1.8 V 27 C
(RSTB at 3.30 ns; R1 loaded by seven dividers and 22 fF): D0's rt1_q rose 104 ps after CKDB,
but the clear inside E0 (its input buffer's output) only 408 ps after CKDB. The monitor's
divider takes R1 on the first CKM rising edge after it; with CKM at the data phase (CKM = CKD)
that edge came 500 ps after CKDB, only 92 ps after R1, and the margin shrinks with the corner: at
ss 1.71 V 100 C, where the same path is slower, the step of the monitor's alignment (lag phi to
phi - 1 ns) would have moved onto the data phase itself, where the lane reads MQk = D0Qk.

Cause: four inverters and a loaded net between rt1 and the clears that it releases: R1 was
late by the two-inverter buffer that each divider put on its RSTB input, and by a small RSTBO
driver on about 60 fF.

Fix: the retiming flip-flops' NAND2 clears take RSTB directly (no input buffer; four NAND2
inputs, about 8 fF, on RSTB), and RSTBO is driven by n 0.84 / p 1.68 then n 2.0 / p 4.0 um
inverters. At ss (same bench, one moment, seven dividers on R1) R1 now crosses mid-supply
359 ps after CKDB, and the monitor at the data phase takes it 141 ps after that.
