"""Sign-off bench `pi`: the phase interpolator with its buffer at its operating point in the slice,
its code changed as rx_digital's flops send it: one control bit a step within a quadrant, two bits
(T16 and a select) 400 ps apart in either order across one.

The cell takes no binary code: rx_digital decodes each of its three codes into the cell's 18
control bits (16 thermometer units, two pair selects; rtl/rx_pi_ctl.sv, the same table in
benches/lib/pi_controls.py, held to the RTL over all 64 codes by tests/test_pi_controls.py) and
sends them from flops on the code registers' edge, so rx_slice takes PID0..17, PIE0..17 and
PIM0..17. The cell moves one unit a code step, swaps a pair's clock only while it carries no
current, and retimes its controls on its own output; its largest step is 1.5 / 1.7 / 1.7 deg
from the ideal 5.625 deg (tt / ss / ff).

Two modes, one fixture:
  - the full bench (no flag; signoff/pi.toml's bench `pi`): the ten transients of all_plans()
    below, with every figure of the list at the end (--jobs N: N of them at once, 1 to 4).
  - --table (signoff/lane.toml's bench `pi`): the phase table of one upward turn alone, made by
    phase_table(corner, folder) exactly as the lane and model benches make it (TABLE's 24 ns of
    settling and 6 ns slots, the last two periods measured, the turn cut into TABLE_PARTS = 3
    transients side by side: pi_up1..3), and the figures that this table alone gives
    (table_figures): nonmonotonic_steps, inl_deg, dnl_max_deg, codes_per_ui and delay_code0_ps.
    Its slots are measured by code_delays (each OUT rising crossing against the CKI rising
    crossing before it, a slot's settled periods within MOST_SPREAD); no two-bit step with its
    bits apart, no input-error case and no envelope is run or judged, and its phase_table.txt
    holds OUT rising alone. The same fixture and netlists ($SIGNOFF_NETLIST, the drawn pi's
    extraction where the configuration gives it) as the full bench.

The fixture (every deck):
  - I, Q and their complements: 1 GHz rail-to-rail squares with 50 ps 20-80 % edges through 50
    ohm, Q 250 ps after I, CKI rising at n x 1 ns; each input carries a third of the pi
    column's wire (C_WL_CKI of spice/rx_slice.spice, read from it: 69 fF, so 23 fF). The
    clocks rest at their mean until a rising edge after 0.3 ns passes it, so that every
    AC-coupled node starts at its running mean.
  - IB from the rx_bias cell (its IB_PID output, with C_WL_IB_PID of rx_slice, 91 fF) fed
    with 20 uA into IREF; the other nine outputs end in nfet diodes W 2 L 1, as in rx_bias's
    own bench.
  - OUT and OUTB each drive one sampler's clock load: the devices of sa, div4 and demux4 whose
    gate is the cell's CK pin, copied from the netlist with their sizes (pi_ck_load, drains and
    sources on their bulk's rail), with the sampler row's wire (C_WL_CK of spice/sampler.spice,
    27 fF) and the slice's (C_WL_CKD of spice/rx_slice.spice, 21 fF), each read from its level.
  - The 18 control bits T1..T16 SELXN SELYN (benches/lib/pi_controls.py, rx_digital's decoding)
    through 1 kohm from sources with 60 ps edges.
  - The clocks are smooth squares (tanh of a sine) so that their edges set no breakpoints; the
    step is 20 ps (tt: delays within 2 ps of a 5 ps step, code to code within 0.5 ps).

The full bench's runs (all_plans(), ten transients, at most four at once, one ngspice thread each):
  - q0 .. q3, nominal clocks (about 369 ns each): 24 ns at code 16 q, then one code every 6 ns
    (TURN_SLOT) up to 16 q + 16 across the quadrant change (both bits at once), each a table slot
    (its last two periods measured, as the lane's table); then the two-bit step a <-> a + 1 (a =
    15, 31, 47, 63) in 32 pairs, down and back up (held 2 1/32 ns after the step down and 3 17/32
    ns after the step up, TRAIL, LEAD): 16 pairs with T16 first and the select 400 ps later, 16
    the other way round, the pairs' first bits 9/16 of a period apart, so that each of the 8
    two-bit steps falls at 16 positions of the period in both orders; then 12 pairs more, 4 in
    each order with their first bits at the places between the 16 positions (T/32 after them)
    that fall in the registers' window at ss (window_positions: 150 to 350 ps before CKR's
    mid-rise by the line CKR_CODE0_SS + code T/64, CKR the clock that the pi derives from its
    output for its registers), and 4 with T16 first T/64 or T/128 off those, where the other
    step's transient moves the advances (T16_EXTRAS), in the order that ends them soonest
    (window_order; the hold after such a pair's upward step 3 1/32 to 4 1/32 ns), so that at ss
    each step's first bit, in each order, steps through that window by about 31 to 41 ps against
    62.5 (window_step_max_ps; the second bit, 400 ps later, is printed beside it, at about 62.5 ps
    steps);
    last a step down to a, held 6 ns and measured: a code reached downward (updown_max_ps).
  - qlate1, qlate2 (about 184 ns each): CKQ and CKQB 10 ps late, the upward turn in two parts
    (chunks), 24 ns of settling and a code every 5 ns (CASE_SLOT), its last two periods measured;
    duty1, duty2: CKI and CKQ high 48 % of the period (their complements 52 %, the exact
    inverses), the downward turn likewise.
  - vddlow, vddhigh (about 48 ns each): the pi's VDD VDD_STEP (30 mV) below and above the
    corner's, every other cell, source and load at the corner's VDD; 24 ns at code 0, then jumps
    (every bit at once) to 20, 40 and 60, 8 ns each (VDD_SLOT), the last two periods measured.
  The q runs and the input-error runs save the pi's 32 switch gates DXj and DYj (xschem/pi.sch:
  unit j's X and Y switch gates) as v(xpi.NAME), their names looked up in the netlist's pi by
  name (switch_gates; a netlist that lacks one stops the bench); the q runs save the pi's
  register clock CKR too, looked up alike (ckr_probe; a netlist without it stops the bench).
Measured in the full bench (benches/pi/pimeasure.py): each output crossing (vdd/2; OUT and OUTB, rising and falling)
against the CKI rising crossing that precedes it by less than one period. The nominal runs' slots
give four 64-code tables (OUT rising, OUT falling, OUTB rising, OUTB falling; phase_table.txt);
each input-error case's runs give its own. EVERY edge from 2 periods before a run's first change
to its end is judged against the envelope of its change's old and new codes in the tables of its
case (pimeasure.judge_envelope): an edge more than TOLERANCE (3 steps, 46.9 ps) beyond it is a
wrong edge. Each run's start is written to settle_NAME.txt.

Figures (`name = value`, units of lane.limits.toml); the first five from the OUT rising table
alone (table_figures), the only ones of --table, where the table is phase_table()'s:
  nonmonotonic_steps   steps with no phase advance over the 64 codes of a full turn, wrap included
  inl_deg              largest distance from the line of 360/64 deg a code whose offset fits best
  dnl_max_deg          largest |step - 5.625 deg|
  codes_per_ui         codes with a positive step over the 64, divided by 2 (UIs a period)
  delay_code0_ps       OUT rising after CKI rising at code 0 (reached from 63: q3, or --table's
                       third transient)
and of the full bench alone:
  wrong_edges          OUT and OUTB edges beyond the envelope by more than TOLERANCE, plus their
                       missing and extra rising edges and runts (high or low under 200 ps) against
                       one edge a period, over every run after its settling but the supply
                       runs (their jumps are no step that the logic sends; their counts are not
                       judged)
  tr_ps, tf_ps         largest OUT 20-80 % rise and fall over the nominal slots
  duty_pct             OUT duty of the nominal slot farthest from 50 %
  idd_ma               largest mean current into the pi's VDD over the nominal slots: the current
                       of VPI, the pi's own VDD pin alone (rx_bias, which sinks IB through the
                       pi's IB pin, and the clock loads draw from the bench's VDD); the mean over
                       the whole CKI periods of each slot's measured periods
  outb_skew_min_ps,    the least and the largest, over the 64 codes of the nominal table, of OUTB's
  outb_skew_max_ps     rising crossing against OUT's + 500 ps (pimeasure.outb_skew; + is OUTB late)
  delay_vdd_ps_per_mv  the slope of OUT's settled rising delay against the pi's VDD, (d(+30 mV) -
                       d(-30 mV)) / 60 mV at each of VDD_CODES (vdd_figures), the one farthest
                       from 0 (signed: negative when a higher VDD makes the pi faster)
  delay_vdd_spread_ps_per_mv  the largest less the least of those slopes
  switch_half_level_max_v  how far from a rail a switch gate sits after a change: the largest
                       min(|v|, |VDD - v|) over the 32 switch gates at every OUT rising crossing
                       from each change to the next, over every change of the q and input-error
                       runs (gate_levels); printed, judged by no limit. At ss on the extracted
                       pi (`signoff sim signoff/pi.toml pi --corner ss` at fd0184f) 0.826 V:
                       after q1's 32 -> 31 with T16 first 324.5 ps before CKR's mid-rise, DX16
                       and DY16 near VDD/2 from CKR's fall to its next rise (the static
                       registers hit in the window); the next worst 0.055 V (0.070 V at tt, the
                       same command at fd0184f)
  window_step_max_ps   the largest step, through WINDOW, of the advances of the two-bit steps' first
                       bits before CKR's next measured mid-rise, over the 8 steps and both orders
                       (window_figures): at ss on the extracted pi (the same run at fd0184f)
                       40.4 ps (T16 first, 0 -> 63; the select first at most 38.9; the second
                       bits 62 to 67 ps), where the places of the first layout's CKR gave 64.4
                       (23c7300) and those of the measured line before T16_EXTRAS' last two
                       bands 42.6 (94fa51e); 77.6 ps at tt (the same command at fd0184f), where
                       CKR rises about 175 ps earlier than at ss and the added pairs mostly miss
                       the window
  ckr_after_out_min_ps, the least and the largest lag of CKR's settled rising mid-crossing after
  ckr_after_out_max_ps OUT's over the 64 codes of the nominal table, and CKR's delay after CKI at
  ckr_after_cki_code0_ps  code 0 (ckr_figures, beside the line of CKR_CODE0_SS): at ss on the
                       extracted pi (fd0184f) 36.3, 37.7 and 829.5 ps; at tt 29.9, 31.4 and
                       654.7 ps
and, stated beside them: wrong_edges_outb (OUTB's share of wrong_edges), settle_drift_ps (the
worst run's start, the supply runs' too: its delay over the last 4 periods of the settling against
10 periods earlier),
code_spread_max_ps (the largest spread of a slot's settled delays; more than MOST_SPREAD refuses
the run), case_spread_max_ps (the same over the input-error cases' slots, printed, not refused:
docs/failures/pi-case-slots-settling.md), updown_max_ps (the four codes
15, 31, 47, 63 reached downward at the nominal runs' ends against the table), inl_outb_deg (OUTB
rising, nominal), inl_q_late_deg, inl_q_late_outb_deg, inl_duty_deg, inl_duty_outb_deg (OUT and
OUTB rising in the input-error cases), quadrant_excursion_ps (the largest excursion beyond the
envelope of any edge after a downward two-bit step, nominal clocks: the pi's one-unit transient,
which the model counts in its dither), quadrant_excursion_up_ps (the same after an upward one),
excursion_max_ps (over every change of every run) and envelope_tolerance_ps.

Run it through signoff (the table: signoff sim signoff/lane.toml pi --corner tt; the full bench
on the drawn pi: signoff sim signoff/pi.toml pi --corner tt), or outside it with
`build/venv/bin/python benches/pi/run_pi.py --dev build/pi/dev` (tt, the netlists in
build/xschem; add --table for the table alone). phase_table(corner, folder) is the shared entry
for the lane bench, the model and --table. signoff/pi.toml runs the full bench one transient at
a time (--jobs 1; that file says why).

Runs of this bench on the drawn pi, extracted (each with other work on the machine):
  - --table at tt on a55e0e1 (`signoff sim signoff/lane.toml pi --corner tt`, the first layout):
    0 non-monotonic steps, INL 3.63 deg, 32 codes a UI, 2.5 minutes; its table within 0.18 ps of
    the full bench's nominal one. The full bench at tt on a55e0e1 (`signoff sim signoff/pi.toml
    pi --corner tt`): INL 3.63 deg, 0 wrong edges, 9.3 minutes.
  - the full bench at ss on 260f897 (the first layout, its dynamic registers; 10.2 minutes, 34.6
    CPU minutes): INL 5.03 deg, 0 wrong edges, OUTB's rise +0.9 to +13.4 ps after OUT's + 500 ps,
    IDD 1.94 mA, code 0 at 690.1 ps, -0.738 ps/mV against the pi's VDD (0.056 across codes 0, 20,
    40, 60), the switch gates up to 0.850 V from a rail after a change (DY16), the two-bit steps'
    first bits through the registers' window by at most 40.8 ps.
  - the pi drawn anew with its static registers and the area-based floorplan's wire loads, ss on
    e1d4373 (10.9 minutes, 40.1 CPU minutes, four at a time): INL 4.92 deg, 0 wrong edges, OUTB's
    rise -5.3 to +5.3 ps after OUT's + 500 ps, IDD 2.46 mA, code 0 at 792.9 ps, -0.975 ps/mV
    against the pi's VDD (0.134 across the four codes), the switch gates at most 0.055 V from a
    rail one period after any change, the window stepped by up to 64.5 ps (its places set from the
    first layout's CKR).
  - with the bench reading CKR itself and the window's places set from CKR as measured on the pi
    drawn anew, ss on fd0184f (9.6 minutes, 18.8 CPU minutes, two at a time, the machine busy):
    INL, wrong edges and IDD as on e1d4373 (4.92 deg, 0, 2.46 mA), the window, CKR and switch-gate
    figures as given under window_step_max_ps, ckr_after_* and switch_half_level_max_v above (the
    half-resolved register: DX16 0.826 V from a rail at OUT's second rising edge after the change,
    its edges within the envelope's tolerance); at tt the same command took 11.4 minutes.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import measure  # noqa: E402
import pi_controls  # noqa: E402
import pimeasure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import corners  # noqa: E402

ROOT = spice.ROOT
PERIOD = 1e-9  # s, the 1 GHz clock
T_SETTLE = 40e-9  # s at code 0 before the first step: the start's drift has settled (settle.txt)
SLOT = 8e-9  # s a code: the CDR's update interval
SETTLED = 4  # periods at the end of each slot that are measured


@dataclasses.dataclass(frozen=True)
class Timing:
    """The sweep's times: code 0 for `settle` s, then one code every `slot` s, the last
    `settled` periods of each slot measured."""
    settle: float
    slot: float
    settled: int


# The bench's live sweep, at the CDR's update interval.
LIVE = Timing(T_SETTLE, SLOT, SETTLED)
# The phase table that the lane and model benches measure for themselves: 24 ns of settling and
# 6 ns slots, the last two periods measured (about 410 ns of transient against 550). At tt the
# start's delay lay within 0.2 ps of its end value 21 ns after the start (settle_up.txt), and a
# code's delay, after a step, 18, 21, 7.2, 3.7, 1.2 and 0.24 ps (worst of the 64 codes) from its
# settled value in the 1st to 6th periods: 4 ns slots were too short (docs/failures/
# pi-table-short-slots.md, with the two tables compared at the three corners).
TABLE = Timing(24e-9, 6e-9, 2)
CODE_PHASE = 0.37e-9  # s after a CKI rising edge at which the code bits change
EDGE_CODE = 60e-12  # s, 0-100 % code edges
STEP = 20e-12  # s, ngspice's step (and its largest): delays within 2 ps of a 5 ps step, code to code within 0.5 ps
SHORTEST = 200e-12  # s, a shorter high or low time of OUT is a runt
MOST_SPREAD = 5e-12  # s, a settled code's delays must agree within this
PHASES = {"cki": 0.0, "ckq": 0.25e-9, "ckib": 0.5e-9, "ckqb": 0.75e-9}  # rising mid-points after n ns


def sweep(direction: str) -> list[int]:
    """Codes a slot: code 0 (settling), then one full turn, 'up' 1..63, 0 or 'down' 63..0, so
    that each turn crosses the wrap once."""
    if direction == "up":
        return [0] + list(range(1, 64)) + [0]
    if direction == "down":
        return [0] + list(range(63, -1, -1))
    raise ValueError(direction)


def chunks(direction: str, parts: int) -> list[list[int]]:
    """The turn of sweep(direction) cut into `parts` transients that run side by side: each
    settles at the code the part before it ends at (the first at code 0) and then steps through
    its share of the turn's codes, so that every code is still reached by one step from the code
    before it in the turn, as in the whole turn. Each part pays its own settling."""
    codes = sweep(direction)
    steps = codes[1:]
    if not 1 <= parts <= len(steps):
        raise ValueError(f"a turn of {len(steps)} steps cannot be cut into {parts} parts")
    bounds = [round(k * len(steps) / parts) for k in range(parts + 1)]
    return [[codes[bounds[k]]] + steps[bounds[k]:bounds[k + 1]] for k in range(parts)]


TANH_K = 4.41  # tanh(k sin(2 pi f t)): 20-80 % in 50 ps at 1 GHz, k = atanh(0.6) / (2 pi f 25 ps)


def clock_source(name: str, phase: float, vdd: float, t_stop: float, high: float = 0.5) -> str:
    """The source of one clock: a rail-to-rail square, high for `high` of the period about the
    rising mid-point at phase + n T (0.5: rising at phase + n T), 50 ps 20-80 % edges:
    vdd/2 (1 + tanh(k (sin(2 pi (t - phase) / T) + s))) with s = sin(pi (high - 1/2)), smooth, so
    that its edges set no breakpoints (a bench source). It rests at its mean, vdd x high, until
    the first moment after 0.3 ns of a rising edge where it passes that level, so that every
    AC-coupled node starts at its running mean. A clock and its complement (high and 1 - high,
    phases T/2 apart) are exact inverses; with high = 0.48 the rising mid-point lies 10 ps late
    and the falling 10 ps early."""
    shift = np.sin(np.pi * (high - 0.5))
    at_mean = np.arcsin(np.arctanh(2 * high - 1) / TANH_K - shift) / (2 * np.pi) * PERIOD
    first = phase + at_mean + PERIOD * np.ceil((0.3e-9 - phase - at_mean) / PERIOD)
    return (f"B{name} s{name} 0 V = time < {first:.6e} ? {vdd * high:.6g} : "
            f"{vdd / 2:.6g} * (1 + tanh({TANH_K} * (sin({2 * np.pi / PERIOD:.8e} * (time - {phase:.6e})) "
            f"+ {shift:.6g})))")


def slot_start(k: int, timing: Timing = LIVE) -> float:
    """Start of slot k (k = 0 the settling slot, from t = 0)."""
    return 0.0 if k == 0 else timing.settle + CODE_PHASE + (k - 1) * timing.slot


# The clock pins of each cell that a sampler clock drives: a div4 takes its sampler's clock on CK
# and, in the slice, another's on CKR (D0's on CKDB, the others' on CKE): one of each is counted.
CLOCKED = {"sa": ("CK",), "div4": ("CK", "CKR"), "demux4": ("CK",)}


# The fixture's cells beside the pi. signoff/lane.toml's bench names them, so signoff's netlist
# holds them; signoff/pi.toml's bench names the drawn pi alone (its row is judged on the drawn
# netlist), and the fixture then takes their schematic netlists from build/xschem (make netlists).
LOADS = ["rx_bias", "sa", "div4", "demux4"]
SCHEMATICS = ROOT / "build" / "xschem"


def netlists(netlist: Path) -> list[Path]:
    """The netlists that a deck includes: signoff's, then the schematic netlist of each fixture
    cell that it lacks. Raises BenchError where the netlist lacks the pi or a schematic is missing."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+pi\s", text):
        raise spice.BenchError(f"the netlist {netlist} lacks the block pi")
    extra = [SCHEMATICS / f"{cell}.spice" for cell in LOADS
             if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    for path in extra:
        if not path.is_file():
            raise spice.BenchError(f"the fixture's cell {path.stem} is neither in {netlist} nor in {path} "
                                   "(make netlists)")
        spice.require_blocks(path, [path.stem])
    return [Path(netlist)] + extra


def clock_load(netlist: Path) -> list[str]:
    """A subckt pi_ck_load (CK VDD VSS): every device of sa, div4 and demux4 whose gate is the
    cell's clock pin, copied from the netlist (or the fixture's schematic netlists, netlists())
    with its sizes and junctions, its drain and source on the rail of its bulk (an nfet's on VSS,
    a pfet's on VDD), so that CK sees the gates and overlaps of one sampler's cells. Raises
    BenchError if a cell has no device on its clock."""
    text = "\n".join(path.read_text() for path in netlists(netlist))
    lines = [".subckt pi_ck_load CK VDD VSS"]
    for cell, pins in CLOCKED.items():
        lines += spice.gate_load(text, cell, {pin: "CK" for pin in pins})
    return lines + [".ends pi_ck_load"]


def pi_nets(netlist: Path) -> dict[str, str]:
    """The nets of the netlist's .subckt pi by their names in lower case, each as the netlist
    spells it (the schematic's DX1 and CKR, the extraction's dx1 and ckr; signoff's extraction
    keeps the schematic's net names): every word of a device line but its name and its
    parameters. Raises BenchError where the netlist lacks the pi."""
    nets = {}
    for line in spice.subckt_body(Path(netlist).read_text(), "pi").splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        for word in words[1:]:
            if "=" not in word:
                nets.setdefault(word.lower(), word)
    return nets


def switch_gates(netlist: Path) -> list[str]:
    """The nets of the pi's unit switch gates, DXj and DYj (xschem/pi.sch: unit j's X and Y switch
    gates, j = 1 .. the number of its T ports), as the netlist's .subckt pi spells them (pi_nets):
    the net whose name is DXj or DYj in any case. Devices and other nets are not looked at, so a
    redrawn pi needs only to keep these names. Raises BenchError, naming them, where any is
    missing or the pi has no T ports."""
    ports = spice.subckt_ports(Path(netlist), "pi")
    units = sorted(int(m.group(1)) for m in (re.fullmatch(r"(?i)t(\d+)", port) for port in ports) if m)
    if not units:
        raise spice.BenchError(f"the pi of {netlist} has no T ports: no unit to look up")
    nets = pi_nets(netlist)
    wanted = [f"d{side}{unit}" for unit in units for side in "xy"]
    missing = [name.upper() for name in wanted if name not in nets]
    if missing:
        raise spice.BenchError(f"the pi of {netlist} has no nets {', '.join(missing)} (its unit switch gates, "
                               "DXj and DYj as in xschem/pi.sch): the switch gates cannot be saved")
    return [nets[name] for name in wanted]


def gate_probes(netlist: Path) -> tuple[str, ...]:
    """The ngspice vectors of the switch gates of the deck's pi instance XPI (switch_gates)."""
    return tuple(f"v(xpi.{name.lower()})" for name in switch_gates(netlist))


def ckr_probe(netlist: Path) -> str:
    """The ngspice vector of the pi's register clock CKR (xschem/pi.sch: CKR = not WP, MCKP and
    MCKN, beside OUT; the registers take a code on its rising edge) in the deck's pi instance XPI,
    its net looked up by name in any case in the netlist's .subckt pi (pi_nets). Raises
    BenchError where the pi has no net CKR: the window's figures need CKR itself."""
    nets = pi_nets(netlist)
    if "ckr" not in nets:
        raise spice.BenchError(f"the pi of {netlist} has no net CKR (its registers' clock, as in xschem/pi.sch): "
                               "CKR cannot be saved for the registers' window")
    return f"v(xpi.{nets['ckr'].lower()})"


def deck(corner: spice.Corner, codes: list[int], table: Path, timing: Timing = LIVE) -> str:
    """The deck of a sweep through codes at `timing` (slot_start), both bits of a two-bit step at once."""
    changes = turn_changes(codes, slot_start(1, timing), timing.slot, timing.settled)
    return plan_deck(corner, Plan("sweep", codes[0], timing.settle, tuple(changes), slot_start(len(codes), timing)),
                     table)


def plan_deck(corner: spice.Corner, plan: "Plan", table: Path, probes: tuple[str, ...] = ()) -> str:
    """The bench's deck of one plan: its clocks, its control bits' PWLs (plan_pwl); the pi's VDD
    plan.pi_vdd_step above the corner's (every other cell and source at the corner's); the
    vectors of WAVES and the probes (ngspice vectors, e.g. v(xpi.dx1)) saved and written."""
    vdd = corner.vdd
    t_stop = plan.end
    lines = [
        "* pi sign-off bench deck, generated by benches/pi/run_pi.py; do not edit",
        f".include {corner.header}",
        *[f".include {path}" for path in netlists(corner.netlist)],
        f"VDD vdd 0 {vdd}",
    ]
    if plan.pi_vdd_step:
        # VPI measures the pi's supply current; VSTEP in series moves the pi's VDD alone
        lines += ["VPI vdd vddpi_m 0", f"VSTEP vddpi vddpi_m {plan.pi_vdd_step:.6g}"]
    else:
        lines.append("VPI vdd vddpi 0")
    clock_wire = f"{spice.farads(spice.wire_load('rx_slice', 'CKI')) / 3:.4g}"
    lines.append(f"* clocks through 50 ohm, a third of rx_slice's C_WL_CKI each ({clock_wire} F)")
    for name, phase in PHASES.items():
        late = plan.clocks.q_late if name in ("ckq", "ckqb") else 0.0
        high = plan.clocks.duty if name in ("cki", "ckq") else 1 - plan.clocks.duty
        lines += [clock_source(name, phase + late, vdd, t_stop, high), f"R{name} s{name} {name} 50",
                  f"C_WL_{name} {name} 0 {clock_wire}"]
    lines.append("* the code's control bits (rx_digital's decoding, pi_controls) through 1 kohm")
    for bit in range(len(pi_controls.PORTS)):
        lines += [f"VB{bit} b{bit} 0 PWL({plan_pwl(bit, plan, vdd)})", f"RB{bit} b{bit} p{bit} 1k"]
    lines += [
        "* bias: 20 uA into rx_bias, its IB_PID output to the pi; the other outputs into nfet diodes",
        "IIREF 0 iref 20u",
        "RIREF iref 0 100meg",
        "xbias iref ibx1 ibx2 ib_pid ibx3 ibx4 ibx5 ibx6 ibx7 ibx8 ibx9 vdd 0 rx_bias",
        f"C_WL_IB ib_pid 0 {spice.wire_load('rx_slice', 'IB_PID')}",
    ]
    for n in range(1, 10):
        lines.append(f"XD{n} ibx{n} ibx{n} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
                     "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1")
    lines += [
        "XPI cki ckib ckq ckqb " + " ".join(f"p{bit}" for bit in range(len(pi_controls.PORTS)))
        + " out outb ib_pid vddpi 0 pi",
    ]
    lines += clock_load(corner.netlist)
    for ck in ("out", "outb"):
        lines += [f"xload_{ck} {ck} vdd 0 pi_ck_load", f"C_WL_CKROW_{ck} {ck} 0 {spice.wire_load('sampler', 'CK')}",
                  f"C_WL_CKD_{ck} {ck} 0 {spice.wire_load('rx_slice', 'CKD')}"]
    lines += [
        ".option noopiter klu",  # straight to gmin stepping: the direct first iterations overflowed xhigh_po (ss)
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save {' '.join(WAVES + tuple(probes))}",
        f"tran {STEP:.3e} {t_stop:.6e}",
        f"wrdata {table} {' '.join(WAVES + tuple(probes))}",
        "echo pi_bench_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVES = ("v(cki)", "v(out)", "v(outb)", "i(vpi)")  # the vectors that every deck writes


def simulate(corner: spice.Corner, folder: Path, codes: list[int], name: str,
             timing: Timing = LIVE) -> dict[str, np.ndarray]:
    """Write and run the deck for these slot codes; the waveform table's columns."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{name}.txt"
    path = folder / f"{name}.sp"
    path.write_text(deck(corner, codes, table, timing))
    spice.run(path, f"pi bench transient ({name})", done_mark="pi_bench_done")
    return measure.load_table(table, list(WAVES))


def code_delays(wave: dict[str, np.ndarray], vdd: float, codes: list[int], timing: Timing = LIVE):
    """Per slot: the settled delay (s, in [0, T)) and spread; plus the start's delays."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(cki)"], vdd / 2, "rise")
    out = measure.crossings(t, wave["v(out)"], vdd / 2, "rise")
    out = out[out > ref[0]] if ref.size else out
    if ref.size < 10 or out.size < 10:
        raise MeasureError("CKI or OUT hardly switches: no phase to measure")
    delays = pimeasure.delays_after_reference(ref, out, PERIOD)
    per_slot = []
    for k in range(len(codes)):
        end = slot_start(k + 1, timing)
        inside = (out >= end - timing.settled * PERIOD) & (out < end)
        if np.count_nonzero(inside) < max(1, timing.settled - 1):
            raise MeasureError(f"slot {k} (code {codes[k]}) holds {np.count_nonzero(inside)} OUT edges in its "
                               f"last {timing.settled} periods")
        per_slot.append(pimeasure.settled_delay(delays[inside], PERIOD, MOST_SPREAD))
    start = out < slot_start(1, timing)
    return per_slot, out[start], delays[start]


def phase_table_from(per_slot, codes: list[int]) -> np.ndarray:
    """The 64 delays (s) of a turn's slots 1..64 (one slot a code, each code once), unwrapped."""
    return phase_table_of([(per_slot, codes)])


def phase_table_of(parts) -> np.ndarray:
    """The 64 delays (s) from the parts of a turn, each (per_slot, codes) with its slots 1..
    (its slot 0 the settling), every code once over the parts, unwrapped."""
    raw = np.full(64, np.nan)
    for per_slot, codes in parts:
        for k in range(1, len(codes)):
            if not np.isnan(raw[codes[k]]):
                raise MeasureError(f"the sweep's parts reach code {codes[k]} twice")
            raw[codes[k]] = per_slot[k][0]
    if np.isnan(raw).any():
        raise MeasureError("the sweep missed a code")
    return pimeasure.unwrap_delays(raw, PERIOD)


# The lane's and model's phase table: the upward turn in three transients side by side (each of
# about 150 ns: 24 ns of settling and 21 or 22 slots), so that it is not the longest of their
# block runs; 14 % more transient than one turn of 408 ns (docs/failures/ci-time.md).
TABLE_PARTS = 3


def phase_table(corner: spice.Corner, folder) -> np.ndarray:
    """The interpolator's phase table at a corner: 64 delays (s) of OUT's rising crossing (vdd/2)
    after the CKI rising crossing that precedes it, unwrapped so that it rises with the code:
    code 0 in [0, 1 ns), each code after it one step (about 15.6 ps) later, code 63 up to a step
    short of code 0 plus 1 ns. From the settled periods of a live upward turn at the times of
    TABLE, cut into TABLE_PARTS transients run side by side in folder (chunks())."""
    parts = chunks("up", TABLE_PARTS)

    def one(index: int):
        wave = simulate(corner, Path(folder), parts[index], f"pi_up{index + 1}", TABLE)
        return code_delays(wave, corner.vdd, parts[index], TABLE)[0], parts[index]

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        return phase_table_of(list(pool.map(one, range(len(parts)))))


def table_figures(up) -> dict[str, float]:
    """The figures that a phase table of one upward turn gives alone (up: 64 delays (s) of OUT
    rising after CKI rising, unwrapped, code 0 first, as phase_table() returns it):
    nonmonotonic_steps, inl_deg, dnl_max_deg, codes_per_ui, delay_code0_ps. A table of another
    size, or one holding NaN, is refused (MeasureError)."""
    steps = pimeasure.phase_steps_deg(up, PERIOD)
    up = np.asarray(up, dtype=float)
    return {
        "nonmonotonic_steps": pimeasure.nonmonotonic_steps(steps),
        "inl_deg": pimeasure.inl_deg(up, PERIOD),
        "dnl_max_deg": pimeasure.dnl_max_deg(steps),
        "codes_per_ui": pimeasure.codes_per_ui(steps),
        "delay_code0_ps": float(up[0]) * 1e12,
    }


def table_run(corner: spice.Corner) -> dict[str, float]:
    """--table: the phase table of one upward turn (phase_table(), its three transients in the
    corner's folder), written to phase_table.txt, and its figures (table_figures)."""
    folder = Path(corner.folder)
    up = phase_table(corner, folder)
    values = table_figures(up)
    np.savetxt(folder / "phase_table.txt", np.column_stack([np.arange(64), up * 1e12]), fmt=["%d", "%.3f"],
               header="code, delay after CKI rising (ps) of OUT rising, nominal clocks, one upward turn in "
                      f"{TABLE_PARTS} transients (phase_table); generated by benches/pi/run_pi.py --table")
    return values


def edge_times(t, v, vdd, lo_frac, hi_frac, edge):
    """(mid-level crossing, 20-80 % duration) of every edge of the given direction, in s."""
    mids = measure.crossings(t, v, vdd / 2, edge)
    first = measure.crossings(t, v, lo_frac * vdd if edge == "rise" else hi_frac * vdd, edge)
    second = measure.crossings(t, v, hi_frac * vdd if edge == "rise" else lo_frac * vdd, edge)
    out = []
    for m in mids:
        a = first[first <= m]
        b = second[second >= m]
        if a.size and b.size:
            out.append((m, b[0] - a[-1]))
    return np.array(out).reshape(-1, 2)


def settling(start_edges, start_delays, folder: Path, name: str, settle: float = T_SETTLE) -> float:
    """Writes the start's delays period by period (settle_NAME.txt) and returns the drift (s):
    the mean delay of the last 4 periods before `settle` against that of 10 periods earlier."""
    with open(folder / f"settle_{name}.txt", "w") as handle:
        handle.write("# the start code from the start: OUT rising edge (ns) and its delay after the preceding CKI "
                     "rising edge (ps), generated by benches/pi/run_pi.py\n")
        for when, delay in zip(start_edges, start_delays):
            handle.write(f"{when * 1e9:9.3f} {delay * 1e12:9.3f}\n")
    late = start_edges >= settle - 4 * PERIOD
    earlier = (start_edges >= settle - 14 * PERIOD) & (start_edges < settle - 10 * PERIOD)
    if np.count_nonzero(late) < 3 or np.count_nonzero(earlier) < 3:
        raise MeasureError("too few OUT edges in the settling window")
    d_late = start_delays[late] - PERIOD * np.round((start_delays[late] - start_delays[late][0]) / PERIOD)
    d_early = start_delays[earlier] - PERIOD * np.round((start_delays[earlier] - d_late[0]) / PERIOD)
    return float(abs(d_late.mean() - d_early.mean()))


# ---- the bench's runs: code changes as the logic sends them --------------------------------

@dataclasses.dataclass(frozen=True)
class Change:
    """One code step of a run: at `time` (s, the 50 % point of the first control bit that moves)
    the controls go to those of `code`, one step from the code before. A step across a quadrant
    moves two bits, T16 and a select: `first` names the one that moves first ("T16" or "SEL"),
    the other following SKEW later, or None for both at once. `settled`: periods at the end of the
    change's window measured for the phase table (0: not a table slot). `jump`: the change may
    move any number of bits, all at once (the supply runs' steps between codes apart); else it
    must be one code step."""
    time: float
    code: int
    first: str | None = None
    settled: int = 0
    jump: bool = False


@dataclasses.dataclass(frozen=True)
class Clocks:
    """The four input clocks: CKQ and CKQB q_late s after their nominal places, and CKI, CKQ
    high for `duty` of the period (their complements CKIB, CKQB exactly the inverse)."""
    q_late: float = 0.0
    duty: float = 0.5


NOMINAL = Clocks()
Q_LATE = Clocks(q_late=10e-12)  # the quadrature inputs 10 ps late
DUTY = Clocks(duty=0.48)  # a 48/52 duty error on the clock inputs


@dataclasses.dataclass(frozen=True)
class Plan:
    """One transient: the code `start` from t = 0 for `settle` s, then its changes, to `end`;
    its clocks, and its case: "nominal", or the input error whose runs measure the table that
    judges their edges ("qlate", "duty"), or "vdd": the pi's VDD pi_vdd_step (V) off the
    corner's, its slots measured for the delay's slope against VDD alone (vdd_plans)."""
    name: str
    start: int
    settle: float
    changes: tuple[Change, ...]
    end: float
    clocks: Clocks = NOMINAL
    case: str = "nominal"
    pi_vdd_step: float = 0.0


SKEW = 400e-12  # s: the control bits of a two-bit step this far apart, in both orders
TWO_BIT = (15, 31, 47, 63)  # the codes below each quadrant change (a -> a + 1 mod 64 moves T16 and a select)
POSITIONS = 16  # places of a two-bit step across the period
TURN_SLOT = 6e-9  # s a code in the nominal turn (the table's slots: TABLE's 6 ns, last 2 periods)
CASE_SLOT = 5e-9  # s a code in the turns of the input-error cases (last 2 periods: within about 1 ps)
LEAD = 3.5e-9 + PERIOD / 32  # s held after an upward two-bit step before the downward one
TRAIL = 2e-9 + PERIOD / 32  # s held after a downward two-bit step before the upward one
# one pair of steps down and up takes LEAD + TRAIL = 5 9/16 ns: the pairs' first bits fall 9/16
# of a period later each time, so 16 pairs place each direction's step at all 16 positions
SETTLE_RUN = TABLE.settle  # s at the start code before the first change: 24 ns, as the table's

# The registers' window: the pi's registers take a code on CKR's rising edge (CKR, the clock that
# the pi derives from its output beside OUT), and a bit that moves 150 to 350 ps before CKR's
# mid-rise meets the master half-resolved at ss (docs/failures/pi-layout-ss-settling.md). The
# pairs' places are fixed before the run from the line CKR_CODE0_SS + code T/64 of CKR's mid-rise
# at ss; the figures read CKR itself (ckr_figures prints its lag after OUT and after CKI at code 0
# in every run). CKR_CODE0_SS is measured by the full bench on the extracted pi at ss (`signoff sim
# signoff/pi.toml pi --corner ss` at 23c7300): CKR rose 829.5 ps after CKI at code 0, 36.3 to
# 37.7 ps after OUT over the 64 codes, and 69.9 to 95.0 ps after the line of the first layout's
# 755.7 ps (so -3.9 to +21.2 ps off the line of 829.5).
WINDOW = (150e-12, 350e-12)  # s before CKR's mid-rise
CKR_CODE0_SS = 829.5e-12  # s, CKR's mid-rise after CKI's at code 0 (ss, extracted); a code 1/64 T later each


# With T16 first, each step of a pair comes while the other's one-unit transient still holds CKR
# late, by an amount that the history of the run's steps sets. At ss on the extraction (the full
# bench at 94fa51e, against the line of 829.5 ps): the upward steps' first bits led CKR by 16 to
# 24 ps more than the line's up to its advances of 256 ps (quadrants 1 and 3) or 319 ps (0 and 2)
# and 22 to 51 ps more from 272 or 334 ps on, so that one T/64 apart they stepped through the
# window by up to 42.4 ps (63 -> 0 between the line's 256 and 272 ps); the downward steps' led it
# by 1 ps more at the line's 210 ps and 11 to 14 ps more at 178 and 241 ps, up to 42.6 ps apart
# (0 -> 63). More places with T16 first, T/n_th after the n places of the period (the 16
# positions' grid halved and halved again) whose step's advance by the line lies in a band of
# T16_EXTRAS, halve those steps: four pairs more each quadrant.
T16_EXTRAS = (  # (the step whose advance is looked at, band (s, by the line), n)
    ("up", (250e-12, 330e-12), 2 * POSITIONS),  # T/64 off: the upward steps from the transient on
    ("up", (258e-12, 270e-12), 4 * POSITIONS),  # T/128 off: at its start in quadrants 1 and 3
    ("down", (215e-12, 235e-12), 2 * POSITIONS),  # T/64 off: the downward steps' step at 210 to 241
)


def line_leads(quadrant: int, place: float) -> tuple[float, float]:
    """How far (s, in [0, T)) the first bits of a pair placed at the phase `place` lead CKR's
    mid-rise at their step's old code by the line CKR_CODE0_SS + code T/64 at ss: the downward
    step's (from a + 1, at the place) and the upward step's (from a, TRAIL later)."""
    a = TWO_BIT[quadrant]
    lead_down = (CKR_CODE0_SS + (a + 1) % 64 * PERIOD / 64 - place) % PERIOD
    lead_up = (CKR_CODE0_SS + a * PERIOD / 64 - place - TRAIL) % PERIOD
    return lead_down, lead_up


def window_positions(quadrant: int, first: str = "SEL") -> list[float]:
    """The phases (s after a CKI rising edge, in [0, T)) of the added pairs' first bits in the
    nominal run of a quadrant, for the order that moves `first` first ("T16" or "SEL"): the 16
    places of the period between the 16 positions (T/32 after each), those whose downward step's
    first bit, or whose upward step's (TRAIL later), falls WINDOW before CKR's mid-rise at the
    step's old code by the line (line_leads). With the 16 positions that halves the steps through
    the window to T/32 (31.25 ps) at ss: four phases a quadrant. With T16 first, also the places
    T/n after the n of the period whose upward or downward step's advance by the line lies in the
    band, for each entry of T16_EXTRAS: four more."""
    if first not in ("T16", "SEL"):
        raise ValueError(f"the first bit of a two-bit step is T16 or SEL, not {first!r}")
    start = (SETTLE_RUN + CODE_PHASE + 16 * TURN_SLOT) % PERIOD  # the first pair's place
    found = []
    for k in range(POSITIONS):
        place = (start + (k + 0.5) * PERIOD / POSITIONS) % PERIOD
        if any(WINDOW[0] <= lead <= WINDOW[1] for lead in line_leads(quadrant, place)):
            found.append(place)
    for step, (lo, hi), n in T16_EXTRAS if first == "T16" else ():
        for k in range(n):
            place = (start + (k + 0.5) * PERIOD / n) % PERIOD
            lead_down, lead_up = line_leads(quadrant, place)
            if lo <= (lead_up if step == "up" else lead_down) <= hi and place not in found:
                found.append(place)
    return sorted(found)


def bits_of_change(before: int, change: Change) -> dict[int, float]:
    """The control bits (PORTS index) that a change moves and the time each moves at."""
    if change.jump:
        if change.first is not None:
            raise ValueError("a jump moves its bits at once")
        old, new = pi_controls.controls(before), pi_controls.controls(change.code)
        return {bit: change.time for bit in range(len(old)) if old[bit] != new[bit]}
    step = (change.code - before) % 64
    if step not in (1, 63):
        raise ValueError(f"a change from code {before} to {change.code} is not one step")
    old, new = pi_controls.controls(before), pi_controls.controls(change.code)
    moved = [bit for bit in range(len(old)) if old[bit] != new[bit]]
    if len(moved) == 1:
        return {moved[0]: change.time}
    t16 = pi_controls.PORTS.index("T16")
    sel = [bit for bit in moved if bit != t16]
    if len(moved) != 2 or t16 not in moved:
        raise ValueError(f"the step {before} -> {change.code} moves {len(moved)} bits")
    if change.first is None:
        return {t16: change.time, sel[0]: change.time}
    if change.first not in ("T16", "SEL"):
        raise ValueError(f"the first bit of a two-bit step is T16 or SEL, not {change.first!r}")
    early, late = (t16, sel[0]) if change.first == "T16" else (sel[0], t16)
    return {early: change.time, late: change.time + SKEW}


def plan_pwl(bit: int, plan: Plan, vdd: float) -> str:
    """PWL of control bit `bit` over a plan: each move with EDGE_CODE about its time."""
    level = lambda code: vdd * pi_controls.controls(code)[bit]  # noqa: E731
    points = [(0.0, level(plan.start))]
    before = plan.start
    for change in plan.changes:
        moves = bits_of_change(before, change)
        if bit in moves:
            when = moves[bit]
            if when - EDGE_CODE / 2 <= points[-1][0]:
                raise ValueError(f"control bit {pi_controls.PORTS[bit]} moves twice within {EDGE_CODE * 1e12:.0f} ps")
            points += [(when - EDGE_CODE / 2, level(before)), (when + EDGE_CODE / 2, level(change.code))]
        before = change.code
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def windows(plan: Plan) -> list[tuple[float, float, int, int]]:
    """Each change's window (t_from, t_to, old, new): from its time to the next change's (the
    last to the plan's end); and before them the start code's last 2 periods."""
    out = []
    first = plan.changes[0].time
    out.append((first - 2 * PERIOD, first, plan.start, plan.start))
    before = plan.start
    for k, change in enumerate(plan.changes):
        until = plan.changes[k + 1].time if k + 1 < len(plan.changes) else plan.end
        out.append((change.time, until, before, change.code))
        before = change.code
    return out


def turn_changes(codes: list[int], t0: float, slot: float, settled: int) -> list[Change]:
    """Changes to codes[1:], the first at t0, one every `slot` s, each a table slot, a two-bit
    step's bits at once (as the live sweep had them)."""
    return [Change(t0 + (k - 1) * slot, codes[k], None, settled) for k in range(1, len(codes))]


def window_shift(place: float, t: float) -> float:
    """The move (s, in [-T/2, T/2)) of a pair from t that puts its first bit at the phase place."""
    shift = np.mod(place - t, PERIOD)  # in [0, T): taken back a period from T/2 on (ties too)
    return shift - PERIOD if shift > PERIOD / 2 - 1e-15 else shift


def window_order(places: list[float], t: float) -> list[float]:
    """The order of the window's pairs, each LEAD + TRAIL after the one before moved by
    window_shift to its place, the first from t, that ends them soonest (every order tried, in
    the order of itertools.permutations; the first found of equals). An order is dropped as soon
    as its first pairs end no sooner than the best found: each pair adds at least
    LEAD + TRAIL - T/2 > 0."""
    best, best_end = list(places), np.inf

    def extend(order: list[float], rest: list[float], end: float) -> None:
        nonlocal best, best_end
        if end >= best_end - 1e-15:
            return
        if not rest:
            best, best_end = list(order), end
            return
        for k, place in enumerate(rest):
            extend(order + [place], rest[:k] + rest[k + 1:], end + window_shift(place, end) + LEAD + TRAIL)

    extend([], list(places), t)
    return best


def nominal_plan(quadrant: int) -> Plan:
    """The nominal clocks, a quarter of the upward turn and the two-bit steps at its end: from
    code 16 q (settled) one step a TURN_SLOT up to 16 q + 16 (mod 64) across the quadrant change;
    then 32 pairs of steps down to a = 16 q + 15 and up again (LEAD, TRAIL): 16 with T16 first,
    16 with the select first, each direction at 16 positions; then the pairs of the registers'
    window (window_positions, each order at each of its phases; each pair moved from LEAD + TRAIL
    after the one before by less than half a period either way to reach its phase, so that the
    hold after its upward step is 3 1/32 to 4 1/32 ns); last a step down to a held for TURN_SLOT
    (both bits at once), a code reached downward and measured."""
    a = TWO_BIT[quadrant]
    b = (a + 1) % 64
    codes = [16 * quadrant] + [(16 * quadrant + k) % 64 for k in range(1, 17)]
    t0 = SETTLE_RUN + CODE_PHASE
    changes = turn_changes(codes, t0, TURN_SLOT, TABLE.settled)
    t = t0 + 16 * TURN_SLOT
    for j in range(2 * POSITIONS):
        first = "T16" if j < POSITIONS else "SEL"
        changes += [Change(t, a, first), Change(t + TRAIL, b, first)]
        t += LEAD + TRAIL
    for first in ("T16", "SEL"):
        for place in window_order(window_positions(quadrant, first), t):
            t += window_shift(place, t)
            changes += [Change(t, a, first), Change(t + TRAIL, b, first)]
            t += LEAD + TRAIL
    changes.append(Change(t, a, None, TABLE.settled))
    return Plan(f"q{quadrant}", codes[0], SETTLE_RUN, tuple(changes), t + TURN_SLOT)


def case_plans(name: str, clocks: Clocks, direction: str) -> list[Plan]:
    """An input-error case: a whole turn in two transients (chunks), CASE_SLOT a code, judged
    by its own table."""
    plans = []
    for index, codes in enumerate(chunks(direction, 2)):
        t0 = SETTLE_RUN + CODE_PHASE
        changes = turn_changes(codes, t0, CASE_SLOT, TABLE.settled)
        plans.append(Plan(f"{name}{index + 1}", codes[0], SETTLE_RUN, tuple(changes),
                          t0 + (len(codes) - 1) * CASE_SLOT, clocks, name))
    return plans


# The delay against the pi's VDD: two short runs, the pi's VDD VDD_STEP below and above the
# corner's (the bench's sources, bias and loads at the corner's), each settled at VDD_CODES[0]
# for SETTLE_RUN and then jumping to each other code (every bit at once), VDD_SLOT a code, the
# last two periods measured. At ss on the extraction (copies of these decks, 12 ns slots) jumps
# of 20 codes were 1.5 ps from their settled delay after 8 ns (within 0.2 ps after 10 ns, 0.1 ps
# after 12), the same way at both VDDs, and after 6 ns spread up to 9 ps over their last two
# periods; the slopes of 8 ns and 12 ns slots agreed within 0.007 ps/mV.
VDD_STEP = 0.03  # V, either way
VDD_CODES = (0, 20, 40, 60)  # one in each quadrant, 0 to 11 units on Y
VDD_SLOT = 8e-9


def vdd_plans() -> list[Plan]:
    """The two supply runs (case "vdd"): VDD_CODES at the pi's VDD - VDD_STEP and + VDD_STEP."""
    t0 = SETTLE_RUN + CODE_PHASE
    changes = tuple(Change(t0 + k * VDD_SLOT, code, None, TABLE.settled, jump=True)
                    for k, code in enumerate(VDD_CODES[1:]))
    end = t0 + (len(VDD_CODES) - 1) * VDD_SLOT
    return [Plan(name, VDD_CODES[0], SETTLE_RUN, changes, end, case="vdd", pi_vdd_step=step)
            for name, step in (("vddlow", -VDD_STEP), ("vddhigh", VDD_STEP))]


def all_plans() -> list[Plan]:
    """The bench's transients: the four nominal quarters, Q late (upward turn), the duty error
    (downward turn) and the two supply runs."""
    return ([nominal_plan(q) for q in range(4)] + case_plans("qlate", Q_LATE, "up")
            + case_plans("duty", DUTY, "down") + vdd_plans())


def run_plan(corner: spice.Corner, folder: Path, plan: Plan,
             probes: tuple[str, ...] = ()) -> dict[str, np.ndarray]:
    """Write and run one plan's deck (probes: more vectors saved); its waveform table's columns."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"pi_{plan.name}.txt"
    path = folder / f"pi_{plan.name}.sp"
    path.write_text(plan_deck(corner, plan, table, probes))
    spice.run(path, f"pi bench transient ({plan.name})", done_mark="pi_bench_done")
    return measure.load_table(table, list(WAVES + tuple(probes)))


EDGES = (("out", "rise"), ("out", "fall"), ("outb", "rise"), ("outb", "fall"))
CKR_EDGE = ("ckr", "rise")  # the pi's register clock, rising: measured in the nominal runs, judged by no envelope


def edge_set(wave, vdd: float) -> dict:
    """CKI's rising crossings and each (node, edge)'s mid-level crossings after the first."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(cki)"], vdd / 2, "rise")
    if ref.size < 10:
        raise MeasureError("CKI hardly switches")
    found = {"ref": ref}
    for node, edge in EDGES:
        times = measure.crossings(t, wave[f"v({node})"], vdd / 2, edge)
        times = times[times > ref[0]]
        if times.size < 10:
            raise MeasureError(f"{node.upper()} hardly switches")
        found[node, edge] = times
    return found


