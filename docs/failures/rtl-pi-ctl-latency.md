# The interpolators' control flops added a cycle to the CDR's loop

Seen: with the interpolator's decoder moved into the logic (rtl/rx_pi_ctl.sv), its first
version registered the decoding of the code registers' outputs (rx_cdr's code_q, rx_digital's
pim_q). The control words then followed the codes one clk125 cycle (8 ns) late: one more update
in the bang-bang loop. tests/test_scan_eye.py's scan on model/nominal.py's parameters read an
eye 0.875 UI wide against the model's 0.943 UI (limit: 2 codes, 0.0625 UI), 2.2 codes narrower;
the logic bench still passed.

Cause: a loop delay widens a bang-bang loop's dither. The data code dithered further about its
lock point, so the monitor, which follows the data code plus its offset, scanned a wider spread
of phases at each point, and the scan's edges closed in.

Fix: each control register takes the decoding of its code register's next value (rx_cdr's
code_next_o and edge_code_next_o, rx_digital's pim_next), on the same edge as the code
register: the control words are always the decoding of the codes, with no latency added. The
scan test passes again, and the logic bench's cdr_lock case now checks, every cycle of its
centre window, that the three control words read back (benches/lib/pi_controls.py) as the data
code, the data code + 16 and the monitor's code.
