# tb: the reset test's list of outputs cut short by a comment

**Version that failed.** tb/run_reset.py's `output_ports`, which took rx_digital's port list
from `module rx_digital` up to the file's first `);`.

**What was seen.** With rx_digital's header naming the crossing's flops, a line of which ends
`(set_req_q -> set_req_sync_q, set_ack_q -> set_ack_sync_q);`, `tb/run_reset.py` stopped with
"no output ports found in rtl/rx_digital.sv" and no simulation.

**Cause.** The first `);` of the file was in the header comment, before the module: the slice
it took ended before it began, and held no port.

**Fix.** The port list runs from `module rx_digital` to the first `);` after it.
tests/test_logic_harness.py holds the reader to the thirteen outputs of rx_digital (bus_rdata_o
last) and to a header comment with `);` and a commented output before the module. The reset
test then ran: 13 outputs, 0 unknown.
