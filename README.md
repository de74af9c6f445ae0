# Vernier scan receiver: a 2 Gb/s NRZ receiver slice with in-field eye scan, SKY130

An open receiver IP: a 2 Gb/s NRZ half-rate receiver slice on SKY130 at 1.8 V (+/-5 %, 0 to
100 C), from the pads to the nibbles at 250 MHz (and, with the logic, a 16-bit word at 125 MHz),
for accelerator cards linked over a board trace and a short cable. Its analog blocks are
transistor-level leaf cells in xschem, with hand-written SPICE levels above them. What sets it
apart is a fifth, monitor sampler with its own phase interpolator and a 7-bit threshold DAC, so
that the logic can scan the eye in the field while data flows.

```
 bench: far-end source (100 ohm, 800 mVppd, PRBS7) -> 100 nF a side -> RLGC channel (14 dB at 1 GHz)
   |
 PADP/PADN -> rx_pad x2 -> rx_term -> ctle -> ctle2 -+--> sa D0  (CKD)  -> demux4 + div4 --> D0Q0..3, CK250
                                                     +--> sa D1  (CKDB) -> demux4 + div4 --> D1Q0..3
                                                     +--> sa E0  (CKE)  -> demux4 + div4 --> E0Q0..3
                                                     +--> sa E1  (CKEB) -> demux4 + div4 --> E1Q0..3
                                                     +--> sa MON (CKM)  -> demux4 + div4 --> MQ0..3
 CKI/CKIB/CKQ/CKQB (1 GHz) -> pi data (code c) -> CKD, CKDB
                           -> pi edge (code c + 16) -> CKE, CKEB
                           -> pi monitor (code m) -> CKM
 sa_dac5 (5-bit trim) on D0 D1 E0 E1; sa_dac7 (threshold and trim) on MON; rx_bias from IREF
 nibbles, CK250 -> rx_digital: gearbox, CDR (codes c, c + 16), offset calibration (trims), PRBS
                   checker, eye scan (m and the monitor's threshold), registers, 16-bit word at 125 MHz
```

## Results

