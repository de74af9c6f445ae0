* div4 behavioural twin (bench model, not IP): a two-flop Johnson counter on CK's
* rising crossings of 0.9 V. RSTB low (below 0.9 V) clears both flops at once
* (CK4 low). The first CK rising edge with RSTB high sets CK4; CK4 then rises on
* every fourth CK rising edge after it (250 MHz at 1 GHz, 50 % duty), crossing
* mid-rail tck4 = 50 ps after the CK edge, 30 ps 0-100 % ramps, 0/VDD.
* Idealised: no input load, no supply dependence; CK's crossings are seen at the
* simulator's time points. VSS is taken to be the ground node.
.subckt div4 CK RSTB CK4 VDD VSS tck4=50p
Aadc [CK RSTB] [gck grb] div4_adc
Ainv grb grst div4_g
Af1 gq2b gck null grst gq1 gq1b div4_ff
Af2 gq1 gck null grst gq2 gq2b div4_ff
Adac [gq1] [ca] div4_dac
Bo CK4 VSS V = V(VDD,VSS)*V(ca)
.model div4_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1f fall_delay=1f)
.model div4_g d_inverter(rise_delay=1f fall_delay=1f)
* the 17 ps: the output ramp to mid-rail (15 ps), the bridge and the flop (XSPICE holds
* each to at least 1 ps)
.model div4_ff d_dff(clk_delay={tck4-17p} set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model div4_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends div4