def plan_slots(plan: Plan, edges: dict) -> dict:
    """The settled delay (s, in [0, T)) of each (node, edge) in each table slot of the plan:
    {(node, edge): {code: (delay, spread)}}; a code measured twice keeps the first (upward) one
    in 'slots' and the second in 'again'. CKR's rising crossings (CKR_EDGE) too where the edges
    hold them, their spread printed, not refused (ckr_figures)."""
    kinds = EDGES + ((CKR_EDGE,) if CKR_EDGE in edges else ())
    slots = {kind: {} for kind in kinds}
    again = {kind: {} for kind in kinds}
    bounds = windows(plan)[1:]
    for change, (t_from, t_to, _, code) in zip(plan.changes, bounds):
        if not change.settled:
            continue
        for kind in kinds:
            # the slot's last `settled` edges of this kind, all within its last settled + 1 periods
            times = edges[kind]
            inside = times[(times >= t_to - (change.settled + 1) * PERIOD) & (times < t_to)][-change.settled:]
            if inside.size < max(2, change.settled) or inside[0] < t_to - change.settled * PERIOD - PERIOD / 2:
                raise MeasureError(f"the slot of code {code} in run {plan.name} holds {inside.size} "
                                   f"{kind[0].upper()} {kind[1]} edges in its last {change.settled} periods")
            d = pimeasure.delays_after_reference(edges["ref"], inside, PERIOD)
            target = again if code in slots[kind] else slots
            # the nominal table and the supply runs' codes must have settled; an input-error
            # case's table is read as it stands at the end of its slots, its spread printed
            # (case_spread_max_ps)
            most = MOST_SPREAD if plan.case in ("nominal", "vdd") and kind != CKR_EDGE else np.inf
            target[kind][code] = pimeasure.settled_delay(d, PERIOD, most)
    return {"slots": slots, "again": again}


