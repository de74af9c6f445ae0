# Smooth clocks in the sampler fixture: the threshold at code 0 moved by 9.5 mV

Seen: to cut the sampler fixture's time points, its five clock sources were made smooth squares
(vdd/2 (1 +/- tanh(k sin)), the pi bench's, with the same mid-points and 50 ps from 20 to 80 %)
in place of trapezoids (pulse, 83 ps from 0 to 100 %). A level trial fell from 316 time points
and 1371 Newton iterations to 227 and 1016 (tt). But the figures moved. In mismatch sample 1 at
tt (`signoff sim signoff/lane.toml sampler --corner tt --samples 2`, schematic, the same
seed), set against the run with the trapezoids:
  threshold at code 0   -68.41 mV against -58.85 mV
  at code 16            -3.51 mV against -2.95 mV
  at code 31            +58.24 mV against +58.71 mV
  hysteresis            +0.15 mV against -1.05 mV; trim span 61.75 against 55.90 mV
while the DAC's outputs, the idle input and the ctle's gain (operating points) were the same to
every printed digit.

Cause, as far as it was followed: a tanh edge comes within 2 % of the rail only about 80 ps
after its mid-point, against 42 ps for the trapezoid, so the sampler's reset and the kick of the
trim pair onto TRP/TRN differ from one period to the next. At code 0 the DAC's output sits at
its end of travel and its nodes settle under that kick over several periods (the bench's four
periods a trial: see sampler_bench.py), so its threshold follows the clock's shape. That
dependence is not characterised further here; the sampler's clocks in the lane come from the
interpolator's CMOS buffer, whose edges are neither shape.

Fix: none to the design. The fixture keeps its trapezoids (its figures as before), and only
KLU was kept of that change (`.option klu`, which leaves each operating point and time point's
solution as it was). The lane bench's own clock sources into the interpolators did become
smooth squares, the same as the pi bench's, whose phase table the model and the lane's training
use (docs/failures/ci-time.md, attempt 3).
