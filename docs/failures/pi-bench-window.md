# pi bench: measurement window at the wrap of the phase

**Version that failed.** benches/blocks/pi_tb.sp took CKI's 8th rising edge (8 ns) as reference,
the next rising edge of OUT after it, and the one after that for the duty cycle, in a 10 ns run.

**What was seen.** At ss and ff one code each (23 and 34) reported a failed measurement and a
duty cycle of about 0: OUT's crossing fell within a few picoseconds of the reference edge, the
first OUT edge found was one period later (phase 361 deg) and the edge after it was beyond 10 ns.

**Fix.** The reference is CKI's 7th rising edge (7 ns), every phase is taken modulo 360 deg, and
every measurement is preset to -1 and checked, so a failed one is counted in pi_meas_failures.
