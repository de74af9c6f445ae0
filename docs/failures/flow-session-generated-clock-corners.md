# flow: the flow's two-corner session times clk125 with the other corner's clock delays

**Version that failed.** bench flow judged on the flow's own final report (6_report.json, the
session that loads the kit's hd Liberty at ss 100 C 1.60 V and ff -40 C 1.95 V together), on the
RTL of 5d35571 (rx_cdr's lock flag with its stray-edge word count): setup -0.0568 ns at the slow
corner, hold -0.0456 ns at the fast one (`NUM_CORES=2 signoff sim signoff/lane.toml flow`, the
run that follows); the same tree timed at each corner alone: setup +0.2871 / +0.5006 ns, hold
+0.2130 / +0.0626 ns (slow / fast), 0 router violations.

**What was seen.** The session's worst slow setup path, u_gearbox.filled_q[0] (CK250 falling) to
u_gearbox.valid_o (clk125 rising), takes its launch clock through clkbuf_0_clk250_i in 0.30 ns
and its capture clock, clk125 from CK250 through the divider clk125_o$_DFF_PN0_, through the same
buffer in 0.10 ns, the next in 0.12 ns and the divider's clock to Q in 0.53 ns: the fast corner's
delays. Timed at the slow corner alone the same buffer's rise takes 0.30 ns and the divider's
clock to Q 1.48 ns (flow/corner_sta.tcl's report of that run). The capture clock is early by
about a nanosecond in the session, so the slow corner's CK250 to clk125 paths read short and the
fast corner's hold paths into the CK250 domain read late; the flow's repair then puts delay
cells on them (two dlygate4sd3 on this path, 2.4 ns at ss) and the slot paths miss in turn
(docs/failures/rtl-cdr-lock-idle.md, attempt 1: -0.169 / -0.132 ns).

**Cause.** In a session of two corners the timer propagates a generated clock's source latency,
up to its divider's output, from one corner's delays into the other's checks: clk125's latency
mixes the corners. Only the clocks that start at a port are timed with their own corner's delays.

**Fix.** The judged rows read the final layout timed at each corner alone (flow/corner_sta.tcl:
the flow's 6_final.odb, .sdc and .spef with that corner's Liberty only), the worst of the two
corners: flow/flow_report.py prints setup_slack_ns and hold_slack_ns from them, and the session's
figures beside as setup_slack_{slow,fast}_session_ns and hold_slack_{slow,fast}_session_ns,
judged by nothing. The flow still repairs on the session's view (its stock scripts). The SDC now finds the
divider from the port clk125_o's net (flow/rx_digital.sdc, rx_divider_q, tests/test_divider_clock.py)
instead of by the synthesised cell's name.
