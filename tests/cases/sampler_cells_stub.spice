* Stub netlist for tests/test_sampler_bench.py: the .subckt lines of the blocks the bench requires (copied from build/xschem),
* and for div4 and demux4 one inverter on each pin whose gates a held level keeps as their load (benches/lib/sampler_level.py
* held_subckt: the sampler bench's fixture_level and the front end's deck, tests/test_model_frontend.py).
.subckt div4 CK CKR RSTB SYNC CK4 RSTBO VDD VSS
XM1 ck_n CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1
XM2 ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1
XM3 ckr_n CKR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM4 r_n RSTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
.subckt demux4 D CK CK4 Q0 Q1 Q2 Q3 VDD VSS
XM1 ck_d1 CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XM2 d_n D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XM3 c4_n CK4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
.subckt sa INP INN CK QP QN VDD VSS TRP TRN
.subckt sa_dac5 T0 T1 T2 T3 T4 OP ON IB VDD VSS
.subckt sa_dac7 M0 M1 M2 M3 M4 M5 M6 OP ON IB VDD VSS
.subckt rx_bias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS
.subckt ctle INP INN OUTP OUTN IB VDD VSS
.subckt ctle2 INP INN OUTP OUTN IB VDD VSS
.ends
