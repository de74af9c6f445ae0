# Behavioural twins of the ten analog leaves

These subcircuits are bench models, used to close the receiver lane before its transistor
blocks exist and then to swap the transistor blocks in one at a time; they are never part of
the IP, and no IP netlist includes them (they use ideal R, C, E, G and B elements, ideal
sources and XSPICE digital primitives, which the IP's rules forbid). Each `<block>.spice`
holds `.subckt <block>` with exactly the contract's ports and says in its header what it
idealises: `rx_pad` is an ideal 200 fF at PAD with INT through 1 ohm (no diodes, no
clamping); `rx_term` is two ideal 50 ohm resistors to a centre tap held at 1.25 V through
10 kohm and 2 pF (no poly head resistance or tolerance); `ctle` is a linear, noiseless,
corner-independent stage with a 400 MHz zero, two 2 GHz poles, -3 dB at DC and +6.7 dB at
1 GHz over DC, 1.28 V output common mode and 500 ohm a side, and an infinite input
impedance; `sa` is an ideal clocked comparator (QP = 1 when V(INP)-V(INN)+V(TRP)-V(TRN) > 0,
taken at CK's rising 0.9 V crossing, outputs 80 ps later and held for the cycle) with no
offset, noise, metastability, kickback or input load; `sa_dac5` and `sa_dac7` are exact
3 mV-a-code threshold sources (offset binary at 16 and 64, OP = 1.2 V - thr/2, ON = 1.2 V +
thr/2) with no INL, settling or output resistance; `pi` is an exact digitally selected delay
of CKI (150 ps plus code x 15.625 ps, six binary transport-delay stages) with no INL and no
load on CKIB/CKQ/CKQB; `div4` is a two-flop Johnson counter whose reset release is retimed as
in the cell (RSTB low clears everything at once; its rise is taken by a flop on CKR rising,
whose output is RSTBO, 280 ps after that CKR edge, then by a flop on CK falling, and CK4 rises
50 ps after the next CK rising edge, then every fourth; with CKR = CK, on CK rising edge 2
after RSTB's rise), with no setup, hold or recovery window and one fixed RSTBO delay;
`demux4` is an ideal 4-bit shift register
on CK falling loaded into Q0..Q3 (Q0 the earliest bit) on CK4 rising, with no setup or hold
window; `rx_bias` terminates IREF in 30 kohm and sources 20 uA from ideal current sources
with no compliance limit; every other IB pin is a 30 kohm termination (0.6 V at 20 uA).
Digital outputs switch between 0 and V(VDD) with 30 ps ramps, and VSS is taken to be ground.
Clock and data crossings are seen through XSPICE adc_bridge at the simulator's time points,
and XSPICE holds every gate and bridge delay to at least 1 ps, which the models' internal
delays allow for: with a 2 ps maximum time step the measured delays are 151.35 ps (pi,
code 0, 15.625 ps a code exactly), 81.35 ps (sa), 51.35 ps (div4, CK to CK4; 281.3 ps CKR to
RSTBO) and 51 ps (demux4), so
decks using these twins should set a maximum step of about 2 ps. `twins_tb.sp` closes the
whole chain on them (PRBS7 at 2 Gb/s through pads, termination, two CTLE stages, three PIs
and five samplers with their DACs, dividers and demuxes to the nibbles; the dividers wired
as in rx_slice.spice, D0's RSTBO passed on to the other four) and prints `twins_errors = N`;
run with ngspice at VDD 1.8 V (and, by editing `vsup`, at 1.71 V and 1.89 V), it gave 0 errors
over 296 data decisions plus 148 monitor and 296 edge decisions at each, with D0's CK4 first
rising at 7.31 ns (RSTB rising at 5.05 ns, taken on CKDB at 5.76 ns) and E0's, D1's and E1's
250, 500 and 750 ps after it, the monitor's with it; with RSTB's rise moved to 5.55 ns and
5.80 ns (by editing `Vrst`, at 1.8 V), also 0 errors, D0's CK4 first at 7.31 and 8.31 ns and
the same lags. (Before the dividers' retiming, its CK4 first rose at 5.31 ns and 304 data
decisions were compared.)
