# demux4 with fewer devices: a load slave's keeper with no pass gate held Q high

**Version that failed.** demux4 of dynamic master-slave flip-flops (each latch a pass gate and an
inverter) in both registers, the load register's slaves kept static by a keeper inverter from Q
back to the slave node ld*_s with no pass gate (n and p W 0.42, L 0.5 um), so that the write
through the slave's pass gate must overpower it: 88 MOS against the static cell's 144.

**Run that showed it.** benches/blocks/demux4_tb.sp (schematic) at tt, ss and ff: demux_errors 36,
36 and 33 of the 72 bits of its 18 nibbles, every one a bit meant 0 read as 1 (1.79 V at tt,
1.67 V at ss, 1.87 V at ff): once high (at tt and ss from the start), a Q did not fall again.

**Cause.** While Q is high the keeper's nfet holds ld*_s low; writing ld*_s high goes through the
master's inverter (p 1.0 um) in series with the slave's pass gate (n 0.42 / p 0.55 um), and the
keeper's nfet of 0.42 / 0.5 um held the node below the output inverter's threshold against it: in
this kit a channel of 0.5 um does not make a keeper weak enough. Made weaker (nfet L 1.5, pfet
L 0.5 um) the keeper let every bit through (0 errors at ss and ff), but its gates (0.84 um2, some
7 fF) loaded Q and it fought every write:
CK4 to Q up to 529 ps at ss (417 with the static cell, and the logic's constraints take 0.42 ns)
and Q's 20-80 % edges 168 to 178 ps at ss (114 to 128).

**Fix.** The load slaves as the static cell had them: keeper inverter n 0.42 / p 0.42 um behind a
clocked pass gate n 0.42 / p 0.55 um that is open only while the slave's own pass gate is shut, so
nothing fights a write; 96 MOS. The slaves stay static because div4 holds CK4 low through reset, a
float with no bound; every other latch floats at most 2 ns (demux4.sch: timing, leakage and sizes).

| attempt | what changed | what it gave |
|---|---|---|
| 1 | dynamic latches in both registers; load slaves with a keeper of L 0.5 um and no pass gate; ck_n, ck_p and c4_p drivers at half size (88 MOS) | demux4_tb: 36 / 36 / 33 of 72 bits wrong at tt / ss / ff, Q stuck high |
| 2 | load slaves with the clocked keeper of the static cell; c4_p driver n 0.84 / p 1.68 um as before (96 MOS) | demux4_tb 0 errors at tt, ss, ff; sampler_nibble 134 of 134 at each corner; kept |
| 3 | as 2, c4_p driver n 0.42 / p 0.84 um | CK4 to Q 217 to 237 ps at ff, a wider spread than 2 (221 to 230); not kept |
| 4 | as 2, load-slave keeper with no pass gate, nfet L 1.5 / pfet L 0.5 um (88 MOS) | 0 errors at ss and ff; CK4 to Q up to 529 ps and Q edges up to 178 ps at ss; not kept |

All runs on schematic netlists; demux4_tb's timing figures (CK4 to Q, Q's edges) read from a copy
of the deck that writes its waveforms. Attempts 3 and 4 were run at ss and ff only, and not on
sampler_nibble.

Memory: the copy of demux4_tb (div4 + demux4) held at most 402 MB with the kept version against
472 MB with the static cell, at each corner (the maximum resident size of ngspice under
/usr/bin/time), 69 MB for 48 MOS. Not run on the kept version: the lane, the monitor bench and a
whole sign-off; `signoff sim signoff/lane.toml sampler --corner tt --samples 0` gave the figures
of the CI run of 18b6ec9 at tt (offset after trim 0.5217 mV, trim span 59.30 mV, 31 trials).
