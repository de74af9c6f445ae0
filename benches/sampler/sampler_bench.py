"""Measurements of the sampler and monitor benches: threshold tables, the trim search of
docs/contracts.md, the trimmed offset, clock-to-QP and the aperture, on the transistors.

The fixture (one deck, `fixture()`): the sampler input pair SIP/SIN is driven by a real ctle
stage (the ctle cell, as stage 2 of the front end, biased from rx_bias), whose inputs come
from a source through 50 ohm a side at the common mode that a ctle stage gives at its output
(found in the run by an operating point), so the ctle's own offset counts in a mismatch sample.
SIP/SIN carry the slice's wire load (C_WL_SIP/SIN of rx_slice plus ctle 2's output stub of
rx_afe, 41 fF a side; every wire load of the fixture is read from its level by spice.wire_load)
and five samplers:
  - the one measured (DUT, instance xdut): the level, spice/sampler.spice (sa + sa_dac5 + div4 +
    demux4) for bench `sampler`, spice/monitor.spice (sa + sa_dac7 + div4 + demux4) for bench
    `monitor`, as fixture_level() holds it: its sa, DAC and wire loads as they are, its divider
    (which the lane would hold in reset here) and demux (idle: the bench reads QP, not the
    nibble) as their gate load, every device of theirs whose gate is on CK, CKR or the demux's
    data input QP, so that QP and CK see the gates of their next stages as in the lane. With the
    whole divider and demux (296 of the fixture's 681 transistors, each evaluated at every
    step) a level trial took 15.1 s of analysis against 8.5 s (docs/failures/ci-time.md,
    attempt 8);
  - the other four, each an sa cell with its own DAC at its mid code (sa_dac5 at 16 for D0 D1
    E0 E1, sa_dac7 at 64 for the monitor), fed from its rx_bias output: they load the input
    pair with their input capacitance and kick-back. Their divider and demux are left out (they
    load only their own QP, CK and CK4, not the shared input) and stand as 8 fF a side on their
    QP/QN (sampler.spice's 6 fF of wire plus about 2 fF of the demux's pass-gate junctions);
    their TRP/TRN carry the wire loads of their level (sampler.spice's, monitor.spice's). With
    the whole four levels a run took 38 s to expand against 7 s, and a transient about
    three times as long (2.2 ns at a 5 ps step, tt: 10.2 s against about 3.4 s), beyond a
    mismatch sample's two minutes.
  - clocks: 1 GHz rail-to-rail squares with 50 ps 20-80 % edges (83 ps 0-100 %), each through
    50 ohm, at the lane's phases: D0 on CKD, D1 on CKDB (the complement), E0 on CKE and E1 on
    CKEB (250 ps, 90 degrees, later), the monitor on CKM (with CKD, its own source); clock wire
    loads as in rx_slice.
  - IB: rx_bias fed with 20 uA at IREF; its outputs into the ctle, the five DACs, and, for the
    interpolators and ctle 1 that the fixture lacks, into kit nfet diodes (W=2 L=1).
  - codes: each bit a DC level through 1 kohm (the logic's output); the DUT's code bits are
    made from one level (vcode, the code) by behavioural sources, so that one `alter` sets the
    code.

How a threshold is found. The threshold of a code is the input's DC differential V(SIP) - V(SIN)
(its level with the clocks still, as the operating point that starts each trial gives it) at
which the DUT's decision QP turns from 0 to 1. The input's value at the edge itself is not
used: it carries the other samplers' kick-back, a differential of one or two millivolts that
flips with their own decisions (in the first run at tt the input at the edge went from -1.4 to
+1.0 mV while the source moved by 0.33 mV), so it is not a monotonic function of the level.
  - a trial: a transient of four clock periods from the operating point at the trial's DC
    level (20 ps largest step): the source first 20 mV (at the input) below the level, so
    that each of the five samplers makes its first decision a 0, then from 1.2 ns at the
    level; the decision is read from QP 950 ps after the fourth edge (3.2 ns). The threshold is
    so the one approached from decisions of 0 (the upper edge of the hysteresis band); at the
    trimmed code the second session also searches it from decisions of 1, prints the band as
    hysteresis_mv, and offset_trimmed_mv is the worse of the two. Without the stated first
    decision the result hung on the latches' state in the operating point that the previous
    analysis left: code 16 at tt gave +0.030 mV after a DC sweep and -0.278 mV without one.
    Four periods, because the DAC's outputs settle under the sampler's kick-back over about
    three: at code 0 (tt, no first decision stated) the threshold after 1, 2, 4 and 8
    decisions was -53.22, -50.04, -50.34 and -50.34 mV;
  - a search: a trial at the predicted threshold, steps (doubling, from a first step sized to
    the prediction's error: MID_STEP, MID_STEP_SAMPLED, END_STEP, INNER_STEP; 0.4 mV in the
    confirmation session) away from it until the decision turns, then bisection until
    the two trials that straddle the turn lie within RESOLUTION (0.5 mV) at the sampler input;
    the threshold is their midpoint, within 0.25 mV, a fortieth of the trimmed offsets' 10 mV
    (0.2 mV, and 0.1 mV before that: one or two trials more a search, docs/failures/ci-time.md);
  - the anchor codes (ANCHORS: 0, 8, 16, 24, 31 for sa_dac5; 0, 16 ... 112, 127 for sa_dac7)
    are searched so in one ngspice session (mismatch kept across alter); the DAC's output
    differential V(TRP) - V(TRN) comes from operating points in the same session at code 0,
    at each one-bit code (1, 2, 4 ... the MSB alone) and at the top code, and at every other
    code from superposition of the bits' steps (dac_table): the binary cells' currents add.
    Against a DC sweep of every code (the earlier form of the bench, at tt, its mismatch
    samples 1 and 2 and the lane and model runs of the same day) superposition was within
    7.6 uV at the monitor's 128 codes and 0.1 uV at the sampler's 32; each session prints the
    residual at the top code (measured against superposed, dac_superposition_mv) and stops
    above SUPERPOSITION_LIMIT. Under signoff's ngspice settings every point of a DC sweep
    began from scratch and needed gmin stepping, 128 operating points of about 1.2 s for the
    monitor (docs/failures/dac-sweep-gmin-stepping.md). The table is the measured sampler
    transfer (threshold against the DAC's output,
    straight lines between the anchors) taken at each code's measured DAC output, so the DAC's
    own steps come through code by code and the transfer's slope from the two anchors about
    it. table_fit_mv is the largest distance of the anchors from a polynomial transfer (degree
    3 for sa_dac5, 5 for sa_dac7): how far the searched thresholds lie from a smooth function
    of the DAC's output (0.43 mV for the monitor at tt and 0.42 mV at ss, against the 0.05 mV of
    search resolution of those runs; the largest step within the scan range from the polynomial table and
    from the straight lines agreed within 0.02 mV there: 3.139 / 3.156 mV at tt, 3.787 / 3.806
    mV at ss, recomputed from those runs' logs). In a mismatch sample only mid, 0 and
    top are searched for the monitor (table_fit_mv is then 0), and the mid code alone for the
    data sampler, its other codes predicted from the DAC's output with the transfer's slope of
    the corner runs (predicted_table; GAIN_DAC, 1.00 to 1.02 in the tt runs), which the
    second session checks at the codes the walk ends at (the lane and model benches' short
    sessions search mid, 0 and top: the model takes the table). The
    figures that rows judge at codes 0, mid and top, and at the trimmed code, use the searched
    thresholds themselves, not the table.
The trim search (trim_search) walks the table as docs/contracts.md says, against the input's
DC differential at electrical idle (vidle, the source at zero differential: the ctle's
offset); a
second session searches the thresholds of the code it ends at and of the code before it
directly, and takes 8 decisions at idle at each (after 3 periods for the DAC to settle), which
must agree with them; it starts from the first session's source common mode and gain (four
operating points less, common_start), and its idle input, from one operating point at the idle
level, must equal the first session's (the same mismatch draw). The walk is then made again with those two thresholds in the table; should it end elsewhere,
another second session follows (at most PASSES).
"""

