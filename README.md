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
 PADP/PADN -> rx_pad x2 -> rx_term -> ctle -> ctle --+--> sa D0  (CKD)  -> demux4 + div4 --> D0Q0..3, CK250
                                                     +--> sa D1  (CKDB) -> demux4 + div4 --> D1Q0..3
                                                     +--> sa E0  (CKE)  -> demux4 + div4 --> E0Q0..3
                                                     +--> sa E1  (CKEB) -> demux4 + div4 --> E1Q0..3
                                                     +--> sa MON (CKM)  -> demux4 + div4 --> MQ0..3
 CKI/CKIB/CKQ/CKQB (1 GHz) -> pi data (code c) -> CKD, CKDB
                           -> pi edge (code c + 16) -> CKE, CKEB
                           -> pi monitor (code m) -> CKM
 sa_dac5 (5-bit trim) on D0 D1 E0 E1; sa_dac7 (threshold and trim) on MON; rx_bias from IREF
```

## Results

RESULTS_TABLE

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
model, the block benches that the sampler, monitor and interpolator rows need, the drawn
interpolator, the planted faults and the datasheet.
