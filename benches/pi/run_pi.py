"""Sign-off bench `pi`: the phase interpolator with its buffer at its operating point in the slice,
its code stepped live as the CDR moves it.

The decks (four ngspice transients, written into the run folder):
  - I, Q and their complements: 1 GHz rail-to-rail squares with 50 ps 20-80 % edges through 50
    ohm, Q 250 ps after I, CKI rising at n x 1 ns; each input carries 14 fF of wire (a third of
    the pi column's 42 fF in rx_slice). The clocks rest at vdd/2 until their first edge after
    0.3 ns, so that every AC-coupled node starts at its running mean.
  - IB from the rx_bias cell (its IB_PID output, 42 fF of wire) fed with 20 uA into IREF; the
    other nine outputs end in nfet diodes W 2 L 1, as in rx_bias's own bench.
  - OUT and OUTB each drive one sampler's clock load: the devices of sa, div4 and demux4 whose
    gate is the cell's CK pin, copied from the netlist with their sizes (pi_ck_load, drains and
    sources on their bulk's rail), with the sampler row's 10 fF (C_WL_CK of spice/sampler.spice)
    and the slice's 10 fF (C_WL_CKD of spice/rx_slice.spice) of wire.
  - P0..P5 (binary, LSB first) through 1 kohm from sources with 60 ps edges: a code for the
    settling window (T_SETTLE), then one step every 8 ns (SLOT). The upward turn 1..63, 0 and
    the downward turn 63..0, each across the wrap once (128 steps in all), are each cut into
    two transients (LIVE_PARTS, chunks()): the second settles at the code where the first ends
    (up: 0 -> 1..32, 32 -> 33..63, 0; down: 0 -> 63..32, 32 -> 31..0), so that every code is
    reached by one step from the code before it in its turn; the four run side by side. Each
    step comes CODE_PHASE after a CKI rising edge, a time that falls at every position of the
    output's period as the code turns.
  - The clocks are smooth squares (tanh of a sine) so that their edges set no breakpoints; the
    step is 20 ps (tt: delays within 2 ps of a 5 ps step, code to code within 0.5 ps).
Measured (benches/pi/pimeasure.py): each output rising crossing (vdd/2) against the CKI rising
crossing that precedes it by less than one period, in the last SETTLED periods of each slot; the
settling of the start (code 0) is printed every 4 periods; each part's settling is written
period by period to settle_up1.txt, settle_up2.txt, settle_down1.txt and settle_down2.txt; the
table of both turns to phase_table.txt.

Figures (`name = value`, units of lane.limits.toml):
  nonmonotonic_steps   steps with no phase advance over the 64 codes of a full turn, wrap included
  inl_deg              largest distance from the line of 360/64 deg a code whose offset fits best
  dnl_max_deg          largest |step - 5.625 deg|
  codes_per_ui         codes with a positive step over the 64, divided by 2 (UIs a period)
  wrong_edges          missing or extra OUT rising edges and runts (high or low under 200 ps)
                       against one edge a period, over the whole live sweep after settling
  delay_code0_ps       OUT rising after CKI rising at code 0 (the upward turn's, after the wrap)
  tr_ps, tf_ps         largest OUT 20-80 % rise and fall over the codes
  duty_pct             OUT duty of the code farthest from 50 %
  idd_ma               largest mean current into the pi's VDD over the codes (IB excluded)
and, stated beside them: wrong_edges_outb (the same count on OUTB), settle_drift_ps (the worst
part's start: its delay over the last 4 periods of the settling against 10 periods earlier),
code_spread_max_ps (the largest spread of a code's settled delays) and updown_max_ps (the two
turns' tables apart).

Run it through signoff (signoff sim signoff/lane.toml pi --corner tt), or outside it with
`build/venv/bin/python benches/pi/run_pi.py --dev build/pi/dev` (tt, the netlists in
build/xschem). phase_table(corner, folder) is the shared entry for the lane bench and the model.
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
BLOCKS = ["pi", "rx_bias", "sa", "div4", "demux4"]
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


def clock_source(name: str, phase: float, vdd: float, t_stop: float) -> str:
    """The source of one clock: a rail-to-rail square, rising mid-points at phase + n T, 50 ps
    20-80 % edges, at vdd/2 until its first mid-point after 0.3 ns: vdd/2 (1 + tanh(k sin(2 pi
    (t - phase) / T))), smooth, so that its edges set no breakpoints (a bench source)."""
    first = phase + PERIOD / 2 * np.ceil((0.3e-9 - phase) / (PERIOD / 2))
    return (f"B{name} s{name} 0 V = time < {first:.5e} ? {vdd / 2:.5g} : "
            f"{vdd / 2:.5g} * (1 + tanh({TANH_K} * sin({2 * np.pi / PERIOD:.8e} * (time - {phase:.5e})))))")


def code_pwl(bit: int, codes: list[int], vdd: float, timing: Timing = LIVE) -> str:
    """PWL of control bit `bit` (pi_controls.PORTS[bit]) over the slots: each change at its slot's
    start with EDGE_CODE."""
    level = lambda code: vdd * pi_controls.controls(code)[bit]  # noqa: E731
    points = [(0.0, level(codes[0]))]
    for k in range(1, len(codes)):
        if level(codes[k]) != level(codes[k - 1]):
            start = slot_start(k, timing)
            points += [(start - EDGE_CODE / 2, level(codes[k - 1])), (start + EDGE_CODE / 2, level(codes[k]))]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def slot_start(k: int, timing: Timing = LIVE) -> float:
    """Start of slot k (k = 0 the settling slot, from t = 0)."""
    return 0.0 if k == 0 else timing.settle + CODE_PHASE + (k - 1) * timing.slot


# The clock pins of each cell that a sampler clock drives: a div4 takes its sampler's clock on CK
# and, in the slice, another's on CKR (D0's on CKDB, the others' on CKE): one of each is counted.
CLOCKED = {"sa": ("CK",), "div4": ("CK", "CKR"), "demux4": ("CK",)}


def clock_load(netlist: Path) -> list[str]:
    """A subckt pi_ck_load (CK VDD VSS): every device of sa, div4 and demux4 whose gate is the
    cell's clock pin, copied from the netlist with its sizes and junctions, its drain and source
    on the rail of its bulk (an nfet's on VSS, a pfet's on VDD), so that CK sees the gates and
    overlaps of one sampler's cells. Raises BenchError if a cell has no device on its clock."""
    text = Path(netlist).read_text()
    lines = [".subckt pi_ck_load CK VDD VSS"]
    for cell, pins in CLOCKED.items():
        lines += spice.gate_load(text, cell, {pin: "CK" for pin in pins})
    return lines + [".ends pi_ck_load"]


