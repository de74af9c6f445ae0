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
*   RSTB                    divider reset, active low, asynchronous (its rise is retimed inside);
*                           it may rise once the interpolators have settled after the clocks start
*   PID0..17 PIE0..17 PIM0..17  the three interpolators' control bits, each pi's T1..T16 SELXN
*                           SELYN in that order (rx_digital decodes the codes: rtl/rx_pi_ctl.sv)
*   TD0_0..4 TD1_0..4 TE0_0..4 TE1_0..4   the samplers' trim codes (16 = no trim)
*   TM0..6                  the monitor's threshold and trim (64 = 0 mV)
*   D0Q0..3 D1Q0..3 E0Q0..3 E1Q0..3 MQ0..3   the nibbles
*   CK250                   sampler D0's divided clock, for the logic
*   VDD VSS
*
* Timing and alignment. D0 samples on CKD rising, D1 on CKDB rising (500 ps later), E0 on CKE
* rising (code + 16: 250 ps after CKD, the edge between D0's bit and D1's), E1 on CKEB, the
* monitor on CKM. Each sampler's demux4 loads its nibble on its own CK4 rising, Q0 the
* earliest of its four bits.
* Reset: RSTB (active low) may rise at any moment once the quadrature clocks have run long
* enough for the interpolators' outputs to settle, from the logic or a pin: no window against
* any clock. A rise while they start up, with codes other than the logic's reset codes (data 0,
* edge 16, monitor 0), has been seen to leave D1's divider a period early and the monitor's a
* period late at ss, 1.71 V, 0 C. Its fall clears every divider at once (asynchronous). Its rise
* is synchronised, then retimed: D0's div4 (SYNC high) takes it into a two-flop synchroniser on
* CKDB rising (s1 at N0 - 3.5 ns, s2 at N0 - 2.5 ns), its rt1 takes s2's output on CKDB rising
* and passes it on as R1 (D0's RSTBO); each other divider (SYNC low: R1 is already synchronous)
* takes R1 on its CKR, D0 its own rt1's output, and each lets its counter go at its own CK
* falling edge (rt2), and its CK4 first rises on the next CK rising edge. Calling N0 the CKD
* rising edge on which CK250 first rises, D0's s1 took RSTB at N0 - 3.5 ns (on CKDB; an RSTB
* rise at any moment lands on one CKDB edge or the next, and either is fine, as everything after
* it counts from that edge: a rise close to the edge may leave s1 slow to resolve, and s2 gives
* it one more period, so that rt1, the only flop whose output leaves D0, never sees it) and rt1
* took s2's output at N0 - 1.5 ns; R1 then changes at N0 - 1.5 ns + t_R1 (t_R1, rt1 and the
* route: 0.30 ns at tt, 0.40 ns at ss, 0.24 ns at ff after CKDB's source mid-point, D0 alone in
* div4_align.py with 72 fF on R1: C_WL_R1 and five dividers' RSTB pins), the same whatever
* moment RSTB rose. The clocks, chosen so that no data or edge divider takes R1 or its own rt1
* output within about 100 ps of the moment it changes:
*   D0  CK = CKD   CKR = CKDB  s1, s2 at N0 - 3.5, N0 - 2.5 ns (RSTB), rt1 at N0 - 1.5 ns,
*                              rt2 at N0 - 0.5 ns, CK4 at N0
*   E0  CK = CKE   CKR = CKE   rt1 at N0 - 0.75 ns (R1), rt2 at N0 - 0.25 ns, CK4 at N0 + 0.25 ns
*   D1  CK = CKDB  CKR = CKE   rt1 at N0 - 0.75 ns (R1), rt2 at N0, CK4 at N0 + 0.5 ns
*   E1  CK = CKEB  CKR = CKE   rt1 at N0 - 0.75 ns (R1), rt2 at N0 + 0.25 ns, CK4 at N0 + 0.75 ns
*   MON CK = CKM   CKR = CKM   rt1 on the first CKM rising edge after R1, rt2 0.5 ns later
* so E0's, D1's and E1's CK4 lag CK250 by 250, 500 and 750 ps whatever moment RSTB rose, less
* the later rise of CK250 itself (D0's CK4 drives C_WL_CK250 and its row's C_WL_CK4, 54 fF,
* the others' CK4 10 fF): 197.7, 446.2 and 695.1 ps measured at tt (Figures below).
* Read at CK250 falling, the nibbles of one CK250 period then hold eight consecutive UIs in the
* order D0Q0 D1Q0 D0Q1 D1Q1 D0Q2 D1Q2 D0Q3 D1Q3 (earliest first); E0Qk is the edge between D0Qk
* and D1Qk, E1Qk the edge after D1Qk.
* Monitor: with phi = ((PIM - PID) mod 64) x 15.625 ps, CKM's nominal delay after CKD, the
* monitor's CK4 lags CK250 by phi when phi lies below the step phase phi_S, and by phi - 1 ns
* (it leads CK250) above it. Below phi_S, MQk is the monitor's sample taken phi after D0Qk's;
* above it, the sample taken 1 ns - phi before D0Qk's. The monitor at the data phase (PIM = PID,
* phi = 0) gives MQk = D0Qk. phi_S sits where CKM's rising edge meets R1's change (about 0.5 ns
* + t_R1 after CKD): found by bisection with the slice's four dividers on R1 (div4_align.py
* phase, the monitor's later margin) between 791.02 and 792.97 ps at tt (code 50.7), 882.81 and
* 884.77 ps at ss (56.6), 732.42 and 734.38 ps at ff (46.9). So, over the three corners, a code
* difference of 0 to 46 gives a lag of phi (46, 718.75 ps, lies 13.7 ps or more below ff's
* step), 57 to 63 a lag of phi - 1 ns (57, 890.625 ps, lies 5.9 to 7.8 ps above ss's step), and
* 47 to 56 one or the other by corner and temperature (47, 734.375 ps, gave phi - 1 ns at ff).
* Once the interpolators have settled, at every code the alignment is set by the clocks and the
* R1 path alone, never by the moment RSTB rose; the logic releases RSTB with PIM = PID and moves
* PIM afterwards: a running divider follows its clock's phase, so the monitor's alignment then
* follows the unwrapped phase (one monitor sample more of lag for each full turn of PIM
* upwards).
* Phase margins: how far each divider's clocks may move from their nominal phase, earlier and
* later, before its CK4 lag leaves the stated one (div4_align.py phase: its CK and CKR moved
* together, against D0's CKD and CKDB and R1, which stay: E0 its CKE, D1 its CKDB with its CKE,
* E1 its CKEB with its CKE, the monitor its CKM from phi = 0; the last aligned offset of a
* bisection to 2 ps; ps earlier / later):
*          tt              ss              ff
*   E0     459.0 / 539.1   367.2 / 630.9   517.6 / 480.5
*   D1     457.0 / 541.0   369.1 / 628.9   515.6 / 480.5
*   E1     457.0 / 541.0   369.1 / 628.9   515.6 / 480.5
*   MON    207.0 / 791.0   115.2 / 882.8   265.6 / 732.4
* Each divider steps by a period once a period, where its CKR's rising edge meets R1's change,
* so its two margins add up to the period less the two bisections' last intervals (996.1 to
* 998.1 ps; the first offsets off either way 1000.0 to 1002.0 ps apart). The smallest at every
* corner is the monitor's earlier one at PIM = PID, 1 ns - phi_S: 115.2 ps at ss (seven pi
* codes), 207.0 at tt, 265.6 at ff; none is under 100 ps. E0, D1 and E1 keep 367 ps or more
* either way. With D1's CKE moved alone and its CKDB staying (the edge pi against the data pi:
* div4_align.py phase ss and phase ff at f0ad159, with that bench's stand-in loads of about
* 20 fF a clock and 22 fF on RSTB, not rerun with the loads below), D1 was off from 365.2 ps
* earlier and 439.5 ps later at ss (its lag 583.0 ps, 83 ps late, at 437.5 ps later), from 429.7
* and 488.3 ps at ff: its lag leaves the stated one between the offset at which its CKE edge
* meets R1's change and the one at which its rt1 output meets its CK's falling edge (rt2). At tt
* D1 stayed aligned at every coarse offset from 62.5 to 812.5 ps earlier (phase tt at f0ad159,
* stopped there, its search unable to end): that window is narrower there than the 62.5 ps
* coarse step, and was not found.
* Figures: benches/blocks/div4_align.py align tt, align ss and align ff at 6e09aee, three runs
* (7.1, 8.2 and 6.8 minutes; schematic after make netlists; every deck at the sign-off corner
* with its resistor and capacitor corners, ss res high and cap high, ff res low and cap low; the
* five dividers with their demux4 on 1 GHz squares through 50 ohm, RSTB through 1 kohm; the
* loads the levels': the wire loads below and sampler.spice's and monitor.spice's, read from
* them, as kit MIM capacitors, and each clock's sa clock input copied from the sa's netlist
* (div4_align.py's docstring lists them); the critical release moment, at which CK250 moves by a
* period, found by bisection on D0 alone to 0.95 fs at ss and 61 fs at tt and ff, the five then
* at moments a third and two thirds of a period from it and by bisection to 0.5 ps at ss, 1 ps
* at tt and ff, around their own): misaligned moments 0 of 6 at tt, 0 of 7 at ss, 0 of 6 at ff;
* at every moment and corner E0, D1 and E1 lag CK250 by 197.7 / 178.8 / 212.7, 446.2 / 427.1 /
* 461.4 and 695.1 / 675.7 / 710.5 ps, and monitor dividers at phi = 0 and 968.75 ps by -52.8 /
* -70.2 / -38.7 and -84.1 / -101.4 / -69.9 ps (tt / ss / ff): 37 to 74 ps less than stated
* (within the bench's 125 ps, 51 ps to spare at ss), CK250 rising that much later than the
* others' CK4 on its 54 fF; RSTB's rise to CK250's first rise 3.75 to 4.75 ns at tt (3.83 to
* 4.83 at ss, 3.69 to 4.69 at ff). On D0 alone, R1's rise and CK250's first rise after their
* source clocks' mid-points stayed the same to 0.01 ps at every moment, down to 0.5 fs from the
* critical one at ss: R1 304.67 / 401.21 / 239.57 ps after CKDB's, CK250 144.78 / 192.82 /
* 110.19 ps after CKD's. Phase margins and phi_S: div4_align.py phase tt, phase ss and phase ff
* at 6e09aee, three runs side by side (32 decks each, 24.2, 25.1 and 26.5 minutes; schematic;
* the same corners and loads; one release moment, 1.3 ns; from the nominal phases in 62.5 ps
* steps until the divider is off, then bisection to 2 ps; the four dividers searched side by
* side, one deck a step, each on clock sources of its own); the lags at the nominal phases
* within 1 ps of the align runs' (197.0 / 178.1 / 212.0 ps for E0). These replace the figures of
* the same runs at 5a2fc50, which had the bench's own stand-in loads (about 20 fF a clock, 22 fF
* on RSTB and R1, 23 fF on CK4), and phi_S figures from a sweep with ten dividers on R1 run
* before the synchroniser (938 to 969 ps at ss). Not run at the passive corners nor with these
* loads: div4_align.py tau and sweep (xschem/div4.sch's metastability figures come from the
* plain sections). Not run: the whole lane with this reset (benches/lane): the lane releases
* RSTB at a fixed moment and reads from a fixed time, T_READ = 14 ns, against CK250 first rising
* at about 10 to 11 ns: no figure depends on the absolute release time.
*
* The wire loads below are those between blocks: the one drawn block, the pi, brings its own
* wiring in its extracted netlist (signoff/lane.toml gives it its layout).
* Floorplan (um; x right, y up, the bank's lower left corner at 0 0), from which the wire loads
* below are estimated at 0.2 fF a um of route plus 2 fF of pins a net; the blocks' sizes from
* their devices' area (benches/lib/footprint.py, three times the kit generators' device boxes;
* spice/sampler.spice and spice/monitor.spice give theirs) and the drawn pi's own size:
*   - the pads at the left edge on a 100 um pitch; rx_term, ctle 1 and ctle 2 in a row right of
*     them, the analog front end, 120 x 60 (x -120..0, y 0..60), ctle 2's outputs at its right
*     edge, at the input spine's foot;
*   - the sampler bank: the five rows of sampler.spice, 140 x 25 each, stacked on a 25 um pitch
*     (140 x 125, y 0..125), from the bottom MON, E0, D0, D1, E1; each row's sa at its left
*     end, on the input spine that runs up the bank's left edge; its div4 at its right end;
*   - under the monitor's row its DAC sa_dac7 (monitor.spice): its switch strip 200 x 60
*     (x -60..140, y -60..0), its unit array 320 x 132 below the strip and rx_bias
*     (x -180..140, y -192..-60);
*   - the four samplers' trim DACs sa_dac5 in a column of their own, 120 x 304, left of the spine
*     above the front end (x -120..0, y 60..364; from the bottom E0's, D0's, D1's, E1's);
*   - rx_bias below the front end, left of sa_dac7's strip, above its array (x -180..-60, y -60..0);
*   - the three pi, each 202 x 133 as drawn (layout/pi.tcl), in a column right of the bank,
*     10 um from it (x 150..352): the monitor pi at y -125..8, the edge pi at y 8..141 (its
*     outputs opposite E0..E1), the data pi at y 141..274;
*   - the clock pins and RSTB along the bottom edge (y -192), the logic at the right edge (x 360).
* The routes: SIP/SIN up the spine 125 um with 10 um stubs; the clocks from each pi's left edge
* to its rows' right ends along the bank's right edge; the quadrature clocks up the pi column;
* the pis' bias over sa_dac7 on the top metal and up the pi column; the nibbles and CK250 from
* the rows' right ends across the pi column.
.subckt rx_slice PADP PADN CKI CKIB CKQ CKQB IREF RSTB
+ PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ PIM0 PIM1 PIM2 PIM3 PIM4 PIM5 PIM6 PIM7 PIM8 PIM9 PIM10 PIM11 PIM12 PIM13 PIM14 PIM15 PIM16 PIM17
+ TD0_0 TD0_1 TD0_2 TD0_3 TD0_4 TD1_0 TD1_1 TD1_2 TD1_3 TD1_4
+ TE0_0 TE0_1 TE0_2 TE0_3 TE0_4 TE1_0 TE1_1 TE1_2 TE1_3 TE1_4
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6
+ D0Q0 D0Q1 D0Q2 D0Q3 D1Q0 D1Q1 D1Q2 D1Q3 E0Q0 E0Q1 E0Q2 E0Q3 E1Q0 E1Q1 E1Q2 E1Q3
+ MQ0 MQ1 MQ2 MQ3 CK250 VDD VSS
xafe PADP PADN SIP SIN IB_CTLE1 IB_CTLE2 VDD VSS rx_afe
xbias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS rx_bias
xpid CKI CKIB CKQ CKQB PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ CKD CKDB IB_PID VDD VSS pi
xpie CKI CKIB CKQ CKQB PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ CKE CKEB IB_PIE VDD VSS pi
xpim CKI CKIB CKQ CKQB PIM0 PIM1 PIM2 PIM3 PIM4 PIM5 PIM6 PIM7 PIM8 PIM9 PIM10 PIM11 PIM12 PIM13 PIM14 PIM15 PIM16 PIM17
+ CKM CKMB IB_PIM VDD VSS pi
xd0 SIP SIN CKD CKDB RSTB VDD TD0_0 TD0_1 TD0_2 TD0_3 TD0_4 IB_TD0 D0Q0 D0Q1 D0Q2 D0Q3 CK250 R1 VDD VSS sampler
xd1 SIP SIN CKDB CKE R1 VSS TD1_0 TD1_1 TD1_2 TD1_3 TD1_4 IB_TD1 D1Q0 D1Q1 D1Q2 D1Q3 CK4_D1 RSTBO_D1 VDD VSS sampler
xe0 SIP SIN CKE CKE R1 VSS TE0_0 TE0_1 TE0_2 TE0_3 TE0_4 IB_TE0 E0Q0 E0Q1 E0Q2 E0Q3 CK4_E0 RSTBO_E0 VDD VSS sampler
xe1 SIP SIN CKEB CKE R1 VSS TE1_0 TE1_1 TE1_2 TE1_3 TE1_4 IB_TE1 E1Q0 E1Q1 E1Q2 E1Q3 CK4_E1 RSTBO_E1 VDD VSS sampler
xmon SIP SIN CKM CKM R1 TM0 TM1 TM2 TM3 TM4 TM5 TM6 IB_TM MQ0 MQ1 MQ2 MQ3 CK4_M RSTBO_M VDD VSS monitor
* Sampler input: ctle 2 to the five samplers, a 125 um spine plus 10 um stubs.
C_WL_SIP SIP VSS 37f
C_WL_SIN SIN VSS 37f
* Sampler clocks, from a pi's left edge to its rows' right ends (the rows' own wiring is
* sampler.spice's): CKD from the data pi's lower end down to D0's row, 93 um; CKDB to D1's row,
* 68 um, and on to D0's for its divider's CKR, 25 um more; CKE to E0's row and along the bank's
* edge up to D1's and E1's for their dividers' CKR, 85 um; CKEB to E1's row, 62 um; CKM to the
* monitor's row, 20 um.
C_WL_CKD CKD VSS 21f
C_WL_CKDB CKDB VSS 21f
C_WL_CKE CKE VSS 19f
C_WL_CKEB CKEB VSS 14f
C_WL_CKM CKM VSS 6f
* The monitor pi's unused output: its 10 um stub, so that its buffer sees a small load.
C_WL_CKMB CKMB VSS 4f
* Quadrature clocks: from the bottom pins up the pi column to the data pi, 333 um, three pi
* inputs a net.
C_WL_CKI CKI VSS 69f
C_WL_CKIB CKIB VSS 69f
C_WL_CKQ CKQ VSS 69f
C_WL_CKQB CKQB VSS 69f
* Bias, from rx_bias: the ctles above it, 100 and 120 um; the pis over sa_dac7 to the pi column
* and up it, 238 um (monitor pi), 315 (edge), 447 (data); the trim DACs up the DAC column's left
* edge, 120 um (E0's), 194 (D0's), 270 (D1's), 346 (E1's); sa_dac7 beside it, 60 um.
C_WL_IB_CTLE1 IB_CTLE1 VSS 22f
C_WL_IB_CTLE2 IB_CTLE2 VSS 26f
C_WL_IB_PID IB_PID VSS 91f
C_WL_IB_PIE IB_PIE VSS 65f
C_WL_IB_PIM IB_PIM VSS 50f
C_WL_IB_TD0 IB_TD0 VSS 41f
C_WL_IB_TD1 IB_TD1 VSS 56f
C_WL_IB_TE0 IB_TE0 VSS 26f
C_WL_IB_TE1 IB_TE1 VSS 71f
C_WL_IB_TM IB_TM VSS 14f
* Divider reset: RSTB from the bottom pins to D0's divider, 254 um; R1 (D0's RSTBO) along the
* dividers at the rows' right ends to E1's row (50 um up) and the monitor's (50 um down), 100 um
* and five pins; the other dividers' RSTBO unused, a pin each.
C_WL_RSTB RSTB VSS 53f
C_WL_R1 R1 VSS 22f
C_WL_RSTBO_D1 RSTBO_D1 VSS 2f
C_WL_RSTBO_E0 RSTBO_E0 VSS 2f
C_WL_RSTBO_E1 RSTBO_E1 VSS 2f
C_WL_RSTBO_M RSTBO_M VSS 2f
* To the logic at the right edge: CK250 and the twenty nibble bits, from the rows' right ends
* across the pi column, 220 um each.
C_WL_CK250 CK250 VSS 46f
C_WL_CK4_D1 CK4_D1 VSS 2f
C_WL_CK4_E0 CK4_E0 VSS 2f
C_WL_CK4_E1 CK4_E1 VSS 2f
C_WL_CK4_M CK4_M VSS 2f
C_WL_D0Q0 D0Q0 VSS 46f
C_WL_D0Q1 D0Q1 VSS 46f
C_WL_D0Q2 D0Q2 VSS 46f
C_WL_D0Q3 D0Q3 VSS 46f
C_WL_D1Q0 D1Q0 VSS 46f
C_WL_D1Q1 D1Q1 VSS 46f
C_WL_D1Q2 D1Q2 VSS 46f
C_WL_D1Q3 D1Q3 VSS 46f
C_WL_E0Q0 E0Q0 VSS 46f
C_WL_E0Q1 E0Q1 VSS 46f
C_WL_E0Q2 E0Q2 VSS 46f
C_WL_E0Q3 E0Q3 VSS 46f
C_WL_E1Q0 E1Q0 VSS 46f
C_WL_E1Q1 E1Q1 VSS 46f
C_WL_E1Q2 E1Q2 VSS 46f
C_WL_E1Q3 E1Q3 VSS 46f
C_WL_MQ0 MQ0 VSS 46f
C_WL_MQ1 MQ1 VSS 46f
C_WL_MQ2 MQ2 VSS 46f
C_WL_MQ3 MQ3 VSS 46f
.ends rx_slice
