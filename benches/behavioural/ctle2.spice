* ctle2 behavioural twin (bench model, not IP): stage 2 of the front end as the ctle twin
* (benches/behavioural/ctle.spice) with stage 2's fit: a0 = 0.755, fz = 459 MHz, fp1 = 1.13 GHz,
* fp2 = 5 GHz (xschem/ctle2.sch, loaded by the samplers, tt; within 0.2 dB from 0.1 to 4 GHz).
* It instances the ctle twin, so a run that twins ctle2 twins ctle too.
.subckt ctle2 INP INN OUTP OUTN IB VDD VSS
xstage INP INN OUTP OUTN IB VDD VSS ctle fz=459e6 fp1=1.13e9 fp2=5e9 a0=0.755
.ends ctle2
