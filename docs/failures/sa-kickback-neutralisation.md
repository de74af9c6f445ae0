# sa: kickback on the shared sampler input, and a neutralisation that made it worse

**Version that failed.** sa with its input pair M1/M2 (4/0.3 um, 2 fingers) straight on the
shared input, no compensation.

**What was seen.** benches/blocks/sa_kick_tb.sp (made for this: rx_term, both ctle stages and
five samplers with their DACs on one input pair, clocked at their lane phases, D0 and MON on CKD,
D1 on CKDB, E0/E1 250 ps later; tt, schematic): the input common mode drops 63.4 mV below its
value before CKD rises, to 1.227 V; each edge of CKE, CKDB and CKEB gives a drop of its own. The
decision-dependent differential part is small (0.017 mV): the kick is common mode. In the lane
this is the 62 mV jump at CKD and the 32 mV of margin to the samplers' 1.20 V floor.

**Cause.** When CK rises the tail switch grounds TAIL and the input devices go from weak inversion
to strong inversion and then to triode as XP/XN fall: their gate charge (about W L Cox (Vgs - Vt)
plus the overlap times the 1.8 V drain swing) is drawn through the ctle's output resistance (about
0.52 kohm a side) from the shared node. Two samplers (D0 and MON) draw it at once.

**Tried.** Neutralising MOS capacitors, an nfet with its gate on INP (INN) and drain and source on
CK, which give back the channel charge that the input devices take (inverted in reset, off in
evaluation: the input capacitance stays about constant over the cycle). Sized as the input device
(6/0.45 with a 6/0.45 pair) the node jumped +90 mV as CK rose and fell 47 mV below its start 70 ps
later (jump measure 109 mV); at half size (3/0.45) 88 mV, and with a 4/0.45 pair and 2.5/0.45
dummies 75 mV: the dummy gives its charge back while CK rises through 0.5 to 0.8 V, the input
devices take theirs over the next 50 ps as XP/XN fall, and CK falling injects the opposite charge
into the reset edge of the other samplers. The dummies were removed.

**State.** With one ctle netlist for both runs, the version before this one jumps 62.9 mV
(minimum 1.228 V) and this version 52.5 mV (minimum 1.238 V) at tt; ss 46.7 mV (1.231 V), ff
56.3 mV (1.222 V). The decision-dependent differential part stays below 0.1 mV. The input pair was
not made larger for the offset (the kick grows with its area). The cause of the 10 mV less was
not isolated (this version differs in its reset pfets, latch, set inverters and trim pair); it is
no remedy at the input. What is left to
try: a timed neutralisation (a dummy driven by a delayed copy of CK, aligned with the XP/XN fall),
or a lower impedance at the node (the ctle's output), neither built.
