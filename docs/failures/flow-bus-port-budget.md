# The bus inputs' hold repair, against the clock at the port, broke their setup at ss

Seen: flow/run_flow.py on a copy of the bus-clock RTL (a9eb543's rtl/, with rx_bus_cdc and the
ports bus_clk_i and bus_rst_ni) with the committed flow/rx_digital.sdc, NUM_CORES=3: the flow
repaired hold at both corners after CTS (79 hold buffers), and the final layout timed at ss
alone had the bus's address-to-read-data path at -1.53 ns, where the whole bus_clk group had
+2.20 ns at synthesis (ideal clocks). Three of the hold buffers (dlygate4sd3_1, 1.1 to 1.4 ns
each at ss) sat on that one path, from bus_addr_i[5] to u_regs.bus_rdata_o[12].

Cause: the SDC gave the bus ports' delays against bus_clk at its port (-clock bus_clk), with no
hold budget (-min 0). Once the tree was built, every bus register saw the clock 0.6 ns (ff) to
1.4 ns (ss) after the port, so a bus input that changes right after the port's edge reached
them before their own edge: a hold miss of the tree's latency, which the flow filled with delay
cells sized at ff, three times slower at ss. The SoC's tree balances against this block's own
registers, so the bus's budget counts from the clock at the registers, not at the port.

Fix: the SoC's ports (the bus both ways, and word_o and word_valid_o) take their delays from
the mean clock arrival at the registers (at_mean_arrival of signoff's /opt/signoff/sdc.tcl: the
clock alone before the tree, a -reference_pin on the register nearest the mean once the tree is
built, when flow/post_cts.tcl reads the SDC again); the slice's ports keep CK250 at clk250_i, as
the slice launches the nibbles from the divider that drives clk250_i. The rerun's figures are
in flow/run_flow.py's header (its runs).
