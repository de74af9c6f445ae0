# A mismatch sample of the sampler bench stopped on the sampler's memory at idle

Seen: CI's run of `signoff run signoff/lane.toml` (schematic), bench `sampler`, mismatch sample 3
at tt: the bench failed with "at code 18 the decisions at idle (0 ones of 8) disagree with the
searched threshold (0.452 mV against the idle input 1.251 mV)". The level trials at code 18 gave
thresholds of 0.45 mV after decisions of 0 and 0.00 mV after decisions of 1; the idle input of
1.25 mV lies above both, yet the contract's 3 + 8 decisions at idle were all 0. The other 19
samples and the three corners passed.

Cause: the bench held the decisions at idle against the trials' thresholds within the trials'
own hysteresis (0.45 mV here) and the search's 0.1 mV. The sampler's threshold also drifts with
the decisions it has made (the trim pair's kick charges TRP/TRN a little more each period,
docs/failures/sa-kickback-neutralisation.md), so eleven decisions of one value move it further
than a four-period level trial shows: here 0.8 mV beyond the hysteresis.

Fix: within the trials' hysteresis plus a stated memory of 1.5 mV (MEMORY in
benches/sampler/sampler_bench.py) the decisions at idle decide, as they do in rx_offset_cal, and
the walk is made again with them; a larger disagreement still stops the bench. The sample rerun
on its own (the header and netlist of CI's sample 3, benches/sampler/run_sampler.py) then gave
a raw offset of 15.78 mV, the walk ending at code 19 after a second session, and a trimmed offset
of 2.77 mV.
