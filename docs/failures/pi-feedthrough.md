# pi: gate-drain feedthrough of the pair gates

**Version that failed.** Pairs without neutralisation.

**What was seen.** benches/blocks/pi_tb.sp (17 codes, tt, with a diagnostic measurement of the
differential zero crossing of OP - ON): every step was 5.0 to 5.2 deg in the second half of each
quadrant except the last one, k = 15 -> next quadrant, of 3.6 deg.

**Cause.** The gates of both pairs toggle in every code, whatever their weights, and each couples
its swing into its drain through Cgd. This fixed disturbance moves the crossing of codes whose
crossing falls near another pair's edge; at the quadrant boundary the same clock moves from pair B
to pair A, so the disturbance changes sign.

**Fix.** A neutralising lvt device of half the pair width (4/0.15) from each pair gate to the
opposite summing node, with drain and source both on that node (its two overlaps equal one pair
device's Cgd). The last step became 5.1 deg; a full-width device over-compensated (6.6 deg).
