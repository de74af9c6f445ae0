# rtl: the checker's, the scan's, the gearbox's and the calibration's paths at 125 MHz

**Version that failed.** rx_prbs_check with its 16 predictions, their popcount and a
subtract-and-compare saturation in one cycle; rx_scan with the monitor's popcount, its 16-bit
saturating sum, the trimmed zero plus the offset with its clamp (the DAC code, unregistered into
rx_digital's tm_q), the next point's add-and-compare and the walk's compare all in one cycle;
rx_gearbox selecting its slots with clk125 itself; rx_trim_search taking the majority of its
word, the step's increment and the end tests in the cycle of the word.

**What was seen.** A quick placement estimate (Yosys with abc -D 8000, OpenROAD global
placement and repair_design, ss_100C_1v60, a 5 % derate, ideal clocks; not part of the
project) on 0d661c3: the checker's error counter -7.48 ns, the scan's count -5.03, the gearbox's
slots -2.08 (clk125 reaching the select through its own tree), rx_digital's tm_q -2.77 (the
scan's DAC code), the trim search's code -0.59. At ss a full adder's carry takes about 0.9 ns,
so an 8- or 10-bit carry chain alone takes most of the period.

**Cause.** Arithmetic in series in one cycle, and a clock used as data.

**Fix.** Registers between the steps, with the latency stated in each block's header: the
checker's mismatches, their two bytes' popcounts, their sum and the counter (3 cycles to the
count, the lock taken on probation a word later), the counter a 6-bit low part and a 10-bit high
part whose + 1 is registered ahead; the same split count in rx_scan, its popcount two stages, its
DAC code three (the first counted word still 24 ns after the DAC's pins moved), its next point
and walk direction registered ahead; the gearbox's select its own toggle flop on CK250 falling
(four copies); the trim search's step codes and end tests registered during the settling, its 9
cycles a step kept. The same estimate on the repaired tree: the checker +2.03,
the scan +1.99, the gearbox's slots +1.58, tm_q +4.13, the calibration +1.95 (the worst of its
five searches; it moved between +1.3 and +2.0 from one netlist to the next), rx_mon_align +2.96.
The gearbox's word register stands at +0.97: a path of half a CK250 period (2 ns) from the
slots, wires alone, set by the flops' clock-to-Q and setup (slot A's flops are written only
while clk125 is high, 6 ns ahead, but are clocked at every CK250 falling edge, so the estimate
times them at 2 ns too). On the way, rx_scan's rule 8 (the DAC code against the
trimmed zero plus the offset, clamped) caught the first split adder taking the offset's high
bits as unsigned (`6'(thr_b_q[7:4])`): codes of 127 where the clamp gave 0; the bits are now
sign-extended.
