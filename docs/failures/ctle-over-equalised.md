# ctle: the two equal stages over-equalised the channel

**What failed.** In the first lane both stages were one cell (Rs 1.05 kohm, Rc 314 ohm, Cs 16 x 16 um,
zero at 0.22 GHz). At the sampler input h1 = -8 mV and h2 = -36 mV against h0 = 238 mV, bits after a
transition sat 51 mV above bits in a run, and stage 1 alone gave the wider eye (0.91 against 0.83 UI).
An AC run of channel, pads, termination and both stages with the sampler load (the channel's pulse
taken through it by FFT, schematic, tt) gave the same: h0 230.7, h1 -3.6, h2 -35.7, h3 -5.5 mV, eye
323 mV 0.78 UI; at ss (res and cap high) h2 = -58.5 mV, 0.72 UI.

**Cause.** Both zeros sat at 0.22 GHz and both degeneration poles near 0.6 GHz, so the cascade's boost
was already +10.4 dB at 500 MHz, where the channel (with pads and termination) loses 7.5 dB: +2.9 dB
too much in the middle band, which is the undershoot two UIs after the cursor. Stage 2's heavier
load (five samplers) put its peak lower (1.4 GHz) and made it worse.

**Fix.** Two cells that differ in R4 and C1 (xschem writes no parameters on a top-level .subckt line,
so one cell with instance parameters was not possible): stage 1 (ctle) Rc L = 4 um, Cs 20 x 20 um,
zero at 118 MHz, +5.7 dB at 1 GHz; stage 2 (ctle2) Rc L = 1.5 um, Cs 10 x 10 um, zero at 556 MHz,
+4.9 dB at 1 GHz (tt); the cascade +10.6 dB at 1 GHz over DC, against the first lane's 13.7 dB. Chosen over a sweep of Rc and Cs of each stage and Rs with the AC-and-FFT
method, then checked in transient with benches/blocks/ctle_pulse.sp (schematic, 0.8 V symbol,
peak-distortion eye over k = -3..40):

| | tt | ss | ff |
|---|---|---|---|
| h-1 h0 h1 h2 h3 (mV) | 7.3 192.5 6.7 -7.0 -3.8 | 11.2 220.8 4.7 -14.0 -7.7 | 5.0 144.1 12.1 -0.6 -0.0 |
| peak-distortion eye | 302 mV, 0.91 UI | 331 mV, 0.88 UI | 212 mV, 0.91 UI |
| PRBS7 eye, ctle_tb circuit B, 254 bits | 327 mV, 0.94 UI | 360 mV, 0.91 UI | 239 mV, 0.97 UI |

Others tried (AC-and-FFT method): one cell with Rc 2.5 um, Cs 14 um in both places, tt h2 -18.5 mV,
311 mV 0.83 UI, ss h2 -36.6 mV, 0.78 UI; Rc 1.5 / Cs 22 then Rc 1.5 / Cs 11, tt h2 -22.3 mV,
362 mV 0.84 UI, ss h2 -36.4 mV, 400 mV 0.78 UI. The choice gives up some height at ss for width and
small post-cursors; ff is a little under-equalised (h1 +12 mV). An 81-point refinement about the
choice (Rc 3 to 5 and Cs 18 to 22 um for stage 1, Rc 1 to 2 and Cs 9 to 11 um for stage 2, tt, ss, ff)
found neighbours that move height against width by about 20 mV for 0.03 UI at ss, none better in both.

In the lane bench (benches/lane/run_lane.py, schematic, 256 bits compared, the other leaves and levels
as committed, run outside signoff because its netlist does not hold ctle2 yet): tt 0 errors, eye
330.5 mV 0.93 UI, 8.45 pJ/bit; ff 0 errors, 261.8 mV 0.96 UI; ss 0 errors, 367.1 mV 0.89 UI. The first lane gave 348 mV
0.83 UI, 404 mV 0.76 UI and 294 mV 0.89 UI.

**Runs.** build-time AC sweeps (288 and 256 points at tt, 12 candidates at tt, ss, ff);
benches/blocks/ctle_pulse.sp and benches/blocks/ctle_tb.sp at tt, ss and ff, schematic, signoff's
corner headers (res and cap high at ss, low at ff); the lane bench at tt, ss and ff as above.
