# rtl: the CDR's lock flag up with the far end at electrical idle

**Version that failed.** rx_cdr of 26e5aa5 (its logic that of a072eac: the two files differ in comments alone): locked over a window of 256 updates when at least
128 words voted and the votes' sum stood within +/-64.

**What was seen.** The logic bench's mon_align case (the far end at electrical idle from the
CDR's lock on) recorded the lock flag up in 255 of the 320 cycles it watched, without judging
it; the flag fell at the first window's end there only because the calibration had left E1 one
code off its best (20 for 21): the votes at idle then summed to 91 and 118 over 223 and 220
votes (a one-off run of the case on 26e5aa5's rx_cdr with the window's sums printed). With the
samplers of no offset (case cdr_idle, every trim at its mid code) the same rx_cdr kept its flag
up through all 575 cycles watched after the far end went idle (a one-off run of the case on a
copy of the tree with 26e5aa5's rx_cdr.sv).

**Cause.** The offset calibration trims each sampler at idle to where its decisions on noise
turn over, so at idle the samplers decide on noise: the data bits change 0.52 times a UI
(PRBS7 0.50, on the bench's link model), so a count of transitions or of the words that voted
does not tell idle from data, and the votes are balanced wherever the samplers' leanings cancel
(the mean vote a UI is (2 q - 1)(p_i - p_i+1), p the data samplers' and q the edge sampler's
P(1)).

**Fix.** rx_cdr marks each word that holds a stray edge, an edge sample that differs from the
two equal data bits around it, and is locked only where at most 32 of the window's 256 words
held one (the header derives it: none on a locked lane of the model; at idle after the
calibration a stray edge comes at 0.055 a UI or more, so 0.59 of the words or more hold one,
152 a window; 0.246 a UI and 0.99 of the words on the bench's link; the model's figures, here
and in the header, from a one-off script on model/link.py, not kept: the bench's parameters,
seed 5, 2048 CK250 periods, the trims at the model's best codes, the data code at the eye
centre, 16, and 14 to 18 for PRBS7 and PRBS31). The mark is an OR of the word's 16 stray bits in
stage 1, registered again beside the vote, and a 6-bit window count beside the votes', judged
at the same window end; rule 10 checks the flag against its own edge-by-edge count. The bench
judges the flag: down from the second window judgement after the idle began on
(mon_align.idle_cdr, cdr_idle.cdr) and after the far end goes to all zeros
(prbs_zero_run.dead_cdr). A copy whose flag ignores the count fails cdr_idle.cdr and rule 10.

| attempt | what | flow (ss setup / ff hold, the flow's session) |
|---|---|---|
| 1 | the window's stray edges counted (four 4-edge popcounts in stage 1, their sum in stage 2, a saturating 7-bit count), at most 64 | -0.169 / -0.132 ns: the divider clk125_o's own toggle path left at -0.330 ns after the clock tree's repair (26e5aa5's RTL: +0.059), its source net rebuffered, the gearbox's slot paths then held up with delay cells and late at ss |
| 2, kept | the words with a stray edge counted, at most 32 | -0.057 / -0.046 ns in the session; each corner timed alone +0.287 / +0.063 ns (5d35571, `NUM_CORES=2 signoff sim signoff/lane.toml flow`): met, now that the rows read each corner alone (docs/failures/flow-session-generated-clock-corners.md: the session times clk125 with the other corner's clock delays) |
