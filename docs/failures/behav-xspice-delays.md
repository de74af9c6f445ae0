# behav: XSPICE bridge and gate delays

Cause: two defaults of ngspice's XSPICE primitives moved the twins' timing. adc_bridge has a
1 ns rise and fall delay unless set, so a first transport-delay test (a 1 GHz square through
adc_bridge, d_buffer and dac_bridge) came out 1 ns late; and a gate or
bridge delay set below 1 ps (1 fs was asked) is held to 1 ps, so the pi twin's path of a
bridge and 13 gates added 14 ps (code 0 gave 164 ps instead of 150 ps), and sa, div4 and
demux4 each came out 2 ps late.

Fix: every adc_bridge sets rise_delay and fall_delay; the pi's t0 buffer is t0 - 29 ps
(15 ps to the output ramp's mid-point, 14 ps of bridge and gates) and a buffer matches OUT's
path to OUTB's inverter; the flops' clk_delay is the wanted delay less 17 ps.

Run that showed it: a pi twin check in build/behav (CKI 1 GHz through 50 ohm, 70 fF loads,
2 ps maximum step, codes 0 1 2 31 32 33 62 63): before, 164.35 ps at code 0; after,
151.35 ps, steps of 15.625 ps, 500 ps high time and OUTB crossing with OUT.