def tables_of(slot_sets: list[dict], kinds: tuple = EDGES) -> dict:
    """The 64-code tables (unwrapped, s) of each (node, edge) of kinds from the plans' first
    slots of each code; a code missing or measured first twice is refused."""
    tables = {}
    for kind in kinds:
        raw = np.full(64, np.nan)
        for found in slot_sets:
            for code, (delay, _) in found["slots"][kind].items():
                if not np.isnan(raw[code]):
                    raise MeasureError(f"the runs measure code {code} twice")
                raw[code] = delay
        if np.isnan(raw).any():
            raise MeasureError(f"the runs missed codes {np.flatnonzero(np.isnan(raw)).tolist()}")
        tables[kind] = pimeasure.unwrap_delays(raw, PERIOD)
    return tables


# An edge more than this beyond the envelope of its change's two codes is a wrong edge. Within a
# quadrant a step moves one unit of 16; across a quadrant the worst the registers can apply for
# one period is one unit on a clock a quarter period from the others' (the select taken before
# T16 going up, or T16 before the select going down): the phase of the code one step beyond
# both, 15.6 ps, which the summing nodes' and the buffer's settling carry about as far again. At
# tt (this bench, schematic) that one-unit transient reached 33.8 ps beyond the new code going up
# (15 -> 16, select first) and 24.7 ps beyond the old code going down (0 -> 63, T16 first). Two
# units off would be twice that (about 65 ps), and the old binary decoder's 171 ps with skewed
# bits far more: 3 steps (46.9 ps) lies between.
TOLERANCE = 3 * PERIOD / 64


