# rtl: STATUS read across the bus crossing showed states the lane never held

**Version that failed.** The RTL of a072eac (the same crossing up to 5d35571): rx_bus_cdc sent
each of STATUS's 15 flags through a 2-flop synchroniser of its own (flag_launch_q into
flag_sync_q); the words and STATUS[11], the point ready, came in the snapshot.

**What was seen.** The logic bench's case status_coherent, run alone (tb/sim.py's simulate of
that one test) in a copy of the tree whose rtl/ is a072eac's: STATUS read at every bus cycle
over 16 calibrations that time out (E1 beyond its trim's reach) and 4 scans of two points, with
the first flops of the synchronisers resolving a cycle late at random (tb/harness.py
Metastability, chance 0.5, seed 7; 3273 first-flop bits took a new value at an edge, 58 of the
flags' among those put back). It failed 3 of its 5 checks:
- status_coherent.cal_done_flags: 3 of 8064 reads showed done without E1's time-out flag, STATUS
  0x1003 (busy, done, no flag) at the start of two runs and at the end of one;
- status_coherent.cal_busy_done: busy and done both high in 9 reads, both low after a start in 8;
- status_coherent.scan_busy_done: the scan's busy and done both high in 1 of 1184 reads, both
  low in 3.

With the model's chance set to 0 (the same one-off run) the case's four coherence checks pass on
that RTL, and only its check that the model acted fails: in a zero-delay simulation the flags of
one lane edge reach every first flop at one bus edge, so the skew never shows; the bench's
cal_timeout, besides, reads 40 bus cycles after the end.

**Cause.** Flags that change on one lane edge (rx_trim_search sets a search's done and time-out
and ends its busy on one edge; rx_offset_cal's done and busy are the five searches' AND and OR;
rx_scan's busy ends where its done is set) crossed on separate synchronisers, which may resolve a
bus cycle apart. Nothing in the SDC bounds the skew between them, nor could a bound stop a first
flop resolving a cycle late.

**Fix.** STATUS crosses whole in the snapshot (rx_bus_cdc: snap_q into snap_shadow_q, the flags
beside the words, taken on one lane edge); the flags' synchronisers are gone. A STATUS bit is
now up to 4 lane + 8 bus cycles behind the lane (it was 1 + 3), as the words are. The one lane
bit that still crosses alone is LANE[1] (lane_run_q into lane_in_rst_sync_q), read with no other
lane bit. New rules: rx_offset_cal rule 3 (from the first start, busy or done at every cycle,
the time-out flags still while done holds), rx_digital rule 5 (the bus's STATUS never shows
either group's busy and done together, and the time-out flags still while done reads high),
rx_bus_cdc rule 6 (the bus's flags and words change only at a snapshot's copy). The whole
logic bench on 87e9acd (`LOGIC_JOBS=3 signoff sim signoff/lane.toml logic`) gives failures = 0
of 159 checks, status_coherent's 5 among them (3163 first-flop bits took a new value at an edge,
1631 of them put back), and no rule error.

The new rules were tried once each on a copy of the committed RTL with a planted fault (not
kept): the bus's cal_done taken from snap_q instead of the copy fails status_coherent's two
calibration checks and prints 31 errors of rx_bus_cdc rule 6 and 72 of rx_digital rule 5;
rx_offset_cal's busy without E1's search prints 288 errors of its rule 3 in cal_timeout.