The figures below are from the schematic netlists (build/xschem) except the interpolator's: the
one drawn block (layout/pi.tcl) is simulated from its extracted netlist (capacitance) in every
bench that holds it, the lane's three positions included, and its rows say "extracted"; the
schematic's figure stands beside some of them in brackets, from the run the row names. Each bench runs at tt (1.8 V, 27 C), ss (1.71 V, 100 C, resistors and capacitors
high) and ff (1.89 V, 0 C, low); mismatch samples run at tt with fixed seeds. Every row comes
from the fresh-clone `.ci/run` of cd05744 on this machine (8 cores, empty HOME; its `signoff
run`: the pi drawn anew with static registers, the area-based floorplan's wire loads), unless the
row names another run. A lane run sends 300
bits of PRBS7 through the far end, the 100 nF couplings, the 14 dB channel and the whole slice
in transistors and compares 256: that proves no low error rate. Figures of the model are
estimates, with the noise and jitter that they assume stated beside them.

How a corner runs (benches/lane/run_lane.py): the bench measures the blocks at its corner (the
interpolator's phase table, the sampler's and the monitor's threshold tables and the
sampler's aperture, the front end's AC and .noise), builds the model from them, trains
rx_digital on the model in Icarus (offset calibration with the far end idle, then the CDR on
PRBS7), and simulates the transistor lane at the codes and trims the logic found. The lane and
model benches measure the phase table in 6 ns slots after 24 ns of settling, as the pi bench's
nominal turn does (within 1.13 ps of its earlier live sweep of 8 ns slots after 40 ns at every
corner, docs/failures/pi-table-short-slots.md),
an upward turn cut into three transients side by side, each settling at the code where the one
before it ends, and each DAC's output at code 0, its one-bit codes and its top code, the other
codes by superposition (within 7.6 uV of a sweep of every code,
docs/failures/dac-sweep-gmin-stepping.md). Bench `model` leaves the monitor's session out (none of
its figures reads the monitor) and takes the sampler's aperture for the drift at its own corner
from its block runs and at the other extremes at the mid code. Both benches run their block
measurements side by side (the phase table's three runs, the sampler's session with its aperture
beside it, the monitor's session, the front end's AC and .noise runs), and bench `model` its
drift's apertures and AC runs beside them (one front-end run of about 1.5 GB at a time in a
bench) and its two CDR runs side by side; the lane's eye scan on the model and the channel's AC
run go beside its transient. The aperture's session searches the mid code's threshold as the
threshold session does, then the aperture there; it stands when the trim walk ends at the mid code
with the same threshold (at every corner), else the aperture at the walk's code follows
(docs/failures/ci-time.md, attempt 7). Each bench makes every run it reads, at every corner and in every
planted fault's rerun: no run is shared or kept between benches. The lane's transient runs at a
20 ps largest step, its four clock sources smooth squares (the pi bench's) with the same
mid-points and 50 ps edges (docs/failures/ci-time.md, attempts 3 and 4), and ends 1 ns after the
latest its last read can fall (143 ns). The pi bench (benches/pi/run_pi.py) runs in each
configuration what its rows read. In signoff/lane.toml its rows pi_monotonic, pi_inl and
scan_phase_resolution read the phase table of one upward turn alone, and the bench
(`run_pi.py --table`) makes only that table, as the lane and model benches make it: three
transients side by side (at tt, pi extracted, `signoff sim signoff/lane.toml pi --corner tt` on
a55e0e1: 0 non-monotonic steps, INL 3.63 deg, 32 codes a UI, 2.5 minutes of bench with other
work on the machine; its table within 0.18 ps of the full bench's nominal one). In
signoff/pi.toml (pi_inl_drawn) it runs the full bench, ten transients, two at a time (--jobs 2; each run of
the pi drawn anew holds about 0.5 GB, docs/failures/ci-time.md attempt 14): the
upward turn in four quarters, each ending in its quadrant's two-bit steps with the two bits 400 ps
apart in both orders at 16 positions of the period and 12 more in the registers' window at ss,
two turns with input errors (Q 10 ps late, a 48/52 duty), each in two parts, and two short runs
with the pi's VDD 30 mV low and high; every output edge is judged against the envelope of its
step's two codes (at tt on a55e0e1, `signoff sim signoff/pi.toml pi --corner tt`: INL 3.63 deg,
0 wrong edges, 9.3 minutes, the machine as busy). At ss on 260f897 (`signoff sim signoff/pi.toml
pi --corner ss`, 10.2 minutes, 34.6 CPU minutes): INL 5.03 deg, 0 wrong edges, OUTB's rise +0.9 to
+13.4 ps after OUT's + 500 ps, IDD 1.94 mA, code 0 at 690.1 ps, -0.738 ps/mV against the pi's
VDD (0.056 across codes 0, 20, 40, 60), the switch gates up to 0.850 V from a rail after a change
(DY16, the dynamic registers), the two-bit steps' first bits through the registers' window by at
most 40.8 ps; all of that on the first layout. On the pi drawn anew with its static registers and
the area-based floorplan's wire loads (ss on e1d4373, 10.9 minutes, 40.1 CPU minutes, four at a
time): INL 4.92 deg, 0 wrong edges, OUTB's rise -5.3 to +5.3 ps after OUT's + 500 ps, IDD 2.46 mA,
code 0 at 792.9 ps, -0.975 ps/mV against the pi's VDD (0.134 across the four codes), the switch
gates at most 0.055 V from a rail one period after any change, the window stepped by up to 64.5 ps
(its places set from the first layout's CKR). With the bench reading CKR itself and the window's
places set from CKR as measured on the pi drawn anew (ss on fd0184f, `signoff sim signoff/pi.toml
pi --corner ss`, 9.6 minutes, 18.8 CPU minutes, two at a time, the machine busy beside it): the
window stepped by up to 40.4 ps (T16 first, 0 -> 63), CKR 829.5 ps after CKI at code 0 and 36.3
to 37.7 ps after OUT, INL, wrong edges and IDD as on e1d4373 (4.92 deg, 0, 2.46 mA), and one of
the window's new places met the static registers half-resolved: DX16 0.826 V from a rail at OUT's
second rising edge after q1's 32 -> 31 with T16 first 324.5 ps before CKR's mid-rise (its edges
within the envelope's tolerance); at tt (the same command, 11.4 minutes) the window, 175 ps earlier there,
stepped by up to 77.6 ps. The results' interpolator rows are from
c2b049d's run (lane.toml's pi --table, pi.toml's full bench). In a mismatch sample the sampler bench searches
the mid code alone in its first session and predicts the walk's other codes from the DAC's
output; the codes the walk ends at are searched in the second, as at a corner. Every threshold
search ends within 0.5 mV (the threshold within 0.25 mV, a fortieth of the trimmed offsets'
10 mV). The sampler and monitor benches' fixture holds the DUT's level with its divider (held in
reset) and demux (idle) as their gate load on CK, CKR and QP (attempt 8: a level trial about 40 %
cheaper). The fixture's four load samplers sit at their DACs' mid codes, and near the DUT's mid code
they ring with it (docs/failures/sampler-fixture-load-ring.md): the band between the thresholds
searched from decisions of 0 and of 1 is the ring's, and the trimmed offsets, the worse edge of
it, stand 0.7 to 1.3 mV above the sampler's own (on the safe side of their rows). The sampler's clock-to-QP and aperture are not made in CI: `make sampler-timing` runs
the sampler bench at tt, ss and ff with them (no row judges them; the lane and model benches
measure the aperture they use themselves).

| figure (the specification's row) | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| errors / bits compared, D0 and D1 (lane_errors_typical, lane_errors, lane_bits) | schematic, pi extracted | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits |
| codes the logic found: data / edge / monitor, trims D0 D1 E0 E1 | model + logic | 4 / 20 / 3, 16 | 58 / 10 / 57, 16 | 14 / 30 / 15, 16 | (read beside) |
| monitor at its code and trimmed zero against D0, mismatches / bits | schematic, pi extracted | 0 / 128 | 0 / 128 | 0 / 128 | (proves the monitor path) |
| eye height at the sampler input, best phase (eye_height_slow at ss, stretch 70); the schematic pi beside it (bd1ff74, the pi's sizes before its drawing, and the floorplan's wire loads before the area-based one) | schematic, pi extracted (schematic) | 320.5 (325.9) mV | 356.3 (361.6) mV | 256.4 (256.9) mV | at least 50 mV at ss |
| eye height at D0's and D1's decision instants | schematic, pi extracted | 319.5 mV | 352.3 mV | 248.0 mV | (read beside) |
| eye width at the sampler input (eye_width_slow at ss), at 0 V / at D0's trimmed threshold; the schematic pi's width beside it (bd1ff74) | schematic, pi extracted (schematic) | 0.93, 0.92 / 0.92 UI (0.93) | 0.88, 0.88 / 0.88 UI (0.88) | 0.96, 0.96 / 0.96 UI (0.96) | at least 0.30 UI at ss |
| D0's decision against the eye's best phase (sample_offset_ps, as the bench prints it; c2b049d's run gave -22.8 ps at ss, where the eye's top is flat within 6 mV over 40 ps) and against the middle of the input's crossings, where an Alexander loop on this waveform samples (decision_against_crossings_ps; docs/failures/lane-decision-offset.md) | schematic, pi extracted | -44.8; +2.5 ps | +37.1; +16.3 ps | -47.7; -12.6 ps | (read beside) |
| channel SDD21 loss at 1 GHz (channel_loss) | bench model | 14.34 dB | 14.34 dB | 14.34 dB | at least 14 dB |
| energy, all supply power of the slice and IREF over 2 Gb/s (energy_per_bit); the schematic pi beside it (bd1ff74) | schematic, pi extracted (schematic) | 12.71 (9.37) pJ/bit | 10.71 (7.79) pJ/bit | 15.87 (12.19) pJ/bit | at most 32 pJ/bit at tt |
| the bench's quadrature clock drive into the slice, not counted above | schematic, pi extracted | 0.59 pJ/bit | 0.62 pJ/bit | 0.54 pJ/bit | (read beside) |
| power by block in the lane's transient, the same window as energy_per_bit (benches/lane/block_power.py: each block's supply pin on a 0 V meter of its own, the bias's the whole less the meters; the fresh-clone CI run of 2450168): front end / data, edge and monitor interpolators / D0, D1, E0, E1 samplers with their DACs, dividers and demuxes / monitor path / bias, in mW | schematic, pi extracted | 6.84 / 4.72, 4.79, 4.38 / 3.32 / 0.94 / 0.43 of 25.42 | 4.69 / 4.21, 4.27, 3.90 / 3.06 / 0.85 / 0.41 of 21.40 | 10.19 / 5.60, 5.67, 5.22 / 3.58 / 1.04 / 0.45 of 31.76 | (read beside) |
| differential input impedance at the pads, its real part and -imaginary part at 1 GHz, and the return loss against 100 ohm at 1 GHz (Nyquist, the worst from DC to it) / 2 GHz (bench model's AC run of the front end, the samplers held in reset; model/input_match.py; the fresh-clone CI run of 2450168) | schematic | 101.4, 7.7 ohm; -28.2 / -22.4 dB | 118.4, 11.9 ohm; -20.0 / -17.9 dB | 86.5, 4.9 ohm; -22.3 / -20.6 dB | (read beside) |
| differential input impedance at the pads, DC; SDD11 with the pads at 1 / 2 / 4 GHz (benches/blocks/rx_term_tb.sp, at the sign-off corners with their resistor corners) | schematic | 102.0 ohm; -28.1 / -22.2 / -16.3 dB | 119.5 ohm; -19.9 / -17.8 / -13.8 dB | 86.8 ohm; -22.3 / -20.6 / -17.0 dB | (read beside: 87 to 120 ohm over the corners) |
| model's noiseless eye over the same bits against the lane: height, width (model_vs_lane_*) | model vs schematic, pi extracted | 7.2 %, 0.5 % | 7.1 %, 0.7 % | 4.4 %, 0.1 % | at most 20 % |
| the pulse's cursors at the sampler input, lane / model, h-1, h0, h1, h2, h3 (cursor_*; each fitted by least squares on the bits sent at its own eye's best phase, benches/lib/measure.py cursors; `signoff sim signoff/lane.toml lane --corner tt` on c529db2's sources, pi extracted, the same in the fresh-clone CI run of 9a917a0, whose datasheet gives ss and ff): the model's eye reads high by its larger main cursor (2.7 %) and its smaller pre-cursor (half the lane's) | model vs schematic, pi extracted | 12.3 / 5.9, 191.4 / 196.6, 3.6 / 5.1, -6.9 / -7.1, -3.5 / -3.8 mV | | | (read beside) |
| the scan's eye height on the model against the lane (scan_vs_lane_height, stretch) | model + logic vs schematic, pi extracted | 6.4 % | 3.8 % | 6.6 % | at most 15 % |
| sampler offset before trim, corners / 20 mismatch samples, worst and rms (sampler_offset_untrimmed, stated) | schematic | 0.68 mV; 24.5 mV worst, 11.6 mV rms of 20 | 0.68 mV | 1.12 mV | (stated) |
| sampler offset after the trim search (sampler_offset_trimmed, _mismatch) | schematic | 0.52 mV; 6.53 mV worst of 20 | 0.52 mV | 1.32 mV | at most 10 mV |
| trim reach at the sampler input, the lesser direction (sampler_trim_span) | schematic | 59.3 mV | 66.4 mV | 53.8 mV | at least 40 mV |
| sampler clock-to-QP at 5 mV / 10 uV of overdrive (not in CI: `SAMPLER_TIMING=1 signoff sim signoff/lane.toml sampler --corner C --samples 0` on 7d04a65, the commands of `make sampler-timing`; the 10 uV figure moves by tens of ps with the searched threshold, 478 ps at tt in 951852d's run) | schematic | 284 / 521 ps | 383 / 631 ps | 227 / 351 ps | (read beside) |
| monitor offset after the trim search (monitor_offset_trimmed, _mismatch; the fresh-clone CI run of 2450168, on the stacked-unit sa_dac7; 4.80 mV worst of 100 in make sweep-mismatch on 4b96693) | schematic | 0.52 mV; 3.47 mV worst of 20 | 0.52 mV | 1.32 mV | at most 10 mV |
| monitor threshold reach about its trimmed zero, the lesser side (scan_voltage_range, _mismatch), on sa_dac7 of two-device unit sinks and 19 units in the mirror's diode (docs/failures/monitor-scan-range-mismatch.md; the fresh-clone CI run of 2450168; over 100 seeds, make sweep-mismatch on 4b96693: 156.3 mV least, mean 180.2, sd 8.1, docs/long_sweeps.md; before it 182.7 / 191.8 / 180.7 mV, 151.9 mV least of 20, and 147.0 mV least of 80, in cd05744's and ada6f62's runs) | schematic | 190.2 mV; 158.9 mV least of 20 | 199.3 mV | 188.2 mV | at least 150 mV |
| largest threshold step within +/-150 mV of the trimmed zero (scan_voltage_step, _mismatch; the runs of the row above: 3.358 mV worst of 100; the DAC alone, benches/blocks/sa_dac7_mm_tb.sp, 3.631 mV worst of its output over seeds 1..100 at tt, 3.796 / 3.468 mV over 1..20 at ss / ff, 3.72 / 3.71 / 3.56 mV at the sampler input at the steeper transfer slope; 3.14 / 3.27 / 3.10 mV and 3.48 mV worst of 20 on the single-device units of cd05744's run) | schematic | 3.28 mV; 3.35 mV worst of 20 | 3.39 mV | 3.24 mV | at most 4 mV |
| interpolator: steps with no phase advance over 64 codes and the wrap (pi_monotonic) | extracted | 0 | 0 | 0 | 0 |
| interpolator INL of OUT, OUTB (pi_inl; pi_inl_drawn in signoff/pi.toml's own run); the schematic's OUT beside it (88d4d04, `signoff sim ... pi --schematic`, the first drawing's sizes and dynamic registers) | extracted (schematic) | 2.59, 2.43 deg; 2.58 deg (5.33) | 4.93, 4.59 deg; 4.92 deg (2.41) | 3.54, 3.42 deg; 3.52 deg (10.39) | at most 15 deg |
| interpolator codes with a positive step a UI (scan_phase_resolution) | extracted | 32 | 32 | 32 | at least 32 |
| interpolator code changes as the logic sends them (the two-bit steps' bits 400 ps apart in both orders at 16 positions of the period and 12 more in the registers' window, with four more T16 first, every OUT and OUTB edge against its codes' envelope with 46.9 ps of tolerance): wrong edges, and the largest excursion after a downward / upward quadrant step; the switch gates' largest distance from a rail one period after a change (at ss one window place met a register half-resolved: pending, pi_register_metastable); the window's largest step (placed for ss) | extracted | 0; 19.2 / 33.4 ps; 0.070 V; 77.6 ps | 0; 22.9 / 45.3 ps; 0.826 V; 40.4 ps | 0; 20.5 / 21.4 ps; 0.077 V; 63.1 ps | (wrong edges: 0) |
| interpolator INL with the quadrature inputs 10 ps late / with a 48/52 duty, OUT (the cases' largest slot spread) | extracted | 4.22 / 2.85 deg (8.4 ps) | 6.69 / 4.56 deg (20.1 ps) | 5.11 / 4.45 deg (1.5 ps) | (read beside) |
| interpolator delay at code 0 after CKI, and its supply current (aim 1.7 mA at tt, signoff/pending); OUTB's rise against OUT's + 500 ps over the codes; the delay's slope against the pi's VDD (and its spread over codes 0, 20, 40, 60); the schematic's delay and current beside them (88d4d04) | extracted (schematic) | 624 ps, 2.61 mA; -3.6 to +5.1 ps; -0.736 (0.055) ps/mV (343 ps, 1.49 mA) | 793 ps, 2.46 mA; -5.3 to +5.3 ps; -0.975 (0.134) ps/mV (457 ps, 1.39 mA) | 440 ps, 2.98 mA; -3.5 to +5.1 ps; -0.416 (0.021) ps/mV (240 ps, 1.80 mA) | (read beside) |
| statistical eye height at 1e-12 (model_eye_height, stated) | model | 252 mV | 272 mV | 186 mV | (stated) |
| timing margin at 1e-12, CDR tracking included (model_timing_margin) | model | 0.541 UI | 0.500 UI | 0.538 UI | at least 0.15 UI |
| noise assumed: front end .noise with 1.78 mV of sampler noise from its bench (model_noise) | model | 2.31 mV rms | 2.36 mV rms | 2.26 mV rms | (stated) |
| random jitter assumed: 1.0 ps clock source, 0.5 ps interpolator, 1.0 ps far end (model_rj); deterministic jitter in all (dj_ps) | model | 1.50 ps rms; 70.0 ps | 1.50 ps rms; 71.3 ps | 1.50 ps rms; 69.7 ps | (stated) |
| CDR through +300 and -300 ppm plus the slow-to-fast drift (37.1 ps) over 100 us: slips / bits (model_cdr_lock, model_cdr_bits) | model + logic | 0 / 200,000 | 0 / 200,000 | 0 / 200,000 | 0 slips, 200,000 bits |
| the frequency the loop found, +300 / -300 ppm runs | model + logic | 299.6 / -300.5 ppm | 299.5 / -300.4 ppm | 299.5 / -300.5 ppm | (read beside) |
| logic bench around the model, failed checks of 169, the RTL's own rule errors counted among them (logic_bench; the fresh-clone CI run of 18b6ec9, its tests in four simulations side by side, 2.6 minutes) | logic | 0 | | | 0 |
| outputs unknown after reset, both domains' resets alone and together, the lane's again mid-activity and with a scan running, Icarus (logic_reset; the fresh-clone CI run of 18b6ec9, 36,144 samples) | logic | 0 of 13 | | | 0 |

Mismatch samples (20 at tt, fixed seeds): all 20 of each bench ran in cd05744's run. In an
earlier run (b13467d), sample 3 of the sampler bench and sample 8 of the monitor bench stopped
on the sampler's memory at idle; the bench's fix is in docs/failures/sampler-bench-idle-memory.md.

The model's figures (bench `model`, `signoff sim signoff/lane.toml model`) are estimates at a
BER of 1e-12 and assume (model/stated.py gives each source and run; each is one figure for every
corner, the largest of tt, ss and ff where measured): Gaussian noise, the front end's .noise
integrated from 1 MHz to 20 GHz in root-sum-square with 1.78 mV rms of sampler input noise (the
input and trim pairs' noise, kT/C and the trim DAC referred through the integration phase,
benches/blocks/sa_noise.py at ss, schematic; `make sampler-noise`, not in CI); 1.5 ps rms of
random jitter (stated, not simulated: 1.0 ps of the clock source, 0.5 ps of the interpolator,
1.0 ps of the far end's transmitter); deterministic jitter from the interpolator's phase table
(its largest step, as the bang-bang dither, or the pi bench's stated excursion of a step across
a quadrant where larger, and its INL), convolved with the far end's 8 ps peak to peak (a
transmitter's DCD and DDJ as the Open-SERDES Tutorial, Chapter 14, Section 14.3, Table 14.2
budgets it: an assumption), +/-9.75 ps of the interpolator's delay under 10 mV peak of supply
ripple (an assumption, times the drawn pi's 0.975 ps/mV at ss) and D1's instant 5.3 ps from
D0's plus one UI (the drawn pi's OUTB against OUT at ss); a residual offset of one trim step
with 4.82 mV of decision-dependent kick-back beside it, both at their bound
(benches/blocks/sa_kick_tb.sp at ss, schematic); and one phase step of CDR tracking error. The
model rows of the results table are cd05744's run, with these terms (c2b049d's, with 1.0 mV of
sampler noise, 1.12 ps of random jitter and none of the four bounded terms, gave 0.675 / 0.620 /
0.720 UI of timing margin at tt / ss / ff). Bench model at tt on a80400f
(`signoff sim signoff/lane.toml model --corner tt`, the pi extracted, 3.3 minutes) gives a
timing margin of 0.541 UI (c2b049d: 0.675 UI; 0.629 UI from the same run's blocks with the
earlier assumptions and the 45.3 ps excursion, model/run.py outside the bench), a statistical
eye of 252 mV, 2.31 mV rms of noise (1.47 mV of it the front end's) and 1.5 ps rms of random
jitter, all estimates at 1e-12; of the 0.088 UI, the supply ripple's term takes 0.038 and the
kick-back 0.016. The drift ramp is
the slow-to-fast shift measured in the same run: 24.7 ps of the front end's pulse peak and
12.4 ps of the sampler's aperture in 247f923's tt run (12.1 ps in its ss and ff runs, whose own
corner's aperture comes from their block runs: the two sessions' searches end within their
brackets).

The CDR's jitter tolerance on the model (`make jtol`, not in CI: 29 minutes on 2 cores in its
run on 5376dcd) is in docs/jtol.md, with its plot docs/jtol.png, both generated by tb/jtol.py:
the largest sinusoidal jitter on the far end at which rx_cdr (Icarus, rx_regs' reset gains)
neither slips nor errs in 100,000 bits at two seeds, on model/nominal.py's parameters (1.41 mV
rms of noise and 1.12 ps rms of random jitter assumed), beside the loop's tracking limit and
corner from its gains. An estimate: 4.46 UI pp at 0.1 MHz, 1.02 at 0.5 MHz, 0.68 to 0.84 from
1 to 20 MHz.

The eye at the sampler input at tt, with the bits it was measured over (docs/eye_tt.png, made
by benches/lane/plot_eye.py from bench `lane` at tt of the fresh-clone CI run of c2b049d, the pi
extracted), the
CDR's training trace on the model at tt, +300 ppm (docs/training_trace.png, made by tb/train.py's
cdr_run in bench `model` at tt of the same run, captioned by benches/lane/caption.py), and the
channel's loss (docs/channel_loss.png, made by channel/plot_loss.py from channel/channel.sp):

![eye at the sampler input, tt](docs/eye_tt.png)
![training trace of the CDR on the model, tt, +300 ppm](docs/training_trace.png)
![channel loss](docs/channel_loss.png)
![layout of the drawn interpolator](docs/pi_layout.png)

The drawn interpolator with its output buffer (docs/pi_layout.png, made by `make layout-png`
with layout/render.py from the layout that `make layout` builds with layout/pi.tcl): 201.8 x
133.2 um (26,915 um2, signoff's pi.area_um2 in c2b049d's run), 559 devices, all from the kit's generators, every track and riser placed where the
script says (no router). Along the bottom the 16 unit slices in centre-out order with a dummy at
each end; a p-tap guard strip on VSS; the 18 static registers in four rows, each over its unit,
right under the clock buffers, CKR and CKRB in one channel; the pairs, quadrant muxes and output
buffers; the bias, load and feedback resistors and the MIMs on top, with two decoupling MIMs; X
on the left, Y its mirror image on the right, cells turned sideways, so every twin net lies within
2.5 % of its twin's capacitance and the buffer's nets couple 3.05 fF into the pair gates, muxes
and clock inputs (benches/blocks/pi_wires.py on the extraction). `signoff extract signoff/pi.toml
pi`: Magic's DRC 0, LVS matched; the planted layout fault (tests/faults/pi_layout_tx_strap.patch:
every unit's X switch drain on its own C node instead of the TX strap) builds and fails LVS. The
pi bench on the extracted pi (`signoff sim signoff/pi.toml pi --corner C`, at 6ad3c31): INL
2.61 / 4.95 / 3.47 deg at tt / ss / ff, 0 wrong edges on OUT and OUTB, IDD 2.51 mA at tt, code 0
616.3 ps after CKI at tt (783.1 at ss); the aims of 3.5 deg at ss and 1.7 mA at tt are not met.
The registers and the layout: xschem/pi.sch's header, docs/failures/pi-layout-channel-router.md
and the notes it names.

The interpolator (bench `pi`) takes no binary code: rx_digital decodes each of its three codes
into the cell's 18 control bits (16 thermometer units, two pair selects; rtl/rx_pi_ctl.sv, the
same table in benches/lib/pi_controls.py, held to the RTL over all 64 codes by
tests/test_pi_controls.py) and sends them from flops on the code registers' edge, so rx_slice
takes PID0..17, PIE0..17 and PIM0..17. The cell moves one unit a code step, swaps a pair's clock
only while it carries no current, and retimes its controls on its own output; its largest step is
1.5 / 1.7 / 1.7 deg from the ideal 5.625 deg (tt / ss / ff). The sampler
decides 284 ps after its clock at 5 mV of overdrive (ss 383 ps) and 521 ps at 10 uV (ss 631 ps;
the runs that the table names); demux4 (96 MOS: dynamic latches but for its four output
latches) takes QP 723-728 / 792-799 / 677-681 ps after CK rises (tt / ss / ff), so that decisions
at 5, 1 and 0.1 mV of overdrive of both signs reach their nibble bit at every corner, with 263 ps
of setup at 0.1 mV at ss (benches/blocks/sampler_nibble.py, schematic, the sampler's instance
built from its subcircuit's ports with SYNC low and the row's wire loads of the area-based
floorplan: 134 of 134 checks at tt, ss and ff on 7c3f59f, capture setup 316.9 / 262.9 / 366.0 ps
and hold 454.7 / 439.0 / 464.1 ps; the static cell of 144 MOS before it, the same bench on
d0c4f7c: 324.3 / 271.4 / 374.7 and 447.5 / 430.5 / 454.9 ps;
docs/failures/demux-capture-before-slow-decision.md, docs/failures/demux4-fewer-devices.md). The order in which the blocks went from
behavioural twins to transistors, and the repaired leaves of the second lane, with the lane's
figures at each step, are in docs/lane_closure.md; the contracts between blocks, benches,
model and logic (the trim sign, the trim search, the time reference) in docs/contracts.md.
What is not met or not built is in `signoff/pending`.

The datasheet, docs/datasheet.md, is a generated file: docs/datasheet.py writes it from one
whole sign-off run (signoff's report.json, spec/values.csv and spec/table.md of each
configuration, each bench's log at each corner) and the project's own sources (the limits, the
ports, the register map, signoff/pending); it judges nothing, each row's status is signoff's.
Beside it, docs/eye_scan.png (benches/lane/plot_scan.py) sets the ngspice eye at the sampler
input of each corner above the eye scan's map that rx_scan made on the model at the same node
and corner, on the same axes: time after D0's decision in UI (the model's interpolator phase
table) and mV about the monitor's trimmed zero (its threshold table); bench lane writes the map
it scanned, scan_map.json, beside its waveform. docs/pi_inl.png (benches/pi/plot_inl.py) draws
the interpolator's INL against its code at each corner, the run's extracted tables (lane.toml's
bench pi) against the schematic's of docs/pi_inl_schematic.json (generated by `make
pi-inl-schematic`, not in CI, which names its commit). docs/bathtub.png and docs/ber_contour.png
(model/plot_stat_eye.py) draw the model's statistical eye at each corner from bench model's
stat_eye.json, an estimate with the noise and jitter that each caption states, its margin at 1e-12
held to the one bench model prints; docs/sampler_offset.png (benches/sampler/plot_offset.py) each
mismatch sample's offset before and after the trim search, for the data sampler and the monitor.
`.ci/run` makes the datasheet and these plots under build/ from its own run (`make datasheet`), so
a run whose outputs the generator cannot read fails.

## Using it

It needs the machine's tools on PATH: ngspice, xschem, Icarus Verilog, Verilator, Yosys, make,
python3, the SKY130 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command
(`signoff help`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the list of open items, `signoff/pending`, which CI prints.

    make layout     # the drawn pi (layout/pi.tcl in Magic) into build/layout/
    make lane       # the model, the logic's training and the transistor lane at tt (signoff sim ... lane --corner tt)
    make model      # the block runs, the model and the CDR run at tt
    make sampler monitor pi   # the block sign-off benches at tt
    make logic reset          # the logic's self-checking bench around the model, and its reset test
    make flow       # the logic through the kit's stock OpenROAD flow (bench flow, about 30 minutes)
    make jtol       # the CDR's jitter tolerance on the model, not in CI (about 30 minutes, 2 cores)
    make pi-inl-schematic     # lane.toml's bench pi (its table) on the schematic pi at tt, ss, ff, not in CI
    make test       # the project's own tests (one pytest process a test file, side by side)
    make docs       # the plots in docs/, from the tt runs of make lane and make model
    make datasheet RUN="..."  # docs/datasheet.md and its plots, from a whole make signoff

`make netlists` writes the leaves' netlists from xschem into build/xschem; `make signoff` runs
signoff on every configuration in signoff/; `.ci/run` does all of it from a fresh clone (make test beside make signoff). It
takes longer than its aim of 30 minutes (docs/failures/ci-time.md; signoff/pending, ci_time):
the fresh-clone run of cd05744 on this machine (8 cores, empty HOME) passed in 46.9 minutes,
lane.toml and pi.toml SIGNOFF PASS, all four planted faults caught: 40.9 minutes for
lane.toml's spec phase (the lanes about 37 minutes, the flow 11.9), 5.2 for its faults, with
pi.toml's sign-off of the drawn pi beside it (32.8 minutes, two transients at a time) and the
tests; the same work ran about a third faster run by run than in the 85.8 minutes of c2b049d's
run on the machine of before. Its memory came within 126 MB of the machine's 24 GB, 27 minutes
in, so pi.toml's bench now runs one transient at a time: the fresh-clone run of 6c21f7a passed
in 38.2 minutes (pi.toml's corners 32.1 to 35.6 minutes), its least free memory 2.57 GB
(attempt 15). 07bebb2's passed in 48.3 minutes (lane.toml's spec phase 40.8, faults 6.4,
pi.toml's pi 40.7 to 44.4 minutes a corner beside it, least free memory 2.19 GB), its analog runs
20 to 45 % longer than in 9a917a0's 39.7-minute run on the same netlists and decks; the latest,
18b6ec9's, in 44.2 minutes (spec phase 37.8, faults 5.5, pi.toml's pi 36.8 to 39.2 minutes a
corner; least free memory 2.43 GB; docs/failures/ci-time.md). Every bench makes every run it reads: no run is
shared or kept between benches, corners, samples or the faults' reruns.
Python packages (numpy, matplotlib,
pytest, scikit-rf, cocotb) are pinned in requirements.txt and go into build/venv.

The logic through the kit's stock flow (bench `flow`, `make flow`): flow/run_flow.py copies
rtl/'s files and flow/rx_digital.sdc into a run folder ($SIGNOFF_DIR, else build/flow) and runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` there, ORFS on sky130hd from Yosys
(read_slang, -noabc) to a detail-routed layout; after the clock tree the SDC is read again with
the tree built, then the flow's timing repair runs (flow/post_cts.tcl). The flow times and
repairs two corners, the kit's hd Liberty at ss 100 C 1.60 V and ff -40 C 1.95 V, both beyond
the specification's (slow 1.71 V 100 C, fast 1.89 V 0 C), so its setup slack at the slow corner
and hold slack at the fast one are pessimistic; the SDC derates every delay by 5 %, early and
late. The bench prints the router's violations and, as the judged slack, the worst setup and
hold slack of the final layout timed at each corner alone (flow/corner_sta.tcl on the flow's
final database, SDC and extracted parasitics, with one corner's Liberty), the worse of the two
corners; beside them the flow's own figures of its two-corner session, where the timer gives
clk125's latency up to its divider the other corner's delays
(docs/failures/flow-session-generated-clock-corners.md), which judge nothing. The SDC puts
clk125 on the register found from the port clk125_o back through buffers, whatever the
synthesised cell's name. In the fresh-clone CI run of 18b6ec9 (rx_cdr's lock flag with its
stray-edge count, STATUS whole in the crossing's snapshot, the scan's interlock; 8 cores, 11.3
minutes, detailed route 6.0 of them): 8,773 cells and 86,773 um2 after synthesis, 11,335 cells and
96,269 um2 at the end (tap cells and the flow's buffers included, fill excluded), 0 router
violations, each corner alone setup +0.380 ns at ss and +0.528 ns at ff, hold +0.202 ns at ss and
+0.071 ns at ff: flow_route, flow_setup and flow_hold are met (the session: -0.333 ns setup at
ss, +0.019 ns hold at ff). The same figures came from `NUM_CORES=6 signoff sim
signoff/lane.toml flow` on 3092d05 (the same RTL but for comments); the fresh-clone CI run of
07bebb2, on that RTL too, gave +0.344 / +0.521 ns setup and +0.118 / +0.050 ns hold alone (the
session -0.226 / -0.018 ns): the flow's result is not the same from run to run. On the way: 5d35571 (the lock flag
alone; `NUM_CORES=2`, 18.6 minutes) +0.287 / +0.501 ns setup, +0.213 / +0.063 ns hold alone, the
session -0.057 / -0.046 ns; 87e9acd (STATUS in the snapshot; `NUM_CORES=3`, 13.6 minutes) +0.285
/ +0.494 and +0.242 / +0.084 ns; 865be75 (the interlock; `NUM_CORES=3`, 13.4 minutes) +0.178 /
+0.481 and +0.250 / +0.084 ns. The figures move by a tenth of a nanosecond from one run to the
next with the logic's small changes (docs/failures/flow-setup-closure.md for the closure's
earlier attempts). The logic's area grew from 37,518 um2
after synthesis on 0d661c3: the bus's own clock doubles the settings and status words across
its crossing (rtl/rx_bus_cdc.sv, 528 flops in its synthesis by flow/cdc_check.py), and the pipelines and the alignment check add theirs.

## Where things are

| folder | what |
|---|---|
| xschem/ | the analog leaves, one xschem schematic a block, its topology, operating point and sizes in its text |
| spice/ | the levels above: rx_afe, sampler, monitor, rx_slice (the slice's ports, timing, reset, nibble alignment and floorplan are in its header) |
| channel/ | the bench's RLGC channel with skin and dielectric loss, and its SDD21 and pulse tools |
| benches/lane/ | the lane and model benches: the block runs of a corner, the far-end deck, its measurements |
| benches/sampler/, benches/pi/ | the sign-off benches of the sampler, the monitor and the interpolator |
| benches/lib/ | shared bench code: ngspice runs, waveform tables, bit compare, eyes, energy, PRBS7, the far end |
| benches/blocks/ | block benches used while designing each leaf |
| benches/behavioural/ | behavioural twins of the leaves, bench models used to close the lane before the transistors |
| model/ | the statistical-eye model: channel (scikit-rf), front end, pulse, eyes, drift, the bit-level link |
| rtl/ | the logic in SystemVerilog (its README lists the blocks, clocks and lint commands) |
| flow/ | the logic through the kit's stock OpenROAD flow: the script, the flow's configuration, the SDC and the report parser; the crossings' structure check (cdc_check.py) |
| tb/ | the logic's cocotb benches on Icarus, training, CDR run and eye scan around the model |
| layout/ | the pi's Magic Tcl layout script (make layout) and its renderer (make layout-png) |
| signoff/ | sign-off configurations (lane.toml, pi.toml for the drawn pi alone), the locked limits, and `pending` |
| docs/ | plots, contracts.md, lane_closure.md, and failures/: one note a design failure, with its cause and fix |
| tests/ | the project's own tests; tests/cases their own inputs, tests/faults the planted faults (no file is taken from elsewhere) |

Planted faults (tests/faults), each caught in CI by the row or check it names in signoff/lane.toml
or signoff/pi.toml, each rerun making every simulation it reads (the fault phase of b977c5e's CI
run): sa_dac5's top bit of half its weight (sampler_trim_span, 30.8 mV at ff against 40), the
phase detector's sign reversed (logic_bench, 20 failed checks), ctle stage 2 wired to the pads'
side (model_timing_margin, 0.055 UI at ff against the row's 0.15), and in the drawn pi's script
every unit's X switch drain on its own slice's net instead of the TX bus (lvs).

The specification's long sweeps are `make` targets outside CI (no row in signoff/, no step of
.ci/run): `make sweep-lane-ss` (bench lane at ss with LANE_READS = 128 CK250 periods compared,
1024 bits; unset, the bench reads CI's 32), `make sweep-mismatch` (benches sampler and monitor
over MISMATCH_SAMPLES = 100 mismatch seeds at tt and the sampler's trim span at ss and ff, read
by benches/sweeps/mismatch_stats.py: each sampled row's worst, mean and standard deviation, the
trim's reach against a one-sided 99 % bound on the untrimmed offset's 3-sigma spread, the
monitor's largest step), `make sweep-pi-mismatch` (bench pi over PI_SAMPLES = 5 seeds at tt) and
`make sweep-logic` (the logic bench in LOGIC_ROUNDS = 7 rounds of other link seeds and starting
codes, LOGIC_ROUND; unset, CI's). Each runs niced with two runs in flight and writes its own
section of docs/long_sweeps.md, generated by benches/sweeps/sweep_doc.py from the runs' output:
the command, the commit, the cores and minutes, every result and every failure, and how far each
sweep ran. All four have run in full: the lane at ss over 1024 bits, 0 errors, the monitor 0 of
512 (fa623f7); the sampler and monitor over 100 seeds at tt, every sampled row met in each (the
scan's reach 156.3 mV least, its largest step 3.358 mV, the trimmed offsets 6.53 and 4.80 mV
worst; 4b96693, the stacked-unit sa_dac7); the interpolator over 5 seeds at tt, INL 2.47 to 3.86
deg, monotonic (fa623f7); the logic bench's seven rounds (b84c2e1): 0 failed checks of 169 in
rounds 1 to 5, one in each of rounds 6 and 7, the trim search's E1 two codes off the model's best
(signoff/pending trim_search_bias).

Not met yet, and listed in `signoff/pending` with their records: CI's time (ci_time), the drawn
pi's INL and current aims, the pi's retiming registers, which regenerate slowly enough that a
code change leaves a switch gate off its rail for a period with a chance of 3e-3 at ss
(pi_register_metastable), and a listed miss of the project's tests, the scan's width under noise
against the noiseless eye's (scan_width_stated_noise; what the scan reads under noise is derived
and tested in tests/test_scan_expect.py).
