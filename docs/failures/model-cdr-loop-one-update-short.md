# The CDR loop's model one update short of rx_cdr

**Seen.** tb/cdr_model.py, which sets the logic bench's frequency-offset window (tb/inputs.py
ppm_reach_window) and its dither figure, stepped its code on the edge at which the integral
word took the vote: a word's vote reached the code two edges after the word's, where its own
docstring and rtl/rx_cdr.sv give three (the word's votes in vote_q, then the integral word and
the increment in fofs_q and inc_q, then accm_q and code_q). rx_cdr's header stated kp x latency
for the two added stages alone (0.5 code at kp 16384, "under a code"), where the whole loop,
from the code register's edge to the code that answers it, is 4 updates for a word's slot B and
5 for its slot A: 1 to 1.25 codes.

**Cause.** The model applied the increment to the accumulator in the update that made it: the
increment register inc_q between stage 2 and stage 3 was left out, so the model's loop turned
round in 3 to 4 updates.

**Fix.** The model keeps the increment a register (Loop.update: the accumulator takes the
increment of the edge before); RTL_PIPELINE counts from the word's edge to the code's, 3.
tests/test_cdr_model.py holds the model to rx_cdr in Icarus (tests/cases/cdr_loop_tb.sv): for
800 words of fixed votes (and 4 edges after) the code and the integral word after every edge are the model's with
3, and differ with 2 or 4. rx_cdr's header states the whole loop (comments only).

**What moved** (the model's figures, tb/inputs.py's case: 16 start phases, +/-700 ppm):

| figure | before (2) | now (3) |
| --- | --- | --- |
| reach at ki, updates | 1012 .. 1148 | 1024 .. 1186 |
| reach at 2 ki | 330 .. 616 | 292 .. 594 |
| reach at ki / 2 | 2148 .. 2362 | 2154 .. 2352 |
| the bench's window | 790 .. 1570 | 780 .. 1598 |
| integral word's rms, last 1024 of 4096 updates at 700 ppm | 1.71 ppm | 4.17 ppm |
| code less eye centre, peak to peak, the same updates (codes) | 1.82 | 2.97 |

The window's rule (the geometric means of the neighbouring extremes) is unchanged; both ends
moved out with the model's extremes. The model's 1500 ppm case (saturation) now ends its 4096
updates in a slip, 1280 units off FREQ_MAX, where the test had read the last update alone; it
now reads the second half: 92.7 % of the updates at -FREQ_MAX, none above -30719.

The logic bench (`signoff sim signoff/lane.toml logic`, tt, LOGIC_JOBS=1, 151 s) on this model:
reach 1128 updates at +700 ppm and 1086 at -700 within 780 .. 1598, the frequency +699.5 and
-700.5 ppm, 147 checks, 0 failures, 0 rule errors.
