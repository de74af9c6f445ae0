* div4 behavioural twin (bench model, not IP): a two-flop Johnson counter on CK's
* rising crossings of 0.9 V, whose reset release is synchronised and retimed as in the
* cell (xschem/div4.sch): with SYNC high, s1 and s2, two flops on CKR's rising
* crossings (s1 takes a constant 1, s2 takes s1), then rt1, a flop on CKR's rising
* crossings that takes s2's output (a constant 1 with SYNC low, s1 and s2 then held
* clear), and rt2, a flop on CK's falling crossings that takes rt1's output. RSTB low
* (below 0.9 V) clears s1, s2, rt1, rt2 and both counter flops at once (CK4 and RSTBO
* low, asynchronous). With SYNC low, RSTB's rise is taken by rt1 on the first CKR rising
* edge after it; with SYNC high, by s1, and rt1 takes it two CKR edges later.
* RSTBO is rt1's output, crossing mid-rail trstbo = 280 ps after that CKR edge (the
* cell's CKR to R1 at tt with D0's load, rx_slice.spice); rt2 takes it on the next CK
* falling edge after it and lets the counter go; CK4 then first rises on the next CK
* rising edge, and on every fourth CK rising edge after it (250 MHz at 1 GHz, 50 %
* duty), crossing mid-rail tck4 = 50 ps after the CK edge, 30 ps 0-100 % ramps, 0/VDD.
* With CKR = CK, CK4 first rises on CK rising edge 2 after RSTB's rise (SYNC low), or 4
* (SYNC high).
* Idealised: no input load, no supply or corner dependence, one fixed CKR to RSTBO
* delay whatever RSTBO's load; rt1 and rt2 have no setup, hold or recovery window
* (no metastability: a release at a CKR edge lands on that edge or the next by the
* simulator's time points; SYNC is read as a level, not a clock) and rt2 counts from its CK falling edge at once (the cell's
* rt2 and reset inverters take 256 ps at tt of the 500 ps before the counted edge);
* CK's and CKR's crossings are seen at the simulator's time points. VSS is taken to
* be the ground node.
.subckt div4 CK CKR RSTB SYNC CK4 RSTBO VDD VSS tck4=50p trstbo=280p
Aadc [CK CKR RSTB SYNC] [gck gckr grb gsy] div4_adc
* constant levels for the flops' data and set inputs (NULL inside a subckt is a node)
Alvl [VDD VSS] [ghi glo] div4_adc
Ainv grb grst div4_g
Ackn gck gckn div4_g
* the synchroniser: cleared while RSTB is low or SYNC is low
Asyn gsy gsyn div4_g
Asclr [grst gsyn] gsrst div4_or
As1 ghi gckr glo gsrst gs1 gs1b div4_g1ff
As2 gs1 gckr glo gsrst gs2 gs2b div4_g1ff
Adin [gsyn gs2] gdin div4_or
Art1 gdin gckr glo grst grt1 grt1b div4_rt1
Art2 grt1 gckn glo grst grt2 grt2b div4_g1ff
* the counter is held while rt2's output is low
Af1 gq2b gck glo grt2b gq1 gq1b div4_ff
Af2 gq1 gck glo grt2b gq2 gq2b div4_ff
Adac [gq1 grt1] [ca cr] div4_dac
Bo CK4 VSS V = V(VDD,VSS)*V(ca)
Br RSTBO VSS V = V(VDD,VSS)*V(cr)
.model div4_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1f fall_delay=1f)
.model div4_g d_inverter(rise_delay=1f fall_delay=1f)
.model div4_or d_or(rise_delay=1f fall_delay=1f)
* the 17 ps: the output ramp to mid-rail (15 ps), the bridge and the flop (XSPICE holds
* each to at least 1 ps)
.model div4_ff d_dff(clk_delay={tck4-17p} set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model div4_rt1 d_dff(clk_delay={trstbo-17p} set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model div4_g1ff d_dff(clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model div4_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends div4