@dataclasses.dataclass
class RunResult:
    plan: Plan
    edges: dict
    slots: dict
    start: tuple  # (OUT rising edges, delays) of the start code's settling
    counts: dict  # node -> EdgeCount
    tr: float
    tf: float
    duties: list
    idd: float
    gate_levels: list = dataclasses.field(default_factory=list)  # gate_levels(): one (V, node, s) a change


def gate_levels(plan: Plan, wave, out_rises, vdd_pi: float, gates: tuple[str, ...]) -> list[tuple[float, str, float]]:
    """For each change of the plan (windows(plan)[1:]), how far from a rail the switch gates sit
    (the vectors `gates` of the wave, rails 0 and vdd_pi): pimeasure.rail_levels at OUT's rising
    crossings from the change to the next, the largest (V), its node and its time. A change with no
    OUT rising edge in its window is refused."""
    columns = {name: wave[name] for name in gates}
    found = []
    for t_from, t_to, old, new in windows(plan)[1:]:
        at = out_rises[(out_rises >= t_from) & (out_rises < t_to)]
        if at.size == 0:
            raise MeasureError(f"no OUT rising edge after the change {old} -> {new} at {t_from * 1e9:.3f} ns "
                               f"({plan.name})")
        found.append(pimeasure.rail_levels(wave["time"], columns, at, vdd_pi))
    return found


