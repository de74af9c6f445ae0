# rtl: SCAN_POINT reported the threshold offset that the DAC could not give

**Version that failed.** rx_scan reporting the grid's threshold offset (thr_q) in SCAN_POINT
while the DAC code it drove was the trimmed zero plus that offset clamped to 0..127.

**What was seen.** The logic bench's new `scan_clamp` case, on a copy with that scan: a point
asked 5 codes beyond the DAC's top (offset 80 at a trimmed zero of 52) read back as (0, 80);
the DAC had counted it at code 127, offset 75. Below the bottom: asked -57, read -57, counted at
code 0 (-52). A map read off such points puts the clamped rows at thresholds never applied.

**Cause.** The offset was reported from the grid, not from the code the point was counted at.

**Fix.** rx_scan registers beside its DAC code the offset that code stands for (the offset,
or -zero or 127 - zero where it clamps) and reports that: `scan_clamp.top` (0, 75) and
`scan_clamp.bottom` (0, -52) pass; rx_scan rule 4 holds every reported point's offset to the
DAC code its words were counted at minus the trimmed zero.
