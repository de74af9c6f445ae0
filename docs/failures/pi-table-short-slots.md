# The lane's and model's phase table in 4 ns slots: the interpolator had not settled

Seen: the lane and model benches measured the interpolator's 64-code phase table for
themselves with the pi bench's live sweep (40 ns at code 0, then a code every 8 ns: 552 ns of
transient, about 6.6 minutes of each bench's run at every corner). Halving both (24 ns, 4 ns
slots, the last two periods measured) stopped the bench at tt and ss: "a code's delays spread
6.2 ps over its settled periods, more than 5 ps".

Cause: after a code step the interpolator's output delay takes five periods to settle. From the
tt lane run's sweep (benches/pi's upward turn, each OUT edge after the step against the mean of
the slot's last four), worst of the 64 codes: 18.2, 21.3, 7.2, 3.7, 1.2, 0.24 and 0.51 ps in the
1st to 7th periods; at ff 21.2, 20.3, 4.2, 2.1, 1.1, 0.8, 0.9 ps. The codes after a quadrant
change (1, 17, 33, 49), where an input clock is swapped in at zero weight, settle last.

Fix: benches/pi/run_pi.py TABLE, 24 ns at code 0 and 6 ns slots with their last two periods
measured (408 ns of transient, 74 % of the live sweep's). Both tables measured one after the
other by the same script (schematic, the leaves of build/xschem, one run a corner):
  tt: short table within 0.76 ps of the live one (mean -0.10, rms 0.34 ps)
  ss: within 1.13 ps (mean -0.36, rms 0.53 ps)
  ff: within 0.54 ps (mean 0.06, rms 0.18 ps)
against a step of 15.6 ps and the pi_inl row's 15 degrees (41.7 ps). The 4 ns slots had given
up to 3.2 ps at ff, and failed at tt and ss. The pi bench itself keeps the live sweep (LIVE:
8 ns, the CDR's update interval), which its rows judge.
