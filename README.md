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

Every row comes from the fresh-clone `.ci/run` of cd05744 (8 cores, empty HOME; its `signoff
run`: the pi drawn anew with static registers, the area-based floorplan's wire loads) unless the
row names another run; the interpolator's rows are from c2b049d's run (lane.toml's pi --table,
pi.toml's full bench). The figures are from the schematic netlists (build/xschem) except the
interpolator's: the one drawn block (layout/pi.tcl) is simulated from its extracted netlist
(capacitance) in every bench that holds it, the lane's three positions included, and its rows
say "extracted"; the schematic's figure stands beside some of them in brackets, from the run the
row names. Each bench runs at tt (1.8 V, 27 C), ss (1.71 V, 100 C, resistors and capacitors high)
and ff (1.89 V, 0 C, low); mismatch samples run at tt with fixed seeds. A lane run sends 300 bits
of PRBS7 through the far end, the 100 nF couplings, the 14 dB channel and the whole slice in
transistors and compares 256: that proves no low error rate. Figures of the model are estimates,
with the noise and jitter that they assume stated beside them. How a bench makes its figures is
in its header (benches/lane/run_lane.py for the lane and the model, benches/sampler/run_sampler.py
and sampler_bench.py, benches/pi/run_pi.py, tb/run_logic.py, tb/run_reset.py, flow/run_flow.py);
what the model assumes, the drawn block and the planted faults are in the datasheet's notes
(docs/datasheet.py's NOTES, which `make datasheet` writes into docs/datasheet.md).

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
| the lane's transient: its peak resident memory (of its share of the memory pool) and its CPU seconds a bit over the 286 bits its 143 ns span (lane_peak_mb, lane_share_mb, lane_cpu_s_bit; the fresh-clone CI run of 48feafb, every core busy; aims 1.8 GB and 5 s at tt: signoff/pending, lane_memory_aim, docs/failures/lane-transient-memory.md) | schematic, pi extracted | 2719 (3254) MB; 3.15 s | 2719 (3254) MB; 2.88 s | 2719 (3254) MB; 3.72 s | (aims) |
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
| the logic through the kit's stock OpenROAD flow (flow_route, flow_setup, flow_hold; the fresh-clone CI run of 18b6ec9, 11.3 minutes on 8 cores): router violations; setup slack at ss / ff and hold slack at ss / ff, each corner alone (the kit's hd Liberty at ss 100 C 1.60 V and ff -40 C 1.95 V, beyond the specification's corners; 5 % derate) | logic, stock flow | 0; +0.380 / +0.528 ns; +0.202 / +0.071 ns | | | 0 violations, slack at least 0 |

## Running it

It needs these tools on PATH: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator,
Yosys, OpenROAD with its flow scripts (ORFS) under `$FLOW_HOME`, make and python3, the SKY130 kit
under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command (`signoff help`). signoff's
last line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on the list of open items, `signoff/pending`, which CI prints. Python packages
(numpy, matplotlib, pytest, scikit-rf, cocotb) are pinned in requirements.txt and go into
build/venv. From a fresh clone:

    make lane    # the transistor lane at tt through signoff (signoff sim signoff/lane.toml lane --corner tt);
                 # it builds the netlists, the venv and the drawn pi's layout itself
    make test    # the project's own tests (one pytest process a test file, side by side)

The other targets (the block benches, the model, the logic, the flow, the plots, the datasheet,
the long sweeps) are listed in the Makefile's header. `make signoff` runs signoff on every
configuration in signoff/; `.ci/run` does all of it from a fresh clone (make test beside make
signoff, then the datasheet from the run). Every bench makes every run it reads: no run is shared
or kept between benches, corners, samples or the faults' reruns. Every simulation run of make
signoff and make test first takes its estimated peak memory from one pool (benches/lib/
memory_pool.py; the Makefile's MEMORY_POOL_MB, 18,000 MB on this machine of 24 GB): the runs in
flight never hold more between them, however they overlap. `.ci/run` prints its least available
memory, when it was, and its wall and CPU minutes. CI's time is within its bound,
not its aim (signoff/pending, ci_time; the attempts in docs/failures/ci-time.md).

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
| benches/sweeps/ | the long sweeps outside CI (`make sweep-lane-ss sweep-mismatch sweep-pi-mismatch sweep-logic`), each writing its section of docs/long_sweeps.md; all four have run in full |
| model/ | the statistical-eye model: channel (scikit-rf), front end, pulse, eyes, drift, the bit-level link |
| rtl/ | the logic in SystemVerilog (its README lists the blocks, clocks and lint commands) |
| flow/ | the logic through the kit's stock OpenROAD flow: the script, the flow's configuration, the SDC and the report parser; the crossings' structure check (cdc_check.py) |
| tb/ | the logic's cocotb benches on Icarus, training, CDR run and eye scan around the model; tb/jtol.py, the CDR's jitter tolerance on the model (`make jtol`, not in CI: docs/jtol.md) |
| layout/ | the pi's Magic Tcl layout script (make layout) and its renderer (make layout-png) |
| signoff/ | sign-off configurations (lane.toml, pi.toml for the drawn pi alone), the locked limits, and `pending`, what is not met or not built |
| docs/ | datasheet.md, generated by datasheet.py from a whole sign-off run (every row at every corner, the benches' figures, the notes) with its plots; contracts.md (the contracts between blocks, benches, model and logic: the trim sign, the trim search, the time reference); lane_closure.md (the order in which the blocks went from behavioural twins to transistors, and the repaired leaves of the second lane, with the lane's figures at each step); long_sweeps.md, jtol.md; failures/, one note a design failure, with its cause and fix |
| tests/ | the project's own tests; tests/cases their own inputs, tests/faults the planted faults that CI must catch (no file is taken from elsewhere) |

Not met yet, each in `signoff/pending` with its records: CI's time (ci_time), the lane
transient's memory aim of 1.8 GB (lane_memory_aim: 2719 MB, the three drawn pis alone about 1.2
GB of it), the drawn pi's INL
and current aims (pi_inl_ss_aim, pi_idd_aim), the pi's retiming registers, which regenerate slowly
enough that a code change leaves a switch gate off its rail for a period with a chance of 3e-3 at
ss (pi_register_metastable), the logic's trim search, which leans a code towards its start
(trim_search_bias), and a listed miss of the project's tests, the scan's width under noise against
the noiseless eye's (scan_width_stated_noise; what the scan reads under noise is derived and
tested in tests/test_scan_expect.py).
