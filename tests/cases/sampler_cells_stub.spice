* Stub netlist for tests/test_sampler_bench.py: the .subckt lines of the blocks the bench requires (copied from build/xschem).
.subckt sa INP INN CK QP QN VDD VSS TRP TRN
.subckt sa_dac5 T0 T1 T2 T3 T4 OP ON IB VDD VSS
.subckt sa_dac7 M0 M1 M2 M3 M4 M5 M6 OP ON IB VDD VSS
.subckt div4 CK RSTB CK4 VDD VSS
.subckt demux4 D CK CK4 Q0 Q1 Q2 Q3 VDD VSS
.subckt rx_bias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD VSS
.subckt ctle INP INN OUTP OUTN IB VDD VSS
.subckt ctle2 INP INN OUTP OUTN IB VDD VSS
.ends
