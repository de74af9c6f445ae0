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

All figures below are from the schematic netlists (build/xschem, no extraction: nothing is
drawn yet), made by the lane bench `lane` (benches/lane/run_lane.py) in `signoff run
signoff/lane.toml` and `signoff sim signoff/lane.toml lane --corner C`, one run a corner:
PRBS7 from the far end through the 100 nF couplings and the 14 dB channel into the whole slice
in transistors, 300 bits sent, 256 compared. A run of 256 bits proves no low error rate; the
error rate awaits the statistical model. The interpolator codes and trims come from the
bench's stated table (one data code a corner, standing in for the CDR; no trim).

| figure (the specification's row) | tt 1.8 V 27 C | ss 1.71 V 100 C | ff 1.89 V 0 C | limit |
|---|---|---|---|---|
| errors / bits compared, D0 and D1 (lane_errors_typical, lane_errors, lane_bits) | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits |
| monitor at the data phase and zero threshold against D0, mismatches / bits | 0 / 128 | 0 / 128 | 0 / 128 | (proves the monitor path) |
| eye height at the sampler input (eye_height_slow at ss) | 348 mV | 404 mV | 294 mV | at least 50 mV at ss (stretch 70) |
| eye width at the sampler input (eye_width_slow at ss) | 0.83 UI | 0.76 UI | 0.89 UI | at least 0.30 UI at ss |
| channel SDD21 loss at 1 GHz (channel_loss) | 14.34 dB | 14.34 dB | 14.34 dB | at least 14 dB |
| energy, all supply power of the slice and IREF over 2 Gb/s (energy_per_bit) | 8.35 pJ/bit | 7.37 pJ/bit | 10.33 pJ/bit | at most 32 pJ/bit at tt |
| data code of the stated table / CKD against the eye's best phase | 45 / +10 ps | 40 / -4 ps | 53 / +7 ps | (read beside) |

The eye at the sampler input at tt, with the bits it was measured over (docs/eye_tt.png, made
by benches/lane/plot_eye.py from the tt run), and the channel's loss (docs/channel_loss.png,
made by channel/plot_loss.py from channel/channel.sp):

![eye at the sampler input, tt](docs/eye_tt.png)
![channel loss](docs/channel_loss.png)

Block benches (benches/blocks, schematic, tt unless named): the interpolator spans 360 degrees
in 64 monotonic codes with 2.5 degrees of INL (ss 2.0, ff 3.2); the sampler's 5-bit trim
reaches -52.8 to +49.4 mV at the input in 3.3 mV steps, and the monitor's 7-bit DAC -207 to
+203 mV in 3.2 mV steps; the sampler decides in 281 ps (ss 375 ps). The order in which the
blocks went from behavioural twins to transistors, with the lane's figures at each step, is in
docs/lane_closure.md. What is not met or not built is in `signoff/pending`.

## Using it

It needs the machine's tools on PATH: ngspice, xschem, make, python3, the SKY130 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off command (`signoff help`). Only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items, `signoff/pending`, which CI prints.

    make lane     # the whole transistor lane at the typical corner (signoff sim ... lane --corner tt)
    make test     # the project's own tests

`make netlists` writes the leaves' netlists from xschem into build/xschem; `make signoff` runs
signoff on every configuration in signoff/; `.ci/run` does all of it from a fresh clone.
Python packages (numpy, matplotlib, pytest, scikit-rf) are pinned in requirements.txt and go
into build/venv.

## Where things are

| folder | what |
|---|---|
| xschem/ | the analog leaves, one xschem schematic a block, its topology, operating point and sizes in its text |
| spice/ | the levels above: rx_afe, sampler, monitor, rx_slice (the slice's ports, timing, nibble alignment and floorplan are in its header) |
| channel/ | the bench's RLGC channel with skin and dielectric loss, and its SDD21 and pulse tools |
| benches/lane/ | the lane bench: far-end source, PRBS7, the deck, its measurements (bit compare, eye, energy) |
| benches/blocks/ | block benches used while designing each leaf |
| benches/behavioural/ | behavioural twins of the leaves, bench models used to close the lane before the transistors |
| signoff/ | sign-off configuration, the locked limits, and `pending` |
| docs/ | plots, and failures/: one note a design failure, with its cause and fix |
| tests/ | the project's own tests; tests/cases own inputs, tests/fixtures files from elsewhere |

Not built yet, and listed in `signoff/pending`: the logic (SystemVerilog), the statistical
model, the sign-off benches that the sampler, monitor and interpolator rows need (the block
benches in benches/blocks were used to design the leaves, and signoff does not run them), the
drawn interpolator, the planted faults and the datasheet.