from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import sampler_level  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# ---- the fixture's stated figures -------------------------------------------------------
PERIOD = 1e-9  # s, the 1 GHz clock
EDGE = 50e-12 / 0.6  # s, 0 to 100 % (50 ps from 20 to 80 %)
T0 = 0.2e-9  # s, the start of CKD's (and CKM's) first rising edge; E0/E1 start 250 ps later
CROSS = T0 + EDGE / 2  # s, CKD's first rising crossing of vdd/2 at the source
READ = 0.95e-9  # s after a decisive edge's start: QP is read (50 ps before the next edge)
PASSES = 3  # second sessions at most, each with the walk's last two codes searched
PRECONDITION = 20e-3  # V at the input: how far the first decision of a trial lies from its level
TRIAL_EDGE = 3  # a level trial's decisive edge: the fourth decision after the operating point
SETTLE = 3  # edges before the contract's 8 decisions at idle (the DAC settles under the clock)
STEP = 20e-12  # s, the transient's largest step
SOURCE_EDGE = 100e-12  # s, 0 to 100 % of the input source's steps (60 ps 20-80 %, the far end's)
RESOLUTION = 0.5e-3  # V, the threshold search's bracket at the sampler input (the threshold within a fortieth of 10 mV)
# V: how far the sampler's threshold may move between a level trial (4 periods from the
# operating point) and the contract's 3 + 8 decisions of one value at idle, beyond the trials'
# own hysteresis: the trim pair's kick charges TRP/TRN a little more each period. Seen: 0.80 mV
# (mismatch sample 3 at tt, code 18: thresholds 0.45 and 0.00 mV after 0s and 1s, idle input
# 1.25 mV, yet 0 ones of 8 at idle); docs/failures/sampler-bench-idle-memory.md.
MEMORY = 1.5e-3
IREF = 20e-6  # A into rx_bias
R_SOURCE = 50.0  # ohm a side, the source in front of the ctle
R_CODE = 1e3  # ohm, behind each code bit's level
C_JUNCTION_Q = 2e-15  # F, the demux input's pass-gate junctions on a load sampler's QP/QN


def c_sip() -> str:
    """The sampler input's wire load a side: rx_slice's C_WL_SIP and ctle 2's output stub in
    rx_afe (C_WL_OUTP), read from the levels."""
    return f"{spice.farads(spice.wire_load('rx_slice', 'SIP')) + spice.farads(spice.wire_load('rx_afe', 'OUTP')):.4g}"


def c_load_q() -> str:
    """A load sampler's QP/QN: sampler.spice's wire (C_WL_QP) and the demux input's junctions."""
    return f"{spice.farads(spice.wire_load('sampler', 'QP')) + C_JUNCTION_Q:.4g}"
# First guess of threshold / DAC output, for the search at code 0 (the tt corner runs: sampler
# 65.3 mV of threshold against 65.0 mV of DAC output, monitor 199.7 against 215.2 mV); a wrong
# guess costs trials, never a wrong threshold (the search steps out until the decision turns).
GAIN_DAC = {"sampler": 1.0, "monitor": 0.93}
# First guess at the monitor's anchors between 0, mid and top (1/V^2): its threshold against the
# DAC's output x (from the mid code's) bends as thr - thr(mid) = g x (1 - k x^2); g comes from the
# searched codes 0 and top, k from a least-squares fit of the nine anchors of the tt corner run of
# 86fc930 (1.548; 1.55 puts each of them within 0.93 mV), where the straight line through codes 0
# and top that stood before missed them by 3.3 to 5.9 mV and each search stepped out through 4 or
# 5 trials. A wrong k, again, costs trials only. The data sampler's line missed by 0.5 mV.
CURVATURE = {"monitor": 1.55}
SUPERPOSITION_LIMIT = 0.05e-3  # V: the DAC's top code, measured against its bits' sum (a tenth of RESOLUTION)
# First steps of the threshold searches (V at the sampler input), each sized to how far its
# prediction lies from the threshold. MID_STEP, MID_STEP_SAMPLED and END_STEP are 0.9 RESOLUTION
# times a power of two, so that the bracket that the step-out ends with halves to 0.9 RESOLUTION,
# not to RESOLUTION itself: the input moves by a step's source change times the local gain, not
# exactly by the step, and the first steps of 2 and 1 mV that stood before halved to brackets of
# 0.504 to 0.507 mV, just over RESOLUTION, in three of the five such searches of the sampler's
# and the monitor's tt corner runs and tt sample 3 (582f2eb), each costing a trial more.
# MID: the mid code from the idle input, at a corner (the raw offsets 0.63 / 0.75 / 1.25 mV at
# tt / ss / ff) and in a mismatch sample (12.1 mV rms and 25.6 mV worst over the 20 samples);
# END: codes 0 and top from the line through mid (1.2 to 2.9 mV off at tt and in tt sample 3);
# INNER: the corner runs' anchors between them, as before (the sampler's line 0.2 to 1.0 mV off
# at tt, the monitor's bend within 0.93 mV there; 0.9 mV took 20 trials at the monitor's six
# inner anchors at tt against 16 with 0.4 mV, and 0.4 mV halves to 0.4 mV, clear of RESOLUTION).
# Expected trials a search (the step-out and bisection, thresholds drawn normally about the
# prediction, the input's bracket 1.3 % wider than the source's): 3.6 against 4.6 at 1 mV rms
# for a mid code at a corner, 7.3 against 8.5 at 12 mV rms for a sample's, 4.4 against 5.1 at
# 1.5 mV rms for codes 0 and top. A wrong first step, again, costs trials only. The confirmation
# session's searches keep 0.4 mV (their predictions lie within about 1.5 mV).
MID_STEP = 0.9e-3
MID_STEP_SAMPLED = 7.2e-3
END_STEP = 1.8e-3
INNER_STEP = 0.4e-3


@dataclasses.dataclass(frozen=True)
class Kind:
    """One of the two benches: which level is the DUT, its DAC and the contract's search."""
    name: str  # "sampler" or "monitor"
    level: str  # the level file in spice/ and its subckt
    bits: int
    clock: str  # the DUT's clock net
    timeout: int  # the trim search's time-out, steps

    @property
    def codes(self) -> int:
        return 1 << self.bits

    @property
    def mid(self) -> int:
        return self.codes // 2

    @property
    def top(self) -> int:
        return self.codes - 1

    def anchors(self, full: bool = True, mid_only: bool = False) -> list[int]:
        """Codes searched directly, in the order searched: mid, 0, top, then (full) every 8th
        (sa_dac5) or 16th (sa_dac7) code between them; mid_only: the mid code alone."""
        if mid_only:
            return [self.mid]
        spacing = 8 if self.bits == 5 else 16
        rest = [c for c in range(spacing, self.codes, spacing) if c != self.mid] if full else []
        return [self.mid, 0, self.top, *rest]


KINDS = {"sampler": Kind("sampler", "sampler", 5, "CKD", 40),
         "monitor": Kind("monitor", "monitor", 7, "CKM", 160)}


def kind_of(name: str) -> Kind:
    if name not in KINDS:
        raise BenchError(f"the bench is 'sampler' or 'monitor', not {name!r}")
    return KINDS[name]


# ---- the trim search of docs/contracts.md ------------------------------------------------

def trim_search(decide: Callable[[int], int] | Sequence[float] | np.ndarray, mid: int, timeout: int,
                top: int | None = None, zero: float = 0.0) -> tuple[int, bool]:
    """The contract's walk: start at mid; a step takes 8 decisions at the code, and a majority
    of ones (5 or more) steps the code up, else down, never past 0 or top; the search ends at
    the first step whose direction reverses the first step's, at the code reached then; after
    `timeout` steps without a reversal it stops where it stands, timed out.

    decide: a function code -> ones among 8 decisions at idle (0..8), or a threshold table
    (V, one a code), whose decisions at idle are all ones where the threshold lies below zero
    (the input's differential at idle, V), else none. top defaults to the table's last code.
    Returns (code, timed_out)."""
    if callable(decide):
        ones_at = decide
        if top is None:
            raise BenchError("trim_search needs the top code with a decision function")
    else:
        table = np.asarray(decide, dtype=float)
        if table.ndim != 1 or len(table) < 2 or not np.all(np.isfinite(table)):
            raise BenchError("a threshold table is a row of finite numbers, one a code")
        top = len(table) - 1 if top is None else top
        ones_at = lambda code: 8 if table[code] < zero else 0  # noqa: E731
    if not 0 <= mid <= top or timeout < 1:
        raise BenchError(f"trim_search: mid code {mid} outside 0..{top} or time-out {timeout}")
    code, first = mid, 0
    for _ in range(timeout):
        ones = ones_at(code)
        if not 0 <= ones <= 8:
            raise BenchError(f"trim_search: {ones} ones of 8 decisions at code {code}")
        direction = 1 if ones >= 5 else -1
        code = min(top, max(0, code + direction))
        if first == 0:
            first = direction
        elif direction != first:
            return code, False
    return code, True


