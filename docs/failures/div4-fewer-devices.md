# div4 with fewer devices: the TSPC cell slows the lane's transient several times over

**In the lane (not kept).** The kept version of the tries below (attempt 19: 108 devices against
152) passed every block bench at tt, ss and ff, but the lane ran far slower with it. The lane's
deck at ss (bench lane's own, schematic leaves, the pi extracted, on 472720d) cut to 24 ns, with
d0c4f7c's static div4 and with the TSPC div4 in its cells, both on this machine with one or two
other runs beside them: the static cell's operating point by dynamic gmin stepping and the 24 ns
in 180 and 175 CPU seconds in two runs (2776 MB); the TSPC cell's after dynamic gmin stepping failed, by true gmin
stepping, and the run stopped unfinished after 11 CPU minutes (2534 MB, 242 MB less). Why it is
slower was not measured (no step counts were read); the likeliest cause, from the block benches'
figures below: a TSPC stage's nodes are pushed towards the rails' middle at every clock edge
(ff1's output dips to 1.0 V where it holds high, its first-stage node to 0.9 V) and float between
edges, in each of five dividers, which asks the transient for more and smaller steps. The static div4 of
152 devices stays; the cell's text and sheets are as before (the branch that held the TSPC cell,
its hold bench and its headers, was not merged).

Aim: fewer MOS instances in div4 (ngspice spends about 0.78 MB of set-up on each, whatever its
size; the five dividers held 760 of the lane's 3664) with the same function and timing at
every corner. Result: 108 devices in place of 152 (the counter, rt1 and rt2 as true
single-phase clocked flip-flops; s1 and s2 left static). Four tries failed on the way.

## 1. Precharge too weak at ss

Symptom: with every clocked pmos of ff1 at 0.42 um (its stage-2 precharge pmos 0.42 um in series
with the clear pmos, 0.42 um), CK to CK4 rising took 290.8 ps at ss against 130.9 ps on the
static cell, duty 46.72 %, and y1 stayed 0.31 V above VSS while it should be low (a one-divider
deck of div4_tb.sp's XC: SYNC low, CKR = CK, CK4 on a demux4 and 23 fF; schematic).
Cause: ff1's b carries about 10 fF of stage-3 gate; two 0.42 um pmos in series did not recharge
it within half a period at 1.71 V and 100 C (at the next rising edge it stood at 1.2 V with a
0.42 um precharge and a 1.0 um clear pmos).
Fix: precharge pmos 0.63 um, clear pmos 1.0 um (0.84 and 2.0 um were faster still but put CK's
load above the static cell's): 133.0 ps at ss, b at 1.51 V at the evaluating edge. The clear
later left b altogether (4 below).

## 2. Duty and CK load

Symptom: the first sizes (ff1's stage-3 stack 3.0 / 3.0 um, driver n 3.5 / p 5.0 um, every other
clocked device 0.84 um) gave duty 51.20 % at tt and drew 13.94 fF on CK and 7.51 fF on CKR,
against 12.16 and 6.86 fF on the static cell (same deck; charge over a CK rising edge / VDD).
Cause: a TSPC output rises one gate later than it falls (CK -> b -> y against CK -> y), so CK4
falls a gate later than it rises; and every clocked device is a full gate on CK or CKR.
Fix: ff2, rt1 and rt2 at 0.42 um, the CKR inverter's pmos 0.55 um (it drives eight pass gates,
not twelve), and ff1 and the CK4 driver sized within the static cell's CK load. With ff1's clear
on b (attempts 1 to 15) no size kept both the rise and the duty of the static cell (attempt 13:
duty 50.88 / 50.90 / 50.69 %); with its clear on y1 (4 below) attempt 19 does: duty 50.48 /
50.52 / 50.37 %, CK to CK4 rising 96.9 / 124.2 / 77.1 ps, CK 11.83 fF.

## 3. rt1's input switched by RSTB twice

Symptom: div4_align.py align tt on D0 alone (schematic): R1 rose 300.27 ps after CKDB's source
mid-point at the release 36 ps after the critical instant and 295.50 ps at the other 16 moments;
at that release rt1's a stood at 0.57 V and its b fell to 0.72 V at the CKDB edge, while both
should have stayed high.
Cause: rt1's stage 1 took RSTB AND (s2_q OR rstb_sn), with rstb_sn = NAND2(RSTB, SYNC). In D0,
as RSTB rose, its nmos turned on one gate before rstb_sn's turned off, and the stage pulled a
down for that gate's time; a rise close to the CKDB edge discharged b part way.
Fix: an inverter for sync_n = NOT SYNC, constant in every divider, and rt1's input s2_q OR
(RSTB AND sync_n): nothing in it switches with RSTB but RSTB. R1 295.48 ps at all 17 moments
(align tt, rerun).

## 4. The first CK4 edge after the release late at ss

Symptom: div4_align.py align ss with attempt 15 (schematic, D0 alone): CK250's first rise came
316.79 ps after CKD's source mid-point against 192.82 ps on the static cell (147.97 against
144.78 ps at tt); the bank's deck at t_c + 2 ps then ended before E1's CK4 could be read
(RSTB's rise to CK250's 4.96 ns, beyond the 4.8 ns the bench allows), and the run failed.
div4_tb.sp reads clock to CK4 at the third rise after the release and showed nothing.
Cause: with ff1's clear on b, b sat at 0 V through the reset and had only what was left of the
CK-low half period after rst fell (two gates after CK falling) to charge its 10 fF through the
clocked pmos and the clear pmos in series; at ss it was part way up at the first evaluating
edge, and y1 fell slowly.
Fix: ff1's clear moved to its output: a pmos on rst_n = NOT rst (one more inverter) takes y1
high and an nmos on rst_n in y1's stack cuts its pull-down, so b keeps its precharge through the
reset (a = 0 then, as y2 = 1) and the first edge is as any other; the precharge pmos, now
alone, down to 0.42 um, and the stacks re-sized (attempts 16 to 19). ff2 keeps its clear on b:
its b carries about 1 fF, and its first edge after the release discharges b anyway.

## Attempts

ff1 sizes in um (stage-2 nmos on a and clocked; precharge / clear pmos; stage-3 pmos on b, nmos
on b / clocked), CK4 driver n / p; CK to CK4 rising (ps) and duty (%) at tt / ss / ff; CK and CKR
load at tt (fF). One-divider deck as in 1, schematic; the static cell on the same decks: 104.8 /
130.9 / 84.9 ps (div4_tb.sp), 50.40 / 50.55 / 50.28 %, CK 12.16, CKR 6.86 fF.

| # | what changed | CK to CK4 rising | duty | CK / CKR |
|---|---|---|---|---|
| 1 | 2.0, 2.0; 0.84 / 0.84; 3.0, 3.0 / 3.0; driver 3.5 / 5.0; other clocked 0.84 | 92.6 tt | 51.20 tt | 13.94 / 7.51 |
| 2 | stage 3 nmos 2.0 / 2.0; driver 4.0 / 4.5 | 111.4 / 140.1 / 90.2 | 50.41 / 50.53 / 50.30 | not read |
| 3 | every clocked pmos and ff2, rt2 at 0.42 | 130.9 / 290.8 / 93.4 | 49.95 / 46.72 / 50.26 | 10.03 / 7.04 |
| 4 | precharge 0.63 / clear 0.84 | 111.6 / 143.1 / 89.9 | 50.58 / 50.67 / 50.45 | 10.35 / 7.04 |
| 5 | CKR inverter p 0.55; stage 2 and 3 nmos 2.5 | 104.1 / 134.9 / 83.6 | 50.73 / 50.80 / 50.59 | 11.68 / 6.70 |
| 6 | stage 3 pmos 4.0; driver 4.0 / 4.0 | 111.3 / 148.8 / 89.0 | 50.36 / 50.22 / 50.26 | not read |
| 7 | driver 4.0 / 5.0 | 104.0 / 141.5 / 82.2 | 50.63 / 50.51 / 50.50 | not read |
| 8 | stage 3 nmos 3.0 / 3.0, pmos 3.5 | 97.1 / 129.5 / 77.1 | 50.97 / 51.02 / 50.78 | 12.32 / 6.70 |
| 9 | driver 5.0 / 5.0 | 102.1 / 136.8 / not run | 50.81 / 50.78 | not read |
| 10 | driver 4.0 / 5.0; precharge 0.42 / clear 1.0; clocked stage-3 nmos 2.8 | 108.3 / 189.1 / 80.3 | 50.67 / 49.47 / 50.69 | 11.75 / 6.69 |
| 11 | precharge 0.63 | 98.1 / 128.6 / 78.3 | 50.98 / 51.09 / 50.77 | 12.07 / 6.70 |
| 12 | driver 5.0 / 4.5 | 106.5 / 139.4 / 85.2 | 50.69 / 50.71 / 50.47 | not read |
| 13 | driver 4.0 / 5.0, stage 3 pmos 4.0 | 99.4 / 133.0 / 78.9 | 50.88 / 50.90 / 50.69 | 12.07 / 6.70 |
| 14 | precharge 0.84 / clear 2.0 | 96.3 / 120.5 / 77.8 | 51.18 / 51.52 / 50.87 | 12.35 / 6.70 |
| 15 | 13 with rt1's input on sync_n (3 above) | as 13 | as 13 | as 13 |
| 16 | ff1's clear on y1 (nmos 4.0 in its stack, pmos 0.84), precharge 0.63 alone | 93.0 / 114.5 / 74.5 | 50.90 / 51.20 / 50.68 | not read |
| 17 | precharge 0.42; stage 3 nmos on b 2.5 | 93.9 / 119.8 / 74.8 | 50.73 / 50.85 / 50.57 | 11.84 / 6.70 |
| 18 | stage 3 nmos on b 2.0 | 94.0 / 119.8 / 74.8 | 50.62 / 50.71 / 50.47 | not read |
| 19 | stage 2 nmos 2.8, 2.8; clocked stage 3 nmos 2.5 (kept) | 96.9 / 124.2 / 77.1 | 50.48 / 50.52 / 50.37 | 11.83 / 6.70 |

In 16, where y1 holds high through an edge (its b falling while the stack conducts), y1 dipped
to 0.81 V at ss and CK4 rose by 71 mV; in 19 the dip reaches 0.98 / 1.12 / 1.02 V and CK4 29 /
15 / 45 mV (tt / ss / ff).

What was not tried: a TSPC synchroniser (its stages do not regenerate a metastable level, so
s1's tau would no longer bound the chance of a misaligned divider), weaker keepers without their
pass gates in s1 and s2, low-threshold devices for ff1 (more leakage on its floating nodes).
