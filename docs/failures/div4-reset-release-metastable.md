# div4: D0's retimed reset sampled the pin's RSTB asynchronously, and a release near its edge misaligned a divider

Version that failed: the retiming div4 (rt1 on CKR, rt2 on CK falling) in which D0's rt1 took the
slice's RSTB pin directly: RSTB cleared rt1, rt1 took VDD on CKDB rising, and rt1's output,
through two inverters, was R1 (D0's RSTBO), which the other four dividers take on their CKR.

What showed it: stepping the release finely around the moment at which CK250's first rise
moves by one period, at ss 1.71 V 100 C (the alignment bench of that version stepped the release
in 62.5 ps and never came near that moment). A release within about 3 to 10 ps of it, about
0.5 % of the release moments of a period, left the monitor's divider a period late against
CK250, and nothing flagged it.

Cause: rt1 released from its clear at any moment against CKDB. A release close to CKDB's edge
leaves rt1 metastable, and its output, R1, moves late by as long as rt1 takes to resolve. D0's
own rt2 samples rt1 a full period later and does not see it, but E0, D1 and E1 take R1 about
0.45 ns after CKDB, and the monitor at a moment set by its phase: a late R1 reached one of them
after its CKR edge, so that divider started a period later than the others.

Fix: a two-flop synchroniser (s1, s2, flip-flops of the cell's own kind, cleared by RSTB) on
CKDB ahead of rt1 in D0, so that rt1 takes a level that changed a full period before it samples
it, and R1 moves at one moment after its CKDB edge whatever moment RSTB rose; a release near the
edge is resolved a period either way, and all five dividers move together, as the others take
R1. One cell serves all five, and the others' RSTB (R1) is already synchronous: two more flops
there would put them two periods behind D0, so a new port SYNC (VDD in D0, VSS in the others)
puts the synchroniser in the path or holds it clear. The reset's latency grows by two CKDB
periods (2 ns) for all five. Figures after the fix: xschem/div4.sch's text, from
`benches/blocks/div4_align.py align tt ss ff` (schematic), which now finds the critical instant
by bisection to 1 fs at ss on D0 alone and judges the five dividers at moments around it.
