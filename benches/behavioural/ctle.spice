* ctle behavioural twin (bench model, not IP): one linear CTLE stage,
*   V(OUTP)-V(OUTN) = a0 * (1 + s/wz) / ((1 + s/wp1) * (1 + s/wp2)) * (V(INP)-V(INN))
* with fz = 400 MHz, fp1 = fp2 = 2 GHz and a0 = 0.708 (-3 dB): +6.7 dB of peaking
* at 1 GHz over DC. Output CM 1.28 V, 500 ohm a side. The zero and the first pole are
* a passive RC shelf network driven by an ideal differential sensor (E); the second pole
* is each output's 500 ohm with its capacitor, driven by a G source. Infinite input
* impedance, no noise, no compression, no supply or corner dependence.
* IB is terminated in 30 kohm to VSS (0.6 V at 20 uA).
.subckt ctle INP INN OUTP OUTN IB VDD VSS fz=400e6 fp1=2e9 fp2=2e9 a0=0.708 vcm=1.28 ro=500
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
Rib IB VSS 30k
.ends ctle
