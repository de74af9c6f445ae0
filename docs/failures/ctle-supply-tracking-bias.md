# ctle: tail bias that followed the supply

**What failed.** The tails mirrored 31 x (IB + Ix), with Ix = (VDD - V(IB) - Vgs6) / R5 and only
0.12 V across R5 (10.9 kohm). The output CM held only at the three corners it was sized at
(1.296 / 1.242 / 1.306 V at tt / ss / ff, each at its own supply); Ix is a steep function of VDD, of
R5's corner and of Vgs6, so the CM was set open loop, and the tails took the supply's noise.

**Cause.** An open-loop bias: nothing compared the output CM with a level that does not follow VDD.
With resistor loads the tail current must be (VDD - Vcm) / RL, and it was only approximated.

**Fix.** A common-mode loop (its resistors moved from xhigh_po to high_po afterwards:
ctle-xhigh-po-overflow.md) in each stage against a reference that does not follow VDD: IB (20 uA from
rx_bias, from the external IREF) into a Vgs multiplier (nfet W=16 L=4, high_po_0p35 158 um over
195 um) gives VREF = 1.293 / 1.285 / 1.278 V; R6/R7 sense the output CM; an nfet-pair amplifier with an
lvt pfet mirror drives the tail gates. Output CM 1.265 to 1.282 V at all three corners over VDD 1.71
to 1.89 V; DC rejection -45 / -61 / -44 dB; AC -34 / -31 / -35 dB at 1 MHz, -14 / -8.8 / -16 dB at
10 MHz, -5 dB at 100 MHz; the bias draws 16 uA besides IB, none of it from a supply-tracking
branch. Both stages at tt draw 3.78 mA (3.66 mA before): +0.10 pJ/bit (the lane bench: 8.45 against
8.35 pJ/bit). Six fixed-seed mismatch samples (benches/blocks/ctle_mm_tb.sp, tt_mm): output CM 1.271
to 1.288 V over the supply range, differential output against VDD -38 to -49 dB at DC.

**Runs.** benches/blocks/ctle_tb.sp at tt, ss and ff (schematic, signoff's corner headers):
ctle_vcm_min_v, ctle_vcm_max_v, ctle_cm_dc_rej_db, ctle_cm_psrr_*; benches/blocks/ctle_mm_tb.sp,
seeds 1 to 6.