# ---- figures from thresholds ---------------------------------------------------------------

def trim_span(thr_low: float, thr_mid: float, thr_top: float) -> float:
    """The trim's reach at the input (V): the lesser of (top - mid) and (mid - low)."""
    return min(thr_top - thr_mid, thr_mid - thr_low)


def scan_figures(table: np.ndarray, zero: float, half_range: float = 150e-3) -> tuple[float, float, int]:
    """Over the scan range zero +/- half_range (V): the largest step between adjacent codes and
    the mean step, in V, and the number of steps. A step counts when it reaches into the range
    (its upper threshold above zero - half_range and its lower below zero + half_range). A
    table that does not rise with the code there, or that covers fewer than two steps, is
    refused."""
    table = np.asarray(table, dtype=float)
    low, high = table[:-1], table[1:]
    inside = (high > zero - half_range) & (low < zero + half_range)
    steps = (high - low)[inside]
    if len(steps) < 2:
        raise BenchError(f"only {len(steps)} steps of the table lie within the scan range")
    if np.any(steps <= 0):
        raise BenchError("the threshold table does not rise with the code within the scan range")
    return float(steps.max()), float(steps.mean()), int(len(steps))


def fit_table(dac: np.ndarray, anchors: dict[int, float], degree: int | None) -> tuple[np.ndarray, float]:
    """Every code's threshold from the sampler transfer measured at the anchors: a polynomial
    of the given degree in the DAC's output (V), least squares through the anchors' (DAC
    output, threshold) pairs, taken at each code's DAC output; degree None: straight lines
    between the anchors (and beyond the outer two, their lines continued). Returns the table
    (V) and the largest residual at an anchor (V; 0 for straight lines)."""
    dac = np.asarray(dac, dtype=float)
    codes = sorted(anchors)
    if degree is None:
        if len(codes) < 2 or any(not 0 <= c < len(dac) for c in codes):
            raise BenchError("straight lines need two anchors inside the DAC table")
        x, y = dac[codes], np.array([anchors[c] for c in codes])
        if np.any(np.diff(x) <= 0):
            raise BenchError("the DAC's output does not rise with the code at the anchors")
        index = np.clip(np.searchsorted(x, dac) - 1, 0, len(x) - 2)
        slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
        return y[index] + slope * (dac - x[index]), 0.0
    if len(codes) < degree + 2:
        raise BenchError(f"{len(codes)} anchors are too few for a fit of degree {degree} with a residual")
    if any(not 0 <= c < len(dac) for c in codes):
        raise BenchError("an anchor code lies outside the DAC table")
    x = dac[codes]
    if np.any(np.diff(x) <= 0):
        raise BenchError("the DAC's output does not rise with the code at the anchors")
    y = np.array([anchors[c] for c in codes])
    scale = max(abs(x).max(), 1e-6)
    poly = np.polynomial.Polynomial.fit(x / scale, y, degree)
    residual = float(np.abs(poly(x / scale) - y).max())
    return poly(dac / scale), residual


# ---- the deck ------------------------------------------------------------------------------

def level_ports(name: str) -> list[str]:
    """The ports of a level in spice/ (its .subckt line, continuation lines joined)."""
    path = ROOT / "spice" / f"{name}.spice"
    ports = spice.subckt_ports(path, name)
    if not re.search(r"(?im)^x\S*\s.*\bQP\b.*\bsa\s*$", path.read_text()):
        raise BenchError(f"spice/{name}.spice names no net QP at its sa, which the bench reads")
    return ports


def code_bit(k: int) -> str:
    """Bit k (0 or 1) of the whole code set as the level v(vcode), as a B-source expression;
    the half code added keeps floor() away from its steps at a whole code."""
    return f"floor((v(vcode)+0.5)/{2 ** k}) - 2*floor((v(vcode)+0.5)/{2 ** (k + 1)})"


def dac_codes(kind: Kind) -> list[int]:
    """The codes at which a session measures the DAC's output: 0, each one-bit code, the top."""
    return [0, *(1 << k for k in range(kind.bits)), kind.top]


def dac_table(measured: dict[int, float], kind: Kind) -> tuple[np.ndarray, float]:
    """Every code's DAC output (V) from the outputs measured at dac_codes: code 0 plus the step
    of each of its bits (the bit's code less code 0), and the residual at the top code (V,
    measured less superposed). Raises BenchError if a code is missing or not finite, or if the
    residual exceeds SUPERPOSITION_LIMIT; measured codes keep their measured values."""
    missing = [c for c in dac_codes(kind) if c not in measured or not np.isfinite(measured[c])]
    if missing:
        raise BenchError(f"the DAC's output was not measured at codes {missing}")
    steps = [measured[1 << k] - measured[0] for k in range(kind.bits)]
    table = np.array([measured[0] + sum(steps[k] for k in range(kind.bits) if (c >> k) & 1)
                      for c in range(kind.codes)])
    residual = measured[kind.top] - table[kind.top]
    if abs(residual) > SUPERPOSITION_LIMIT:
        raise BenchError(f"the DAC's top code gave {measured[kind.top] * 1e3:.4f} mV against {table[kind.top] * 1e3:.4f} mV "
                         f"from its bits: the bits' steps do not add (limit {SUPERPOSITION_LIMIT * 1e3:.3f} mV)")
    for c, value in measured.items():
        table[c] = value
    return table, residual


def dut_line(kind: Kind) -> list[str]:
    """The DUT's instance (the level as the fixture holds it: fixture_level) and its code
    drivers: the ports of the level by name."""
    # SYNC (sampler.spice's, div4's synchroniser): high as in D0, whose position the data
    # sampler's DUT takes; the level's divider is held in reset and stands as its load here.
    nets = {"INP": "SIP", "INN": "SIN", "CK": kind.clock, "CKR": kind.clock, "RSTB": "RSTB",
            "SYNC": "VDD", "IB": "IB_DUT", "VDD": "VDD", "VSS": "0"}
    letter = "T" if kind.bits == 5 else "M"
    ports, lines = [], []
    for port in fixture_ports(kind):
        upper = port.upper()
        if upper in nets:
            ports.append(nets[upper])
        elif re.fullmatch(rf"{letter}[0-9]", upper) and int(upper[1:]) < kind.bits:
            ports.append(f"DUT_{upper}")
        else:
            raise BenchError(f"spice/{kind.level}.spice has a port {port} that the bench does not know")
    lines.append(f"xdut {' '.join(ports)} {kind.level}_fixture")
    for k in range(kind.bits):
        lines.append(f"bcode{k} cd{k} 0 v = {{vdd}}*({code_bit(k)})")
        lines.append(f"rcode{k} cd{k} DUT_{letter}{k} {R_CODE:g}")
    lines += ["vcode vcode 0 dc 0", "rcode vcode 0 1meg"]
    return lines


# The level's divider and demux as the fixture holds them (benches/lib/sampler_level.py): the
# outputs that only they drive are no ports of the fixture's level, and the pins whose gates
# stand as their load.
NIBBLE_PORTS = sampler_level.NIBBLE_PORTS
LOAD_PINS = sampler_level.LOAD_PINS


def fixture_ports(kind: Kind) -> list[str]:
    """The ports of the fixture's level: the level's, less NIBBLE_PORTS."""
    return sampler_level.held_ports(level_ports(kind.level))


def fixture_level(kind: Kind, netlist: Path) -> list[str]:
    """The DUT level as the fixture holds it, a subckt LEVEL_fixture (benches/lib/sampler_level.py
    held_subckt): spice/LEVEL.spice's sa, DAC and wire loads as they are, its div4 and demux4 (the
    divider held in reset, the demux idle: the bench reads QP, not the nibble) replaced by their
    load, every device of theirs whose gate is a pin of LOAD_PINS, copied from the netlist with
    its sizes and junctions, its gate on the level's net at that pin, its drain, source and bulk
    on the rail of its bulk (an nfet's on VSS, a pfet's on VDD): so that QP, CK and CKR see the
    gates and overlaps of the level's own next stages (the way the pi bench makes its clock
    load). Without them a level trial took 8.5 s of analysis against 15.1 s (CI takes far longer than its aim of 30 minutes,
    attempt 8). Raises BenchError where the level or a cell is not as this expects."""
    return sampler_level.held_subckt(kind.level, netlist, f"{kind.level}_fixture", fixture_ports(kind))