def deck(corner: spice.Corner, codes: list[int], table: Path, timing: Timing = LIVE) -> str:
    vdd = corner.vdd
    t_stop = slot_start(len(codes), timing)
    lines = [
        "* pi sign-off bench deck, generated by benches/pi/run_pi.py; do not edit",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"VDD vdd 0 {vdd}",
        "VPI vdd vddpi 0",
        "* clocks through 50 ohm, 14 fF of wire each",
    ]
    for name, phase in PHASES.items():
        lines += [clock_source(name, phase, vdd, t_stop), f"R{name} s{name} {name} 50", f"C_WL_{name} {name} 0 14f"]
    lines.append("* the code's control bits (rx_digital's decoding, pi_controls) through 1 kohm")
    for bit in range(len(pi_controls.PORTS)):
        lines += [f"VB{bit} b{bit} 0 PWL({code_pwl(bit, codes, vdd, timing)})", f"RB{bit} b{bit} p{bit} 1k"]
    lines += [
        "* bias: 20 uA into rx_bias, its IB_PID output to the pi; the other outputs into nfet diodes",
        "IIREF 0 iref 20u",
        "RIREF iref 0 100meg",
        "xbias iref ibx1 ibx2 ib_pid ibx3 ibx4 ibx5 ibx6 ibx7 ibx8 ibx9 vdd 0 rx_bias",
        "C_WL_IB ib_pid 0 42f",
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
        lines += [f"xload_{ck} {ck} vdd 0 pi_ck_load", f"C_WL_CKROW_{ck} {ck} 0 10f", f"C_WL_CKD_{ck} {ck} 0 10f"]
    lines += [
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save v(cki) v(out) v(outb) i(vpi)",
        f"tran {STEP:.3e} {t_stop:.6e}",
        f"wrdata {table} v(cki) v(out) v(outb) i(vpi)",
        "echo pi_bench_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner: spice.Corner, folder: Path, codes: list[int], name: str,
             timing: Timing = LIVE) -> dict[str, np.ndarray]:
    """Write and run the deck for these slot codes; the waveform table's columns."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{name}.txt"
    path = folder / f"{name}.sp"
    path.write_text(deck(corner, codes, table, timing))
    spice.run(path, f"pi bench transient ({name})", done_mark="pi_bench_done")
    return measure.load_table(table, ["v(cki)", "v(out)", "v(outb)", "i(vpi)"])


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


def settling(start_edges, start_delays, folder: Path, name: str) -> float:
    """Writes the start's delays period by period (settle_NAME.txt) and returns the drift (s):
    the mean delay of the last 4 periods before T_SETTLE against that of 10 periods earlier."""
    with open(folder / f"settle_{name}.txt", "w") as handle:
        handle.write("# code 0 from the start: OUT rising edge (ns) and its delay after the preceding CKI "
                     "rising edge (ps), generated by benches/pi/run_pi.py\n")
        for when, delay in zip(start_edges, start_delays):
            handle.write(f"{when * 1e9:9.3f} {delay * 1e12:9.3f}\n")
    late = start_edges >= T_SETTLE - 4 * PERIOD
    earlier = (start_edges >= T_SETTLE - 14 * PERIOD) & (start_edges < T_SETTLE - 10 * PERIOD)
    if np.count_nonzero(late) < 3 or np.count_nonzero(earlier) < 3:
        raise MeasureError("too few OUT edges in the settling window")
    d_late = start_delays[late] - PERIOD * np.round((start_delays[late] - start_delays[late][0]) / PERIOD)
    d_early = start_delays[earlier] - PERIOD * np.round((start_delays[earlier] - d_late[0]) / PERIOD)
    return float(abs(d_late.mean() - d_early.mean()))


def turn_figures(wave: dict[str, np.ndarray], vdd: float, codes: list[int], folder: Path, name: str) -> dict:
    """What one live turn gives: its phase table, settling, edge counts, edges, duty and current."""
    return merge_parts([part_figures(wave, vdd, codes, folder, name)])


def merge_parts(parts: list[dict]) -> dict:
    """A turn's figures from its parts (part_figures, in the turn's order): the phase table of
    all their codes, the worst settling drift, spread, edges, duty and current, the edge counts
    summed, and the first part's start (code 0's settling)."""
    wrong = lambda node: pimeasure.EdgeCount(*(sum(getattr(p[node], f) for p in parts)  # noqa: E731
                                               for f in ("missing", "extra", "runts")))
    return {"table": phase_table_of([(p["per_slot"], p["codes"]) for p in parts]),
            "drift": max(p["drift"] for p in parts), "spread": max(p["spread"] for p in parts),
            "start": parts[0]["start"], "out": wrong("out"), "outb": wrong("outb"),
            "tr": max(p["tr"] for p in parts), "tf": max(p["tf"] for p in parts),
            "duty": pimeasure.farthest_from([p["duty"] for p in parts], 50.0), "idd": max(p["idd"] for p in parts)}


def part_figures(wave: dict[str, np.ndarray], vdd: float, codes: list[int], folder: Path, name: str) -> dict:
    """What one transient of a live turn gives (its slot 0 the settling at codes[0]): its
    slots' settled delays, its settling (settle_NAME.txt), edge counts, edges, duty and current."""
    t = wave["time"]
    per_slot, start_edges, start_delays = code_delays(wave, vdd, codes)
    result = {"per_slot": per_slot, "codes": codes, "drift": settling(start_edges, start_delays, folder, name),
              "spread": max(spread for _, spread in per_slot), "start": (start_edges, start_delays)}
    window = (slot_start(1) - 2 * PERIOD, slot_start(len(codes)))
    for node in ("out", "outb"):
        rises = measure.crossings(t, wave[f"v({node})"], vdd / 2, "rise")
        falls = measure.crossings(t, wave[f"v({node})"], vdd / 2, "fall")
        result[node] = pimeasure.count_wrong_edges(rises, falls, PERIOD, *window, SHORTEST)
    # Rise, fall, duty and supply current over each slot's settled periods.
    rises = edge_times(t, wave["v(out)"], vdd, 0.2, 0.8, "rise")
    falls = edge_times(t, wave["v(out)"], vdd, 0.2, 0.8, "fall")
    mid_r = measure.crossings(t, wave["v(out)"], vdd / 2, "rise")
    mid_f = measure.crossings(t, wave["v(out)"], vdd / 2, "fall")
    ref = measure.crossings(t, wave["v(cki)"], vdd / 2, "rise")
    tr = tf = idd_max = 0.0
    duties_codes = []
    for k in range(1, len(codes)):
        end = slot_start(k + 1)
        lo = end - SETTLED * PERIOD
        in_r = (rises[:, 0] >= lo) & (rises[:, 0] < end)
        in_f = (falls[:, 0] >= lo) & (falls[:, 0] < end)
        if not in_r.any() or not in_f.any():
            raise MeasureError(f"no complete OUT edge in slot {k} of the {name} turn")
        tr, tf = max(tr, rises[in_r, 1].max()), max(tf, falls[in_f, 1].max())
        r = mid_r[(mid_r >= lo) & (mid_r < end)]
        duties = []
        for a, b in zip(r, r[1:]):
            f = mid_f[(mid_f > a) & (mid_f < b)]
            if f.size != 1:
                raise MeasureError(f"OUT has {f.size} falling crossings in one period of slot {k} ({name})")
            duties.append(100 * (f[0] - a) / (b - a))
        if not duties:
            raise MeasureError(f"no whole OUT period in slot {k} ({name})")
        duties_codes.append(float(np.mean(duties)))
        c = ref[(ref >= lo) & (ref < end)]
        if c.size < 2:
            raise MeasureError(f"no whole CKI period in slot {k} ({name})")
        inside = (t >= c[0]) & (t <= c[-1])
        idd_max = max(idd_max, float(np.trapezoid(wave["i(vpi)"][inside], t[inside]) / (c[-1] - c[0])))
    if idd_max <= 0:
        raise MeasureError("the pi draws no current from VDD: the supply branch has the wrong sign")
    result.update(tr=tr, tf=tf, duty=pimeasure.farthest_from(duties_codes, 50.0), idd=idd_max)
    return result


