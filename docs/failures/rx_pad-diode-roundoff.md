# rx_pad: round-off current in the plain kit diodes

Cause: the first rx_pad used the plain junction diodes diode_pw2nd_05v5 and diode_pd2nw_05v5
(area 90 um2, perimeter 192 um). Their model's series resistance (rs_int of 0.6 and 0.98 nohm,
scaled down further by the area) is far below an ohm: a conductance near 1e11 S, as the size of
the round-off shows. Where that resistor's
node sits away from 0 V, as the anode of the p+/n-well diode does at the pad's 1.25 V, the
solver's round-off on it is tens of uA: 30.5 uA of "leakage" into the diode at 1.25 V, in steps
of powers of two as the pad voltage was swept, and the pad node held 0.7 mV off its source
through 50 ohm. In a lane it would be noise of about a millivolt on the received signal.

Fix: the kit's ESD diode models diode_pw2nd_05v5_esd and diode_pd2nw_05v5_esd. They set the
junction's internal resistance to zero and put a 1.11 ohm resistor in series instead (and
scale the junction area by 1.54); the sizes were reworked to 54 um2 and 120 um of perimeter
each to keep 200 fF at the pad.

Run that showed it: build/front/dleak.sp (a diode alone at 1.25 V, op and dc sweep of its
voltage) and the first rx_pad_tb at tt (pad_leak_na = 26523, V(PAD) 1.24933 V); after the fix
the same bench gives pad_leak_na = 0.00085 (0.85 pA) and V(PAD) 1.25000 V.