def run_measure(plan: Plan, wave, vdd: float, folder: Path, gates: tuple[str, ...] = (),
                ckr: str | None = None) -> RunResult:
    """What one run gives apart from its envelope: slots, settling, edge counts, edges, duty,
    current; where the vectors `gates` are given, the switch gates' levels after each change; and
    where the vector `ckr` (ckr_probe) is given, CKR's rising crossings at half the pi's VDD
    (edges[CKR_EDGE]) and their slots."""
    edges = edge_set(wave, vdd)
    if ckr is not None:
        rises = measure.crossings(wave["time"], wave[ckr], (vdd + plan.pi_vdd_step) / 2, "rise")
        rises = rises[rises > edges["ref"][0]]
        if rises.size < 10:
            raise MeasureError(f"CKR hardly switches ({plan.name})")
        edges[CKR_EDGE] = rises
    slots = plan_slots(plan, edges)
    out = edges["out", "rise"]
    delays = pimeasure.delays_after_reference(edges["ref"], out, PERIOD)
    early = out < plan.changes[0].time
    start = (out[early], delays[early])
    counts = {}
    t_from, t_to = plan.changes[0].time - 2 * PERIOD, plan.end
    for node in ("out", "outb"):
        counts[node] = pimeasure.count_wrong_edges(edges[node, "rise"], edges[node, "fall"], PERIOD, t_from, t_to,
                                                   SHORTEST)
    t = wave["time"]
    rises = edge_times(t, wave["v(out)"], vdd, 0.2, 0.8, "rise")
    falls = edge_times(t, wave["v(out)"], vdd, 0.2, 0.8, "fall")
    mid_r, mid_f = edges["out", "rise"], edges["out", "fall"]
    tr = tf = idd = 0.0
    duties = []
    for change, (_, end, _, code) in zip(plan.changes, windows(plan)[1:]):
        if not change.settled:
            continue
        lo = end - change.settled * PERIOD
        in_r = (rises[:, 0] >= lo) & (rises[:, 0] < end)
        in_f = (falls[:, 0] >= lo) & (falls[:, 0] < end)
        if not in_r.any() or not in_f.any():
            raise MeasureError(f"no complete OUT edge in the slot of code {code} ({plan.name})")
        tr, tf = max(tr, rises[in_r, 1].max()), max(tf, falls[in_f, 1].max())
        r = mid_r[(mid_r >= lo - PERIOD) & (mid_r < end)]
        per = []
        for a, b in zip(r, r[1:]):
            f = mid_f[(mid_f > a) & (mid_f < b)]
            if f.size != 1:
                raise MeasureError(f"OUT has {f.size} falling crossings in one period of code {code} ({plan.name})")
            per.append(100 * (f[0] - a) / (b - a))
        if not per:
            raise MeasureError(f"no whole OUT period in the slot of code {code} ({plan.name})")
        duties.append(float(np.mean(per)))
        c = edges["ref"][(edges["ref"] >= lo - PERIOD) & (edges["ref"] < end)]
        if c.size < 2:
            raise MeasureError(f"no whole CKI period in the slot of code {code} ({plan.name})")
        inside = (t >= c[0]) & (t <= c[-1])
        idd = max(idd, float(np.trapezoid(wave["i(vpi)"][inside], t[inside]) / (c[-1] - c[0])))
    if idd <= 0:
        raise MeasureError("the pi draws no current from VDD: the supply branch has the wrong sign")
    levels = gate_levels(plan, wave, edges["out", "rise"], vdd + plan.pi_vdd_step, gates) if gates else []
    return RunResult(plan, edges, slots, start, counts, tr, tf, duties, idd, levels)