def figures(turns: dict[str, dict], folder: Path) -> dict[str, float]:
    """The bench's figures from its two turns, 'up' (whose table is the phase table) and 'down'."""
    up, down = turns["up"]["table"], turns["down"]["table"]
    diff = np.mod(down - up + PERIOD / 2, PERIOD) - PERIOD / 2
    steps = pimeasure.phase_steps_deg(up, PERIOD)
    np.savetxt(folder / "phase_table.txt", np.column_stack([np.arange(64), up * 1e12, (up + diff) * 1e12]),
               fmt=["%d", "%.3f", "%.3f"],
               header="code, delay of OUT after CKI (ps), upward turn and downward turn, "
                      "generated by benches/pi/run_pi.py")
    edges, delays = turns["up"]["start"]
    print("settling at code 0, upward turn (OUT rising edge: delay after the preceding CKI rising edge):")
    for when, delay in list(zip(edges, delays))[::4]:
        print(f"  {when * 1e9:7.2f} ns: {delay * 1e12:8.2f} ps")
    for name, turn in turns.items():
        print(f"{name} turn: OUT {turn['out']}, OUTB {turn['outb']}")
    both = list(turns.values())
    return {
        "nonmonotonic_steps": pimeasure.nonmonotonic_steps(steps),
        "inl_deg": pimeasure.inl_deg(up, PERIOD),
        "dnl_max_deg": pimeasure.dnl_max_deg(steps),
        "codes_per_ui": pimeasure.codes_per_ui(steps),
        "wrong_edges": sum(turn["out"].wrong for turn in both),
        "delay_code0_ps": up[0] * 1e12,
        "tr_ps": max(turn["tr"] for turn in both) * 1e12,
        "tf_ps": max(turn["tf"] for turn in both) * 1e12,
        "duty_pct": pimeasure.farthest_from([turn["duty"] for turn in both], 50.0),
        "idd_ma": max(turn["idd"] for turn in both) * 1e3,
        "wrong_edges_outb": sum(turn["outb"].wrong for turn in both),
        "settle_drift_ps": max(turn["drift"] for turn in both) * 1e12,
        "code_spread_max_ps": max(turn["spread"] for turn in both) * 1e12,
        "updown_max_ps": float(np.max(np.abs(diff))) * 1e12,
    }


