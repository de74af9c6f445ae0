"""The lane and model benches: the block runs of this corner, the model built from them, the
logic trained on the model, and PRBS7 at 2 Gb/s from the far end through the board and the
channel into the whole receiver slice in transistors at the codes the logic found; the bits
out of the D0 and D1 demuxes are compared with those sent.

Run by signoff as the command benches `lane` and `model` (`make lane` runs the lane at the
typical corner). It reads $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the
leaf cells), adds the levels above from spice/, and works in $SIGNOFF_DIR:
 1. the blocks at this corner (benches/lane/blocks.py): the interpolator's phase table, the
    sampler's and the monitor's threshold tables and the aperture, the front end's AC and
    .noise runs, and from them the model's parameters and figures (model/run.py);
 2. bench `model` (--model-only; its blocks without the monitor, which none of its figures
    reads) stops after the model's figures, the slow-to-fast drift (front end's AC and the
    sampler's aperture at ss and ff at the mid code, run here) and the real rx_cdr in Icarus on
    the model through +300 and -300 ppm plus that drift over 200,000 bits each; it writes the
    statistical eye's bathtub and BER map as stat_eye.json (for the datasheet's plots alone) and
    prints the differential input impedance and return loss against 100 ohm from the front end's
    AC run at 100 MHz, 500 MHz, 1 and 2 GHz and the worst up to 1 GHz (model/input_match.py);
 3. bench `lane`: rx_digital's calibration and CDR in Icarus on the model (tb/train.py) give
    the codes and trims; the transistor lane runs at them, and prints
  errors, bits          compared bits of D0/D1 after the latency search, and the wrong ones
  lane_peak_mb, lane_cpu_s, lane_cpu_s_bit   the transient's peak resident set (MB), its CPU
                        seconds (user and system), and those over the bits its time spans
                        (T_STOP at 2 Gb/s: 286 at 32 reads); lane_share_mb its share of the
                        memory pool (benches/lib/memory_pool.py), which the peak must not pass
  channel_loss_db       the channel's SDD21 loss at 1 GHz (ngspice AC of channel/channel.sp)
  eye_height_mv, eye_width_ui   the eye at the sampler input (ctle stage 2's output), at the
                        best phase (the shared measure of 'Blocks and ports of the receiver
                        slice', section 'Measures that model and transistors share'), its
                        latency the bit compare's
  eye_decision_height_mv        the eye at D0's and D1's decision instants (CKD and CKDB
                        rising crossings plus the aperture), over the bits compared
  eye_width_zero_ui, eye_width_threshold_ui   widths at 0 V and at D0's trimmed threshold
  energy_pj_bit         mean supply power of the slice (IREF included) / 2 Gb/s; the bench's
                        quadrature clock drive into the slice is printed beside it (clock_pj_bit)
  power_<group>_uw, share_<group>_pct, power_total_uw   that power by block over the same
                        window, each block's supply pin on a 0 V meter of its own, rx_bias's on
                        the common supply (groups afe, bias, pi_d, pi_e, pi_m, samplers,
                        monitor, rest: block_power.py)
  monitor_mismatches    the monitor, at the logic's monitor code and its trimmed zero, against D0
  height_error_pct, width_error_pct   the model's deterministic eye (same node, bits, corner)
                        against this eye
  cursor_<k>_lane_mv, cursor_<k>_model_mv   the pulse's cursors (k: pre1, main, post1, post2,
                        post3), fitted by least squares on the bits sent (measure.cursors) to the
                        lane's waveform at the sampler input at its eye's best phase over the
                        eye's window (cursor_bits samples; cursor_lane_residual_mv what the fit
                        leaves) and to the model's noiseless waveform of the same bits at its own
                        eye's best phase; cursor_main_error_pct, cursor_post1_error_pct the
                        model's main cursor and first post-cursor against the lane's
and, to read beside them: latency_bits, sample_offset_ps (where D0 decides against the eye's
best phase), decision_against_crossings_ps (where D0 decides against the middle between the
input's crossings of 0 V, the place an Alexander loop on this waveform would sample:
measure.crossing_centre), the codes, the model's eye. It writes scan_map.json beside its waveform table
(scan_map(): the eye scan's map on the model with the ngspice eye's place in the transient,
for benches/lane/plot_scan.py).
LANE_READS in the environment sets the CK250 periods compared (8 bits each; 32 unset, 256 bits,
as in CI; make sweep-lane-ss sets 128), and the bits sent with them.
It exits non-zero, naming the cause, when ngspice fails or aborts, a measure fails, the
netlist lacks a block, the logic does not train, or no latency aligns the bits.

How a corner runs. The logic trains on the model in Icarus: offset calibration with the far end
idle, then the CDR on PRBS7; the transistor lane then runs at the codes and trims it found. The
interpolator's phase table is measured as the pi bench's nominal turn is (run_pi.phase_table):
6 ns slots after 24 ns of settling (within 1.13 ps of the earlier live sweep of 8 ns slots after
40 ns at every corner, docs/failures/pi-table-short-slots.md), an upward turn cut into three
transients side by side, each settling at the code where the one before it ends; each DAC's
output is measured at code 0, its one-bit codes and its top code, the other codes by
superposition (sampler_bench.dac_table). Bench `model` takes the sampler's aperture for the
drift at its own corner from its block runs and at the other extremes at the mid code. Both
benches run their block measurements side by side (the phase table's three runs, the sampler's
session with the mid-code aperture session beside it, the monitor's session, the front end's AC
and .noise runs), bench `model` its drift's apertures and AC runs beside them (one front-end run
of about 0.46 GB at a time in a bench: model/frontend.py) and its two CDR runs side by side;
bench `lane` runs its eye scan on the model and the channel's AC run beside its transient. The
mid-code aperture session searches the mid code's threshold as the threshold session does, then
the aperture there; it stands when the trim walk ends at the mid code with the same threshold
(at every corner), else the aperture at the walk's code follows (docs/failures/ci-time.md,
attempt 7).
Each bench makes every run it reads, at every corner and in every planted fault's rerun: no run
is shared or kept between benches. The lane's transient runs at a 20 ps largest step (MAX_STEP),
its four clock sources smooth squares (the pi bench's) with the same mid-points and 50 ps edges
(docs/failures/ci-time.md, attempt 3), and ends 1 ns after the latest its last read can fall
(143 ns at 32 reads). A lane run sends 300 bits of PRBS7 and compares 256 of them: that proves no
low error rate.

--dev runs it outside signoff at the typical corner, for closing the lane: the leaves come from
build/xschem, or from the behavioural twins in benches/behavioural for the blocks named in
--twins; --set overrides a code that the logic found.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sampler"))
import block_power  # noqa: E402
import blocks  # noqa: E402
from run_pi import TANH_K  # noqa: E402  (the pi bench's smooth clocks: 50 ps from 20 to 80 %)
import farend  # noqa: E402
import measure  # noqa: E402
import sampler_bench  # noqa: E402
import pi_controls  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import corners, drift, eye as model_eye, input_match, stated  # noqa: E402
from model.run import run_model, stat_eye_map, stat_eye_record  # noqa: E402
from prbs import SEED, prbs7  # noqa: E402
from tb import train  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["rx_pad", "rx_term", "ctle", "ctle2", "sa", "sa_dac5", "sa_dac7", "pi", "div4", "demux4", "rx_bias"]
EXTRA_LEAVES: list[str] = []  # leaves of the slice that no bench names on their own
LEVELS = ["spice/rx_afe.spice", "spice/sampler.spice", "spice/monitor.spice", "spice/rx_slice.spice"]

# ---- codes and trims: found by the logic on the model of this corner ---------------------
# The lane runs at the codes that rx_digital's calibration and CDR settled on in Icarus around
# the model (tb/train.py), never at typed-in codes; --dev runs outside signoff may --set them.
# Code widths in bits; the interpolators' codes reach the slice as their 18 control bits.
CODE_PORTS = {"PID": 6, "PIE": 6, "PIM": 6, "TD0": 5, "TD1": 5, "TE0": 5, "TE1": 5, "TM": 7}
PI_PORTS = ("PID", "PIE", "PIM")
# The supply's node. Not VDD: in a subckt call of more than 100 nodes (rx_slice has 112) ngspice
# takes a node named as a .param (signoff's header sets vdd) for that parameter, and rx_slice's
# VDD port became a node "{vdd}" left floating (docs/failures/lane-ngspice-node-named-vdd.md).
SUPPLY = "VSUP"


def with_changes(codes: dict[str, int], changes: list[str]) -> dict[str, int]:
    """The codes with --set's changes (dev runs only); the edge code stays 16 after the data code."""
    codes = dict(codes)
    for item in changes:
        name, _, value = item.partition("=")
        if name not in CODE_PORTS or not value.isdigit() or int(value) >= 1 << CODE_PORTS[name]:
            fail(f"--set {item}: not NAME=VALUE with NAME one of {', '.join(CODE_PORTS)} and VALUE a code")
        codes[name] = int(value)
    codes["PIE"] = (codes["PID"] + 16) % 64
    return codes


