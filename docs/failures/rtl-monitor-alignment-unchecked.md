# rtl: nothing checked that the monitor's nibble lines up with D0's

**Version that failed.** The logic after reset, trusting rx_slice's alignment (released with
PIM = PID, MQk = D0Qk) with nothing to see a monitor divider that counted a CKM period off.

**What was seen.** The logic bench's new `mon_align` case, with the bench's slice giving the
monitor's nibble one bit late (MQk the link's MQ(k - 1), as a monitor divider a period off
would), on a copy without the check: a scan started and read its point (STATUS scan_refused 0,
point ready 1); every point of such a map is compared with the data bit 2 UI away, and the map
looks like an eye 2 UI off.

**Cause.** No block compared the monitor with D0 where they must agree.

**Fix.** rtl/rx_mon_align.sv: with the monitor at phase offset 0 and its DAC at the trimmed
zero, the calibration done and the CDR locked, it compares each monitor bit with three D0 bits,
its own and those a period before and after, over windows of 16 words; it counts only windows
with at least 32 D0 transitions (a one-period slip mismatches its own bit that often, less
one), and flags aligned after 4 windows of at most 4 mismatches with its own bit, misaligned
after 4 of at least 16 with its own and at most 4 with one a period away (STATUS[13], [14]);
rx_scan refuses a start while misaligned (STATUS[15]). In the bench (`mon_align`): aligned
flagged 109 cycles after the CDR's lock and a scan taken; one bit late flagged misaligned 109
cycles after it (the late window's mismatches equal its transitions, 64 or 65 of 128) and the
scan refused; on the dead link, and with the far end idle from the CDR's lock on (the CDR's flag
still up for 255 cycles), neither flag. A first version judged the own bit alone; at idle the
model's D0 decided one value nearly always (0 to 4 transitions a window), so that case did not
tell the two apart, but a monitor that decides on noise disagrees with its own bit without
agreeing with a shifted one, and is now left undecided.