def load_lines(kind: Kind) -> list[str]:
    """The four other samplers: sa and its DAC at the mid code, on their lane clocks."""
    loads = [("D0", "CKD", 5, "IB_TD0"), ("D1", "CKDB", 5, "IB_TD1"), ("E0", "CKE", 5, "IB_TE0"),
             ("E1", "CKEB", 5, "IB_TE1"), ("MON", "CKM", 7, "IB_TM")]
    lines = []
    for name, clock, bits, ib in loads:
        if clock == kind.clock:
            continue
        code = 1 << (bits - 1)
        dac = "sa_dac5" if bits == 5 else "sa_dac7"
        trim_wire = spice.wire_load("sampler" if bits == 5 else "monitor", "TRP")
        code_nets = []
        for k in range(bits):
            net = f"{name}_C{k}"
            lines.append(f"v{net} s{net} 0 {'{vdd}' if (code >> k) & 1 else '0'}")
            lines.append(f"r{net} s{net} {net} {R_CODE:g}")
            code_nets.append(net)
        lines += [f"xs{name} SIP SIN {clock} {name}_QP {name}_QN VDD 0 {name}_TRP {name}_TRN sa",
                  f"xd{name} {' '.join(code_nets)} {name}_TRP {name}_TRN {ib} VDD 0 {dac}",
                  f"C_WL_{name}_QP {name}_QP 0 {c_load_q()}", f"C_WL_{name}_QN {name}_QN 0 {c_load_q()}",
                  f"C_WL_{name}_TRP {name}_TRP 0 {trim_wire}", f"C_WL_{name}_TRN {name}_TRN 0 {trim_wire}"]
    return lines


def clock_lines() -> list[str]:
    """Five clock sources through 50 ohm, with the wire loads of rx_slice."""
    high = PERIOD / 2 - EDGE
    spec = [("CKD", 0, False), ("CKDB", 0, True), ("CKE", 250e-12, False), ("CKEB", 250e-12, True), ("CKM", 0, False)]
    lines = []
    for net, delay, inverted in spec:
        wire = spice.wire_load("rx_slice", net)
        low_v, high_v = ("{vdd}", "0") if inverted else ("0", "{vdd}")
        lines.append(f"vs{net} s{net} 0 pulse({low_v} {high_v} {T0 + delay:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})")
        lines.append(f"rs{net} s{net} {net} 50")
        lines.append(f"C_WL_{net} {net} 0 {wire}")
    return lines


def stage2_cell() -> str:
    """The cell of ctle stage 2, the one that drives the samplers, as spice/rx_afe.spice names it."""
    found = re.search(r"(?im)^xctle2\s.*\s(\S+)\s*$", (ROOT / "spice" / "rx_afe.spice").read_text())
    if not found:
        raise BenchError("spice/rx_afe.spice has no instance xctle2 (ctle stage 2)")
    return found.group(1)


def blocks() -> list[str]:
    """The leaf cells that the fixture instances."""
    return ["sa", "sa_dac5", "sa_dac7", "div4", "demux4", "rx_bias", stage2_cell()]


def bias_lines(netlist: Path) -> list[str]:
    """rx_bias by its ports in the netlist: IREF fed with 20 uA; the outputs that the fixture
    uses by name (IB_CTLE2, the five DACs'); the others (ctle 1's, the interpolators') into
    kit nfet diodes (W=2 L=1), standing for the blocks that the fixture lacks."""
    found = re.search(r"(?im)^\.subckt\s+rx_bias\s+(.*(?:\n\+.*)*)", Path(netlist).read_text())
    if not found:
        raise BenchError(f"the netlist {netlist} has no .subckt rx_bias")
    ports = found.group(1).replace("\n+", " ").split()
    used = {"IB_CTLE2", "IB_TD0", "IB_TD1", "IB_TE0", "IB_TE1", "IB_TM"}
    missing = used - {p.upper() for p in ports}
    if missing or "IREF" not in (p.upper() for p in ports):
        raise BenchError(f"rx_bias lacks the ports {', '.join(sorted(missing | {'IREF'}))}")
    nets = [{"VSS": "0"}.get(p.upper(), p.upper()) for p in ports]
    lines = [f"iiref 0 IREF {IREF:g}", f"xbias {' '.join(nets)} rx_bias"]
    for net in nets:
        if net not in used | {"IREF", "VDD", "0"}:
            lines.append(f"xdio_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 "
                         "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1")
    return lines


def fixture(header: Path, netlist: Path, kind: Kind) -> list[str]:
    """The deck's circuit (no control section)."""
    ib_dut = "IB_TM" if kind.name == "monitor" else "IB_TD0"
    return [
        f"* {kind.name} bench fixture (generated by benches/sampler/sampler_bench.py)",
        f".include {header}",
        f".include {netlist}",
        *spice.levels(kind.level),
        *fixture_level(kind, netlist),
        "* source: 50 ohm a side into ctle stage 2; its levels are set by the control section",
        "vsp sp 0 pulse(1.25 1.25 10n 100p 100p 10n 40n)",
        "vsn sn 0 pulse(1.25 1.25 10n 100p 100p 10n 40n)",
        f"rsp sp CIP {R_SOURCE:g}", f"rsn sn CIN {R_SOURCE:g}",
        "* ctle 1's output wire into ctle 2 (rx_afe C_WL_M1P/N)",
        f"C_WL_CIP CIP 0 {spice.wire_load('rx_afe', 'M1P')}", f"C_WL_CIN CIN 0 {spice.wire_load('rx_afe', 'M1N')}",
        f"xctle CIP CIN SIP SIN IB_CTLE2 VDD 0 {stage2_cell()}",
        f"C_WL_SIP SIP 0 {c_sip()}", f"C_WL_SIN SIN 0 {c_sip()}",
        "* bias: rx_bias fed with 20 uA; outputs of blocks not in the fixture into kit nfet diodes",
        *bias_lines(netlist),
        "* bias wire loads (rx_slice)",
        *(f"C_WL_{net} {net} 0 {spice.wire_load('rx_slice', net)}"
          for net in ("IB_CTLE2", "IB_TD0", "IB_TD1", "IB_TE0", "IB_TE1", "IB_TM")),
        f"* the DUT: spice/{kind.level}.spice, its divider and demux as their gate load (fixture_level)",
        f"v_dut_ib IB_DUT {ib_dut} 0",
        *dut_line(kind),
        "vrst srst 0 0", "rrst srst RSTB 1k", f"C_WL_RSTB RSTB 0 {spice.wire_load('rx_slice', 'RSTB')}",
        "* the other samplers on the same input",
        *load_lines(kind),
        "* clocks",
        *clock_lines(),
        "vdd VDD 0 {vdd}",
        "* Every operating point of the fixture needs gmin stepping: Newton's method from the",
        "* all-zero start fails in the ctle stage and the DACs (docs/failures/dac-sweep-gmin-stepping.md),",
        "* so it starts there, without the failed direct iterations first (the same solution;",
        "* 208 against 309 iterations an operating point under signoff's ngspice settings).",
        "* KLU: a level trial's factor and solve took 1.3 s with it against 5.3 s with Sparse (tt, of 12",
        "* to 19 s in all, with eight other runs on the machine).",
        ".option noopiter klu",
    ]


# ---- the control language: trials and searches -------------------------------------------

