# pi bench: a falling edge refused a period after its reference

**What failed.** `signoff sim signoff/lane.toml pi --corner ff --schematic` (RF 12 k): the bench
stopped with "an output edge lies a period or more after its preceding reference edge". Read again
from that run's waveforms: OUT or OUTB falling edges 1.0001 to 1.0127 ns after the CKI rising
crossing before them, in four of the eight runs, while CKI's own crossings stood up to 1.017 ns
apart.

**Cause.** CKI comes through 50 ohm and drives the quadrant muxes, whose switching moves its
crossings by some ps, and the crossings are interpolated on the 20 ps step. A falling edge whose
delay is close to a whole period can then land just before the next, late, reference crossing.
The measurement refused any delay of a period or more, which was meant to catch a lost CKI edge.

**Fix.** benches/pi/pimeasure.py takes a delay less than 3 % of a period past the period modulo the
period, and catches a lost reference edge by a gap of more than 1.5 periods between CKI's
crossings; both are tested in tests/test_pi_bench.py. The ff run's figures, measured again from its
waveforms: INL 10.39 deg, 0 wrong edges, a code's settled periods within 1.8 ps.
