# demux4: the shift register took QP before a slow sampler decision had arrived

**Version that failed.** demux4 with its shift register clocked from CK through two inverters
(CK -> ck_n -> ck_p): its first flip-flop's master closed on ck_p falling, 136 ps after CK's
falling edge at ss, that is 636 ps after the sampler's CK rising crossing. The sampler (sa)
takes longer than that to bring a small decision to QP at ss: its output latch, sized against
the race of docs/failures/sa-output-latch-race.md, regenerates slowly near the threshold.

**Run that showed it.** `benches/blocks/sampler_nibble.py ss` (schematic; the sampler level
sa + sa_dac5 at code 16 + div4 + demux4, input through 500 ohm, thresholds searched after a run
of nine opposite decisions; made for this) on the demux4 before the fix: the 10 uV decisions
of both signs missed their nibble bit (the bit kept the run's value), and the 0.1 mV decisions
landed with 109 ps between QP's crossing (530 ps after CK rises, the falling QP) and the
capture clock's. The bench's judged cases (5, 1 and 0.1 mV) passed, 134 checks of 134: at ss
the failure sets in between 0.1 mV and 10 uV of overdrive in this bench, with 109 ps left at
0.1 mV for slower devices, mismatch and the history of a real stream.

**Cause.** The capture instant was fixed at CK's falling edge plus a buffer, a half period
after the decision, while QP holds a decision for a whole period: from the sampler's
clock-to-QP after edge k (up to 530 ps at 0.1 mV at ss) to the next decision's clock-to-QP
after edge k + 1 (no sooner than about 1230 ps at ss and 1140 ps at ff at 150 mV). The capture
sat near the start of that window, not in it, and threw away some 400 ps of hold margin that
nothing needed.

**Fix.** Three minimum inverters (n 0.42 / p 0.84 um) and a ck_n driver (n 0.84 / p 1.68 um)
between the input inverter and ck_n: the master now closes 806 ps after CK rises at ss (see
demux4.sch for tt and ff), gate delays that track the sampler's clock-to-QP over the corners.
The input inverter keeps its size, so CK's load is unchanged; the nibble contract is unchanged
(CK4 rising after edge n still loads the decisions of edges n-4 .. n-1, Q0 the earliest),
since the shift register still moves well before the next CK4 edge. Same bench afterwards at
ss: 0.1 mV decisions land with 276 ps of setup and 427 ps of hold at the capture flip-flop,
381 / 542 ps of setup / hold at the load flip-flops, and the 10 uV decisions land too (194 ps).