class Program:
    """A .control section in ngspice's language, with the bench's trial and search blocks.
    Scalars are made in the const plot before the first analysis, so that they outlive it."""

    def __init__(self, kind: Kind):
        self.kind = kind
        self.scalars: list[str] = []
        self.body: list[str] = []

    def scalar(self, *names: str) -> None:
        for name in names:
            if name not in self.scalars:
                self.scalars.append(name)

    def add(self, *lines: str) -> None:
        self.body.extend(lines)

    def pulse(self, v1: str, v2: str, td: str, pw: str = "40e-9") -> None:
        """Both source sides: differential v1 before td, v2 for pw after it, then v1 again
        (source V, edges of SOURCE_EDGE), about vcs."""
        self.scalar("pa1", "pa2", "pb1", "pb2", "ptd", "ppw")
        self.add(f"let pa1 = vcs + ({v1})/2", f"let pa2 = vcs + ({v2})/2",
                 f"let pb1 = vcs - ({v1})/2", f"let pb2 = vcs - ({v2})/2", f"let ptd = {td}", f"let ppw = {pw}",
                 f"alter @vsp[pulse] = [ $&pa1 $&pa2 $&ptd {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} $&ppw 80e-9 ]",
                 f"alter @vsn[pulse] = [ $&pb1 $&pb2 $&ptd {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} $&ppw 80e-9 ]")

    def run(self, edges: int, reads: list[int], at_input: int) -> None:
        """A transient through `edges` decisive edges after the first; QP read after each edge
        in reads (dec<k>); vin, the input's DC differential: its value in the operating point
        that starts the transient (the clocks still), free of the samplers' kick-back."""
        tstop = T0 + edges * PERIOD + READ + 10e-12
        self.scalar("vin", "fails", "vh", *(f"dec{k}" for k in reads), *(f"mq{k}" for k in reads))
        self.add(f"tran {STEP:.3e} {tstop:.4e}", "let vdiff = v(sip) - v(sin)")
        for k in reads:
            self.add(f"let mq{k} = -1", f"meas tran mq{k} find v(xdut.qp) at={T0 + k * PERIOD + READ:.4e}",
                     f"if mq{k} < -0.5", "  let fails = fails + 1", f"  echo trial failed: no QP at edge {k}", "end",
                     f"let dec{k} = mq{k} gt vh")
        self.add("let vin = -9", "meas tran vin find vdiff at=0",
                 "if vin < -8", "  let fails = fails + 1", "  echo trial failed: no input", "end",
                 "let ntrial = ntrial + 1")

    def level_trial(self, x: str, pre: int = -1) -> None:
        """The source at differential x (the operating point's level, vin), but PRECONDITION
        below it (pre -1) or above (+1) from 0 to 1.1 ns, so that every sampler's first decision
        (D0 and the monitor at 0.24 ns, E0 0.49, D1 0.74, E1 0.99) is a stated one; back at x
        from 1.2 ns, the decision at edge TRIAL_EDGE (3.24 ns; dec1)."""
        self.scalar("tx", "dec1")
        self.pulse(x, f"{x} + ({pre})*{PRECONDITION:.3e}/gain", "0", f"{PERIOD:.3e}")
        self.run(TRIAL_EDGE, [TRIAL_EDGE], TRIAL_EDGE)
        self.add(f"let dec1 = dec{TRIAL_EDGE}")
        self.add(f"let tx = {x}", "echo trial at $&tx: decision $&dec1 input $&vin")

    def search(self, tag: str, pred: str, first_step: str = "0.4e-3", reuse: bool = False, pre: int = -1) -> None:
        """The threshold of the code set now, from the prediction pred (V at the input):
        step out until the decision turns, then bisect to RESOLUTION. Leaves thr<tag>.
        reuse: the last trial was at pred and this code; its decision starts the search."""
        s = self.scalar
        s(f"thr{tag}", f"wid{tag}", "sx", "sd", "sv", "st", "sdir", "sfound", "sn", "xlo", "xhi", "vlo", "vhi", "xm")
        self.add(f"* search {tag}",
                 f"let sx = ({pred} - vidle)/gain")
        if not reuse:
            self.level_trial("sx", pre)
        self.add("let sd = dec1", "let sv = vin", f"let st = {first_step}/gain", "let sdir = 1 - 2*sd",
                 "let sfound = 0", "let sn = 0",
                 "while sn < 12")
        self.add("  let xm = sx + sdir*st")
        self.level_trial("xm", pre)
        self.add("  if dec1 = sd",
                 "    let sx = xm", "    let sv = vin", "    let st = 2*st", "    let sn = sn + 1",
                 "  else",
                 "    let sfound = 1", "    let sn = 99",
                 "    if sd > 0.5",
                 "      let xhi = sx", "      let vhi = sv", "      let xlo = xm", "      let vlo = vin",
                 "    else",
                 "      let xlo = sx", "      let vlo = sv", "      let xhi = xm", "      let vhi = vin",
                 "    end",
                 "  end",
                 "end",
                 "if sfound < 0.5",
                 "  let fails = fails + 1", f"  echo search {tag} failed: the decision never turned",
                 "  let vlo = 0", "  let vhi = 0",
                 "end",
                 "let sn = 0",
                 f"while (vhi - vlo) > {RESOLUTION:.3e} and sn < 16",
                 "  let xm = (xlo + xhi)/2")
        self.level_trial("xm", pre)
        self.add("  if dec1 > 0.5", "    let xhi = xm", "    let vhi = vin",
                 "  else", "    let xlo = xm", "    let vlo = vin", "  end",
                 "  let sn = sn + 1",
                 "end",
                 f"let thr{tag} = (vlo + vhi)/2", f"let wid{tag} = vhi - vlo",
                 f"if wid{tag} < 0", "  let fails = fails + 1", f"  echo search {tag} failed: the bracket turned over", "end",
                 f"echo thr_{tag} = $&thr{tag}", f"echo width_{tag} = $&wid{tag}")

    def set_code(self, code: str) -> None:
        self.scalar("code")
        self.add(f"let code = {code}", "alter vcode dc = $&code")

    def text(self, done: str) -> str:
        head = [".control", "set num_threads=1",
                f"save v(sip) v(sin) v(xdut.qp) v(xdut.trp) v(xdut.trn) v({self.kind.clock.lower()})"]
        made = [f"let {name} = 0" for name in self.scalars]
        return "\n".join(head + made + self.body + [f"echo {done}", ".endc", ".end"]) + "\n"


def common_start(program: Program, vdd: float, given: tuple[float, float] | None = None) -> None:
    """The source's common mode, the idle input and the gain from the source to SIP/SIN.
    given: (source common mode, gain) as a threshold session of the same run found them
    (Thresholds.source): the confirmation session takes them, where its four operating
    points found them again, and finds the idle input from one operating point at the idle
    level (the operating point that starts an idle trial, whose input the trial reads, without
    the trial's transient), which the caller holds against the threshold session's."""
    program.scalar("vcs", "vidle", "gain", "vh", "fails", "ntrial", "cmout", "vp", "vm")
    program.add(f"let vh = {vdd / 2:.6f}", "let vcs = 1.25", "let fails = 0", "let ntrial = 0",
                f"alter vcode dc = {program.kind.mid}")
    if given is not None:
        vcs, gain = given
        program.add(f"let vcs = {vcs:.12e}", "echo source_cm_v = $&vcs", f"let gain = {gain:.12e}",
                    "echo ctle_dc_gain = $&gain")
        program.pulse("0", "0", "40e-9")
        program.add("op", "let vidle = v(sip) - v(sin)", "echo vidle = $&vidle")
        return
    # Two operating points put the source's common mode at the ctle's own output common mode.
    for _ in range(2):
        program.pulse("0", "0", "40e-9")
        program.add("op", "let vcs = (v(sip) + v(sin))/2")
    program.add("echo source_cm_v = $&vcs")
    program.pulse("20e-3", "20e-3", "40e-9")
    program.add("op", "let vp = v(sip) - v(sin)")
    program.pulse("-20e-3", "-20e-3", "40e-9")
    program.add("op", "let vm = v(sip) - v(sin)", "let gain = (vp - vm)/40e-3", "echo ctle_dc_gain = $&gain",
                "if gain < 0.2", "  let fails = fails + 1", "  echo the ctle's gain is too low to drive the search", "end")
    program.level_trial("0")
    program.add("let vidle = vin", "echo vidle = $&vidle")
    # both in full for a confirmation session (common_start given): echo prints six digits
    program.scalar("source_cm_full", "gain_full")
    program.add("set numdgt=12", "let source_cm_full = vcs", "let gain_full = gain", "print source_cm_full",
                "print gain_full")


def curved_gain(kind: Kind) -> list[str]:
    """Control lines that leave gk, the g of CURVATURE's bend, from the searched codes 0 and top
    (the mean of the two ends' g)."""
    k, mid, top = CURVATURE[kind.name], kind.mid, kind.top
    return [f"let xa = dac0 - dac{mid}", f"let xb = dac{top} - dac{mid}",
            f"let gk = ((thr0 - thr{mid})/(xa*(1 - {k}*xa*xa)) + (thr{top} - thr{mid})/(xb*(1 - {k}*xb*xb)))/2"]


def curved_guess(kind: Kind, code: int) -> str:
    """The first guess at code's threshold (V at the input) on CURVATURE's bend, after curved_gain."""
    x = f"(dac{code} - dac{kind.mid})"
    return f"thr{kind.mid} + gk*{x}*(1 - {CURVATURE[kind.name]}*{x}*{x})"


