* demux4 behavioural twin (bench model, not IP): D (read against 0.9 V) is taken on
* each CK falling crossing of 0.9 V into a 4-stage shift register S0..S3 (S0 the
* newest bit); on CK4's rising crossing Q0..Q3 are loaded with S3..S0, so Q0 holds
* the earliest of the four bits and Q3 the latest. Q0..Q3 cross mid-rail tq = 50 ps
* after CK4's edge, 30 ps 0-100 % ramps, 0/VDD. Idealised: no input load, no setup
* or hold window; crossings are seen at the simulator's time points.
* VSS is taken to be the ground node.
.subckt demux4 D CK CK4 Q0 Q1 Q2 Q3 VDD VSS tq=50p
Aadc [D CK CK4] [gd gck gck4] dm_adc
Ainv gck gckb dm_g
As0 gd gckb null null gs0 gs0b dm_sff
As1 gs0 gckb null null gs1 gs1b dm_sff
As2 gs1 gckb null null gs2 gs2b dm_sff
As3 gs2 gckb null null gs3 gs3b dm_sff
Aq0 gs3 gck4 null null gq0 gq0b dm_qff
Aq1 gs2 gck4 null null gq1 gq1b dm_qff
Aq2 gs1 gck4 null null gq2 gq2b dm_qff
Aq3 gs0 gck4 null null gq3 gq3b dm_qff
Adac [gq0 gq1 gq2 gq3] [a0 a1 a2 a3] dm_dac
Bq0 Q0 VSS V = V(VDD,VSS)*V(a0)
Bq1 Q1 VSS V = V(VDD,VSS)*V(a1)
Bq2 Q2 VSS V = V(VDD,VSS)*V(a2)
Bq3 Q3 VSS V = V(VDD,VSS)*V(a3)
.model dm_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1f fall_delay=1f)
.model dm_g d_inverter(rise_delay=1f fall_delay=1f)
.model dm_sff d_dff(clk_delay=20p set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
* the 17 ps: the output ramp to mid-rail (15 ps), the bridge and the flop (XSPICE holds
* each to at least 1 ps)
.model dm_qff d_dff(clk_delay={tq-17p} set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model dm_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends demux4
