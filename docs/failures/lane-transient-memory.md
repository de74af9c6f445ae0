# The lane's transient holds 2.7 GB and its aim is 1.8 GB

**Symptom.** A fresh clone of d0c4f7c on a slower machine of this kind, nothing beside it: the
kernel killed the ss lane's transient for memory (ngspice exit -9, 2.77 GB resident) while about
twenty other runs were in flight. The same deck at tt, `make lane` in a fresh clone of dd95eb0
(empty HOME, four to eight other runs on the machine): 2719 MB at its peak, 882 CPU seconds, 3.08
CPU seconds a bit over the 286 bits its 143 ns span (bench lane's lane_peak_mb, lane_cpu_s,
lane_cpu_s_bit); in a072eac's fresh-clone CI run, every core busy, about 8.2 CPU seconds a bit
were read. In the fresh-clone CI run of 48feafb (every core busy, the memory pool bounding what
ran beside it): 2719 MB at tt, ss and ff, of a share of 3254 MB, and 3.15 / 2.88 / 3.72 CPU
seconds a bit (tt / ss / ff): the aim of 5 at tt met there, the aim of 1.8 GB not.

**Cause.** With the kit's models as signoff's header loads them, ngspice holds about 0.78 MB a MOS
instance before the first time point, whatever the instance's size or how many are alike:
operating points of 200, 400 and 800 equal nfet_01v8 under the kit's tt section held 182, 337 and
648 MB (pfet_01v8 0.87 MB an instance; 200 kit resistors or MIM capacitors under 1 MB; this
machine, /usr/bin/time's maximum resident set). The lane's deck holds 3436 MOS and 228 other kit
devices: the three drawn pis, extracted, 1548 MOS (516 each), the five div4 760, the five demux4
720, the five sa 170, the four sa_dac5 132, sa_dac7 60, rx_bias 26, the front end 20. The run is
set-up, not waveform: the deck held the same after 0.2 ns as after 143 ns.

**What the aim asks.** At the lane's own 0.79 MB a MOS (2719 MB over 3436), 1.8 GB is about 2280
MOS; with the three pis as drawn (their redrawing is its own work), at most about 730 for all the
rest, against 1888 in d0c4f7c: the five dividers and five demuxes would have to come to under 300
MOS together, against 1480, with the samplers and DACs as they are. So the aim is not reached by
the leaves alone; the memory that matters to CI is bounded by count instead (benches/lib/
memory_pool.py: each run takes its deck's estimated peak from one pool before it starts).

| attempt | what changed | what it gave |
|---|---|---|
| 1 | demux4 of dynamic latches but for its four output latches: 96 MOS against 144 (docs/failures/demux4-fewer-devices.md) | the lane at ss (signoff sim, schematic leaves, pi extracted, on 472720d): 2522 MB against 2710 MB with the static demux4 (3196 MOS against 3436), but its operating point found by no stepping method and the transient stopped after 53 CPU minutes; not kept |
| 2 | div4 with its counter and retiming flip-flops in true single-phase clocking: 108 devices against 152 (docs/failures/div4-fewer-devices.md) | the lane's deck at ss cut to 24 ns (on 472720d's deck): 2534 MB against 2776 MB with the static div4, but unfinished after 11 CPU minutes against 180 CPU seconds; not kept |
| 3 | the synchroniser's 52 devices (s1, s2, their clears and rt1's input gate) taken out of the four dividers that hold SYNC low, rt1's input tied high as SYNC low makes it: a copy of the fresh-clone CI run's tt deck (48feafb) with a div4 without them in D1, E0, E1 and the monitor, not a cell of the tree | 3228 MOS, 2608 MB against 2773 MB for the same deck unchanged (both cut to 0.2 ns and to 24 ns, side by side on this machine); but its operating point found by no stepping method and the transient's own operating point stopped on a time step too small (at a node of D0's demux), so no figure of its transient; not kept |

**What the three show.** Each took 165 to 240 MB off the lane, and each lost the lane's operating
point or its speed: the operating point of every lane deck already warns of a singular matrix at
nets of the extracted data pi (mid-nodes of its poly-resistor chains from its net vbg) and
passes them only by gmin stepping, and the three changes, one of them static, each tipped that over or slowed the
transient several times. With the three drawn pis as they stand the aim is out of reach by the
figures above (at most about 730 MOS for every other leaf against 1888, at least 408 of them the
samplers, DACs, bias and front end); the pis' redrawing is where the memory is (1548 MOS, about
1.2 GB), and the singular nets are the data pi's too.