def threshold_program(kind: Kind, vdd: float, full: bool = True, mid_only: bool = False,
                      sampled: bool = False) -> str:
    """Session 1: the DAC's output at its bit codes (dac_codes; every code by dac_table), the
    anchors' thresholds (Kind.anchors); sampled: a mismatch sample, whose mid code's search
    starts with MID_STEP_SAMPLED (MID_STEP at a corner)."""
    p = Program(kind)
    common_start(p, vdd)
    measured = dac_codes(kind)
    p.scalar(*(f"dac{c}" for c in measured))
    for code in measured:  # the DAC's output at its bit codes (dac_table)
        p.add(f"alter vcode dc = {code}", "op", f"let dac{code} = v(xdut.trp) - v(xdut.trn)", f"echo dac_{code} = $&dac{code}")
    anchors = kind.anchors(full, mid_only)
    bits = lambda c: [1 << k for k in range(kind.bits) if (c >> k) & 1]  # noqa: E731
    p.scalar(*(f"dac{c}" for c in anchors if c not in measured))
    p.add(*(f"let dac{c} = dac0 + " + " + ".join(f"(dac{b} - dac0)" for b in bits(c))
            for c in anchors if c not in measured))
    mid, top = kind.mid, kind.top
    g = GAIN_DAC[kind.name]
    for code in anchors:
        p.set_code(str(code))
        if code == mid:
            # the idle trial of common_start was at this code and level
            p.search(str(code), "vidle", first_step=f"{MID_STEP_SAMPLED if sampled else MID_STEP:.3e}", reuse=True)
        elif code == 0:
            p.search("0", f"thr{mid} + {g}*(dac0 - dac{mid})", first_step=f"{END_STEP:.3e}")
        elif code == top:
            p.search(str(top), f"thr{mid} + (thr{mid} - thr0)/(dac{mid} - dac0)*(dac{top} - dac{mid})",
                     first_step=f"{END_STEP:.3e}")
        elif kind.name in CURVATURE:
            if "gk" not in p.scalars:
                p.scalar("gk", "xa", "xb")
                p.add(*curved_gain(kind))
            p.search(str(code), curved_guess(kind, code), first_step=f"{INNER_STEP:.3e}")
        else:
            p.search(str(code), f"thr0 + (thr{top} - thr0)/(dac{top} - dac0)*(dac{code} - dac0)",
                     first_step=f"{INNER_STEP:.3e}")
    p.add("echo trials = $&ntrial", "echo failures = $&fails")
    return p.text("thresholds_done")


def confirm_program(kind: Kind, vdd: float, final: int, before: int, pred_final: float, pred_before: float,
                    timing: bool, thr_hint: float | None = None, given: tuple[float, float] | None = None) -> str:
    """Session 2: the thresholds at the code where the trim search ended and at the code
    before it, and 8 decisions at idle at each; with timing, clock-to-QP at 5 mV and 10 uV and the aperture at the trimmed code.
    given: the threshold session's source common mode and gain (common_start)."""
    p = Program(kind)
    common_start(p, vdd, given)
    for tag, code, pred in (("f", final, pred_final), ("b", before, pred_before)):
        p.set_code(str(code))
        p.search(tag, f"{pred:.6e}")
        if tag == "f":
            p.search("d", "thrf", pre=+1)
        p.pulse("0", "0", "40e-9")
        edges = list(range(SETTLE, SETTLE + 8))
        p.run(edges[-1], edges, 0)
        p.scalar(f"ones{tag}")
        p.add(f"let ones{tag} = " + " + ".join(f"dec{k}" for k in edges), f"echo ones_{tag} = $&ones{tag}")
    if timing:
        p.set_code(str(final))
        clock_to_q_block(p)
        aperture_block(p)
    p.add("echo trials = $&ntrial", "echo failures = $&fails")
    return p.text("confirm_done")


def clock_to_q_block(p: Program) -> None:
    """Clock-to-QP at the trimmed code: the input held 5 mV past the threshold the other way
    for two decisions, then at the overdrive from the third edge on (the source steps in the
    reset phase before it, 540 ps ahead); QP's crossing after CK's, both at vdd/2. The
    threshold is first searched again with this history, each direction (bisection over
    +/-4 mV to 1 uV at the source): the searched threshold itself did not serve, as 10 uV past
    it QP did not rise at tt."""
    edge = 2
    td = f"{T0 + (edge - 1) * PERIOD + PERIOD / 2:.4e}"
    t_ck = T0 + edge * PERIOD
    p.scalar("cq", "cqr", "cqf", "tq", "tck", "fx", "flo", "fhi", "fn", "fpre", "od", "fsign")
    for sign, tag in ((1, "r"), (-1, "f")):
        # the threshold after decisions the other way: bisect the source level at edge 2
        p.scalar("flo0", "fhi0")
        p.add(f"let fsign = {sign}", "let fpre = (thrf - vidle - fsign*5e-3)/gain",
              "let flo = (thrf - vidle - 4e-3)/gain", "let fhi = (thrf - vidle + 4e-3)/gain",
              "let flo0 = flo", "let fhi0 = fhi", "let fn = 0",
              "while fn < 13", "  let fx = (flo + fhi)/2")
        p.pulse("fpre", "fx", td)
        p.run(edge, [edge], edge)
        p.add("  if dec2 > 0.5", "    let fhi = fx", "  else", "    let flo = fx", "  end", "  let fn = fn + 1", "end",
              "if flo = flo0 or fhi = fhi0", "  let fails = fails + 1",
              f"  echo clock-to-QP {tag} failed: the threshold after the opposite decisions lies beyond 4 mV", "end")
        for od_name, od in (("5mv", "5e-3"), ("10uv", "10e-6")):
            p.add(f"let od = (flo + fhi)/2 + fsign*{od}/gain")
            p.pulse("fpre", "od", td)
            p.run(edge, [edge], edge)
            cross = "rise" if sign > 0 else "fall"
            p.add("let tq = -1", "let tck = -1",
                  f"meas tran tq when v(xdut.qp)=$&vh {cross}=1 from={t_ck:.4e}",
                  f"meas tran tck when v({p.kind.clock.lower()})=$&vh rise=1 from={t_ck:.4e}",
                  "if tq < 0 or tck < 0", "  let fails = fails + 1",
                  f"  echo clock-to-QP {od_name} {tag} failed: QP or CK did not cross", "end",
                  "let cq = (tq - tck)*1e12", f"echo clk_q_{od_name}_{tag}_ps = $&cq")


def aperture_block(p: Program) -> None:
    """The aperture at the trimmed code: a 20 mV step at the input (thrf -/+ 10 mV) from the
    source with its real edge; the latest step (its crossing of thrf at the input) after which
    the decision at edge 2 still follows it, to 1 ps, each direction; after CK's crossing."""
    edge = 2
    t_ck = T0 + edge * PERIOD
    p.scalar("alo", "ahi", "an", "am", "av1", "av2", "ax", "tcross", "ap", "tck", "adlo")
    for sign, tag in ((1, "r"), (-1, "f")):
        p.add(f"let av1 = (thrf - vidle - {sign}*10e-3)/gain", f"let av2 = (thrf - vidle + {sign}*10e-3)/gain",
              f"let alo = {t_ck - 400e-12:.4e}", f"let ahi = {t_ck + 200e-12:.4e}", "let an = 0",
              "while (ahi - alo) > 1e-12 and an < 12", "  let am = (alo + ahi)/2")
        p.pulse("av1", "av2", "am")
        p.run(edge, [edge], edge)
        follows = "dec2 > 0.5" if sign > 0 else "dec2 < 0.5"
        p.add(f"  if {follows}", "    let alo = am", "  else", "    let ahi = am", "  end", "  let an = an + 1", "end")
        # the last step that the decision follows: where it crosses the threshold at the input
        p.pulse("av1", "av2", "alo")
        p.run(edge, [edge], edge)
        cross = "rise" if sign > 0 else "fall"
        p.add("let tcross = -1", "let tck = -1",
              f"meas tran tcross when vdiff=$&thrf {cross}=1 from={t_ck - 600e-12:.4e}",
              f"meas tran tck when v({p.kind.clock.lower()})=$&vh rise=1 from={t_ck - 100e-12:.4e}",
              f"if tcross < 0 or tck < 0 or {'dec2 < 0.5' if sign > 0 else 'dec2 > 0.5'}", "  let fails = fails + 1",
              f"  echo aperture {tag} failed: the step did not cross or the decision did not follow it", "end",
              "let ap = (tcross - tck)*1e12", f"echo aperture_{tag}_ps = $&ap")


