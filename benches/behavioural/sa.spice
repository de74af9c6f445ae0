* sa behavioural twin (bench model, not IP): an ideal clocked comparator.
* Decision: QP = 1 when V(INP)-V(INN) - thr > 0, with thr = +(V(TRP)-V(TRN)): the sign of the
* transistor sa, whose trim pair moves the threshold by about +1.07 x (V(TRP)-V(TRN)) (gain 1 here),
* so the threshold is the one its DAC twin sets (OP -> TRP, ON -> TRN), and either twin may stand
* beside the other's transistor cell with the contract's sign (a higher code raises the threshold).
* The sign is taken at CK's rising crossing of 0.9 V; QP/QN are held for the whole
* cycle (no precharge state is visible at the outputs, as behind an SR latch);
* QP/QN cross mid-rail tdec = 80 ps after that crossing, 30 ps 0-100 % ramps, 0/VDD.
* Idealised: no offset, noise, metastability, kickback, hysteresis or input load,
* no dependence of the delay on the input; CK's and the input's crossings are seen
* at the simulator's time points (adc_bridge), so a time step adds timing jitter.
* VSS is taken to be the ground node.
.subckt sa INP INN CK QP QN VDD VSS TRP TRN tdec=80p
Bcmp cmp 0 V = 0.9 + 0.9*tanh((V(INP,INN)-V(TRP,TRN))/10u)
Aadc [cmp CK] [gd gck] sa_adc
Aff gd gck null null gq gqb sa_ff
Adac [gq gqb] [qpa qna] sa_dac
Bqp QP VSS V = V(VDD,VSS)*V(qpa)
Bqn QN VSS V = V(VDD,VSS)*V(qna)
.model sa_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1f fall_delay=1f)
* the 17 ps: the output ramp to mid-rail (15 ps), the bridge and the flop (XSPICE holds
* each to at least 1 ps)
.model sa_ff d_dff(clk_delay={tdec-17p} set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0)
.model sa_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends sa
