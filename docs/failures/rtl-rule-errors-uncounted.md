# rtl: 63,648 rule errors in a logic bench that passed

**Version that failed.** The logic bench (tb/run_logic.py) counting the cocotb tests' checks
alone, and rx_cdr's pipelined rules 2 and 5 written `acc_q < 17'(OneCode)` on 17-bit words.

**What was seen.** `tb/run_logic.py` on the pipelined rx_cdr: checks = 93, failures = 0, while
the simulator's log held 63,648 lines `ERROR: rtl/rx_cdr.sv:483: rx_cdr rule 2: acc 0` and
`.. rule 5: inc 0` (31,824 each, one a cycle with the loop closed).

**Cause.** The bench never read the log, so the RTL's own immediate assertions could fail on
every cycle unseen. The rules themselves were wrong: 17'(OneCode) is 2^16 cut to 17 bits, 0, so
`acc_q < 0 && acc_q > 0` held on no cycle.

**Fix.** The rules compare on 32 bits (`32'(acc_q) < OneCode`). The bench reads the log that
tb/sim.py keeps (tb/rtl_log.py: each `ERROR: FILE:LINE:` or `FATAL:` line of the simulator is a
failed check, printed by rule; a missing log is one), after removing the previous run's log;
tests/test_rtl_log.py holds the counting to logs with known lines, none, and a missing one. The
next run: 100 checks, rtl_rule_errors = 0.