# ---- running the sessions ------------------------------------------------------------------

@dataclasses.dataclass
class Thresholds:
    """Session 1's results (V): vidle, the anchors' thresholds, every code's DAC output and the table."""
    kind: Kind
    vidle: float
    anchors: dict[int, float]
    dac: np.ndarray
    table: np.ndarray
    fit_residual: float
    gain: float
    trials: int
    superposition: float = 0.0  # V: the DAC's top code, measured less superposed (dac_table)
    source: tuple[float, float] | None = None  # the source's common mode (V) and the gain, in full (common_start)


def check_log(text: str, what: str) -> None:
    found = spice.measures(text, ["failures"], what)
    if found["failures"] != 0:
        lines = [l.strip() for l in text.splitlines() if "failed" in l]
        raise BenchError(f"{int(found['failures'])} trials failed in the {what}: {'; '.join(lines[:3])}")


def read_dac(text: str, kind: Kind, table_file: Path) -> tuple[np.ndarray, float]:
    """The DAC table and its superposition residual (dac_table) from a session's log; the
    table is also written to table_file, for the record."""
    values = spice.measures(text, [f"dac_{c}" for c in dac_codes(kind)], f"{kind.name} threshold session")
    table, residual = dac_table({c: values[f"dac_{c}"] for c in dac_codes(kind)}, kind)
    measured = set(dac_codes(kind))
    with open(table_file, "w") as handle:
        handle.write(f"# {kind.name} DAC output V(TRP) - V(TRN) a code (V), generated by benches/sampler/sampler_bench.py: "
                     f"measured at codes {sorted(measured)}, the others by superposition of the bits' steps\n")
        for c, value in enumerate(table):
            handle.write(f"{c} {value:.9e} {'measured' if c in measured else 'superposed'}\n")
    return table, residual


def predicted_table(dac: np.ndarray, thr_mid: float, kind: Kind) -> np.ndarray:
    """Every code's threshold (V) from the mid code's searched threshold and the DAC's output
    alone: thr(mid) + GAIN_DAC (dac(c) - dac(mid)), the transfer's slope as the corner runs
    measured it (mid_only sessions: the trim walk's prediction, which the second session
    checks by searching the codes it ends at)."""
    dac = np.asarray(dac, dtype=float)
    if len(dac) != kind.codes or not np.all(np.isfinite(dac)):
        raise BenchError(f"the DAC table has {len(dac)} codes, not {kind.codes}, or a value that is not finite")
    return thr_mid + GAIN_DAC[kind.name] * (dac - dac[kind.mid])


