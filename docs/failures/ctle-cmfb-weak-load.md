# ctle: the common-mode amplifier's first load left it in the wrong state

**What failed.** The first sizing of the common-mode amplifier used pfet_01v8 W=2 L=2 for its mirror
(M10/M11) and nfet W=2 L=2 for its pair. The operating point of both stages came out with the tails
nearly off: output CM 1.71 / 1.80 / 1.88 V at VDD 1.71 / 1.80 / 1.89 V (tt), TG 0.25 to 0.51 V, DA
0.22 to 0.38 V, with the loop's error at its largest.

**Cause.** At 9 uA a W/L = 1 pfet_01v8 needs about 1.5 V of Vsg (|Vth| 1.0 V and a weak pfet), so the
mirror's diode pulled DA down to 0.2 to 0.4 V: the pair device M8 fell into triode (Vds 0.04 V) and
the amplifier had no gain left to pull TG up.

**Fix.** pfet_01v8_lvt W=20 L=1 (nf=2) for M10/M11 and nfet W=4 L=1 for M8/M9: DA 1.17 V and more at
ss 1.71 V, OT 0.47 V, and the loop holds the output CM at 1.265 to 1.281 V over every corner and
supply.

**Runs.** A two-stage operating point in a scratch copy of the cell at tt, ss and ff, VDD 1.71,
1.80, 1.89 V, before and after; then benches/blocks/ctle_tb.sp at tt, ss and ff.