UI = farend.UI
BIT_RATE = 1 / UI
T_DATA, T_CLOCK, CLOCK_EDGE = blocks.T_DATA, blocks.T_CLOCK, blocks.CLOCK_EDGE  # s: the time reference
PERIOD = 1e-9  # s: the 1 GHz quadrature clocks
CDR_BITS = 200_000  # bits of each CDR run on the model: 100 us at 2 Gb/s
# The dividers' reset lets go at one stated moment at every corner: each divider retimes the
# release on its own clock (rx_slice's header), so no corner states its own reset time.
T_RSTB = 6.37e-9  # s: RSTB's mid-point, at no particular phase of the clocks
T_READ = 14e-9  # s: the first CK250 falling edge read
# CK250 periods compared: 8 bits each of D0 and D1, 256 bits at CI's 32. LANE_READS in the
# environment sets more (make sweep-lane-ss: 128, 1024 bits); unset, the deck is the one of 32
# (tests/test_run_lane.py holds it to tests/cases/lane_deck_reads32.sp byte for byte).
READS_DEFAULT = 32


def reads_of(environ) -> int:
    """The CK250 periods to compare: LANE_READS, a whole number of 32 or more, else 32."""
    text = environ.get("LANE_READS", "")
    if not text:
        return READS_DEFAULT
    if not text.isdigit() or int(text) < READS_DEFAULT:
        raise ValueError(f"LANE_READS is {text!r}, not a whole number of {READS_DEFAULT} or more")
    return int(text)


