# Long sweeps

The specification's long sweeps, outside CI (no row of signoff/, no step of .ci/run): `make
sweep-lane-ss`, `make sweep-mismatch`, `make sweep-pi-mismatch` and `make sweep-logic`. Each runs
its `signoff sim` commands (benches/sweeps/run_sweep.py: niced, two runs in flight, one ngspice
thread or one Icarus simulation a run) and then writes its own section below from their output
(benches/sweeps/sweep_doc.py): the command, the commit, the cores and minutes, every result and
every failure. A section is replaced only by its own sweep's next run. None is a sign-off.

<!-- sweep lane-ss: written by benches/sweeps/sweep_doc.py -->
## `make sweep-lane-ss`: the transistor lane at ss over more bits

Run: `make sweep-lane-ss LANE_READS=128` on commit fa623f7 (no tracked file changed), 2 runs in flight (at most 2 cores), nice 10, from 2026-12-22 10:56 UTC: 58.6 minutes of wall time, on a machine shared with other work (load average 0.6 at the start).

| command | exit | minutes | runs |
|---|---|---|---|
| `LANE_READS=128 signoff sim signoff/lane.toml lane --corner ss -j 2 --out build/sweeps/lane-ss/ss` | 0 | 58.6 | 1 run, 58.5 run minutes |

Every command exited 0.

Extent: LANE_READS=128: 128 CK250 periods compared, 1024 bits of PRBS7 (period 127) in one transient at ss; a transistor run of this length shows no low error rate. Figures: ngspice, the schematic leaves with the pi's extracted netlist.

signoff's summary of `ss`:

```
lane ss: channel_loss_db=14.341, bits=1024, errors=0, latency_bits=13, monitor_bits=512, monitor_mismatches=0, eye_height_mv=353.51, eye_width_ui=0.884, eye_width_zero_ui=0.88, eye_width_threshold_ui=0.878, eye_threshold_mv=-0.68, eye_bits=1022, eye_decision_height_mv=352.18, eye_decision_bits=1024, sample_offset_ps=37, decision_against_crossings_ps=16.1, energy_pj_bit=10.697, clock_pj_bit=0.617, model_det_height_mv=381.7, model_det_width_ui=0.891, height_error_pct=7.98, width_error_pct=0.73, scan_height_mv=369.71, scan_width_ui=0.872, scan_dwell_bits=128, scan_height_error_pct=4.59, code_pid=58, code_pie=10, code_pim=57, code_td0=16 and 6 more
row lane_errors_typical, met on the schematic: 0 (at most 0) at ss
row lane_errors, met on the schematic: 0 (at most 0) at ss
row lane_bits, met on the schematic: 1024 (at least 254) at ss
row channel_loss, met on the schematic: 14.341 dB (at least 14) at ss
row eye_height_slow, met on the schematic: 353.51 mV (at least 50) at ss
row eye_width_slow, met on the schematic: 0.884 UI (at least 0.3) at ss
row eye_height_slow_stretch, met on the schematic: 353.51 mV (at least 70) at ss
row energy_per_bit, met on the schematic: 10.697 pJ/bit (at most 32) at ss
row model_vs_lane_height, met on the schematic: 7.98 % (at most 20) at ss
row model_vs_lane_width, met on the schematic: 0.73 % (at most 20) at ss
row scan_vs_lane_height, met on the schematic: 4.59 % (at most 15) at ss
Not a sign-off. Schematic of rx_pad, rx_term, ctle, ctle2, sa and 5 more; runs in build/sweeps/lane-ss/ss/spec
```

| row | where | value | unit |
|---|---|---|---|
| lane_errors_typical | ss | 0 |  |
| lane_errors | ss | 0 |  |
| lane_bits | ss | 1024 |  |
| channel_loss | ss | 14.341 | dB |
| eye_height_slow | ss | 353.51 | mV |
| eye_width_slow | ss | 0.884 | UI |
| eye_height_slow_stretch | ss | 353.51 | mV |
| energy_per_bit | ss | 10.697 | pJ/bit |
| model_vs_lane_height | ss | 7.98 | % |
| model_vs_lane_width | ss | 0.73 | % |
| scan_vs_lane_height | ss | 4.59 | % |

<!-- end of sweep lane-ss -->

<!-- sweep mismatch: written by benches/sweeps/sweep_doc.py -->
## `make sweep-mismatch`: benches sampler and monitor over mismatch seeds at tt

Run: `make sweep-mismatch MISMATCH_SAMPLES=100` on commit 4b96693 (no tracked file changed), 4 runs in flight (at most 4 cores), nice 10, from 2026-12-22 12:17 UTC: 69.3 minutes of wall time, on a machine shared with other work (load average 2.8 at the start).

| command | exit | minutes | runs |
|---|---|---|---|
| `signoff sim signoff/lane.toml sampler monitor --corner tt --samples 100 -j 4 --out build/sweeps/mismatch/tt` | 0 | 68.4 | 202 runs, 271.6 run minutes |
| `signoff sim signoff/lane.toml sampler --corner ss,ff --samples 0 -j 4 --out build/sweeps/mismatch/corners` | 0 | 1.0 | 2 runs, 1.7 run minutes |

Every command exited 0.

Extent: 100 of the specification's 100 mismatch seeds (signoff's samples 1 to 100 at tt, MC_MM_SWITCH=1, one fixed seed a sample). The trim's reach comes from bench sampler's plain runs at tt, ss and ff. Figures: ngspice on the schematics of the leaves (the configured netlists of benches sampler and monitor; no drawn block).

signoff's summary of `tt`:

```
sampler tt: offset_raw_mv=0.6782, trim_code=16, trim_timeout=0, offset_trimmed_mv=0.5217, trim_span_mv=59.3, ctle_dc_gain=0.7452, dac_superposition_mv=0.0002, hysteresis_mv=-0.9986, offset_raw_signed_mv=-0.6782, table_fit_mv=0.4401, trials=31, vidle_mv=-0
sampler tt mismatch: offset_raw_mv=0.2243..34.871(sigma 7.87), trim_code=8..21(sigma 2.86), trim_timeout=0, offset_trimmed_mv=0.2206..6.5307(sigma 1.31), ctle_dc_gain=0.7376..0.755(sigma 0.00345), dac_superposition_mv=-0.0008..0.001(sigma 0.000448), hysteresis_mv=-0.6015..0.2047(sigma 0.223), offset_raw_signed_mv=-24.524..34.871(sigma 13.1), table_fit_mv=0, trials=14..26(sigma 3.13), vidle_mv=-11.022..10.435(sigma 4.74)
monitor tt: offset_raw_mv=0.6782, trim_code=64, trim_timeout=0, offset_trimmed_mv=0.5217, scan_half_range_mv=190.17, max_step_mv=3.2827, lsb_mv=3.0867, ctle_dc_gain=0.7452, dac_superposition_mv=0.004, hysteresis_mv=-0.9986, offset_raw_signed_mv=-0.6782, scan_steps=98, table_fit_mv=0.3585, trials=49, vidle_mv=-0
monitor tt mismatch: offset_raw_mv=0.226..34.424(sigma 8.03), trim_code=54..72(sigma 3.66), trim_timeout=0, offset_trimmed_mv=0.1851..4.7983(sigma 0.986), scan_half_range_mv=156.28..191.55(sigma 8.14), max_step_mv=2.9538..3.3584(sigma 0.0754), lsb_mv=2.8952..3.1203(sigma 0.0443), ctle_dc_gain=0.7376..0.755(sigma 0.00345), dac_superposition_mv=-0.0034..0.0049(sigma 0.00198), hysteresis_mv=-1.0021..0.2043(sigma 0.237), offset_raw_signed_mv=-27.225..34.424(sigma 13.4), scan_steps=97..104(sigma 1.48), table_fit_mv=0, trials=24..40(sigma 3.71), vidle_mv=-11.022..10.435(sigma 4.74)
row sampler_offset_trimmed, met on the schematic: 0.5217 mV (at most 10) at tt
row sampler_offset_trimmed_mismatch, met on the schematic: 6.5307 mV (at most 10) at tt sample 20; 100 values from 0.2206 to 6.5307
row sampler_offset_untrimmed, measured on the schematic: 0.2275 mV (no limit) at tt sample 1; 100 values from 0.2243 to 34.871
row sampler_trim_span, met on the schematic: 59.3005 mV (at least 40) at tt
row monitor_offset_trimmed, met on the schematic: 0.5217 mV (at most 10) at tt
row monitor_offset_trimmed_mismatch, met on the schematic: 4.7983 mV (at most 10) at tt sample 71; 100 values from 0.1851 to 4.7983
row scan_voltage_range, met on the schematic: 190.167 mV (at least 150) at tt
row scan_voltage_range_mismatch, met on the schematic: 156.2782 mV (at least 150) at tt sample 46; 100 values from 156.28 to 191.55
row scan_voltage_step, met on the schematic: 3.2827 mV (at most 4) at tt
row scan_voltage_step_mismatch, met on the schematic: 3.3584 mV (at most 4) at tt sample 34; 100 values from 2.9538 to 3.3584
Not a sign-off. Schematic of sa, sa_dac5, sa_dac7, div4, demux4 and 3 more; runs in build/sweeps/mismatch/tt/spec
```

signoff's summary of `corners`:

```
sampler ss: offset_raw_mv=0.6754, trim_code=16, trim_timeout=0, offset_trimmed_mv=0.5229, trim_span_mv=66.418, ctle_dc_gain=0.7263, dac_superposition_mv=0.0001, hysteresis_mv=-0.9986, offset_raw_signed_mv=-0.6754, table_fit_mv=0.1475, trials=29, vidle_mv=0
sampler ff: offset_raw_mv=1.1232, trim_code=16, trim_timeout=0, offset_trimmed_mv=1.323, trim_span_mv=53.819, ctle_dc_gain=0.7539, dac_superposition_mv=0.0001, hysteresis_mv=-2.6008, offset_raw_signed_mv=-1.1232, table_fit_mv=0.5274, trials=35, vidle_mv=0
row sampler_offset_trimmed, met on the schematic: 1.323 mV (at most 10) at ff; 2 values from 0.5229 to 1.323
row sampler_trim_span, met on the schematic: 53.8188 mV (at least 40) at ff; 2 values from 53.819 to 66.418
Not a sign-off. Schematic of sa, sa_dac5, sa_dac7, div4, demux4 and 3 more; runs in build/sweeps/mismatch/corners/spec
```

Figures (benches/sweeps/mismatch_stats.py on the two runs' spec/values.csv):

| row | figure | samples | worst | where | mean | std | limit | outside it |
|---|---|---|---|---|---|---|---|---|
| sampler_offset_trimmed_mismatch | sampler.offset_trimmed_mv | 100 | 6.531 mV | tt sample 20 | 2.211 | 1.31 | at most 10 | 0 |
| sampler_offset_untrimmed | sampler.offset_raw_mv | 100 | 34.87 mV | tt sample 44 | 10.44 | 7.87 | none (stated) | 0 |
| monitor_offset_trimmed_mismatch | monitor.offset_trimmed_mv | 100 | 4.798 mV | tt sample 71 | 1.774 | 0.986 | at most 10 | 0 |
| scan_voltage_range_mismatch | monitor.scan_half_range_mv | 100 | 156.3 mV | tt sample 46 | 180.2 | 8.14 | at least 150 | 0 |
| scan_voltage_step_mismatch | monitor.max_step_mv | 100 | 3.358 mV | tt sample 34 | 3.109 | 0.0754 | at most 4 | 0 |

Trim reach (sampler_trim_span, plain corner runs): tt 59.30, ss 66.42, ff 53.82 mV; least 53.82 mV at ff.
Untrimmed offset (sampler_offset_untrimmed, 100 samples at tt): largest |x| 34.87 mV; folded spread sqrt(mean x^2) 13.050 mV; its one-sided 99% upper bound 15.590 mV (chi-square, 100 degrees of freedom); 3-sigma offset bound 46.77 mV.
Reach less the 3-sigma bound: +7.05 mV (the trim reaches it).
Monitor's largest threshold step (scan_voltage_step_mismatch): 3.358 mV at tt sample 34 over 100 samples (mean 3.109, std 0.0754); 3.283 mV at tt without mismatch.

<!-- end of sweep mismatch -->

<!-- sweep pi-mismatch: written by benches/sweeps/sweep_doc.py -->
## `make sweep-pi-mismatch`: bench pi over mismatch seeds at tt

Run: `make sweep-pi-mismatch PI_SAMPLES=5` on commit fa623f7 (no tracked file changed), 2 runs in flight (at most 2 cores), nice 10, from 2026-12-22 11:11 UTC: 12.6 minutes of wall time, on a machine shared with other work (load average 6.0 at the start).

| command | exit | minutes | runs |
|---|---|---|---|
| `signoff sim signoff/lane.toml pi --corner tt --samples 5 -j 2 --out build/sweeps/pi-mismatch/tt` | 0 | 12.6 | 6 runs, 24.9 run minutes |

Every command exited 0.

Extent: 5 mismatch samples of bench pi at tt. No pi row has samples, so signoff runs them under a nameless row and judges none: the figures are its printed summary's. Figures: ngspice, the pi's extracted netlist.

signoff's summary of `tt`:

```
pi tt: nonmonotonic_steps=0, inl_deg=2.5924, dnl_max_deg=1.397, codes_per_ui=32, delay_code0_ps=624.06
pi tt mismatch: nonmonotonic_steps=0, inl_deg=2.4657..3.8604(sigma 0.54), dnl_max_deg=1.6649..2.2012(sigma 0.22), codes_per_ui=32, delay_code0_ps=622.65..630.54(sigma 3.3)
row pi_monotonic, met on the schematic: 0 (at most 0) at tt
row pi_inl, met on the schematic: 2.59236 deg (at most 15) at tt
row scan_phase_resolution, met on the schematic: 32 (at least 32) at tt
Not a sign-off. Schematic of rx_bias, sa, div4, demux4; runs in build/sweeps/pi-mismatch/tt/spec
```

<!-- end of sweep pi-mismatch -->

<!-- sweep logic: written by benches/sweeps/sweep_doc.py -->
## `make sweep-logic`: the logic bench over more link seeds and starting codes

Run: `make sweep-logic LOGIC_ROUNDS=7` on commit b84c2e1 (no tracked file changed), 2 runs in flight (at most 2 cores), nice 10, from 2026-12-22 18:00 UTC: 13.3 minutes of wall time, on a machine shared with other work (load average 0.3 at the start).

| command | exit | minutes | runs |
|---|---|---|---|
| `LOGIC_ROUND=1 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round1` | 0 | 1.8 | 1 run, 1.8 run minutes |
| `LOGIC_ROUND=2 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round2` | 0 | 1.8 | 1 run, 1.8 run minutes |
| `LOGIC_ROUND=3 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round3` | 0 | 1.9 | 1 run, 1.9 run minutes |
| `LOGIC_ROUND=4 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round4` | 0 | 2.1 | 1 run, 2.1 run minutes |
| `LOGIC_ROUND=5 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round5` | 0 | 1.8 | 1 run, 1.8 run minutes |
| `LOGIC_ROUND=6 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round6` | 1 | 2.0 | 1 run, 2.0 run minutes |
| `LOGIC_ROUND=7 LOGIC_JOBS=2 signoff sim signoff/lane.toml logic -j 2 --out build/sweeps/logic/round7` | 1 | 1.9 | 1 run, 1.9 run minutes |

Commands that failed: round6, round7.

Extent: rounds 1 to 7 of the logic bench (LOGIC_ROUND; round 0 is CI's); round N's link seeds are the fixed ones of tb/cocotb_logic.py at the run's commit plus 100 N, cdr_lock's starting codes 0, 8, .., 56 plus N (tb/inputs.py; the codes below are those the bench's checks name). Figures: rx_digital's RTL in Icarus around the bit-level link (model), no transistor.

| round | added to each link seed | cdr_lock's starting codes | checks | failed checks | exit |
|---|---|---|---|---|---|
| 1 | 100 | 1, 9, 17, 25, 33, 41, 49, 57 | 169 | 0 | 0 |
| 2 | 200 | 2, 10, 18, 26, 34, 42, 50, 58 | 169 | 0 | 0 |
| 3 | 300 | 3, 11, 19, 27, 35, 43, 51, 59 | 169 | 0 | 0 |
| 4 | 400 | 4, 12, 20, 28, 36, 44, 52, 60 | 169 | 0 | 0 |
| 5 | 500 | 5, 13, 21, 29, 37, 45, 53, 61 | 169 | 0 | 0 |
| 6 | 600 | 6, 14, 22, 30, 38, 46, 54, 62 | 169 | 1 | 1 |
| 7 | 700 | 7, 15, 23, 31, 39, 47, 55, 63 | 169 | 1 | 1 |

Failed checks, each as the bench printed it:

- round 6: FAIL mon_reach.times_out.E1: code 19, the model's best 21
- round 7: FAIL mon_reach.calibrates.E1: code 19, the model's best 21

signoff's summary of `round1`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1100, cdr_ppm_freq_ppm_plus700ppm=699.5, cdr_ppm_reach_updates_minus700ppm=1086, cdr_ppm_freq_ppm_minus700ppm=-700.4, rtl_rule_errors=0, checks=169, seconds=106.1, failures=0
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round1/spec
```

