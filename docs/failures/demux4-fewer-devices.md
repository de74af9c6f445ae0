# demux4 with fewer devices: the dynamic cell stops the lane's operating point

**Symptom.** demux4 of dynamic latches but for its four output latches (96 MOS against the static
cell's 144: attempt 2 below) passed every block bench at tt, ss and ff, but the lane did not run
with it. The lane's deck at ss (bench lane's own, schematic leaves, the pi extracted, on 472720d),
cut to 24 ns, beside the same deck with the static demux4, both at once on this machine: with the
static cell, dynamic gmin stepping found the operating point and the 24 ns took 180 s of CPU; with
the dynamic cell, dynamic gmin stepping, true gmin stepping and source stepping each failed
(singular matrix at an extracted node of the data pi), and ngspice's transient operating point
had not ended after 22 minutes of CPU, when it was stopped. The whole lane at ss on the same tree
(`signoff sim signoff/lane.toml lane --corner ss`) was stopped after 53 minutes of CPU in its
transient (a whole ss lane took 32.2 minutes, block runs included, in the fresh-clone CI run of
18b6ec9 with every core busy). Its memory had fallen to 2522 MB from 2710.

**Cause.** Not established. Every lane deck's operating point warns of a singular matrix at
nets of the extracted data pi (mid-nodes of its poly-resistor chains from its net vbg), and
ngspice needs gmin stepping to pass them; d0c4f7c's cells get there by dynamic gmin stepping. With the dynamic
demux4, whose latch nodes behind an off pass gate are held by nothing but junction leakage and
gmin at DC, no method converged. A static change failed the same way: the same tt deck with the
synchroniser's 52 devices taken out of the four dividers that do not use it (a copy of the deck,
docs/failures/lane-transient-memory.md, attempt 3) lost its operating point too, so the dynamic
nodes are not shown to be the whole cause; the block benches (demux4_tb, sampler_nibble), with
one demux and no pi, found theirs.

**Fix.** None kept: the static demux4 of 144 MOS stays. A dynamic latch needs a DC path or a start
state that a sign-off deck does not give it (a .nodeset or .ic in the lane's deck would be the
bench choosing the circuit's state). The block-level work of the attempts is recorded here.

| attempt | what changed | what it gave |
|---|---|---|
| 1 | dynamic latches in both registers; load slaves with a keeper of L 0.5 um and no pass gate; ck_n, ck_p and c4_p drivers at half size (88 MOS) | demux4_tb: 36 / 36 / 33 of 72 bits wrong at tt / ss / ff, Q stuck high |
| 2 | load slaves with the clocked keeper of the static cell; c4_p driver n 0.84 / p 1.68 um as before (96 MOS) | demux4_tb 0 errors at tt, ss, ff; sampler_nibble 134 of 134 at each corner; kept |
| 3 | as 2, c4_p driver n 0.42 / p 0.84 um | CK4 to Q 217 to 237 ps at ff, a wider spread than 2 (221 to 230); not kept |
| 4 | as 2, load-slave keeper with no pass gate, nfet L 1.5 / pfet L 0.5 um (88 MOS) | 0 errors at ss and ff; CK4 to Q up to 529 ps and Q edges up to 178 ps at ss; not kept |
| 5 | attempt 2 in the lane (merged, then reverted) | the lane's operating point at ss found by no stepping method; its transient op not ended after 22 CPU minutes (24 ns deck), the whole ss lane stopped after 53 CPU minutes; not kept |

All runs on schematic netlists; demux4_tb's timing figures (CK4 to Q, Q's edges) read from a copy
of the deck that writes its waveforms. Attempts 3 and 4 were run at ss and ff only, and not on
sampler_nibble.

Memory: the copy of demux4_tb (div4 + demux4) held at most 402 MB with the kept version against
472 MB with the static cell, at each corner (the maximum resident size of ngspice under
/usr/bin/time), 69 MB for 48 MOS. Not run on the kept version: the lane, the monitor bench and a
whole sign-off; `signoff sim signoff/lane.toml sampler --corner tt --samples 0` gave the figures
of the CI run of 18b6ec9 at tt (offset after trim 0.5217 mV, trim span 59.30 mV, 31 trials).

**Attempt 1's failure.** while Q is high the keeper's nfet holds ld*_s low; writing ld*_s high goes through the
master's inverter (p 1.0 um) in series with the slave's pass gate (n 0.42 / p 0.55 um), and the
keeper's nfet of 0.42 / 0.5 um held the node below the output inverter's threshold against it: in
this kit a channel of 0.5 um does not make a keeper weak enough. Made weaker (nfet L 1.5, pfet
L 0.5 um) the keeper let every bit through (0 errors at ss and ff), but its gates (0.84 um2, some
7 fF) loaded Q and it fought every write:
CK4 to Q up to 529 ps at ss (417 with the static cell, and the logic's constraints take 0.42 ns)
and Q's 20-80 % edges 168 to 178 ps at ss (114 to 128).

The load slaves were then made as the static cell had them (attempt 2): keeper inverter n 0.42 / p 0.42 um behind a
clocked pass gate n 0.42 / p 0.55 um that is open only while the slave's own pass gate is shut, so
nothing fights a write; 96 MOS. The slaves stay static because div4 holds CK4 low through reset, a
float with no bound; every other latch floats at most 2 ns (demux4.sch: timing, leakage and sizes).

