# div4: the synchroniser's first flop, held clear in the four dividers that do not use it, toggled every cycle

Version that failed: div4 with the two-flop synchroniser s1, s2 on CKR, s1's input pass gate
taking VDD, s1 and s2 cleared by rstb_s = RSTB AND SYNC, so that in the dividers with SYNC low
(D1, E0, E1, the monitor) s1 and s2 stay clear.

Run that showed it: `benches/blocks/div4_tb.sp` (schematic, CKR = CK at 1 GHz): the divider with
SYNC low drew 81.7 uA at tt (79.8 at ss) against 77.9 (75.9) for the one with SYNC high, which
runs the same counter and has more load on RSTBO.

Cause: held clear, s1's master keeps its NAND2 output high and its keeper drives the master
node to 0 while CKR is high; while CKR is low its input pass gate drives the same node to VDD.
The node, the NAND2 input and the pass gates' diffusions were charged and discharged every
CKR cycle, in each of the four dividers that never use the synchroniser.

Fix: s1's input pass gate takes SYNC instead of VDD. In D0, SYNC is VDD, and s1 is the same
circuit as before; in the others, s1 takes 0, its cleared level, and its master node stays
still. The figures after the fix are in xschem/div4.sch's text (div4_tb.sp, tt / ss / ff).
