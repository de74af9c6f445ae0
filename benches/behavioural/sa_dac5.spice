* sa_dac5 behavioural twin (bench model, not IP): the 5-bit offset DAC of a data or
* edge sampler. Bits T0..T4 (LSB first) read against VDD/2 (a 10 mV-wide tanh step);
* code offset binary, 16 = no shift. The threshold it sets at its sampler's input is
*   thr = (code - 16) * 4.3 mV   (-69 .. +65 mV: the transistor pair sa + sa_dac5 at tt)
* and it drives OP = vmid + thr/2, ON = vmid - thr/2 (so thr = V(OP)-V(ON), the sign of the
* transistor DAC, whose OP - ON rises with the code), vmid = 1.259 V: the transistor DAC's common
* mode at tt (benches/blocks/sa_dac5_tb.sp),
* ideal voltage sources: no output resistance, no INL, no settling.
* IB is terminated in 30 kohm to VSS (0.6 V at 20 uA).
.subckt sa_dac5 T0 T1 T2 T3 T4 OP ON IB VDD VSS lsb=4.3m vmid=1.259
Bthr thr VSS V = {lsb}*(
+ 1*0.5*(1+tanh((V(T0,VSS)-V(VDD,VSS)/2)/10m))
+ + 2*0.5*(1+tanh((V(T1,VSS)-V(VDD,VSS)/2)/10m))
+ + 4*0.5*(1+tanh((V(T2,VSS)-V(VDD,VSS)/2)/10m))
+ + 8*0.5*(1+tanh((V(T3,VSS)-V(VDD,VSS)/2)/10m))
+ + 16*0.5*(1+tanh((V(T4,VSS)-V(VDD,VSS)/2)/10m)) - 16)
Bop OP VSS V = {vmid} + V(thr,VSS)/2
Bon ON VSS V = {vmid} - V(thr,VSS)/2
Rib IB VSS 30k
.ends sa_dac5
