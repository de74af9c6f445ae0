# Contracts between the blocks, the benches, the model and the logic

What one part of the slice promises another. A change here changes every side at once.

## Trim and threshold DACs
- Offset binary: sa_dac5 code 16 is no trim, sa_dac7 code 64 is 0 mV.
- Sign: a higher code raises the sampler's threshold. QP = 1 needs V(INP) - V(INN) above the
  threshold, and the threshold rises with the code, for sa_dac5 on D0 D1 E0 E1 and for sa_dac7
  on the monitor. The model's `Sampler.threshold` (model/params.py) is that threshold, one value
  a code, measured on the transistors.

## The trim search (rx_offset_cal, and the sampler and monitor benches)
One rule, the same in the logic and in the benches that report the trimmed offset:
1. The far end is at electrical idle: the sampler input is at zero differential.
2. Start at the mid code (16, or 64 for the monitor).
3. A step: after the code changes, wait for the DAC to settle, then take 8 decisions at the
   code (the logic: 8 settle cycles and one 125 MHz word; a transistor bench: 8 clock periods
   and 8 decisions). A majority of ones (5 or more of 8) means the threshold lies below the
   sampler's zero: step the code up by one; else step it down by one.
4. The search ends at the first step whose direction is the reverse of the first step's. Its
   result is the code reached then, so the last two codes straddle the zero and the residual
   offset is at most one step.
5. Time-out: a search that has made 40 steps (160 for the monitor) without a reversal stops;
   the sampler is flagged, its code stays at the end of the range where it stood, and the other
   samplers are calibrated as usual. A step never goes past code 0 or the top code.

## Interpolator codes
- Eighteen control bits a pi (PID0..17, PIE0..17, PIM0..17: T1..T16 SELXN SELYN), decoded from
  the code in rx_digital (rtl/rx_pi_ctl.sv, the same table in benches/lib/pi_controls.py) and
  sent from flops; the pi retimes them on its own output. The edge code is the data code + 16
  (mod 64); the monitor's is its own.
- The phase table: CK's rising crossing (vdd/2) after CKI's rising crossing, one a code, in
  the range the pi bench states; a higher code is a later phase (64 codes a 1 ns period).

## Times in the model and the benches
- model/params.py states the time reference: CKI rises at t = 0 (mod 1 ns); the far end
  starts bit k at t_launch + k UI; a sampler decides at its clock's rising crossing plus the
  aperture delay.
- The lane bench puts CKI's first rising edge at T_CLOCK and the far end's bit 0 at T_DATA
  (benches/lane/run_lane.py), so t_launch = T_DATA - T_CLOCK, less whole periods.

## Figures that benches print
Each bench prints `name = value` in the unit of its row in signoff/lane.limits.toml, and exits
non-zero when a simulation or a measure fails.
