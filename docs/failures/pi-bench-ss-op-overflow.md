# pi bench: an xhigh_po body overflowed in the operating point of a run starting at code 16 (ss)

**What failed.** The pi bench's run q1 (benches/pi/run_pi.py, its quarter of the upward turn that
starts at code 16) at ss 1.71 V 100 C, through signoff (signoff sim signoff/lane.toml pi --corner
ss, schematic): ngspice ran the transient to its end, but its log held `Error: 3.81391e+255, 2 out
of range for ^ in line b.xpi.xrfp.x0.brbody`, and the bench refused the run. The runs starting at
codes 0, 32 and 48, and every run at tt, showed no such line.

**Cause.** As in the ctle's sense resistors (docs/failures/ctle-xhigh-po-overflow.md): the kit's
xhigh_po body (here RFP, the buffer's 258 kohm bias feedback) holds a power of its voltage, which
overflowed in the first direct Newton iterations of the operating point, before ngspice stepped
gmin. Copies of the deck: the operating point alone reproduced it under signoff's .spiceinit
(ngbehavior hsa), and not with `.option noopiter`, which goes straight to gmin stepping.

**Fix.** The bench's decks take `.option noopiter klu`, as the sampler bench's do. The bench's
figures at tt came out the same to every printed digit as before the option (inl_deg 2.33256,
quadrant_excursion_ps 24.6793, ...), and at ss the nominal runs gave the same INL (2.20691 deg) as
the refused run's waveforms had; ss then ran to its end without the line.
