* channel: the project's own differential channel, a board trace and a short cable lumped into
* one RLGC ladder with skin and dielectric loss. A bench model, never part of the IP.
*
* Two uncoupled 50 ohm lines (odd mode of a 100 ohm pair), each 64 sections of 31.25 ps, so
* 2.0 ns connector to connector; a section is 3.1 % of a 60 ps edge, and its LC cut-off
* (1/(pi*sqrt(L*C)) = 10.2 GHz) lies far above where the loss has taken the signal.
* Per section, per side:
*   series  R(f) + j w L = Rdc + sum_k (R_k || L_k) + j w L0
*           skin branch k: R_k = ws * R1G * sqrt(f_k / 1 GHz), L_k = R_k / (2 pi f_k)
*   shunt   G(f) + j w C = j w C0 + sum_k 1 / (Rd_k + 1/(j w Cd_k))
*           dielectric branch k: 1/Rd_k = wd * G1G * (f_k / 1 GHz), Cd_k = 1/(2 pi f_k Rd_k),
*           G1G = 2 pi (1 GHz) Csec tan(delta)
* with f_k = 10 MHz * 4^k, k = 0..6. Each branch adds x^2/(1+x^2) of its weight (x = f/f_k),
* so the sums follow sqrt(f) and f; the weights ws = 1/sum_k sqrt(f_k/1G) x_k^2/(1+x_k^2) and
* wd = 1/sum_k (f_k/1G) x_k^2/(1+x_k^2), both at 1 GHz, make them exact there (and within
* 6 % of sqrt(f) and f from 300 MHz to 10 GHz). L0 and C0 are Lsec and Csec less what the
* branches add at 1 GHz, so that the line is 50 ohm there.
* Loss budget at 1 GHz (attenuation R/(2 Z0) + G Z0/2 nepers):
*   skin 7.44 dB (R1G = 1.339 ohm a section), dielectric 6.55 dB (tan delta = 0.12),
*   DC 0.26 dB (3 ohm a side): 14.25 dB in all, SDD21 with 100 ohm reference.
*   The test tests/test_channel.py holds the loss that ngspice's AC gives, and the pulse.
.param ch_pi = 3.14159265358979
.param ch_z0 = 50 ch_tsec = 31.25p
.param ch_lsec = {ch_z0*ch_tsec} ch_csec = {ch_tsec/ch_z0}
.param ch_rdc = {3/64} ch_r1g = 1.339 ch_tand = 0.12
.param ch_g1g = {2*ch_pi*1e9*ch_csec*ch_tand}
.param ch_ws = 0.6652987 ch_wd = 0.8928449
.param ch_f0 = 1e7 ch_f1 = 4e7 ch_f2 = 1.6e8 ch_f3 = 6.4e8 ch_f4 = 2.56e9 ch_f5 = 1.024e10 ch_f6 = 4.096e10
* skin branches
.param ch_r0 = {ch_ws*ch_r1g*sqrt(ch_f0/1e9)} ch_l0 = {ch_r0/(2*ch_pi*ch_f0)}
.param ch_r1 = {ch_ws*ch_r1g*sqrt(ch_f1/1e9)} ch_l1 = {ch_r1/(2*ch_pi*ch_f1)}
.param ch_r2 = {ch_ws*ch_r1g*sqrt(ch_f2/1e9)} ch_l2 = {ch_r2/(2*ch_pi*ch_f2)}
.param ch_r3 = {ch_ws*ch_r1g*sqrt(ch_f3/1e9)} ch_l3 = {ch_r3/(2*ch_pi*ch_f3)}
.param ch_r4 = {ch_ws*ch_r1g*sqrt(ch_f4/1e9)} ch_l4 = {ch_r4/(2*ch_pi*ch_f4)}
.param ch_r5 = {ch_ws*ch_r1g*sqrt(ch_f5/1e9)} ch_l5 = {ch_r5/(2*ch_pi*ch_f5)}
.param ch_r6 = {ch_ws*ch_r1g*sqrt(ch_f6/1e9)} ch_l6 = {ch_r6/(2*ch_pi*ch_f6)}
* dielectric branches
.param ch_d0 = {1/(ch_wd*ch_g1g*ch_f0/1e9)} ch_c0 = {1/(2*ch_pi*ch_f0*ch_d0)}
.param ch_d1 = {1/(ch_wd*ch_g1g*ch_f1/1e9)} ch_c1 = {1/(2*ch_pi*ch_f1*ch_d1)}
.param ch_d2 = {1/(ch_wd*ch_g1g*ch_f2/1e9)} ch_c2 = {1/(2*ch_pi*ch_f2*ch_d2)}
.param ch_d3 = {1/(ch_wd*ch_g1g*ch_f3/1e9)} ch_c3 = {1/(2*ch_pi*ch_f3*ch_d3)}
.param ch_d4 = {1/(ch_wd*ch_g1g*ch_f4/1e9)} ch_c4 = {1/(2*ch_pi*ch_f4*ch_d4)}
.param ch_d5 = {1/(ch_wd*ch_g1g*ch_f5/1e9)} ch_c5 = {1/(2*ch_pi*ch_f5*ch_d5)}
.param ch_d6 = {1/(ch_wd*ch_g1g*ch_f6/1e9)} ch_c6 = {1/(2*ch_pi*ch_f6*ch_d6)}
* what the branches add at 1 GHz: L_k/(1+x_k^2) and Cd_k/(1+x_k^2), x_k = 1G/f_k
.param ch_ladd = {ch_l0/(1+(1e9/ch_f0)**2)+ch_l1/(1+(1e9/ch_f1)**2)+ch_l2/(1+(1e9/ch_f2)**2)
+ +ch_l3/(1+(1e9/ch_f3)**2)+ch_l4/(1+(1e9/ch_f4)**2)+ch_l5/(1+(1e9/ch_f5)**2)+ch_l6/(1+(1e9/ch_f6)**2)}
.param ch_cadd = {ch_c0/(1+(1e9/ch_f0)**2)+ch_c1/(1+(1e9/ch_f1)**2)+ch_c2/(1+(1e9/ch_f2)**2)
+ +ch_c3/(1+(1e9/ch_f3)**2)+ch_c4/(1+(1e9/ch_f4)**2)+ch_c5/(1+(1e9/ch_f5)**2)+ch_c6/(1+(1e9/ch_f6)**2)}
.param ch_lser = {ch_lsec-ch_ladd} ch_cshunt = {ch_csec-ch_cadd}

