# behav: XSPICE digital nodes named like the subcircuit's ports

Cause: the first sa twin named its digital clock node `ck` inside `.subckt sa ... CK ...`.
ngspice names are case-insensitive, so the digital node and the analog port CK were the same
name; the d_dff never clocked and QP stayed at 0 whatever the input (the div4 and demux4 twins
had the same clash on `ck`, `ck4` and `d`).

Fix: every digital node in the twins starts with `g` (`gck`, `gd`, `gq1`, ...), none equal to
a port or analog node name.

Run that showed it: a sa plus sa_dac5 check in build/behav (CK 1 GHz through 50 ohm, input
ramped from -60 to +60 mV over 120 ns): `meas ... when v(qp)=0.9 rise=1` failed (out of
interval) at every DAC code; after the fix the threshold came out at (code - 16) * 3 mV to the
1 mV resolution of the ramp.
