# slice: a reset released while the interpolators start up misaligned D1's and the monitor's dividers at ss, 1.71 V, 0 C

**Version that failed.** The documents, not a circuit: spice/rx_slice.spice's header said that
RSTB "may rise at any moment, from the logic or a pin: no window against any clock" and that "at
every code the alignment is set by the clocks and the R1 path alone, never by the moment RSTB
rose"; its ports line, the datasheet's copy of it, rtl/rx_digital.sv's reset comment and
flow/rx_digital.sdc's comment on rst_ni repeated it.

**What showed it.** Runs of the whole slice on transistors (spice/rx_slice.spice over the
xschem leaves, the three pis extracted from layout/pi.tcl) at the crossing of slow transistors,
1.71 V and 0 C (ss models, resistors and capacitors high). The decks are not in the tree and
were not repeated for this note; what they gave, as recorded with them:
- Stimulus: PRBS7 at 2 Gb/s from a 100 ohm far end swinging 800 mVppd into its matched load (60
  ps 10-90 % edges), through 100 nF a side, channel/channel.sp and the pads. CKI, CKIB, CKQ and
  CKQB from kit sky130_fd_sc_hd__clkbuf_16 cells whose 1 GHz inputs start toggling 0.2 ns into
  the run, so that the clocks start from a rail as a gated CMOS clock does. IREF 20 uA, trims
  16, TM 64, RSTB from a kit buf_2 rising 3.4 ns into the run, 256 bits compared from 20 ns.
- Codes 15 / 31 / 15 (data / edge / monitor, so PIM = PID) held from the start: D0's and D1's
  streams were each error-free, but D1's nibbles changed 3.92 ns after CK250 rose (0.92 ns at
  ss, 1.71 V, 100 C) and the monitor's 1.41 ns (0.41 ns). D1's divider counted from one CK
  period early and the monitor's from one late. The interleaved word had 64 errors in 256 bits
  and the monitor 65 mismatches in 128 against D0. E0 and E1 were aligned.
- The same corner with RSTB rising at 30 ns: 0 errors in 280 bits, 0 monitor mismatches, every
  nibble's lag as at ss.
- The logic's reset codes (data 0, edge 16, monitor 0) held, as rx_digital holds them in reset:
  releases at 3.4, 8, 12 and 16 ns all came out aligned and error-free (264 and 272 bits),
  although the pis settled only after 16 to 22 ns.

**Cause.** After clocks that start from a rail, the interpolators settle much later at
slow-cold. Every pi output came within 10 ps of its settled spacing to CKD only at 17.7 ns,
against 3.4 / 7.4 / 3.9 / 3.9 ns at tt / ss / ff / ff at 100 C. Until about 8 ns CKDB missed
edges (gaps of 2.2 to 3.3 ns), and until about 10 ns CKE ran within 20 ps of CKD instead of 250
ps. D0's synchroniser on CKDB and the other dividers took RSTB's rise from these clocks, and a
running divider keeps its count. The pair gates' AC coupling (CG into RG, 199 kohm to VBG: about
a 15 ns time constant with CG, CD and the wire, xschem/pi.sch's header) starts away from its
running mean when a clock starts from a rail, the mechanism of docs/failures/lane-ss-clock-start.md.

**Why the project's runs did not show it.** The lane runs at tt, ss (100 C) and ff (0 C) only,
and the pi and lane benches start their clocks at their mean (lane-ss-clock-start.md's fix), so
the AC-coupled nodes start at their running mean and the interpolators need no start-up.

**Fix.** No circuit changed. The documents now say what holds: RSTB may rise at any moment once
the quadrature clocks have run long enough for the interpolators' outputs to settle, and the
alignment is set by the clocks and the R1 path alone once they have settled. A rise during
start-up with codes other than the logic's reset codes is the case that was seen to fail. With
its own logic, which holds the reset codes while RSTB is low, the slice came out aligned and
error-free in the runs above. Not run: a bench of the project that starts the clocks from a
rail at this crossing, and the start-up time at other supply and temperature crossings.
