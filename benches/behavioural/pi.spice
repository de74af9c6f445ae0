* pi behavioural twin (bench model, not IP): an ideal digitally controlled delay of
* CKI. OUT's rising crossing lags CKI's rising crossing (0.9 V) by
*   t0 + code * (1 ns / 64),   code = P0 + 2 P1 + 4 P2 + 8 P3 + 16 P4 + 32 P5,
* t0 = 150 ps; code bits read against 0.9 V. Made of XSPICE transport delays:
* a t0 buffer then six stages, stage k adding 2^k * 15.625 ps when Pk is high.
* OUT keeps CKI's duty; OUTB is OUT's complement; 30 ps 0-100 % ramps, 0/VDD.
* Idealised: exact 360/64-degree steps (no INL), no jitter other than the time-step
* quantisation of CKI's crossing, CKIB/CKQ/CKQB unused (no load on them).
* As in the transistor cell, the code is retimed by the output clock: six d_dff
* registers take P0..P5 on OUT's rising edge, and the delay stages follow the
* registered bits, so a code change lands just after an OUT edge (set and reset held
* low through Alo: NULL inside a subckt is taken as a node). (The cell registers
* its decoded thermometer; the twin's binary registers make the same timing.)
* IB is terminated in 30 kohm to VSS (0.6 V at 20 uA). VSS is taken to be ground.
.subckt pi CKI CKIB CKQ CKQB P0 P1 P2 P3 P4 P5 OUT OUTB IB VDD VSS t0=150p
Aadc [CKI P0 P1 P2 P3 P4 P5] [x q0 q1 q2 q3 q4 q5] pi_adc
Alo [VSS] [lo] pi_adc
Ar0 q0 x6p lo lo b0 nb0 pi_ff
Ar1 q1 x6p lo lo b1 nb1 pi_ff
Ar2 q2 x6p lo lo b2 nb2 pi_ff
Ar3 q3 x6p lo lo b3 nb3 pi_ff
Ar4 q4 x6p lo lo b4 nb4 pi_ff
Ar5 q5 x6p lo lo b5 nb5 pi_ff
Ad0 x x0 pi_t0
Ainv0 b0 n0 pi_g
Ainv1 b1 n1 pi_g
Ainv2 b2 n2 pi_g
Ainv3 b3 n3 pi_g
Ainv4 b4 n4 pi_g
Ainv5 b5 n5 pi_g
Ad1 x0 y0 pi_d1
Aa0 [y0 b0] a0 pi_and
Ab0 [x0 n0] c0 pi_and
Ao0 [a0 c0] x1 pi_or
Ad2 x1 y1 pi_d2
Aa1 [y1 b1] a1 pi_and
Ab1 [x1 n1] c1 pi_and
Ao1 [a1 c1] x2 pi_or
Ad4 x2 y2 pi_d4
Aa2 [y2 b2] a2 pi_and
Ab2 [x2 n2] c2 pi_and
Ao2 [a2 c2] x3 pi_or
Ad8 x3 y3 pi_d8
Aa3 [y3 b3] a3 pi_and
Ab3 [x3 n3] c3 pi_and
Ao3 [a3 c3] x4 pi_or
Ad16 x4 y4 pi_d16
Aa4 [y4 b4] a4 pi_and
Ab4 [x4 n4] c4 pi_and
Ao4 [a4 c4] x5 pi_or
Ad32 x5 y5 pi_d32
Aa5 [y5 b5] a5 pi_and
Ab5 [x5 n5] c5 pi_and
Ao5 [a5 c5] x6 pi_or
Abufo x6 x6p pi_b
Ainvo x6 x6b pi_g
Adac [x6p x6b] [oa oba] pi_dac
Bo OUT VSS V = V(VDD,VSS)*V(oa)
Bob OUTB VSS V = V(VDD,VSS)*V(oba)
Rib IB VSS 30k
.model pi_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1f fall_delay=1f)
.model pi_g d_inverter(rise_delay=1f fall_delay=1f)
.model pi_b d_buffer(rise_delay=1f fall_delay=1f)
.model pi_and d_and(rise_delay=1f fall_delay=1f)
.model pi_or d_or(rise_delay=1f fall_delay=1f)
.model pi_ff d_dff(clk_delay=1f set_delay=1f reset_delay=1f ic=0 rise_delay=1f fall_delay=1f)
* XSPICE holds each gate and bridge delay to at least 1 ps: t0 less the 15 ps to the
* output ramp's mid-point and the 14 ps of the bridge and the 13 gates in the path
.model pi_t0 d_buffer(rise_delay={t0-29p} fall_delay={t0-29p})
.model pi_d1 d_buffer(rise_delay=15.625p fall_delay=15.625p)
.model pi_d2 d_buffer(rise_delay=31.25p fall_delay=31.25p)
.model pi_d4 d_buffer(rise_delay=62.5p fall_delay=62.5p)
.model pi_d8 d_buffer(rise_delay=125p fall_delay=125p)
.model pi_d16 d_buffer(rise_delay=250p fall_delay=250p)
.model pi_d32 d_buffer(rise_delay=500p fall_delay=500p)
.model pi_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends pi