try:
    READS = reads_of(os.environ)
except ValueError as error:
    sys.exit(f"lane bench failed: {error}")
# bits sent: 300 (150 ns) at 32 reads, enough for the reads and the latency; 8 more (4 ns) for
# each read more, so that the bits sent outlast the transient by as much at every count.
SENT = 300 + 8 * (READS - READS_DEFAULT)
# s: the transient ends 1 ns after the latest the last read can fall (the first falls within one
# CK250 period of T_READ, the last READS - 1 periods later): no bit sent after it reaches a
# compared nibble or the eye's window (the far end's source runs on past it). 143 ns of the
# 152 that the bits sent span at 32 reads (527 of 536 at 128).
T_STOP = T_READ + READS * 4 * PERIOD + 1e-9
STEP = 10e-12  # s: the waveform table's grid (linearize), the transient's print step
# s: the transient's largest step: the first 10 ns at tt took 610 time points (1366 at 10 ps with
# the trapezoid clocks); against 10 ps with the smooth clocks over 16 ns, the input differential
# within 5.0 mV and CKD's edges within 1.8 ps (docs/failures/ci-time.md).
MAX_STEP = 20e-12
IREF = 20e-6  # A


def fail(message: str) -> None:
    print(f"lane bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def bits_of(value: int, count: int) -> list[int]:
    return [(value >> index) & 1 for index in range(count)]


def port_bits(name: str, code: int) -> list[int]:
    """The slice's bits of a code port: an interpolator's 18 control bits as rx_digital decodes
    its code (pi_controls, rtl/rx_pi_ctl.sv), a trim's binary bits, LSB first."""
    if name in PI_PORTS:
        return list(pi_controls.controls(code))
    return bits_of(code, CODE_PORTS[name])


def code_sources(codes: dict[str, int]) -> list[str]:
    """Each code bit from a DC level through 1 kohm: the logic's output stands behind it."""
    lines = []
    for name in CODE_PORTS:
        for index, bit in enumerate(port_bits(name, codes[name])):
            node = f"{name}{index}" if name.startswith(("PI", "TM")) else f"{name}_{index}"
            lines.append(f"vc_{node} c_{node} 0 {'{vdd}' if bit else '0'}")
            lines.append(f"rc_{node} c_{node} {node} 1k")
    return lines


def slice_ports() -> str:
    names = ["PADP", "PADN", "CKI", "CKIB", "CKQ", "CKQB", "IREF", "RSTB"]
    names += [f"{p}{i}" for p in PI_PORTS for i in range(len(pi_controls.PORTS))]
    names += [f"{p}_{i}" for p in ("TD0", "TD1", "TE0", "TE1") for i in range(5)]
    names += [f"TM{i}" for i in range(7)]
    names += [f"{p}Q{i}" for p in ("D0", "D1", "E0", "E1", "M") for i in range(4)]
    return " ".join(names + ["CK250", SUPPLY, "0"])


CLOCKS = ("CKI", "CKIB", "CKQ", "CKQB")
VECTORS = (["v(xslice.sip)", "v(xslice.sin)", "v(ck250)", "v(xslice.ckd)", "v(xslice.ckdb)", "v(rstb)",
            "v(iref)", "i(vdd)"]
           + [f"v({name.lower()})" for name in CLOCKS] + [f"i(bck_{name.lower()})" for name in CLOCKS]
           + [f"v({p}q{i})" for p in ("d0", "d1", "m") for i in range(4)])


def clock_source(name: str, inverted: bool, delay: float) -> str:
    """A 1 GHz CMOS square through 50 ohm whose first stated edge (rising; inverted: falling)
    has its mid-point at delay + CLOCK_EDGE/2, where the trapezoid that stood here (0 to 100 %
    in CLOCK_EDGE from delay) had it: vdd/2 (1 +/- tanh(k sin(2 pi (t - mid) / T))), 50 ps
    from 20 to 80 % as before, the pi bench's smooth square. It rests at mid-rail until the
    mid-point half a period before, so that the interpolators' AC-coupled pair gates start at
    their running average, as once the clocks have run a while. A smooth source sets no
    breakpoints: the first 10 ns of the lane (tt) took 937 time points with the trapezoids and
    610 with these, at the same 20 ps largest step (docs/failures/ci-time.md)."""
    mid = delay + CLOCK_EDGE / 2
    sign = "-" if inverted else "+"
    wave = f"{{vdd}}/2*(1 {sign} tanh({TANH_K}*sin({2 * np.pi / PERIOD:.8e}*(time - {mid:.5e}))))"
    return (f"bck_{name} s_{name} 0 v = time < {mid - PERIOD / 2:.5e} ? {{vdd}}/2 : {wave}\n"
            f"rck_{name} s_{name} {name} 50")


def deck(header: str, netlist: str, out: Path, bits: list[int], codes: dict[str, int],
         metered: block_power.Metered | None = None) -> str:
    """The lane's deck; with metered, the slice called as rx_slice_metered (block_power.py),
    each block's supply pin fed from the supply through its own 0 V meter, and the meters'
    currents in the table after VECTORS."""
    points = farend.levels(bits, T_DATA)
    clock = clock_source
    vectors = VECTORS + (metered.vectors() if metered else [])
    if metered:
        call = [*metered.subckt.rstrip("\n").split("\n"),
                "* Block supply meters: 0 V sources from the supply into each block's own supply pin",
                *metered.feeds(SUPPLY),
                f"xslice {slice_ports()} {metered.nodes()} {block_power.METERED}"]
    else:
        call = [f"xslice {slice_ports()} rx_slice"]

    lines = [
        "* lane: PRBS7 at 2 Gb/s through board and channel into rx_slice in transistors",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / level}" for level in LEVELS),
        f".include {ROOT / 'channel/channel.sp'}",
        "* Far end: 50 ohm a side, 1.6 Vppd open circuit, 60 ps 20-80 % edges, "
        f"PRBS7 x^7+x^6+1 from seed {SEED:#04x}, {len(bits)} bits from {T_DATA * 1e9:g} ns",
        f"vtxp txp 0 {farend.pwl(points, 0.0, +1)}",
        f"vtxn txn 0 {farend.pwl(points, 0.0, -1)}",
        "rtxp txp txop 50", "rtxn txn txon 50",
        "* Board: 100 nF coupling a side, then the channel to the pads",
        "cbp txop chp 100n", "cbn txon chn 100n",
        "xch chp chn PADP PADN channel",
        "* Quadrature clocks: 1 GHz CMOS squares, 50 ps 20-80 % edges, through 50 ohm, mid-rail before their first edge",
        clock("CKI", False, T_CLOCK), clock("CKQ", False, T_CLOCK + 250e-12),
        clock("CKIB", True, T_CLOCK), clock("CKQB", True, T_CLOCK + 250e-12),
        "* Reset: released through 1 kohm, 100 ps edge, at T_RSTB: each divider retimes it on its own clock",
        f"vrst s_rstb 0 pwl(0 0 {T_RSTB - 50e-12:.4e} 0 {T_RSTB + 50e-12:.4e} {{vdd}})",
        "rrst s_rstb RSTB 1k",
        "* Codes and trims, from the logic's calibration and CDR on the model of this corner",
        *code_sources(codes),
        "* Reference current and supply",
        f"iiref 0 IREF {IREF}",
        "riref IREF 0 100meg",
        f"vdd {SUPPLY} 0 {{vdd}}",
        *call,
        "* KLU: the first 20 ns of this deck took 263 s with it and had not ended after 360 s without it",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran {STEP:.3e} {T_STOP:.4e} 0 {MAX_STEP:.3e}",
        "linearize " + " ".join(vectors),
        f"wrdata {out} " + " ".join(vectors),
        "echo lane_deck_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(deck_path: Path, what: str) -> str:
    """spice.run, the bench stopping with the cause when it fails (the log is written beside the deck)."""
    try:
        return spice.run(deck_path, what)
    except spice.BenchError as error:
        fail(str(error))


def channel_loss(folder: Path) -> float:
    """SDD21 at 1 GHz in dB (positive: a loss), 50 ohm a side, from an AC run of the channel."""
    path = folder / "channel_ac.sp"
    path.write_text("\n".join([
        "* channel SDD21, 100 ohm differential reference",
        f".include {ROOT / 'channel/channel.sp'}",
        "vs sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac -0.5",
        "rsp sp a 50", "rsn sn b 50",
        "xch a b c d channel",
        "rlp c 0 50", "rln d 0 50",
        ".control", "set num_threads=1", "ac lin 101 10e6 1e9",
        "let sdd21 = 2*(v(c)-v(d))",
        "meas ac sdd21_1g_db find vdb(sdd21) at=1e9",
        "echo channel_ac_done", ".endc", ".end"]) + "\n")
    text = ngspice(path, "channel's AC run")
    found = re.search(r"(?m)^sdd21_1g_db\s*=\s*(\S+)", text)
    if not found or "channel_ac_done" not in text:
        fail(f"the measure sdd21_1g_db failed in the channel's AC run; see {folder / 'channel_ac.log'}")
    return -float(found.group(1))


def read_times(t: np.ndarray, wave: dict, vdd: float) -> np.ndarray:
    """The CK250 falling edges at which the nibbles are read: READS of them from T_READ."""
    reads = measure.crossings(t, wave["v(ck250)"], vdd / 2, "fall")
    reads = reads[reads >= T_READ][:READS]
    if len(reads) < READS:
        raise MeasureError(f"CK250 fell {len(reads)} times after {T_READ * 1e9:g} ns, not {READS}")
    return reads


def eye_window(reads: np.ndarray) -> tuple[float, float]:
    """The eye at the sampler input is measured from 7 ns before the first read to 2 ns before
    the last: the stretch of the input that the compared bits come from."""
    return reads[0] - 7e-9, reads[-1] - 2e-9


def dev_corner(folder: Path, twins: list[str]) -> spice.Corner:
    """Outside signoff: the typical corner's header (model/corners.py) and a netlist of built
    leaves, the blocks named in twins taken from their behavioural twins."""
    unknown = [name for name in twins if name not in BLOCKS]
    if unknown:
        fail(f"--twins names blocks that the slice does not have: {', '.join(unknown)}")
    if "ctle2" in twins and "ctle" not in twins:
        fail("the ctle2 twin instances the ctle twin: --twins ctle2 needs ctle too")
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for name in BLOCKS + EXTRA_LEAVES:
        path = ROOT / ("benches/behavioural" if name in twins else "build/xschem") / f"{name}.spice"
        if not path.is_file():
            fail(f"there is no {path} for block {name}")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return corners.corner("tt", folder, netlist)


def codes_of(trained) -> dict[str, int]:
    """The slice's code ports from the logic's training run."""
    return {"PID": trained.pid, "PIE": trained.pie, "PIM": trained.pim, "TD0": trained.td0, "TD1": trained.td1,
            "TE0": trained.te0, "TE1": trained.te1, "TM": trained.tm}


# the cursors printed (measure.cursors, k: the UIs after the main cursor)
CURSOR_NAMES = {-1: "pre1", 0: "main", 1: "post1", 2: "post2", 3: "post3"}


def percent_error(model: float, lane: float) -> float:
    """100 |model - lane| / |lane|: the model's figure against the transistors'."""
    if lane == 0 or not np.isfinite(model) or not np.isfinite(lane):
        raise MeasureError(f"no error against a lane figure of {lane} (model {model})")
    return 100 * abs(model - lane) / abs(lane)


def drift_aperture(corner: spice.Corner, folder: Path, name: str) -> float:
    """The sampler's aperture (s) at corner `name` (ss or ff, not this run's own), at the mid
    code, where the trim search ends at a corner (no mismatch; the sampler bench's trim_code is
    16 at tt, ss and ff): a threshold session to find the code would double the drift's cost.
    The own corner's comes from the blocks (at the code the trim search ends at)."""
    other = corners.corner(name, folder / "drift" / f"aperture_{name}", corner.netlist)
    return sampler_bench.aperture(other, other.folder, code=sampler_bench.kind_of("sampler").mid)


def stated_lines(params, front_noise: float) -> list[str]:
    """The parts of the noise, the random jitter and the bounded terms that the model's eye
    assumes (model/stated.py), one `name = value` a line: the front end's .noise at this corner
    and the stated sampler noise (noise_mv is their root-sum-square), the three random jitters
    (rj_ps is theirs), the far end's DJ (peak to peak), the interpolator's supply-induced jitter
    (peak), D1's shift against D0 and the kick-back (V) in a sampler's window."""
    return [f"noise_front_end_mv = {front_noise * 1e3:.3f}",
            f"noise_sampler_mv = {stated.SAMPLER_NOISE * 1e3:.3f}",
            f"rj_clock_ps = {stated.RJ_CLOCK * 1e12:.3f}",
            f"rj_pi_ps = {stated.RJ_PI * 1e12:.3f}",
            f"rj_far_ps = {stated.RJ_FAR * 1e12:.3f}",
            f"dj_far_ps = {params.far_dj * 1e12:.2f}",
            f"pi_supply_jitter_ps = {params.supply_jitter * 1e12:.2f}",
            f"d1_shift_ps = {params.d1_shift * 1e12:.2f}",
            f"kick_mv = {params.kick * 1e3:.2f}"]


def model_bench(corner: spice.Corner, folder: Path, params, figures, others: dict[str, Future],
                fronts: Future, front_noise: float, front) -> None:
    """Bench `model`: the model's figures at this corner, the slow-to-fast drift measured in
    this run, the real rx_cdr on the model through +/-300 ppm plus that drift ramp, and the
    input impedance and return loss from the front end's AC run (model/input_match.py); it writes
    stat_eye.json (model/run.py stat_eye_record: the bathtub and the BER map) into its folder.
    front_noise: the front end's .noise at this corner (V rms); front: its AC run (FrontEnd).
    others: drift_aperture() at the corners not this one's, and fronts: drift.front_ends(), each
    run beside the blocks. The two CDR runs (each an Icarus simulation in its own folder) run side
    by side; their traces are plotted after them, one at a time (pyplot is not thread-safe)."""
    try:
        # the statistical eye's bathtub and BER map, for the datasheet's plots (read by no bench)
        record = stat_eye_record(figures, stat_eye_map(params))
        (folder / "stat_eye.json").write_text(json.dumps(record, separators=(",", ":")))
        match = input_match.match_lines(front.freqs, front.z_in)
        apertures = {name: job.result() for name, job in others.items()}
        if corner.name in ("ss", "ff"):
            apertures[corner.name] = params.aperture
        shift = drift.shift(fronts.result(), apertures)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {ppm: pool.submit(train.cdr_run, params, float(ppm), shift.total, CDR_BITS,
                                     folder / f"cdr_{ppm:+d}ppm") for ppm in (+300, -300)}
            runs = {ppm: job.result() for ppm, job in jobs.items()}
        for ppm, run in runs.items():
            train.plot_trace(run.trace, float(ppm), shift.total, CDR_BITS, folder / f"training_trace_{ppm:+d}ppm.png")
    except (spice.BenchError, train.TrainError, ValueError) as error:
        fail(str(error))
    print(f"eye_height_mv = {figures.eye_height * 1e3:.2f}")
    print(f"timing_margin_ui = {figures.timing_margin:.3f}")
    print(f"det_height_mv = {figures.det_height * 1e3:.2f}")
    print(f"det_width_ui = {figures.det_width:.3f}")
    print(f"det_bits = {figures.eye_bits}")
    print(f"ber_target = {figures.ber:.0e}")
    print(f"noise_mv = {figures.noise * 1e3:.3f}")
    print(f"rj_ps = {figures.rj * 1e12:.3f}")
    print(f"dj_ps = {figures.dj * 1e12:.2f}")
    for line in stated_lines(params, front_noise):
        print(line)
    print(f"drift_ps = {shift.total * 1e12:.2f}")
    print(f"drift_front_end_ps = {shift.front_end * 1e12:.2f}")
    print(f"drift_sampler_ps = {shift.sampler * 1e12:.2f}")
    for ppm, run in runs.items():
        name = f"{'plus' if ppm > 0 else 'minus'}300ppm"
        half = run.trace.freq[len(run.trace.freq) // 2:]
        # The frequency word in ppm of the far end, as tb/train.py's trace plots it: the loop's
        # integral path must have found the far end's offset (its sign and size).
        found_ppm = float(np.mean(-half * train.measures.CODE_STEP / train.UPDATE * 1e6))
        print(f"cdr_slips_{name} = {run.slips}")
        print(f"cdr_freq_ppm_{name} = {found_ppm:.1f}")
        print(f"cdr_lock_cycles_{name} = {run.lock_cycles}")
    print(f"cdr_slips = {sum(run.slips for run in runs.values())}")
    print(f"cdr_bits = {min(run.bits for run in runs.values())}")
    for line in match:
        print(line)


def scan_map(scan: train.ScanEye, threshold, phase, eye: dict) -> dict:
    """The scan's eye map on the model beside the ngspice eye at the same node and corner, for
    benches/lane/plot_scan.py (written as scan_map.json): each point the scan read (phase
    offset o and threshold offset k about the monitor's trimmed zero) with its instant after the
    data code's (s: train.offset_times on the phase table at the trained data code, o taken a UI
    on or back past -16 .. 15 as train.read_eye takes it), its threshold in V about the trimmed
    zero (the monitor's table: threshold[zero + k] - threshold[zero]), its mismatches and the
    monitor bits compared there; the scan's own figures; and `eye`, the ngspice eye's place in
    the transient (its best phase, D0's decision after it, the window, the bit compare's
    latency and first decision instant, each in s)."""
    times = train.offset_times(phase, scan.trained.pid)
    zero = scan.trained.mon_zero
    threshold = np.asarray(threshold, float)
    points = []
    for (o, k), count in sorted(scan.counts.items()):
        wrapped = (o - train.PHASE_MIN) % train.UI_CODES + train.PHASE_MIN
        when = float(times[wrapped - train.PHASE_MIN]) + (o - wrapped) // train.UI_CODES * UI
        points.append({"phase": o, "threshold": k, "t_s": when, "v": float(threshold[zero + k] - threshold[zero]),
                       "mismatches": int(count), "bits": int(scan.bits[o, k])})
    return {"points": points, "height_v": scan.height, "width_ui": scan.width, "top_v": scan.top,
            "bottom_v": scan.bottom, "left_s": scan.left, "right_s": scan.right, "dwell_bits": scan.dwell_bits,
            "eye": eye}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--model-only", action="store_true",
                        help="bench `model`: the block runs, the model and the CDR run, no transistor lane")
    parser.add_argument("--dev", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--twins", default="", help="blocks to take from their behavioural twins (with --dev)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override one code the logic found (with --dev only)")
    args = parser.parse_args()
    if args.set and not args.dev:
        fail("--set overrides the logic's codes and is only for --dev runs")
    try:
        if args.dev:
            corner = dev_corner(Path(args.dev).resolve(), [name for name in args.twins.split(",") if name])
        else:
            corner = spice.signoff_corner()
        spice.require_blocks(corner.netlist, BLOCKS)
    except spice.BenchError as error:
        fail(str(error))
    folder, vdd = corner.folder, corner.vdd

    bits = prbs7(SENT)
    if args.model_only:
        # The drift's apertures at the other corners and its front-end AC runs at ss and ff need
        # nothing of the blocks: they run beside them, each aperture session a chain of its own,
        # the AC runs a chain that takes turns with the blocks' own front-end runs, so that one
        # front-end run (about 0.46 GB, 1.5 GB when it held the samplers' whole dividers and
        # demuxes) runs at a time (model/frontend.py ONE_RUN; CI takes far longer than its aim of
        # 30 minutes, attempt 6).
        with ThreadPoolExecutor(max_workers=3) as pool:
            others = {name: pool.submit(drift_aperture, corner, folder, name)
                      for name in ("ss", "ff") if name != corner.name}
            fronts = pool.submit(drift.front_ends, corner.netlist, folder / "drift")
            try:
                found = blocks.measure_blocks(corner, folder / "blocks", monitor=False)
                figures = run_model(found.at.params, bits)
            except (spice.BenchError, MeasureError, ValueError) as error:
                fail(f"the block runs or the model failed: {error}")
            model_bench(corner, folder, found.at.params, figures, others, fronts, found.at.front_noise, found.at.front)
        return
    try:
        metered = block_power.metered_from_files(ROOT / LEVELS[-1], [corner.netlist, *(ROOT / l for l in LEVELS[:-1])])
    except spice.BenchError as error:
        fail(f"the slice's supply meters: {error}")
    try:
        found = blocks.measure_blocks(corner, folder / "blocks")
        params = found.at.params
        figures = run_model(params, bits)
    except (spice.BenchError, MeasureError, ValueError) as error:
        fail(f"the block runs or the model failed: {error}")
    try:
        trained = train.train(params, folder / "train")
    except train.TrainError as error:
        fail(f"the logic's training on the model failed: {error}")
    if not (trained.cal_done and trained.locked) or trained.timeouts:
        fail(f"the logic did not train on the model: calibration done {trained.cal_done}, time-outs "
             f"{trained.timeouts:#04b}, locked {trained.locked}")
    codes = with_changes(codes_of(trained), args.set)
    # The logic's eye scan on the model and the channel's AC run need nothing of the transient:
    # they run beside it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        scan_job = pool.submit(train.scan_eye, params, folder / "scan", trained)
        loss_job = pool.submit(channel_loss, folder)
        out = folder / "lane.txt"
        path = folder / "lane.sp"
        path.write_text(deck(corner.header, corner.netlist, out, bits, codes, metered))
        try:
            _, usage = spice.run_measured(path, "lane's transient")
        except spice.BenchError as error:
            fail(str(error))
        try:
            scan = scan_job.result()
        except train.TrainError as error:
            fail(f"the eye scan on the model failed: {error}")
        loss = loss_job.result()
    try:
        wave = measure.load_table(out, VECTORS + metered.vectors())
        t = wave["time"]
        measure.uniform_step(t)
        half = vdd / 2
        reads = read_times(t, wave, vdd)
        nibble = lambda p: measure.read_bits(t, [wave[f"v({p}q{i})"] for i in range(4)], reads, vdd)  # noqa: E731
        d0, d1, mon = nibble("d0"), nibble("d1"), nibble("m")
        compared = measure.align(bits, measure.interleave(d0, d1))
        mismatches = int(np.count_nonzero(mon != d0))

        ckd = measure.crossings(t, wave["v(xslice.ckd)"], half, "rise")
        ckdb = measure.crossings(t, wave["v(xslice.ckdb)"], half, "rise")
        ck250 = measure.crossings(t, wave["v(ck250)"], half, "rise")
        first = measure.nibble_first_decision(ckd, ck250, reads[0])
        instants = measure.decision_instants(ckd, ckdb, first, 4 * READS, params.aperture)
        diff = wave["v(xslice.sip)"] - wave["v(xslice.sin)"]
        at_decision = measure.decision_eye(t, diff, bits, instants, compared.latency)
        t_from, t_to = eye_window(reads)
        # The trimmed threshold: D0's threshold at its trimmed code, from this run's block table.
        trimmed = float(found.sampler_table[codes["TD0"]] - found.sampler_vidle)
        opening = measure.eye(t, diff, bits, UI, t_from, t_to, latency=compared.latency,
                              t_decision=instants[0], threshold=trimmed)
        best = t_from + opening.phase
        # the cursors of the lane at its eye's best phase and of the model's noiseless waveform
        # of the same bits at its own eye's best phase, by the same fit (measure.cursors)
        lane_cursors = measure.cursors(t, diff, bits, best, UI, int((t_to - best) / UI))
        model_t, model_v = model_eye.waveform(params.pulse, bits)
        model_cursors = measure.cursors(model_t, model_v, bits, model_eye.SETTLE + figures.det_phase, UI,
                                        model_eye.EYE_UIS)
        inside = ckd[(ckd > t_from) & (ckd < t_to)] + params.aperture
        offset = ((inside - best + UI / 2) % UI - UI / 2).mean()
        # D0's decision against the middle between the input's crossings of 0 V (where an
        # Alexander loop on this waveform would sample), and the best phase against it
        crossing_centre = measure.crossing_centre(t, diff, t_from, t_to, UI, best + offset)
        window = (reads[0] - 4e-9, reads[-1])
        energy = measure.energy_per_bit(t, wave["i(vdd)"], vdd, wave["v(iref)"], IREF, *window, BIT_RATE)
        total = energy * BIT_RATE
        powers = block_power.block_powers(t, {label: wave[f"i({metered.meter(label)})"] for label in metered.labels},
                                          vdd, wave["i(vdd)"], measure.window_mean(t, wave["v(iref)"], *window) * IREF,
                                          *window, metered.common)
        clock = sum(measure.source_power(t, wave[f"v({n.lower()})"], wave[f"i(bck_{n.lower()})"], *window)
                    for n in CLOCKS) / BIT_RATE
        height_error = percent_error(figures.det_height, opening.height)
        width_error = percent_error(figures.det_width, opening.width)
        scan_error = percent_error(scan.height, opening.height)
        eye = {"best_s": best, "decision_after_best_s": float(offset), "t_from_s": t_from, "t_to_s": t_to,
               "latency": compared.latency, "t_decision_s": float(instants[0]), "height_v": opening.height,
               "width_ui": opening.width, "bits": opening.bits}
        (folder / "scan_map.json").write_text(json.dumps(scan_map(scan, params.samplers["MON"].threshold,
                                                                  params.phase, eye), indent=0))
    except (MeasureError, train.TrainError) as error:
        fail(str(error))

    print(f"channel_loss_db = {loss:.3f}")
    print(f"lane_peak_mb = {usage.peak_mb:.0f}")
    print(f"lane_share_mb = {usage.share_mb}")
    print(f"lane_cpu_s = {usage.cpu_s:.1f}")
    print(f"lane_cpu_s_bit = {usage.cpu_s / (T_STOP * BIT_RATE):.2f}")
    print(f"bits = {compared.bits}")
    print(f"errors = {compared.errors}")
    print(f"latency_bits = {compared.latency}")
    print(f"monitor_bits = {mon.size}")
    print(f"monitor_mismatches = {mismatches}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width:.3f}")
    print(f"eye_width_zero_ui = {opening.width_zero:.3f}")
    print(f"eye_width_threshold_ui = {opening.width_threshold:.3f}")
    print(f"eye_threshold_mv = {trimmed * 1e3:.2f}")
    print(f"eye_bits = {opening.bits}")
    print(f"eye_decision_height_mv = {at_decision.height * 1e3:.2f}")
    print(f"eye_decision_bits = {at_decision.bits}")
    print(f"sample_offset_ps = {offset * 1e12:.1f}")
    print(f"decision_against_crossings_ps = {-crossing_centre * 1e12:.1f}")
    print(f"energy_pj_bit = {energy * 1e12:.3f}")
    print(f"clock_pj_bit = {clock * 1e12:.3f}")
    for line in block_power.power_lines(powers, total):
        print(line)
    print(f"model_det_height_mv = {figures.det_height * 1e3:.2f}")
    print(f"model_det_width_ui = {figures.det_width:.3f}")
    print(f"height_error_pct = {height_error:.2f}")
    print(f"width_error_pct = {width_error:.2f}")
    for k, name in CURSOR_NAMES.items():
        print(f"cursor_{name}_lane_mv = {lane_cursors.h[k] * 1e3:.2f}")
        print(f"cursor_{name}_model_mv = {model_cursors.h[k] * 1e3:.2f}")
    print(f"cursor_main_error_pct = {percent_error(model_cursors.h[0], lane_cursors.h[0]):.2f}")
    print(f"cursor_post1_error_pct = {percent_error(model_cursors.h[1], lane_cursors.h[1]):.2f}")
    print(f"cursor_lane_residual_mv = {lane_cursors.residual * 1e3:.2f}")
    print(f"cursor_bits = {lane_cursors.samples}")
    print(f"scan_height_mv = {scan.height * 1e3:.2f}")
    print(f"scan_width_ui = {scan.width:.3f}")
    print(f"scan_dwell_bits = {scan.dwell_bits}")
    print(f"scan_height_error_pct = {scan_error:.2f}")
    for name, value in codes.items():
        print(f"code_{name.lower()} = {value}")
    print(f"train_lock_cycles = {trained.cycles}")
    print(f"aperture_ps = {params.aperture * 1e12:.1f}")


if __name__ == "__main__":
    main()
