# The flow's hold repair could not meet a removal check that no clock edge can meet

Seen: the first trial run of the stock flow (flow/run_flow.py on the RTL of 0d661c3, the trial
variant of flow/rx_digital.sdc without the bus clock, NUM_CORES=3) ended its post-CTS repair
(flow/post_cts.tcl) with RSZ-0064, "Unable to repair all hold checks within margin": 75 hold
buffers inserted, and the removal checks of rst125_sync_q[0] and [1] (the clk125 reset
synchroniser) still at -1.118 ns (TNS -2.235 ns), the worst hold of the design.

Cause: rst125_sync_q's clear is rst250_n, launched by rst250_sync_q[1] on CK250. The timer checks
its removal against a clk125 edge at the same CK250 edge, which reaches the synchroniser through
the divider's clock-to-Q and the clk125 tree, later than the release itself reaches the clear
pins. But rst250_n also clears the divider itself, so clk125 is
held low at the releasing edge and first rises on the next CK250 edge, 4 ns later, which is the
recovery check that the timer also makes (0.96 ns of slack at ss after CTS). The removal edge the
timer chose does not exist; the hold buffers the flow put in only slowed the release.

Fix: flow/rx_digital.sdc declares a hold false path from the two rst250_sync_q flops to the two
rst125_sync_q clear pins alone, with the reason beside it; recovery stays timed, and every other
removal check (the CK250 and clk125 flops cleared by rst250_n and rst125_n) stays. The SDC stops
with an error if those flops are not in the netlist, so a renamed synchroniser cannot drop the
exception silently. The next trial run (signoff sim of bench flow, the same RTL and trial SDC
with the exception, NUM_CORES=3) repaired every hold check within its 50 ps margin after CTS (72
hold buffers) and ended with hold slack +0.232 ns at ss and +0.077 ns at ff (the flow's final
report).
