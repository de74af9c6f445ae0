* rx_slice: the 2 Gb/s NRZ half-rate receiver slice with its eye-scan monitor, from the pads
* to five nibbles at 250 MHz.
*
*   PADP/PADN -> rx_afe (pads, termination, ctle x2) -> SIP/SIN (the sampler input)
*   SIP/SIN -> sampler D0 (CKD)  -> D0Q0..3, CK250     pi_data at code PID:  CKD, CKDB
*           -> sampler D1 (CKDB) -> D1Q0..3            pi_edge at code PIE:  CKE, CKEB
*           -> sampler E0 (CKE)  -> E0Q0..3            pi_mon  at code PIM:  CKM
*           -> sampler E1 (CKEB) -> E1Q0..3            (PIE = PID + 16, 90 degrees later)
*           -> monitor   (CKM)   -> MQ0..3             threshold and trim TM0..6
*   rx_bias: IREF (20 uA in) -> a 20 uA bias into each ctle, pi and DAC
*
* Ports, in order:
*   PADP PADN               the pads
*   CKI CKIB CKQ CKQB       1 GHz quadrature clocks, CMOS, from outside the slice
*   IREF                    20 uA reference current, pushed in
*   RSTB                    divider reset, active low
*   PID0..5 PIE0..5 PIM0..5 the three interpolators' codes, binary, LSB first
*   TD0_0..4 TD1_0..4 TE0_0..4 TE1_0..4   the samplers' trim codes (16 = no trim)
*   TM0..6                  the monitor's threshold and trim (64 = 0 mV)
*   D0Q0..3 D1Q0..3 E0Q0..3 E1Q0..3 MQ0..3   the nibbles
*   CK250                   sampler D0's divided clock, for the logic
*   VDD VSS
*
* Timing and alignment. D0 samples on CKD rising, D1 on CKDB rising (500 ps later), E0 on CKE
* rising (code + 16: 250 ps after CKD, the edge between D0's bit and D1's), E1 on CKEB, the
* monitor on CKM. Each sampler's demux4 loads its nibble on its own CK4 rising, Q0 the
* earliest of its four bits. RSTB must rise 200 to 320 ps before a CKD rising edge: a div4
* counts an edge that comes 200 ps or more after RSTB rises (its recovery at ss) and none
* that comes within 80 ps, so E1's edge 250 ps before CKD is not counted, and
* the five div4 then start on the next rising edge of their own clocks, D0's first, so E0's,
* D1's and E1's CK4 lag CK250 by 250, 500 and 750 ps, and the monitor's CK4 lags by its
* phase against CKD. Read at CK250 falling, the nibbles of one CK250 period then hold eight
* consecutive UIs in the order D0Q0 D1Q0 D0Q1 D1Q1 D0Q2 D1Q2 D0Q3 D1Q3 (earliest first);
* E0Qk is the edge between D0Qk and D1Qk, E1Qk the edge after D1Qk; the monitor at the data
* phase (PIM = PID) gives MQk = D0Qk.
*
* Floorplan (um), from which the wire loads below are estimated at 0.2 fF a um of route plus
* 2 fF of pins a net: the pads at the left edge on a 100 um pitch; rx_term and ctle 1 and 2 in
* a row right of them (the analog front end, 120 x 60); the five samplers stacked right of
* ctle 2 on a 25 um pitch (a 60 x 125 bank), the order E1 D1 D0 E0 MON from the top; the three
* pi in a column right of the bank (40 x 60 each), the data pi opposite D0/D1, the edge pi
* opposite E0/E1, the monitor pi at the bottom; rx_bias below the front end; the clock pins
* and RSTB along the bottom edge, the logic at the right edge.
.subckt rx_slice PADP PADN CKI CKIB CKQ CKQB IREF RSTB
+ PID0 PID1 PID2 PID3 PID4 PID5 PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIM0 PIM1 PIM2 PIM3 PIM4 PIM5
+ TD0_0 TD0_1 TD0_2 TD0_3 TD0_4 TD1_0 TD1_1 TD1_2 TD1_3 TD1_4
+ TE0_0 TE0_1 TE0_2 TE0_3 TE0_4 TE1_0 TE1_1 TE1_2 TE1_3 TE1_4
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6
+ D0Q0 D0Q1 D0Q2 D0Q3 D1Q0 D1Q1 D1Q2 D1Q3 E0Q0 E0Q1 E0Q2 E0Q3 E1Q0 E1Q1 E1Q2 E1Q3
+ MQ0 MQ1 MQ2 MQ3 CK250 VDD VSS
xafe PADP PADN SIP SIN IB_CTLE1 IB_CTLE2 VDD VSS rx_afe
xbias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS rx_bias
xpid CKI CKIB CKQ CKQB PID0 PID1 PID2 PID3 PID4 PID5 CKD CKDB IB_PID VDD VSS pi
xpie CKI CKIB CKQ CKQB PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 CKE CKEB IB_PIE VDD VSS pi
xpim CKI CKIB CKQ CKQB PIM0 PIM1 PIM2 PIM3 PIM4 PIM5 CKM CKMB IB_PIM VDD VSS pi
xd0 SIP SIN CKD RSTB TD0_0 TD0_1 TD0_2 TD0_3 TD0_4 IB_TD0 D0Q0 D0Q1 D0Q2 D0Q3 CK250 VDD VSS sampler
xd1 SIP SIN CKDB RSTB TD1_0 TD1_1 TD1_2 TD1_3 TD1_4 IB_TD1 D1Q0 D1Q1 D1Q2 D1Q3 CK4_D1 VDD VSS sampler
xe0 SIP SIN CKE RSTB TE0_0 TE0_1 TE0_2 TE0_3 TE0_4 IB_TE0 E0Q0 E0Q1 E0Q2 E0Q3 CK4_E0 VDD VSS sampler
xe1 SIP SIN CKEB RSTB TE1_0 TE1_1 TE1_2 TE1_3 TE1_4 IB_TE1 E1Q0 E1Q1 E1Q2 E1Q3 CK4_E1 VDD VSS sampler
xmon SIP SIN CKM RSTB TM0 TM1 TM2 TM3 TM4 TM5 TM6 IB_TM MQ0 MQ1 MQ2 MQ3 CK4_M VDD VSS monitor
* Sampler input: ctle 2 to the five samplers, a 125 um spine plus 10 um stubs.
C_WL_SIP SIP VSS 37f
C_WL_SIN SIN VSS 37f
* Sampler clocks: pi to its samplers, 40 um (data, edge) and 60 um (monitor).
C_WL_CKD CKD VSS 10f
C_WL_CKDB CKDB VSS 10f
C_WL_CKE CKE VSS 10f
C_WL_CKEB CKEB VSS 10f
C_WL_CKM CKM VSS 14f
* The monitor pi's unused output: its 10 um stub, so that its buffer sees a small load.
C_WL_CKMB CKMB VSS 4f
* Quadrature clocks: from the bottom pins up the pi column, 200 um, three pi inputs a net.
C_WL_CKI CKI VSS 42f
C_WL_CKIB CKIB VSS 42f
C_WL_CKQ CKQ VSS 42f
C_WL_CKQB CKQB VSS 42f
* Bias: rx_bias to each block, 100 to 250 um.
C_WL_IB_CTLE1 IB_CTLE1 VSS 22f
C_WL_IB_CTLE2 IB_CTLE2 VSS 26f
C_WL_IB_PID IB_PID VSS 42f
C_WL_IB_PIE IB_PIE VSS 42f
C_WL_IB_PIM IB_PIM VSS 52f
C_WL_IB_TD0 IB_TD0 VSS 32f
C_WL_IB_TD1 IB_TD1 VSS 37f
C_WL_IB_TE0 IB_TE0 VSS 27f
C_WL_IB_TE1 IB_TE1 VSS 42f
C_WL_IB_TM IB_TM VSS 22f
* Divider reset along the bank, 150 um.
C_WL_RSTB RSTB VSS 32f
* To the logic at the right edge: CK250 and the twenty nibble bits, 100 um each.
C_WL_CK250 CK250 VSS 22f
C_WL_CK4_D1 CK4_D1 VSS 2f
C_WL_CK4_E0 CK4_E0 VSS 2f
C_WL_CK4_E1 CK4_E1 VSS 2f
C_WL_CK4_M CK4_M VSS 2f
C_WL_D0Q0 D0Q0 VSS 22f
C_WL_D0Q1 D0Q1 VSS 22f
C_WL_D0Q2 D0Q2 VSS 22f
C_WL_D0Q3 D0Q3 VSS 22f
C_WL_D1Q0 D1Q0 VSS 22f
C_WL_D1Q1 D1Q1 VSS 22f
C_WL_D1Q2 D1Q2 VSS 22f
C_WL_D1Q3 D1Q3 VSS 22f
C_WL_E0Q0 E0Q0 VSS 22f
C_WL_E0Q1 E0Q1 VSS 22f
C_WL_E0Q2 E0Q2 VSS 22f
C_WL_E0Q3 E0Q3 VSS 22f
C_WL_E1Q0 E1Q0 VSS 22f
C_WL_E1Q1 E1Q1 VSS 22f
C_WL_E1Q2 E1Q2 VSS 22f
C_WL_E1Q3 E1Q3 VSS 22f
C_WL_MQ0 MQ0 VSS 22f
C_WL_MQ1 MQ1 VSS 22f
C_WL_MQ2 MQ2 VSS 22f
C_WL_MQ3 MQ3 VSS 22f
.ends rx_slice
