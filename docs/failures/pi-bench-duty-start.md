# pi bench: the duty-error case started its clocks away from their mean

**Version that failed.** benches/pi/run_pi.py's clock_source, once it could make a 48 % clock (the
case of a 48/52 duty error on the inputs, runs duty1 and duty2): every clock rested at vdd/2 x
(1 + tanh(k s)) until its first mid-point after 0.3 ns, the level of the shifted waveform there,
and the runs had 24 ns at their first code before the first step.

**What was seen.** `signoff sim signoff/lane.toml pi --corner tt` (schematic): the duty runs'
start (settle_duty1.txt) rose from 441.8 to 448.4 ps in 15 ns and was still falling 0.6 ps a
period at 24 ns, where the nominal runs moved under 0.06 ps a period; settle_drift_ps 5.1 against
under 1.6 for the others. Each code's delay after it would have carried that wander into
inl_duty_deg. The same run also stopped on "the slot of code 58 in run duty1 holds 1 OUTB fall
edges in its last 2 periods": a window of whole periods can hold one edge fewer when an edge
lies on its border.

**Cause.** A 48 % clock has a mean of 0.48 vdd (0.864 V at tt), while it rested at 0.657 V: the
19.8 fF / 26.6 fF gate couplings (9 ns) and the buffer's 258 kohm / 75.6 fF (19 ns) started 0.2 V
away from their running mean and took tens of ns to come back.

**Fix.** Each clock rests at its mean, vdd x high, until the first point of a rising edge after
0.3 ns where the waveform passes that level (no step at the join, and for the 50 % clocks the
same vdd/2). A slot takes its last `settled` edges of each kind within its last settled + 1
periods.