def judge_run(result: RunResult, tables: dict) -> dict:
    """Every edge of a run ((node, edge) each) against its changes' envelopes in the tables."""
    bounds = windows(result.plan)
    return {kind: pimeasure.judge_envelope(result.edges[kind], result.edges["ref"], PERIOD, tables[kind], bounds)
            for kind in EDGES}


def describe_change(plan: Plan, index: int) -> str:
    """Window `index` of windows(plan) in words: the step, its bits' order and its position."""
    if index == 0:
        return f"{plan.name} start at code {plan.start}"
    change = plan.changes[index - 1]
    before = plan.start if index == 1 else plan.changes[index - 2].code
    where = (change.time % PERIOD) / PERIOD * POSITIONS
    order = {None: "bits at once", "T16": "T16 first", "SEL": "select first"}[change.first]
    return f"{plan.name} {before} -> {change.code} ({order}, at {where:.1f}/16 of the period)"


def is_two_bit(before: int, code: int) -> bool:
    return {before, code} in ({a, (a + 1) % 64} for a in TWO_BIT)


def figures(results: list[RunResult], folder: Path) -> dict[str, float]:
    """The bench's figures from its runs (all_plans(), measured by run_measure)."""
    nominal = [r for r in results if r.plan.case == "nominal"]
    tables = tables_of([r.slots for r in nominal])
    cases = {}
    for name in ("qlate", "duty"):
        runs = [r for r in results if r.plan.case == name]
        cases[name] = (runs, tables_of([r.slots for r in runs]))
    up = tables["out", "rise"]
    np.savetxt(folder / "phase_table.txt",
               np.column_stack([np.arange(64)] + [tables[kind] * 1e12 for kind in EDGES]),
               fmt=["%d"] + ["%.3f"] * 4,
               header="code, delays after CKI rising (ps) of OUT rising, OUT falling, OUTB rising, OUTB falling, "
                      "nominal clocks, upward steps; generated by benches/pi/run_pi.py")
    # the codes reached again by a downward step at the end of each nominal run, against the table
    updown = []
    for r in nominal:
        for code, (delay, _) in r.slots["again"]["out", "rise"].items():
            updown.append(abs(np.mod(delay - up[code] + PERIOD / 2, PERIOD) - PERIOD / 2))
    if len(updown) != len(nominal):
        raise MeasureError("a nominal run lacks its code reached downward")
    edges, delays = nominal[0].start
    print(f"settling at code {nominal[0].plan.start} ({nominal[0].plan.name}: OUT rising edge, delay after the "
          "preceding CKI rising edge):")
    for when, delay in list(zip(edges, delays))[::4]:
        print(f"  {when * 1e9:7.2f} ns: {delay * 1e12:8.2f} ps")
    wrong = {"out": 0, "outb": 0}
    worst = []  # (excursion, side, description, kind)
    down_quadrant = []
    up_quadrant = []
    by_step = {}  # (old, new, first bit) -> largest excursion (s) of its edges, nominal clocks
    judged_runs = [r for r in results if r.plan.case in ("nominal", "qlate", "duty")]
    for r in judged_runs:
        judged = judge_run(r, tables if r.plan.case == "nominal" else cases[r.plan.case][1])
        bounds = windows(r.plan)
        for kind, env in judged.items():
            outside = env.outside(TOLERANCE)
            wrong[kind[0]] += outside
            for index in np.unique(env.change):
                mask = env.change == index
                size, side = env.largest(mask)
                _, _, old, new = bounds[index]
                worst.append((size, side, describe_change(r.plan, index), kind))
                if r.plan.case == "nominal" and old != new and is_two_bit(old, new):
                    (down_quadrant if (new - old) % 64 == 63 else up_quadrant).append((size, side))
                    order = r.plan.changes[index - 1].first
                    by_step[old, new, order] = max(by_step.get((old, new, order), 0.0), size)
        for node in ("out", "outb"):
            wrong[node] += r.counts[node].wrong
        print(f"{r.plan.name}: OUT {r.counts['out']}, OUTB {r.counts['outb']}, edges beyond the envelope by more "
              f"than {TOLERANCE * 1e12:.1f} ps: OUT "
              f"{sum(judged[k].outside(TOLERANCE) for k in EDGES if k[0] == 'out')}, OUTB "
              f"{sum(judged[k].outside(TOLERANCE) for k in EDGES if k[0] == 'outb')}")
    worst.sort(key=lambda w: -w[0])
    print("largest excursions beyond the envelope of the old and new codes (ps, side, change, edge):")
    for size, side, what, kind in worst[:12]:
        print(f"  {size * 1e12:6.2f}  beyond the {'old' if side < 0 else 'new'} code  {what}  "
              f"{kind[0].upper()} {kind[1]}")
    print("two-bit steps, nominal clocks: largest excursion beyond the envelope (ps) over the 16 positions, "
          "T16 first / select first / both at once:")
    for a in TWO_BIT:
        for old, new in ((a, (a + 1) % 64), ((a + 1) % 64, a)):
            cells = [by_step.get((old, new, first)) for first in ("T16", "SEL", None)]
            print(f"  {old:2d} -> {new:2d}: " + " / ".join("-" if c is None else f"{c * 1e12:5.1f}" for c in cells))
    downward = sum(1 for r in nominal for k, c in enumerate(r.plan.changes)
                   if is_two_bit(r.plan.changes[k - 1].code if k else r.plan.start, c.code)
                   and (c.code - (r.plan.changes[k - 1].code if k else r.plan.start)) % 64 == 63)
    if downward < 4 * (POSITIONS * 2 + 1) or len(down_quadrant) != downward * len(EDGES) or not up_quadrant:
        raise MeasureError("the nominal runs lack some of the two-bit steps")
    duty_runs, duty_tables = cases["duty"]
    both = nominal + cases["qlate"][0] + duty_runs + [r for r in results if r.plan.case == "vdd"]
    skew = pimeasure.outb_skew(tables["out", "rise"], tables["outb", "rise"], PERIOD)
    print(f"OUTB rising against OUT rising + T/2 over the nominal table: {skew.min() * 1e12:+.1f} ps at code "
          f"{int(np.argmin(skew))} to {skew.max() * 1e12:+.1f} ps at code {int(np.argmax(skew))}")
    slopes = vdd_figures(results)
    gates = gate_figures(judged_runs)
    window = window_figures(nominal)
    ckr = ckr_figures(nominal, up)
    values = {
        **table_figures(up),
        "wrong_edges": wrong["out"] + wrong["outb"],
        "tr_ps": max(r.tr for r in nominal) * 1e12,
        "tf_ps": max(r.tf for r in nominal) * 1e12,
        "duty_pct": pimeasure.farthest_from([d for r in nominal for d in r.duties], 50.0),
        "idd_ma": max(r.idd for r in nominal) * 1e3,
        "wrong_edges_outb": wrong["outb"],
        "settle_drift_ps": max(settling(*r.start, folder, r.plan.name, r.plan.settle) for r in both) * 1e12,
        "code_spread_max_ps": max(s for r in nominal for kind in EDGES for _, s in r.slots["slots"][kind].values()) * 1e12,
        "case_spread_max_ps": max(s for name in ("qlate", "duty") for r in cases[name][0] for kind in EDGES
                                  for _, s in r.slots["slots"][kind].values()) * 1e12,
        "updown_max_ps": max(updown) * 1e12,
        "inl_outb_deg": pimeasure.inl_deg(tables["outb", "rise"], PERIOD),
        "inl_q_late_deg": pimeasure.inl_deg(cases["qlate"][1]["out", "rise"], PERIOD),
        "inl_q_late_outb_deg": pimeasure.inl_deg(cases["qlate"][1]["outb", "rise"], PERIOD),
        "inl_duty_deg": pimeasure.inl_deg(duty_tables["out", "rise"], PERIOD),
        "inl_duty_outb_deg": pimeasure.inl_deg(duty_tables["outb", "rise"], PERIOD),
        "quadrant_excursion_ps": max(size for size, _ in down_quadrant) * 1e12,
        "quadrant_excursion_up_ps": max(size for size, _ in up_quadrant) * 1e12,
        "excursion_max_ps": worst[0][0] * 1e12,
        "envelope_tolerance_ps": TOLERANCE * 1e12,
        "outb_skew_min_ps": float(skew.min()) * 1e12,
        "outb_skew_max_ps": float(skew.max()) * 1e12,
        "delay_vdd_ps_per_mv": pimeasure.farthest_from(slopes, 0.0) * 1e9,
        "delay_vdd_spread_ps_per_mv": float(np.ptp(slopes)) * 1e9,
        "switch_half_level_max_v": gates,
        "window_step_max_ps": window * 1e12,
        **ckr,
    }
    return values


