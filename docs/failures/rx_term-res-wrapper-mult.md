# rx_term: parallel units of a fixed-width poly resistor were not paralleled

Cause: the 50 ohm halves were first drawn as res_high_po_5p73 with mult=4 (four 5.73 um
stripes in parallel). The kit's fixed-width resistors are wrapper subcircuits that call
res_high_po and pass mult on only as a matching parameter; the instance's m=4 did not reach
the inner resistor, so four units came out as one: 199.6 ohm instead of 49.9 ohm.

Fix: the halves use res_high_po (the scalable symbol, W=5.73 L=2.25 mult=4), whose netlist
line calls the resistor subcircuit itself; there m=4 divides the resistance by four (50.0 ohm).
The fixed-width wrappers are kept only where mult=1 (the divider's res_high_po_0p35 units).

Run that showed it: build/front/rtest.sp and build/front/mtest.sp at tt (op, 1 V across each
resistor): res_high_po_5p73 L=2.24 mult=4 m=4 gave 199.6 ohm, the same as mult=1;
res_high_po W=5.73 L=2.24 mult=4 m=4 gave 49.9 ohm.