.subckt channel INP INN OUTP OUTN
xp INP OUTP channel_line
xn INN OUTN channel_line
.ends channel

.subckt channel_line a b
x0 a n1 channel_16
x1 n1 n2 channel_16
x2 n2 n3 channel_16
x3 n3 b channel_16
.ends channel_line

.subckt channel_16 a b
x0 a n1 channel_4
x1 n1 n2 channel_4
x2 n2 n3 channel_4
x3 n3 b channel_4
.ends channel_16

.subckt channel_4 a b
x0 a n1 channel_section
x1 n1 n2 channel_section
x2 n2 n3 channel_section
x3 n3 b channel_section
.ends channel_4

.subckt channel_section a b
rdc a s0 {ch_rdc}
rs0 s0 s1 {ch_r0}
ls0 s0 s1 {ch_l0}
rs1 s1 s2 {ch_r1}
ls1 s1 s2 {ch_l1}
rs2 s2 s3 {ch_r2}
ls2 s2 s3 {ch_l2}
rs3 s3 s4 {ch_r3}
ls3 s3 s4 {ch_l3}
rs4 s4 s5 {ch_r4}
ls4 s4 s5 {ch_l4}
rs5 s5 s6 {ch_r5}
ls5 s5 s6 {ch_l5}
rs6 s6 s7 {ch_r6}
ls6 s6 s7 {ch_l6}
lser s7 b {ch_lser}
cshunt b 0 {ch_cshunt}
rd0 b d0 {ch_d0}
cd0 d0 0 {ch_c0}
rd1 b d1 {ch_d1}
cd1 d1 0 {ch_c1}
rd2 b d2 {ch_d2}
cd2 d2 0 {ch_c2}
rd3 b d3 {ch_d3}
cd3 d3 0 {ch_c3}
rd4 b d4 {ch_d4}
cd4 d4 0 {ch_c4}
rd5 b d5 {ch_d5}
cd5 d5 0 {ch_c5}
rd6 b d6 {ch_d6}
cd6 d6 0 {ch_c6}
.ends channel_section