def vdd_figures(results: list[RunResult]) -> np.ndarray:
    """The slope (s/V) of each of VDD_CODES' settled OUT rising delay against the pi's VDD, from
    the two supply runs (vdd_plans): the start code's last TABLE.settled periods of its settling,
    each other code's slot (pimeasure.vdd_slopes). Prints each code's delays and slope. Refused:
    a supply run missing or twice, or a code that it did not measure."""
    delays = {}
    for step in (-VDD_STEP, VDD_STEP):
        runs = [r for r in results if r.plan.case == "vdd" and r.plan.pi_vdd_step == step]
        if len(runs) != 1:
            raise MeasureError(f"{len(runs)} supply runs at the pi's VDD {step * 1e3:+.0f} mV, not one")
        r = runs[0]
        edges, start = r.start
        if start.size < TABLE.settled:
            raise MeasureError(f"the supply run {r.plan.name} has no settled start")
        found = {r.plan.start: pimeasure.settled_delay(start[-TABLE.settled:], PERIOD, MOST_SPREAD)[0]}
        found.update({code: delay for code, (delay, _) in r.slots["slots"]["out", "rise"].items()})
        missing = [code for code in VDD_CODES if code not in found]
        if missing:
            raise MeasureError(f"the supply run {r.plan.name} lacks the codes {missing}")
        delays[step] = [found[code] for code in VDD_CODES]
    slopes = pimeasure.vdd_slopes(delays[-VDD_STEP], delays[VDD_STEP], VDD_STEP, PERIOD)
    print(f"OUT rising delay with the pi's VDD {-VDD_STEP * 1e3:.0f} / {VDD_STEP * 1e3:+.0f} mV off the corner's "
          "(ps) and its slope (ps/mV):")
    for code, low, high, slope in zip(VDD_CODES, delays[-VDD_STEP], delays[VDD_STEP], slopes):
        print(f"  code {code:2d}: {low * 1e12:7.1f} / {high * 1e12:7.1f}  {slope * 1e9:+.4f}")
    return slopes


