# sa: kick-back on the shared sampler input; its decision-dependent part is not small

**Version that failed.** sa with its input pair M1/M2 (4/0.3 um, 2 fingers) straight on the
shared input, no compensation.

**What was seen first.** benches/blocks/sa_kick_tb.sp (made for this: rx_term, two ctle stages
and five samplers with their DACs on one input pair, clocked at their lane phases, D0 and MON on
CKD, D1 on CKDB, E0/E1 250 ps later; tt, schematic): the input common mode drops 63.4 mV below
its value before CKD rises, to 1.227 V; each edge of CKE, CKDB and CKEB gives a drop of its own.
In the lane this is the 62 mV jump at CKD and the 32 mV of margin to the samplers' 1.20 V floor.

**A figure that was wrong.** That bench printed, as "the decision-dependent differential part",
half the sum of the two decision states' excursions (0.017 mV, later 0.060 mV): the part that
is the same whichever way the samplers decide. The part that follows the decision is half their
difference, and it is not small (below). The statement that "the kick is common mode" and that
the decision-dependent part "stays below 0.1 mV" do not hold.

**Cause, common mode.** When CK rises the tail switch grounds TAIL and the input devices go from
weak inversion to strong inversion and then to triode as XP/XN fall: their gate charge (about
W L Cox (Vgs - Vt) plus the overlap times the 1.8 V drain swing) is drawn through ctle2's output
resistance from the shared node. Two samplers (D0 and MON) draw it at once.

**Cause, decision-dependent.** In the bench below (tt, schematic, D0 and MON clocked alone,
+/-148 mV at the sampler input; a copy of the deck that printed the waveform, since the deck
prints windowed figures only) half the difference of the two states is -11.0 mV at 34 ps after
CKD's crossing, of the sign opposite to the input, decays to 1.3 mV at 240 ps, and comes back
with the other sign when CKD falls: it rises through D1's window and peaks at +5.2 mV 130 ps
after CKD's falling crossing. Sign and timing fit the input devices' own charge: it follows each
device's gate voltage, so the device with the higher input draws more as TAIL falls, and the
reset returns it. At the small input more of the kick lands in the later windows (E1's, below),
which points at a second part timed by the regeneration (the X nodes' swing coupled back through
the input devices' gate-drain overlap); the two were not separated.

**Tried.** Neutralising MOS capacitors, an nfet with its gate on INP (INN) and drain and source
on CK, which give back the channel charge that the input devices take (inverted in reset, off in
evaluation: the input capacitance stays about constant over the cycle). Sized as the input device
(6/0.45 with a 6/0.45 pair) the node jumped +90 mV as CK rose and fell 47 mV below its start 70 ps
later (jump measure 109 mV); at half size (3/0.45) 88 mV, and with a 4/0.45 pair and 2.5/0.45
dummies 75 mV: the dummy gives its charge back while CK rises through 0.5 to 0.8 V, the input
devices take theirs over the next 50 ps as XP/XN fall, and CK falling injects the opposite charge
into the reset edge of the other samplers. The dummies were removed. They were judged by the
common-mode jump alone: their effect on the decision-dependent part was never measured, and this
version has no neutralisation of any kind. Their charge follows each input's own voltage, so in
principle they answer the part of the kick that is proportional to the input too, once timed to
the input devices' (they were 50 ps early for the common mode); they do not answer a part that
the X nodes' swing couples back after the decision.

**State (this version, no remedy).** benches/blocks/sa_kick_tb.sp as it now stands (schematic;
the slice's front end with pads, rx_term, ctle and ctle2 and their wire loads; five samplers at
the lane's phases, MON at CKD's; each state a DC state from its own operating point; signoff's
corners with their resistor and capacitor corners). "In a window" is the largest value inside a
sampler's integration window (its clock's 0.5 V crossing to its XP/XN mean at VDD - 0.5 V: 52 ps
at tt, 61 ps at ss, 44 ps at ff, from 16 to 18 ps before the clock's 50 % crossing). The
sampler's decision instant at tt (the sampler bench's aperture session at code 16: 28.8 ps after
CK's crossing) lies inside it, 6.7 ps before its end, so the input may still count after the
window ends: over a window running on to 74.5 ps (twice the aperture's distance from the start;
from the printed tt waveform) the figures stay within 0.4 mV except D1's for D0 and MON alone, 1.7
to 3.6 mV, the reset's kick rising through D1's evaluation.

| at the sampler input | tt | ss | ff |
|---|---|---|---|
| DC input, lane level / small level | 148 / 16.8 mV | 156 / 17.6 mV | 127 / 14.4 mV |
| CM drop below its level before CKD, lowest CM | 53.7 mV, 1.238 V | 48.7 mV, 1.233 V | 54.9 mV, 1.218 V |
| decision-dependent kick, peak, all five clocked, lane level | 8.9 mV | 8.7 mV | 7.9 mV |
| the same in D0's (and MON's) own window | 8.9 mV | 8.7 mV | 7.9 mV |
| the same in E0's / D1's / E1's window | 4.4 / 3.5 / 3.8 mV | 4.8 / 3.6 / 4.0 mV | 3.8 / 3.1 / 3.5 mV |
| D0 and MON alone, lane level: peak; in E0's / D1's / E1's window | 11.0; 1.1 / 1.7 / 0.6 mV | 10.5; 2.3 / 2.3 / 0.4 mV | 9.8; 0.5 / 1.3 / 0.4 mV |
| all five clocked, small level: peak; D0 / E0 / D1 / E1 window | 3.8; 1.7 / 2.4 / 1.7 / 2.8 mV | 3.7; 2.3 / 2.7 / 2.0 / 3.2 mV | 4.0; 1.0 / 1.5 / 1.1 / 1.7 mV |
| D0 and MON alone, small level: peak; E0 / D1 / E1 window | 3.4; 1.5 / 1.8 / 2.4 mV | 3.8; 1.7 / 2.3 / 2.7 mV | 3.2; 0.9 / 1.4 / 1.4 mV |
| decision-independent differential part, peak (lane level) | 0.012 mV | 0.009 mV | 0.014 mV |

With all five clocked a window's figure holds what that sampler sees of every decision before it
and its own kick from the start of its evaluation; "alone" is what D0 and MON leave in the
others' windows. MON at the data phase evaluates inside D0's kick. At the small level the kick
that D0 and MON leave in E1's window (2.4 mV at tt) is four times that at the lane level. The
lane bench simulates all five samplers in transistors, so its eye and bit figures contain this
kick; whether the model's eye accounts for it was not checked here.

The common-mode figures of the version before this one, from the bench as it stood then (two
ctle cells, no pads): 62.9 mV (minimum 1.228 V) against 52.5 mV (1.238 V) for this version, at
tt. The input pair was not made larger for the offset (the kick grows with its area).

**What would fix it (not built; left open).** An isolating stage in front of each sampler (a
preamplifier or a source follower) that takes the kick at its own output, at the cost of power
and offset; the dummies above driven by a delayed copy of CK, aligned with the input devices'
charge, for the common mode and the part proportional to the input, judged this time by the
decision-dependent figures of this bench as well; cross-coupled capacitors from XP to INN and XN
to INP for a part coupled from the X nodes' swing; or a lower impedance at the sampler bank
(ctle2's output). None was tried for the decision-dependent part, and sa is unchanged.
