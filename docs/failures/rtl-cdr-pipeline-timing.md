# rtl: the CDR loop in one clk125 cycle, 27 ns long at ss

**Version that failed.** rx_cdr as of 0d661c3: the word's votes, two 16-bit popcounts and their
compare (pd), then freq +/- ki with its saturation, the clamped increment and acc + inc with the
code step, all in one cycle from the gearbox's word register, and rx_pi_ctl decoding the code's
next value behind them.

**What was seen.** A quick estimate (Yosys and OpenROAD global placement with repair_design at
ss_100C_1v60, 5 % derate, ideal clocks; no clock tree, no timing repair, no routing) gave the
clk125 group -27.22 ns worst setup: gearbox word -> votes -> popcounts -> loop filter -> acc ->
code -> decode into u_pid_ctl.ctl_q, 34.9 ns against 7.6. Other CDR endpoints: u_pie_ctl -26.4,
code_q -23.8, acc_q -23.2, freq_q -16.0, locked_q -11.4, sum_q -10.8, u_pim_ctl -4.7, pim_q -3.1.

**Cause.** Besides the depth, each addition reached the netlist as a ripple chain: the
synthesis' first, area-minded mapping folds Yosys's Brent-Kung carries into a chain of maj3
cells, about 0.93 ns a bit at ss. A lone 16-bit accumulator with its saturation gave -8.9 ns
slack in the same estimate; a first pipeline as the loop's three stages (the vote registered,
the integral word and the clamped increment chosen among the three votes' words, acc + inc_q)
still gave -8.8 ns (inc_q), -8.0 (freq_q), -4.2 (pd_q).

**Fix.** rtl/rx_cdr.sv's header: three stages, the vote registered as its partial sums (groups
of four edges, three of them carry-saved), pd formed in stage 2 beside the words of the three
votes, which it selects; the additions as 16-bit parallel-prefix adders whose levels are kept
as nets; the integral word held offset by 2^15 and the accumulator held less one, so that every
saturation, clamp and code step is a carry out of 16 bits rather than a compare after the sum;
the code register's step chosen last, by the accumulator's carry, between two steps made early,
and rx_pi_ctl choosing between words stepped from the code's own decoding; the edge code in a
register of its own; rx_digital's monitor gap as one carry-save level and a lookahead. The lock
window is judged a cycle later from its registered sums.

The added latency is two updates. A third (pd registered whole) was tried in a copy: the scan on
model/nominal.py's parameters (tests/test_scan_eye.py's run) then read an eye 2.19 codes
narrower than the model's (limit 2); with the two kept it reads 1.19 codes narrower, with none
(0d661c3) 0.19. The logic bench's new case at +/-700 ppm reaches its frequency in 1080 and 1084
updates, against 1012 .. 1148 from the loop's equations (tb/cdr_model.py).

Not fixed: the scan of a rectangular pulse (tests/test_scan_pulse.py, the width the whole UI
less the CDR's dither, at least 30 codes) reads 29 codes with the two updates, 30 before
(0d661c3, at its limit). With the link's seed moved (2 and 3, copies, not the test's) the two
updates give 28 and 29, 0d661c3 30 and 30. Copies with one update (the vote's partial sums and
the loop's update in the cycle after, the three phase words chosen by the vote): with the
increment taking the integral word of the update before, 29, 30, 30 at seeds 1, 2, 3; with the
increment from this cycle's integral word as the equations have it (two additions in series
in the cycle, not met in the estimate), 30, 31, 30. One update with the equations exact needs
the increments of the next update made for each of this update's votes (F + ki * u + kp * v
and the saturated words for u, v = -1, 0, +1), not built; the one-update copy with the older
integral word gave the CDR paths -1.35 ns in the estimate.

The same estimate on the fixed tree (7bba7c5): the CDR's and the interpolator controls' endpoints
at -0.26 ns (u_cdr.inc_q: the vote's last sum and sign, then the 17-bit select of the clamped
increment with the clamp's fan-out), +0.01 (u_pim_ctl), +0.12 (u_pie_ctl), +0.25 (pim_q), +0.55
(the integral word), +0.63 (u_pid_ctl), +0.72 (the lock window's sum), +0.80 (the edge code),
+0.91 (stage 1's sums), +1.08 (pd_q), +1.11 (the code); the clk125 group's worst, -8.87 ns, is
rx_prbs_check's error counter. The +1.5 ns that the estimate should leave for the clock tree and
the routing is not reached on these paths: what remains is mostly the fan-out of late selects
and of weak flops (clock to Q 1.2 to 1.8 ns at a fan-out of 8 to 25), which the estimate does not
repair and the stock flow's timing repair sizes.