def gate_figures(runs: list[RunResult]) -> float:
    """The largest distance of a switch gate from its rails (V) at OUT's rising edges after any
    change of the runs (gate_levels), printed with the worst changes. Refused: a run that lacks
    its levels (one a change)."""
    worst = []
    for r in runs:
        if len(r.gate_levels) != len(r.plan.changes):
            raise MeasureError(f"the run {r.plan.name} lacks its switch gates' levels")
        for index, (level, node, when) in enumerate(r.gate_levels, start=1):
            worst.append((level, node, when, describe_change(r.plan, index)))
    if not worst:
        raise MeasureError("no run holds the switch gates' levels")
    worst.sort(key=lambda w: -w[0])
    print("switch gates farthest from a rail at OUT's rising edges after a change (V, node, time, change):")
    for level, node, when, what in worst[:10]:
        print(f"  {level:.3f}  {node}  {when * 1e9:8.3f} ns  {what}")
    return worst[0][0]


def window_figures(nominal: list[RunResult]) -> float:
    """How finely the two-bit steps sweep the registers' window: for each step (old, new) and
    order, the advance of its first bit (and, printed, of its second, SKEW later) before CKR's next
    measured rising mid-crossing (edges[CKR_EDGE], pimeasure.time_to_next), and the largest step
    of those advances through WINDOW (pimeasure.largest_gap). Returns the largest step (s) of the
    first bits over the 8 steps and both orders; refused when a run lacks CKR's crossings or a
    step or order has no change."""
    advances = {}
    for r in nominal:
        if CKR_EDGE not in r.edges:
            raise MeasureError(f"the run {r.plan.name} lacks CKR's rising crossings")
        before = r.plan.start
        for change in r.plan.changes:
            if change.first is not None:
                times = np.array([change.time, change.time + SKEW])
                advances.setdefault((before, change.code, change.first), []).append(
                    pimeasure.time_to_next(times, r.edges[CKR_EDGE]))
            before = change.code
    print(f"two-bit steps: the largest step (ps) of their bits' advances through {WINDOW[0] * 1e12:.0f} .. "
          f"{WINDOW[1] * 1e12:.0f} ps before CKR's measured mid-rise, first bit / second bit, T16 first and "
          "select first:")
    largest = 0.0
    for a in TWO_BIT:
        for old, new in ((a, (a + 1) % 64), ((a + 1) % 64, a)):
            cells = []
            for first in ("T16", "SEL"):
                if (old, new, first) not in advances:
                    raise MeasureError(f"no two-bit step {old} -> {new} with {first} first")
                found = np.array(advances[old, new, first])
                gaps = [pimeasure.largest_gap(found[:, k], *WINDOW) for k in (0, 1)]
                largest = max(largest, gaps[0])
                cells.append(f"{gaps[0] * 1e12:5.1f} / {gaps[1] * 1e12:5.1f}")
            print(f"  {old:2d} -> {new:2d}: " + "   ".join(cells))
    return largest


def ckr_figures(nominal: list[RunResult], out_rise) -> dict[str, float]:
    """CKR against the constants that place the window's pairs: from the nominal runs' table
    slots, CKR's settled rising delay after CKI at each code (its 64-code table, as OUT's), its
    lag after OUT's (out_rise: OUT rising's nominal table, s) at each code, and how far it lies
    from the line CKR_CODE0_SS + code T/64 that window_positions uses. Printed; returns, in ps,
    ckr_after_out_min_ps and ckr_after_out_max_ps (the least and the largest lag over the 64
    codes) and ckr_after_cki_code0_ps (CKR's delay at code 0, in [0, T)). Refused: a code
    missing or twice."""
    ckr = tables_of([r.slots for r in nominal], (CKR_EDGE,))[CKR_EDGE]
    lag = np.mod(ckr - np.asarray(out_rise) + PERIOD / 2, PERIOD) - PERIOD / 2
    line = np.mod(ckr - (CKR_CODE0_SS + np.arange(64) * PERIOD / 64) + PERIOD / 2, PERIOD) - PERIOD / 2
    spread = max(s for r in nominal for _, s in r.slots["slots"][CKR_EDGE].values())
    code0 = float(np.mod(ckr[0], PERIOD))
    print(f"CKR (measured, rising mid-crossing): {code0 * 1e12:.1f} ps after CKI at code 0; after OUT's "
          f"{lag.min() * 1e12:.1f} ps (code {int(np.argmin(lag))}) to {lag.max() * 1e12:.1f} ps "
          f"(code {int(np.argmax(lag))}); against the line {CKR_CODE0_SS * 1e12:.1f} ps + code T/64 of "
          f"window_positions {line.min() * 1e12:+.1f} to {line.max() * 1e12:+.1f} ps; its slots' largest "
          f"spread {spread * 1e12:.2f} ps")
    return {"ckr_after_out_min_ps": float(lag.min()) * 1e12, "ckr_after_out_max_ps": float(lag.max()) * 1e12,
            "ckr_after_cki_code0_ps": code0 * 1e12}


JOBS = 4  # ngspice runs at once (one thread each)


def run_all(corner: spice.Corner, jobs: int = JOBS) -> list[RunResult]:
    """All plans, at most `jobs` ngspice runs at once (one thread each), the longest first; every
    run but the supply runs saves the pi's switch gates (gate_probes), and the nominal runs its
    register clock CKR (ckr_probe)."""
    if not 1 <= jobs <= JOBS:
        raise spice.BenchError(f"the bench runs 1 to {JOBS} simulations at once, not {jobs}")
    plans = sorted(all_plans(), key=lambda p: -p.end)
    probes = gate_probes(corner.netlist)
    ckr = ckr_probe(corner.netlist)

    def one(plan: Plan) -> RunResult:
        gates = () if plan.case == "vdd" else probes
        clock = ckr if plan.case == "nominal" else None
        wave = run_plan(corner, corner.folder, plan, gates + ((clock,) if clock else ()))
        return run_measure(plan, wave, corner.vdd, corner.folder, gates, clock)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, plans))


def dev_corner(folder: Path, name: str = "tt") -> spice.Corner:
    """Outside signoff: the corner's header as the limits file states it and the netlists of
    build/xschem (model/corners.py)."""
    return corners.dev_corner(name, folder)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dev", metavar="FOLDER", help="run outside signoff, in FOLDER")
    parser.add_argument("--corner", default="tt", help="with --dev: tt, ss or ff")
    parser.add_argument("--table", action="store_true",
                        help="the phase table of one upward turn alone (phase_table) and its figures")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"the full bench's ngspice runs at once, 1 to {JOBS} (default {JOBS})")
    args = parser.parse_args()
    try:
        corner = dev_corner(Path(args.dev).resolve(), args.corner) if args.dev else spice.signoff_corner()
        netlists(corner.netlist)
        values = table_run(corner) if args.table else figures(run_all(corner, args.jobs), corner.folder)
    except (spice.BenchError, MeasureError, FileNotFoundError) as error:
        spice.fail("pi", str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