# The live sweep: each turn in two transients of about 300 ns (40 ns of settling and 32 or 33
# slots of 8 ns), the four side by side, where two turns of 560 ns ended the sign-off's runs;
# 9 % more transient (docs/failures/ci-time.md). The upward turn's second part and the downward
# turn's first still cross the wrap.
LIVE_PARTS = 2


def run_turns(corner: spice.Corner) -> dict[str, dict]:
    """Both turns, each in LIVE_PARTS ngspice runs, all side by side (one thread each), and
    their measurements."""
    jobs = [(direction, index, codes) for direction in ("up", "down")
            for index, codes in enumerate(chunks(direction, LIVE_PARTS))]

    def one(job):
        direction, index, codes = job
        name = f"{direction}{index + 1}"
        wave = simulate(corner, corner.folder, codes, f"pi_{name}")
        return part_figures(wave, corner.vdd, codes, corner.folder, name)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = list(pool.map(one, jobs))
    return {direction: merge_parts([part for job, part in zip(jobs, done) if job[0] == direction])
            for direction in ("up", "down")}


def dev_corner(folder: Path, name: str = "tt") -> spice.Corner:
    """Outside signoff: the corner's header as the limits file states it and the netlists of
    build/xschem (model/corners.py)."""
    return corners.dev_corner(name, folder)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dev", metavar="FOLDER", help="run outside signoff, in FOLDER")
    parser.add_argument("--corner", default="tt", help="with --dev: tt, ss or ff")
    args = parser.parse_args()
    try:
        corner = dev_corner(Path(args.dev).resolve(), args.corner) if args.dev else spice.signoff_corner()
        spice.require_blocks(corner.netlist, BLOCKS)
        values = figures(run_turns(corner), corner.folder)
    except (spice.BenchError, MeasureError, FileNotFoundError) as error:
        spice.fail("pi", str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
