# rtl: the monitor's calibration time-out that no case reached

**Version that failed.** The logic bench's calibration cases: every sampler within reach
(MON at +40 mV, 12 steps) and one out of reach on E1 alone (a 40-step time-out), so the
monitor's 160-step time-out and its 8-bit step counter were never exercised.

**What was seen.** A time-out counter one bit narrower passed the logic bench: its 7 bits never
reach 159, so a monitor beyond its DAC's reach would search forever, and no case held it.

**Cause.** No case put the monitor beyond, or far within, its DAC's reach.

**Fix.** The new case `mon_reach`: the monitor at +120 mV calibrates (38 steps from the mid
code, code 27, the model's best 27, 351 cycles) and at +230 mV (beyond sa_dac7's 204.8 mV below
the mid code) times out 1440 cycles after its search began, within 1431 to 1449 (160 steps of
9 cycles, one step either way), the other four calibrated in both. rx_trim_search's step counter
is now as wide as its MaxSteps needs (StepBits). Copies with the monitor's counter one bit
narrower: with its compare cut to 7 bits (159 to 31), `mon_reach` failed both (time-out flags at
288 cycles, at +120 mV code 32); 0d661c3's search with 7 bits compared at 8 (never 159) failed
`mon_reach.times_out` (no flag in 2949 cycles). Both passed `calibration` and `cal_timeout`.
