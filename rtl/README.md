# rtl: the logic of the receiver slice (SystemVerilog)

| file | block |
|---|---|
| rx_gearbox.sv | CK250 nibbles to the 16-UI word at 125 MHz (the only 250 MHz register, on CK250 falling, its slot select its own toggle flop) |
| rx_cdr.sv | Alexander bang-bang detector, proportional plus integral loop, data code c and edge code c + 16, lock flag (votes, their balance, and stray edges, which an idle far end gives) |
| rx_trim_search.sv | the trim search of one sampler (docs/contracts.md), used five times by rx_offset_cal |
| rx_offset_cal.sv | offset calibration of D0 D1 E0 E1 MON at electrical idle, done and time-out flags |
| rx_prbs_check.sv | PRBS7 / PRBS31 checker, self-synchronising, saturating error counter, lock flag (never on an all-zero stream), polarity bit |
| rx_scan.sv | eye scan: monitor phase and threshold over a grid, mismatches against the data bit of its UI; its grid (limits, steps, dwell) latched at its start; the monitor's DAC interlocked with the calibration: a scan start refused while a calibration runs or starts, or until the alignment check says aligned (the cause in SCAN_STATUS), a calibration start refused while a scan runs (cal_refused); a refused start clears scan_done |
| rx_mon_align.sv | the check that the monitor's nibble lines up with D0's (aligned / misaligned flags) |
| rx_regs.sv | the register block and its bus, on the bus's own clock (the register map is in its header) |
| rx_bus_cdc.sv | the crossing between the bus's clock and the lane's: settings, pulses, and the status snapshot, STATUS's flags with the words (its header names every crossing flop and states the latency) |
| rx_pi_ctl.sv | an interpolator's code decoded into its 18 control bits, from flops (used three times) |
| rx_digital.sv | the top: ports, the 125 MHz clock (CK250 divided by two), both domains' reset synchronisers, the crossing's structs |

Each file's header states its rules; the numbered rules stand beside the logic as immediate
assertions inside `ifndef SYNTHESIS`, checked in every simulation.

Clocks, as the flow must time them: CK250 (clk250_i, 4 ns) clocks the gearbox's input register
on its falling edge, the divider and the first reset synchroniser on its rising edge; clk125 is
a generated clock, CK250 divided by two by the flop clk125_q (on CK250 rising), and clocks
the rest of the lane. The gearbox's slot B is written on a CK250 falling edge 2 ns before the
clk125 rising edge that reads it (half a CK250 period); slot A copies slot B at that same
falling edge (a whole CK250 period between the input register's flops), so the nibbles reach
slot B's flops alone, with no gate between port and flop. The slot select is the gearbox's own
toggle flop on CK250 falling, not clk125.
bus_clk_i (the SoC's 125 MHz, asynchronous to CK250) clocks rx_regs, the bus side of rx_bus_cdc
and the bus's reset synchroniser; the two domains meet only in rx_bus_cdc, whose crossings
(2-flop synchronisers `*_sync_q`, the settings' `set_hold_q` to `set_lane_q` and the snapshot's
`snap_q` to `snap_shadow_q`) are timed as bounded paths of one destination period, not as false
paths.

The crossings' structure (flow/cdc_check.py, run by `make test` in tests/test_cdc_check.py):
Yosys synthesises rx_digital to generic gates (read_slang, `synth -flatten -noabc -nofsm`, no
Liberty; about 2 s) into a JSON netlist, and the check traces each flop's clock to its root port
(clk250_i for the lane, the divider's clk125 included; bus_clk_i for the bus) and each flop's
input cone back to flops. Every flop whose D, enable or synchronous reset cone holds a flop of
the other domain must be a synchroniser's first flop (its D a function of that one source flop
alone, no enable: lane_in_rst_sync_q[0]'s D, ~lane_run_q, is one, its output driving only the D of a second flop on the same clock and edge
with no enable) or a handshake's load (an enable, whose cone holds no flop of the other domain
and reaches a synchroniser's output of the flop's own domain); every flop whose asynchronous
reset cone holds one must be a reset synchroniser's first flop (a constant D, then a second flop
on the same clock and reset). It prints each crossing (destination, its clock, sources, kind)
and fails on any other, or when it cannot run (Yosys missing or stopping, a file missing, a
netlist it cannot read, a clock from logic, a latch). On this tree: 251 crossing flops, none
failing: the 9 first flops of the 2-flop synchronisers of rx_bus_cdc's header (set_req, set_ack,
the three pulse toggles, the scan ack, snap_req, snap_ack, lane_in_rst), set_lane_q (107 flops)
under set_req_sync_q[1], snap_shadow_q (134: STATUS's 15 flags, the words with SCAN_STATUS's 3 bits, the point's valid and
ack bits) under snap_ack_sync_q[1], and bus_rst_lane_sync_q, the bus's reset into the lane. Its
tests apply three planted bugs to copies of the RTL (tests/cases/cdc_*.patch: an inverter between
the pulses' synchroniser flops, LANE[1] read after one flop, the snapshot copied without the
acknowledgement), each of which it fails. What it does not check: the handshakes' protocol (that
the word is still while it is taken: rx_bus_cdc's rules, in simulation), whether bits
synchronised one by one belong together (it takes them as single bits, which rx_bus_cdc's
toggles and lane_in_rst are; STATUS's flags, which do belong together, cross in the snapshot
alone), the ports' own timing (the SDC's), and the flow's mapped netlist (it reads its own
synthesis).

