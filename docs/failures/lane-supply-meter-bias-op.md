# lane: a meter on the bias's supply moves the operating point

**What failed.** Bench lane's power by block puts a 0 V source (an ammeter) between the supply
and each top-level block's supply pin of rx_slice (benches/lane/block_power.py). With all ten
blocks metered, the lane deck's operating point at tt (the deck of signoff sim signoff/lane.toml
lane --corner tt at bdbe719, the logic's codes of that run, the pi extracted, the
transient replaced by `op`) failed dynamic gmin stepping, true gmin stepping and source stepping
and was still in ngspice's transient operating point after 2 minutes; the same deck without
the meters took dynamic gmin stepping to an operating point in 25 s (i(vdd) = -8.163475 mA). On
the schematic pi with typed-in codes, the metered 3 ns transient had not left its transient
operating point after 6 minutes (53 s without the meters).

**Cause.** Which meters, by operating-point runs of that deck with some blocks metered:

| metered | gmin stepping | i(vdd) at the operating point |
|---|---|---|
| none | dynamic, completed | -8.163475036 mA |
| the three pi | dynamic, completed | -8.163475387 mA |
| the front end | dynamic, completed | -8.163475019 mA |
| rx_bias alone (either orientation) | dynamic, completed | -9.279374290 mA |
| the front end and rx_bias | dynamic, completed | -9.279374290 mA |
| all but rx_bias | dynamic, completed | -8.163475019 mA |
| all ten | dynamic, true and source stepping failed | (not reached in 2 minutes) |

The slice has more than one DC solution: at -9.279 mA, 113 nodes differ by more than 1 mV from
the one at -8.163 mA, all of them latch nodes of the samplers and the demuxes (a flop's master
at 0 V or 1.8 V). The meter on rx_bias's supply changes the path ngspice's homotopy takes, not
the circuit. Once the clocks run, the latches are rewritten every cycle and the dividers are
held in reset until 6.37 ns, so no state would be left by the energy window (from about 10 ns),
but the slow operating point would have added minutes to every lane run.

**Fix.** rx_bias's supply pin stays on the common supply (block_power.COMMON); its power is the
supply's whole less the nine meters' (with it the VDD ties on the common supply, CMOS gate
inputs that draw no mean current). With the other nine metered, the operating point is the
unmetered deck's, to 2e-9 relative in i(vdd), by the same dynamic gmin stepping. At ss and ff
the whole lane ran with these meters (`signoff sim signoff/lane.toml lane --corner ss,ff -j 4` at
e989553): 0 errors of 256 at both, energy 10.698 and 15.872 pJ/bit, as without the meters in
the fresh-clone CI run of cd05744.
