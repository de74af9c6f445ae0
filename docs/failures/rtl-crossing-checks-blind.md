# rtl: faults of the bus crossing that the benches passed

**Version that failed.** rx_bus_cdc with its numbered rules as immediate assertions, the logic
bench and the reset test as first written for the bus on its own clock: tb/sim.py read only the
checks the cocotb tests recorded, the reset test's new case (each domain's reset alone and both)
ran after reset_known, and rule 2 checked only that a pulse's toggle flipped, at a load's
acknowledgement, after the lane had taken every load.

**What was seen.** Copies of the project, each with one deliberate fault, run with
`tb/run_reset.py`:
- the pulses' toggles flipped at the settings' load instead of at its acknowledgement (a pulse
  could then reach the lane with the settings written before it, or before them):
  unknown_outputs = 0, exit 0, no rule reported;
- the snapshot's copy on the bus side (snap_shadow_q) left out of the bus's reset:
  unknown_outputs = 0.

**Cause.** Icarus prints a failed immediate assertion's `$error` and goes on; nothing read the
log. Rule 2's check ran at the acknowledgement, when the lane has taken the load, so a toggle
flipped earlier passed it. The unreset copy holds what the reset_known case had left in it, and
no case read the status words with the bus out of reset before a snapshot had come.

**Fix.** tb/sim.py reads the simulator's log and fails the run with a check `rtl_rules` for
each broken rule (`broken_rules`, held by tests/test_logic_harness.py); tb/run_reset.py exits
non-zero on it. Rule 2 also checks, at the edge after every flip of a pulse's toggle, that it
flipped at an acknowledgement of a load that carried that pulse. domain_resets runs first, from
the simulator's power-up, and where both resets are held it releases the bus's first and reads
while the lane's is still held. The logic bench's `crossing` case checks, over 16 scans of one
point each started in the bus cycle after a write of SCAN_DWELL, that rx_scan starts with the
dwell just written. Then: the first copy failed the reset test ("12 rule assertions of the RTL
failed", exit 1), and with rule 2's check removed failed the logic bench on
crossing.pulse_after_settings (rx_scan's dwell 16 at the first start, written 1; failures = 1);
the unreset copy gave unknown_outputs = 174 (bus_rdata_o); the tree as committed passes both
(reset test 0 unknown of 13 outputs; logic bench 0 failures).
