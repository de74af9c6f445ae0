# rtl: the eye scan interlocked with neither the calibration nor the alignment check

**Version that failed.** rx_scan and rx_digital of a072eac: the scan read its grid's settings
(SCAN_PH, SCAN_THR_MIN/MAX, SCAN_STEP, SCAN_DWELL) live at every point, refused a start only
while rx_mon_align said misaligned (and then left an earlier scan's scan_done standing), and a
calibration start went straight to rx_offset_cal, whose search then drove the monitor's DAC
(rx_digital's mux) while the scan went on counting and reporting points.

**What was seen.** The logic bench's new case `scan_interlock` and the new check
`mon_align.late.cause`, once on a copy of 865be75's tree with a072eac's rtl/ (a one-off, not
in CI: `LOGIC_JOBS=3 tb/run_logic.py` in the copy; 8 failed checks of 163). Logic simulation in
Icarus around the bit-level link model, no transistor:

| check | seen on a072eac's RTL |
|---|---|
| scan_interlock.early | a start right after the CDR's lock, both of the check's flags low at its arrival: the scan ran (busy 98 cycles), STATUS scan_refused 0 |
| scan_interlock.settings | settings written after the first of 9 points (both maxima below the grid): 2 points read, the scan ended at the new maxima |
| scan_interlock.done_cleared | a start refused with the monitor slipped a period (misaligned): scan_done still 1 |
| scan_interlock.cal_refused | a calibration start during a scan: the calibration ran (busy 27 cycles, on the live data), no flag |
| scan_interlock.cal_points | the trims moved from 13 18 10 20 and the zero from 52 to 16 15 16 15 and 64; 8 of 9 points were counted at DAC codes 56, 64 and 72, that zero plus their thresholds, not the trimmed zero's 44, 52 and 60; every count was still 0, so the counts alone did not show it |
| scan_interlock.during_cal | a scan start during a calibration: the scan ran (busy 99 cycles) |
| mon_align.late.cause | no refusal cause to read (address 0x1b unused, 0) |

The copy also failed `cdr_idle.cdr`, the CDR's lock flag at electrical idle, which rx_cdr has
fixed since a072eac (rtl: the CDR's lock flag up with the far end at electrical idle). The
checks `scan_interlock.refusal_cleared` and `scan_interlock.cal_refused_cleared` passed on the
copy: they check that the new flags clear, and a072eac has no such flags to leave standing.

**Cause.** Nothing gave the monitor's DAC and the trimmed zero one owner, nor held a scan's
grid still, nor required the alignment check's verdict before a scan.

**Fix.** rx_scan latches its grid at the start it takes; takes a start only with the verdict
aligned and no calibration running or starting, else refuses it with a cause (SCAN_STATUS, a new
register at 0x1b carried in the snapshot: [1:0] 1 a calibration, 2 no verdict yet, 3 misaligned)
and clears scan_done and any point ready; passes a calibration start on (to rx_offset_cal and
as rx_mon_align's re-arm) only while idle, else sets cal_refused (SCAN_STATUS[2]). The
calibration is refused rather than the scan aborted (rx_scan's header says why). Rules 5, 7, 9,
10 and 11 of rx_scan check it in every simulation; rules 4 and 9 no longer excuse a point whose
settings or zero moved. On 865be75 (`LOGIC_JOBS=3 signoff sim signoff/lane.toml logic`): 0
failed checks of 163, every case above passing (scan_interlock 14.2 us simulated, 3.9 s).
