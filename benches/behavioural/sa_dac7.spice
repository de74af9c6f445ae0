* sa_dac7 behavioural twin (bench model, not IP): the 7-bit threshold and trim DAC
* of the monitor sampler. Bits M0..M6 (LSB first) read against VDD/2 (a 10 mV-wide
* tanh step); code offset binary, 64 = 0 mV. The threshold it sets at its sampler's
* input is
*   thr = (code - 64) * 3.36 mV   (about the transistor pair sa + sa_dac7 at tt, its unit current
*   referenced to a replica of its load resistors, each unit two devices in series and 19 of them
*   in the mirror's diode: benches/blocks/sa_dac7_tb.sp, schematic; 3.22 mV with single-device
*   units and 20 in the diode, at fd5572b; 3.35 mV before the replica reference)
* and it drives OP = vmid + thr/2, ON = vmid - thr/2 (so thr = V(OP)-V(ON), the sign of the
* transistor DAC, whose OP - ON rises with the code), vmid = 1.261 V: the transistor DAC's common
* mode at tt (benches/blocks/sa_dac7_tb.sp; 1.260 V at fd5572b),
* ideal voltage sources: no output resistance, no INL, no settling.
* IB is terminated in 30 kohm to VSS (0.6 V at 20 uA).
.subckt sa_dac7 M0 M1 M2 M3 M4 M5 M6 OP ON IB VDD VSS lsb=3.36m vmid=1.261
Bthr thr VSS V = {lsb}*(
+ 1*0.5*(1+tanh((V(M0,VSS)-V(VDD,VSS)/2)/10m))
+ + 2*0.5*(1+tanh((V(M1,VSS)-V(VDD,VSS)/2)/10m))
+ + 4*0.5*(1+tanh((V(M2,VSS)-V(VDD,VSS)/2)/10m))
+ + 8*0.5*(1+tanh((V(M3,VSS)-V(VDD,VSS)/2)/10m))
+ + 16*0.5*(1+tanh((V(M4,VSS)-V(VDD,VSS)/2)/10m))
+ + 32*0.5*(1+tanh((V(M5,VSS)-V(VDD,VSS)/2)/10m))
+ + 64*0.5*(1+tanh((V(M6,VSS)-V(VDD,VSS)/2)/10m)) - 64)
Bop OP VSS V = {vmid} + V(thr,VSS)/2
Bon ON VSS V = {vmid} - V(thr,VSS)/2
Rib IB VSS 30k
.ends sa_dac7