signoff's summary of `round2`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1116, cdr_ppm_freq_ppm_plus700ppm=699.5, cdr_ppm_reach_updates_minus700ppm=1110, cdr_ppm_freq_ppm_minus700ppm=-700.4, rtl_rule_errors=0, checks=169, seconds=107.6, failures=0
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round2/spec
```

signoff's summary of `round3`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1142, cdr_ppm_freq_ppm_plus700ppm=699.5, cdr_ppm_reach_updates_minus700ppm=1074, cdr_ppm_freq_ppm_minus700ppm=-700.6, rtl_rule_errors=0, checks=169, seconds=111.8, failures=0
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round3/spec
```

signoff's summary of `round4`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1086, cdr_ppm_freq_ppm_plus700ppm=699.4, cdr_ppm_reach_updates_minus700ppm=1066, cdr_ppm_freq_ppm_minus700ppm=-700.5, rtl_rule_errors=0, checks=169, seconds=124.3, failures=0
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round4/spec
```

signoff's summary of `round5`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1076, cdr_ppm_freq_ppm_plus700ppm=699.5, cdr_ppm_reach_updates_minus700ppm=1070, cdr_ppm_freq_ppm_minus700ppm=-700.5, rtl_rule_errors=0, checks=169, seconds=107.9, failures=0
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round5/spec
```

signoff's summary of `round6`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1102, cdr_ppm_freq_ppm_plus700ppm=699.7, cdr_ppm_reach_updates_minus700ppm=1086, cdr_ppm_freq_ppm_minus700ppm=-700.5, rtl_rule_errors=0, checks=169, seconds=121.8, failures=1
row logic_bench, missed: 1 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round6/spec
```

signoff's summary of `round7`:

```
logic tt: eye_centre_code=16, reach_window_low=780, reach_window_high=1598, cdr_ppm_reach_updates_plus700ppm=1106, cdr_ppm_freq_ppm_plus700ppm=699.5, cdr_ppm_reach_updates_minus700ppm=1120, cdr_ppm_freq_ppm_minus700ppm=-700.5, rtl_rule_errors=0, checks=169, seconds=112, failures=1
row logic_bench, missed: 1 (at most 0) at tt
Not a sign-off. Configured netlists; runs in build/sweeps/logic/round7/spec
```

<!-- end of sweep logic -->