Lint, from the project's root (all three clean on this tree):

    iverilog -g2012 -Wall -o /tmp/rx_digital.vvp -s rx_digital rtl/rx_gearbox.sv rtl/rx_cdr.sv \
      rtl/rx_trim_search.sv rtl/rx_offset_cal.sv rtl/rx_prbs_check.sv rtl/rx_scan.sv rtl/rx_mon_align.sv \
      rtl/rx_regs.sv rtl/rx_bus_cdc.sv rtl/rx_pi_ctl.sv rtl/rx_digital.sv
    verilator --lint-only -Wall --top-module rx_digital rtl/rx_gearbox.sv rtl/rx_cdr.sv \
      rtl/rx_trim_search.sv rtl/rx_offset_cal.sv rtl/rx_prbs_check.sv rtl/rx_scan.sv rtl/rx_mon_align.sv \
      rtl/rx_regs.sv rtl/rx_bus_cdc.sv rtl/rx_pi_ctl.sv rtl/rx_digital.sv
    yosys -p "read_slang --top rx_digital rtl/rx_gearbox.sv rtl/rx_cdr.sv rtl/rx_trim_search.sv \
      rtl/rx_offset_cal.sv rtl/rx_prbs_check.sv rtl/rx_scan.sv rtl/rx_mon_align.sv rtl/rx_regs.sv \
      rtl/rx_bus_cdc.sv rtl/rx_pi_ctl.sv rtl/rx_digital.sv; hierarchy -check -top rx_digital; proc; check -assert"

Benches (tb/, cocotb 2.1 on Icarus 13, around the bit-level link model/link.py):
- `signoff sim signoff/lane.toml logic`: tb/run_logic.py, the self-checking bench (checks and
  limits in tb/cocotb_logic.py and tb/inputs.py), prints `failures = N`; each error line that the
  RTL's own rules print in the simulator's log is a failed check too (tb/rtl_log.py).
- `signoff sim signoff/lane.toml reset`: tb/run_reset.py, prints `unknown_outputs = N` (both
  domains' resets, each alone and together, with reads during them; the lane's reset in the
  middle of the calibration and the CDR's start, and again with a scan running); a broken
  numbered rule of the RTL in its log fails it (tb/sim.py), and so does a scan not running at
  that reset.
- The benches drive bus_clk_i free-running at 7.97 ns, asynchronous to CK250 (tb/harness.py's
  Bus), and wait the crossing's stated latency, by count, before a status read that reports a
  control they wrote (harness.CROSSING_BUS_CYCLES).
- tb/train.py: `train(params, folder)` and `cdr_run(params, ppm, ramp_s, bits, folder)` for the
  lane and model benches.
- tests/faults/logic_pd_sign.patch: the phase detector's sign reversed; the logic bench fails on it.
- tests/cases/prbs_zero_run_short.patch (rx_prbs_check's ZeroRun 30) and
  tests/cases/prbs_zero_run_late.patch (its zero-run compare `>` for `>=`: 32 zeros to drop):
  the logic bench's case prbs_zero_run fails on each, a one-off run on a patched copy of the tree
  (not in CI: `patch -p1` in the copy, then tb/sim.py's simulate of that test alone): with the
  first, `prbs_zero_run.30` fails (locked in 65 of 70 cycles around a run of 30); with the
  second, `prbs_zero_run.31` fails (still locked three cycles after the word of the 31st zero)
  and rx_prbs_check's rule 4 prints an error.
- STATUS across the crossing (the logic bench's case status_coherent): STATUS read at every bus
  cycle over calibrations that time out and over short scans, with the first flops of
  rx_bus_cdc's synchronisers resolving a cycle late at random (tb/harness.py Metastability, a
  fixed seed; a zero-delay simulation shows no skew of its own). It fails on the RTL of a072eac,
  whose flags crossed on synchronisers of their own (a one-off run on a copy with that rtl/:
  done read without its time-out flag, busy and done both high and both low, for the
  calibration and the scan; docs/failures/rtl-status-coherent.md).
- rx_cdr's lock flag at electrical idle: the logic bench's case cdr_idle (samplers of no offset,
  so that the votes are balanced at idle) fails on rx_cdr without the stray-edge count (a one-off
  run on a copy with the earlier rx_cdr.sv: the flag up through the 575 cycles watched after the
  far end went idle); mon_align's idle case did not show it, its E1 trim one code off its best
  unbalancing the votes at idle (sums 91 and 118 of 220 votes, over the limit of 64).
- rx_scan's interlock with the calibration and the alignment check: the logic bench's case
  scan_interlock (a start before the verdict, settings written during a scan, a refused start
  after a scan's end, a calibration start during a scan, a scan start during a calibration) and
  mon_align's check of the refusal's cause fail on a072eac's RTL, which had no interlock (a
  one-off run on a copy of 865be75's tree with a072eac's rtl/: 8 failed checks of 163, cdr_idle's
  among them, rx_cdr's fix being later; docs/failures/rtl-scan-interlock.md).
