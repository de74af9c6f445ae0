# sampler bench: the threshold read from the input at the clock edge

**Version that failed.** The first threshold search of benches/sampler/sampler_bench.py took as
each trial's input the differential V(SIP) - V(SIN) at the DUT's decisive clock crossing, and
bisected on it.

**What was seen.** Schematic, tt, the first dev run (`run_sampler.py sampler --dev`): the search
at code 16 ended with a bracket that had turned over (-0.69 mV wide). Its trials, source level
against the input at the edge: -2.65 mV gave -1.06 mV, -1.32 mV gave -1.36 mV, -0.66 mV gave
-1.41 mV, -0.33 mV gave +1.03 mV: the input at the edge was not a monotonic function of the
level.

**Cause.** The other four samplers on the same input pair decide on the same near-zero input;
their kick-back, one or two millivolts of differential at the DUT's edge, flips with their
own decisions (the monitor evaluates with D0, E1 250 ps before it).

**Fix.** A threshold is the input's DC differential at which the decision turns: the value of
V(SIP) - V(SIN) in the operating point that starts each trial (the clocks still), a linear
function of the source level through the ctle. The same run then gave code 16 at -0.098 mV
within 0.06 mV, and codes 0 / 31 at -49.7 / +46.6 mV.
