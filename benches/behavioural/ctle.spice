* ctle behavioural twin (bench model, not IP): one linear CTLE stage,
*   V(OUTP)-V(OUTN) = a0 * (1 + s/wz) / ((1 + s/wp1) * (1 + s/wp2)) * (V(INP)-V(INN))
* Its defaults stand for stage 1 (xschem/ctle.sch) at tt: a0 = 0.768 (-2.3 dB), fz = 225 MHz,
* fp1 = 486 MHz, fp2 = 10 GHz, a least-squares fit (log of the complex gain, 25 MHz to 6 GHz) to
* the stage's AC response in the front end (channel, pads, termination, stage 2 as its load),
* schematic, tt: within 0.5 dB from 0.5 to 4 GHz, 0.8 dB low at 100 MHz, where the stage has a
* lower zero (118 MHz) that one zero and two poles do not follow. Stage 2 (xschem/ctle2.sch,
* loaded by the samplers) fits a0 = 0.755, fz = 459 MHz, fp1 = 1.13 GHz, fp2 = 5 GHz (within
* 0.2 dB from 0.1 to 4 GHz): the ctle2 twin (ctle2.spice) instances this one with those values.
* Output CM 1.27 V (the stages' common-mode loop), 518 ohm a side. The zero and the first pole are
* a passive RC shelf network driven by an ideal differential sensor (E); the second pole is each
* output's ro with its capacitor, driven by a G source. Infinite input impedance, no noise, no
* compression, no supply or corner dependence.
* IB is terminated in 64 kohm to VSS (1.28 V at 20 uA, the stages' reference level).
.subckt ctle INP INN OUTP OUTN IB VDD VSS fz=225e6 fp1=486e6 fp2=10e9 a0=0.768 vcm=1.27 ro=518
* RC shelf network: zero at fz, pole at fp1, DC gain fz/fp1, high-frequency gain 1
Esense e VSS INP INN 1
R1 e a {1k*(fp1/fz-1)}
C1 e a {1/(2*3.14159265358979*fz*1k*(fp1/fz-1))}
R2 a VSS 1k
* output transconductors: gm = a0*fp1/fz/(2*ro) a side, into ro || co (pole fp2)
Gp VSS OUTP a VSS {a0*fp1/fz/(2*ro)}
Gn OUTN VSS a VSS {a0*fp1/fz/(2*ro)}
Vcm cm VSS {vcm}
Rop OUTP cm {ro}
Ron OUTN cm {ro}
Cop OUTP VSS {1/(2*3.14159265358979*fp2*ro)}
Con OUTN VSS {1/(2*3.14159265358979*fp2*ro)}
Rib IB VSS 64k
.ends ctle
