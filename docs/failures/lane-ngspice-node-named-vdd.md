# lane: the slice's supply left floating by a call of 112 nodes

**What failed.** With the interpolators taking 18 control bits each, rx_slice has 112 ports. The
lane bench at tt and ss (signoff sim signoff/lane.toml lane, schematic) ran its transient to the
end, but CK250 never fell ("CK250 fell 0 times after 14 ns, not 32"): no block ran. The
operating point had failed (dynamic and true gmin stepping, then source stepping), and every
copy of the deck's operating point (noopiter, rshunt, nodesets, transient operating point, hsa
mode) gave i(vdd) = 0 with the blocks' nodes near 0.23 V. The old deck (76 ports) with the new
codes converged; three interpolators with their bias alone converged.

**Cause.** The lane log's initial solution held a top-level node named `{vdd}`: the deck's
`xslice ... CK250 VDD 0 rx_slice` had its node VDD replaced by the parameter vdd (signoff's
header sets `.param vdd`), so rx_slice's VDD port sat on a node of its own, fed by nothing
but the pads' and inputs' diodes. A small deck shows it: a subckt call with the supply node VDD
and `.param vdd=1.8` gives i(vdd) = -1.8 mA through a 1 kohm load for up to 100 nodes, 0 for 101
or more. ngspice here (the machine's build) does this in both its default and hsa modes.

**Fix.** The lane deck's supply node is VSUP (run_lane.SUPPLY), a name that no parameter
has; tests/test_run_lane.py holds the slice's call free of parameter names.
