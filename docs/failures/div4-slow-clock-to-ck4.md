# div4: clock to CK4 three times too slow

Version that failed: the Johnson counter's flip-flops took their clocks from a two-inverter local
buffer (CK -> ck_n -> ck_p), the reset was a NOR2 in each slave's forward path, and CK4 was q1
through two more inverters. The path from CK to CK4 was six gates long.

Run that showed it: `benches/blocks/div4_tb.sp` at tt 1.8 V 27 C printed
`div4_clk_q_ps = 299.47` (ss would have been near 450 ps; the contract wants well under 250 ps).
Crossing times of the internal nodes put 35 to 70 ps in each gate, the most in the NOR2 (two
series pmos pulling q1 up) and in the two output inverters.

Cause: too many gates between CK and CK4, one of them a slow series-pmos gate.

Fix: the flip-flops take CK itself as their true clock (ck_n from one inverter); the reset moved
out of the slave's forward path into its keeper (NAND2 keeper, NAND2 master forward gate, reset
to 00); CK4 is driven by one inverter straight from ff1's slave node. The path is now CK -> slave
pass gate -> q1_n -> CK4 driver. A variant with three inverters behind the slave node was also
tried and gave 176 ps at tt. The fixed design gives 105 ps at tt, 130 ps at ss 1.71 V 100 C and
85 ps at ff 1.89 V 0 C (same bench). The load on CK grew from one inverter to 10.4 fF.
