# rtl: a mirrored scan phase that the logic bench passed

**Version that failed.** The scan check of the logic bench, its model judged at the monitor code
that rx_digital actually drove (recorded each dwell cycle), with no check of that code.

**What was seen.** A copy of the project with rx_digital's monitor target written
`pid - mon_ph` in place of `pid + mon_ph` (the scan's phase mirrored about the data code):
`tb/run_logic.py` there gave failures = 0. The same trial with the threshold's sign reversed in
rx_scan was caught (scan.top 20 codes off, scan.right 6, scan.left 4: failures = 3).

**Cause.** The model followed the monitor code that the logic drove, so a map mirrored in phase
was judged against a model mirrored the same way; nothing held the code to the point's phase.

**Fix.** `scan.monitor_code`: at every recorded dwell cycle the monitor code must be the data
code plus the point's phase offset, or one step from it (the cycle after a data code step).
The mirrored copy then failed it (failures = 1); the clean tree passes (85 checks, 0 failures).