def thresholds_session(corner: spice.Corner, kind: Kind, folder: Path, full: bool = True,
                       mid_only: bool = False) -> Thresholds:
    """Session 1 (threshold_program) run and read; mid_only: the mid code alone searched and
    the others predicted (predicted_table), as in a mismatch sample of bench `sampler`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.require_blocks(corner.netlist, blocks())
    anchors = kind.anchors(full, mid_only)
    deck = folder / f"{kind.name}_thresholds.sp"
    table_file = folder / f"{kind.name}_dac.txt"
    if table_file.exists():
        table_file.unlink()
    deck.write_text("\n".join(fixture(corner.header, corner.netlist, kind)) + "\n"
                    + threshold_program(kind, corner.vdd, full, mid_only, sampled=corner.seed is not None))
    text = spice.run(deck, f"{kind.name} threshold session", "thresholds_done")
    check_log(text, f"{kind.name} threshold session")
    names = ["vidle", "ctle_dc_gain", "trials", "source_cm_full", "gain_full"]
    names += [f"thr_{c}" for c in anchors] + [f"width_{c}" for c in anchors]
    values = spice.measures(text, names, f"{kind.name} threshold session")
    for c in anchors:
        if not 0 <= values[f"width_{c}"] <= RESOLUTION * 1.0001:
            raise BenchError(f"the search at code {c} ended with a bracket of {values[f'width_{c}'] * 1e3:.3f} mV")
    dac, superposition = read_dac(text, kind, table_file)
    searched = {c: values[f"thr_{c}"] for c in anchors}
    if mid_only:
        table = predicted_table(dac, searched[kind.mid], kind)
    else:
        table, _ = fit_table(dac, searched, None)
    residual = fit_table(dac, searched, 3 if kind.bits == 5 else 5)[1] if full and not mid_only else 0.0
    return Thresholds(kind, values["vidle"], searched, dac, table, residual, values["ctle_dc_gain"], int(values["trials"]),
                      superposition, (values["source_cm_full"], values["gain_full"]))


def thresholds(corner: spice.Corner, kind: str, folder: Path) -> np.ndarray:
    """The DUT's threshold table (V at the sampler input, one a code: 32 for `sampler`, 128 for
    `monitor`) at the corner (or mismatch sample) that `corner` gives, measured in folder."""
    return thresholds_session(corner, kind_of(kind), folder).table


def offsets(corner: spice.Corner, kind: str, folder: Path) -> tuple[float, float]:
    """(vidle, threshold at the mid code), V at the sampler input: the input's differential at
    electrical idle (the ctle's offset) and the DUT's untrimmed threshold."""
    found = thresholds_session(corner, kind_of(kind), folder)
    return found.vidle, found.anchors[found.kind.mid]


@dataclasses.dataclass
class Confirmed:
    thr_final: float  # V, after decisions of 0 (approached from below)
    thr_final_down: float  # V, after decisions of 1 (approached from above)
    thr_before: float  # V, after decisions of 0
    ones_final: int
    ones_before: int
    vidle: float  # V, as session 2 found it (must equal session 1's)
    timing: dict[str, float]  # ps
    trials: int


def confirm_session(corner: spice.Corner, found: Thresholds, final: int, before: int, folder: Path,
                    timing: bool, table: np.ndarray) -> Confirmed:
    kind = found.kind
    deck = Path(folder) / f"{kind.name}_confirm.sp"
    deck.write_text("\n".join(fixture(corner.header, corner.netlist, kind)) + "\n"
                    + confirm_program(kind, corner.vdd, final, before, float(table[final]),
                                      float(table[before]), timing, given=found.source))
    text = spice.run(deck, f"{kind.name} confirmation session", "confirm_done")
    check_log(text, f"{kind.name} confirmation session")
    names = ["vidle", "thr_f", "thr_d", "thr_b", "width_f", "width_d", "width_b", "ones_f", "ones_b", "trials"]
    timing_names = [f"clk_q_{o}_{d}_ps" for o in ("5mv", "10uv") for d in ("r", "f")] + ["aperture_r_ps", "aperture_f_ps"]
    values = spice.measures(text, names + (timing_names if timing else []), f"{kind.name} confirmation session")
    for tag in ("f", "d", "b"):
        if not 0 <= values[f"width_{tag}"] <= RESOLUTION * 1.0001:
            raise BenchError(f"the confirmation session's search {tag} ended with a bracket of "
                             f"{values[f'width_{tag}'] * 1e3:.3f} mV")
    return Confirmed(values["thr_f"], values["thr_d"], values["thr_b"], int(values["ones_f"]), int(values["ones_b"]), values["vidle"],
                     {n: values[n] for n in timing_names} if timing else {}, int(values["trials"]))


def aperture(corner: spice.Corner, folder: Path, found: Thresholds | None = None, code: int | None = None) -> float:
    """The sampler's aperture (s): its decision instant after CK's rising crossing, the mean of
    a rising and a falling 20 mV step (aperture_block), at the code the trim search ends at.
    With found (a sampler threshold session of this corner, as the lane and model benches run
    one), one short session searches that code's threshold and times the two steps. With code
    instead, the same session at that code, its threshold searched from the idle input (the
    model bench's drift at ss and ff, at the mid code: see run_lane.py). With neither, the
    whole bench runs (its clock-to-QP too)."""
    kind = kind_of("sampler")
    if found is None and code is None:
        figures = bench(corner, "sampler", folder, timing=True)
        return figures["aperture_ps"] * 1e-12
    if found is not None and code is not None:
        raise BenchError("the aperture takes a threshold session or a code, not both")
    if found is not None:
        if found.kind.name != "sampler":
            raise BenchError("the aperture is the data sampler's: give a sampler threshold session")
        code, _ = trim_search(found.table, found.kind.mid, found.kind.timeout, zero=found.vidle)
        prediction, first_step = f"{found.table[code]:.6e}", "0.4e-3"
    elif not 0 <= code <= kind.top:
        raise BenchError(f"the sampler's codes are 0..{kind.top}, not {code}")
    else:
        prediction, first_step = "vidle", f"{MID_STEP:.3e}"
    p = Program(kind)
    common_start(p, corner.vdd)
    p.set_code(str(code))
    p.search("f", prediction, first_step=first_step)
    values = aperture_run(corner, folder, p, "sampler aperture session", [])
    return (values["aperture_r_ps"] + values["aperture_f_ps"]) / 2 * 1e-12


def aperture_run(corner: spice.Corner, folder: Path, p: Program, what: str, names: list[str]) -> dict[str, float]:
    """The aperture block after the program's searches, run as folder/sampler_aperture.sp in the
    data sampler's fixture: the two steps' apertures (ps) and the other printed names."""
    aperture_block(p)
    p.add("echo trials = $&ntrial", "echo failures = $&fails")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sampler_aperture.sp"
    deck.write_text("\n".join(fixture(corner.header, corner.netlist, p.kind)) + "\n" + p.text("aperture_done"))
    text = spice.run(deck, what, "aperture_done")
    check_log(text, what)
    return spice.measures(text, [*names, "aperture_r_ps", "aperture_f_ps"], what)



@dataclasses.dataclass
class MidAperture:
    """The mid-code aperture session's results (mid_aperture_session)."""
    vidle: float  # V
    thr_mid: float  # V: the mid code's threshold, searched as the threshold session searches it
    aperture: float  # s


def mid_aperture_session(corner: spice.Corner, folder: Path) -> MidAperture:
    """The data sampler's aperture at the mid code, in one session that does not wait for a
    threshold session: it searches the mid code's threshold first exactly as a threshold session
    does (the same common start, its idle trial reused, the same first step), then that code's
    threshold again from it and the two steps, as aperture(found) does at the code the trim search
    ends at (with found.table[mid] the mid code's searched threshold: the mid_only table). So when
    the trim walk on a threshold session's table ends at the mid code (at every corner: the
    sampler bench's trim code is 16 at tt, ss and ff), this session's aperture is that of
    aperture(found), and it ran beside the threshold session instead of after it; the caller
    checks that both sessions found the same idle input and mid threshold (use_mid_aperture)."""
    kind = kind_of("sampler")
    mid = kind.mid
    p = Program(kind)
    common_start(p, corner.vdd)
    p.set_code(str(mid))
    p.search(str(mid), "vidle", first_step=f"{MID_STEP:.3e}", reuse=True)
    p.search("f", f"thr{mid}", first_step="0.4e-3")
    values = aperture_run(corner, folder, p, "sampler mid-code aperture session", ["vidle", f"thr_{mid}", f"width_{mid}"])
    if not 0 <= values[f"width_{mid}"] <= RESOLUTION * 1.0001:
        raise BenchError(f"the mid-code aperture session's search ended with a bracket of {values[f'width_{mid}'] * 1e3:.3f} mV")
    return MidAperture(values["vidle"], values[f"thr_{mid}"],
                       (values["aperture_r_ps"] + values["aperture_f_ps"]) / 2 * 1e-12)


def use_mid_aperture(found: Thresholds, beside: MidAperture, tolerance: float = 1e-9) -> bool:
    """Whether the mid-code aperture session stands for aperture(found): the trim walk on found's
    table ends at the mid code, and both sessions found the same idle input and mid threshold (V,
    within tolerance: the same circuit, the same search)."""
    kind = found.kind
    if kind.name != "sampler":
        raise BenchError("the mid-code aperture is the data sampler's: give a sampler threshold session")
    code, _ = trim_search(found.table, kind.mid, kind.timeout, zero=found.vidle)
    return (code == kind.mid and abs(beside.vidle - found.vidle) <= tolerance
            and abs(beside.thr_mid - found.anchors[kind.mid]) <= tolerance)


# ---- the bench -------------------------------------------------------------------------------

def bench(corner: spice.Corner, kind_name: str, folder: Path, timing: bool, full: bool = True) -> dict[str, float]:
    """Every figure of the bench, in the units of its rows (mV, ps) and counts. full: search
    every anchor (else, a mismatch sample: mid, 0 and top for the monitor, whose scan range
    rows need them; the mid code alone for the data sampler, whose sampled rows judge its raw
    and trimmed offsets only, so trim_span_mv is not made)."""
    kind = kind_of(kind_name)
    mid_only = not full and kind.name == "sampler"
    found = thresholds_session(corner, kind, folder, full, mid_only)
    # The walk on the table; the second session searches its last two codes directly; the walk
    # is made again with them, and again (at most PASSES sessions) until it ends where it did.
    table = found.table.copy()
    for _ in range(PASSES):
        code, timed_out = trim_search(table, kind.mid, kind.timeout, zero=found.vidle)
        first = 1 if table[kind.mid] < found.vidle else -1
        if not timed_out:
            before = code + first  # the reversing step went from it to the final code
        else:
            before = code - 1 if code == kind.top else code + 1
        done = confirm_session(corner, found, code, before, folder, timing and kind.name == "sampler", table)
        if abs(done.vidle - found.vidle) > 1e-6:
            raise BenchError(f"the two sessions found the idle input {found.vidle * 1e3:.4f} and "
                             f"{done.vidle * 1e3:.4f} mV: not the same circuit or mismatch draw")
        for at, thr, ones in ((code, done.thr_final, done.ones_final), (before, done.thr_before, done.ones_before)):
            if (ones >= 5) != (thr < found.vidle):
                # within the hysteresis, the sampler's memory over the decisions at idle
                # (MEMORY) and the search's resolution of the idle input, the decisions decide
                band = abs(done.thr_final - done.thr_final_down) + MEMORY + RESOLUTION
                if abs(thr - found.vidle) > band:
                    raise BenchError(f"at code {at} the decisions at idle ({ones} ones of 8) disagree with the "
                                     f"searched threshold ({thr * 1e3:.3f} mV against the idle input "
                                     f"{found.vidle * 1e3:.3f} mV)")
                thr = found.vidle + (-1e-7 if ones >= 5 else 1e-7)
            table[at] = thr
        if trim_search(table, kind.mid, kind.timeout, zero=found.vidle) == (code, timed_out):
            break
    else:
        raise BenchError(f"the trim search moved again after {PASSES} sessions of searched thresholds")
    mv = 1e3
    figures = {
        "offset_raw_mv": abs(found.anchors[kind.mid] - found.vidle) * mv,
        "offset_raw_signed_mv": (found.anchors[kind.mid] - found.vidle) * mv,
        "trim_code": code,
        "trim_timeout": int(timed_out),
        "offset_trimmed_mv": max(abs(done.thr_final - found.vidle), abs(done.thr_final_down - found.vidle)) * mv,
        "hysteresis_mv": (done.thr_final - done.thr_final_down) * mv,
        "vidle_mv": found.vidle * mv,
        "ctle_dc_gain": found.gain,
        "table_fit_mv": found.fit_residual * mv,
        "dac_superposition_mv": found.superposition * mv,
        "trials": found.trials + done.trials,
    }
    if kind.name == "sampler":
        if not mid_only:
            figures["trim_span_mv"] = trim_span(found.anchors[0], found.anchors[kind.mid], found.anchors[kind.top]) * mv
        if done.timing:
            t = done.timing
            figures["clk_q_5mv_ps"] = max(t["clk_q_5mv_r_ps"], t["clk_q_5mv_f_ps"])
            figures["clk_q_10uv_ps"] = max(t["clk_q_10uv_r_ps"], t["clk_q_10uv_f_ps"])
            figures.update({k: v for k, v in t.items() if k.startswith("clk_q")})
            figures["aperture_ps"] = (t["aperture_r_ps"] + t["aperture_f_ps"]) / 2
            figures["aperture_r_ps"], figures["aperture_f_ps"] = t["aperture_r_ps"], t["aperture_f_ps"]
    else:
        zero = done.thr_final
        figures["scan_half_range_mv"] = min(found.anchors[kind.top] - zero, zero - found.anchors[0]) * mv
        largest, mean, count = scan_figures(found.table, zero)
        figures["max_step_mv"] = largest * mv
        figures["lsb_mv"] = mean * mv
        figures["scan_steps"] = count
    return figures
