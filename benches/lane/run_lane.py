"""The lane bench: PRBS7 at 2 Gb/s from the far end, through the board and the channel, into the
whole receiver slice in transistors; the bits out of the D0 and D1 demuxes are compared with
those sent.

Run by signoff as the command bench `lane` (`make lane` runs it at the typical corner). It
reads $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells), adds
the levels above from spice/, writes its deck and its waveform table into $SIGNOFF_DIR, and
prints its figures as `name = value`:
  errors, bits          compared bits of D0/D1 after the latency search, and the wrong ones
  channel_loss_db       the channel's SDD21 loss at 1 GHz (ngspice AC of channel/channel.sp)
  eye_height_mv, eye_width_ui   the eye at the sampler input (ctle stage 2's output)
  energy_pj_bit         mean supply power of the slice (IREF included) / 2 Gb/s
  monitor_mismatches    the monitor, at the data phase and its zero threshold, against D0
and, to read beside them: latency_bits, sample_offset_ps (where CKD rises against the eye's
best phase), rstb_lead_ps, monitor_bits.
It exits non-zero, naming the cause, when ngspice fails or aborts, a measure fails, the
netlist lacks a block, or no latency aligns the bits.

--dev runs it outside signoff at the typical corner, for closing the lane: the leaves come from
build/xschem, or from the behavioural twins in benches/behavioural for the blocks named in
--twins.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import farend  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from prbs import SEED, prbs7  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["rx_pad", "rx_term", "ctle", "sa", "sa_dac5", "sa_dac7", "pi", "div4", "demux4", "rx_bias"]
LEVELS = ["spice/rx_afe.spice", "spice/sampler.spice", "spice/monitor.spice", "spice/rx_slice.spice"]

# ---- the stated table: codes and trims, until the logic finds them on the model ----------
# The data code puts CKD's rising edge at the eye's best phase (sample_offset_ps near 0); the
# edge interpolator runs 16 codes (90 degrees) later; the monitor sits at the data phase;
# no sampler trim (16), the monitor's threshold at zero (64). The pi's delay moves with the
# corner (449 ps at code 0 at tt, 524 ps at ss, 375 ps at ff: benches/blocks/pi_tb.sp), so the
# data code is stated per corner, as the CDR would move it, with the delay from CKI to CKD
# that it gives in the lane, which times the reset. First runs: codes 45 (tt), 40 (ss) and 50
# (ff), which put CKD about 150 ps after CKI in the pi's block bench, gave sample offsets of
# +10, -4 and -52 ps; ff moved to 53 (+3 codes, +47 ps), which gave +7 ps. The delays are those
# the lane measured at these codes (rstb_lead_ps with a stated delay of 151 ps).
TRIMS = {"TD0": 16, "TD1": 16, "TE0": 16, "TE1": 16, "TM": 64}
# CKD_DELAY_PS: CKD's rising edge after CKI's at code PID, in the lane; it times the reset.
CORNER_TABLE = {"tt": {"PID": 45, "CKD_DELAY_PS": 167},
                "ss": {"PID": 40, "CKD_DELAY_PS": 185},
                "ff": {"PID": 53, "CKD_DELAY_PS": 192}}


def stated_table(corner: str, changes: list[str]) -> dict[str, int]:
    """The corner's codes and trims with --set's changes; the edge code 16 after the data code,
    the monitor at the data code."""
    if corner not in CORNER_TABLE:
        fail(f"the stated table has no data code for corner {corner}")
    table = {**CORNER_TABLE[corner], **TRIMS}
    for item in changes:
        name, _, value = item.partition("=")
        if name not in table or not value.isdigit():
            fail(f"--set {item}: not NAME=VALUE with NAME one of {', '.join(table)} and VALUE a whole number")
        table[name] = int(value)
    table["PIE"] = (table["PID"] + 16) % 64
    table["PIM"] = table["PID"]
    return table


UI = farend.UI
BIT_RATE = 1 / UI
T_DATA = 2e-9  # s: the far end leaves its midpoint and starts the PRBS
T_CLOCK = 1e-9  # s: CKI's first rising edge (Q 250 ps later, IB 500 ps, QB 750 ps)
CLOCK_EDGE = 50e-12 / 0.6  # s, 0 to 100 %: 50 ps from 20 to 80 %
# The dividers' reset lets go 275 ps before a CKD rising edge, inside the 200 to 320 ps that
# rx_slice's header asks for (checked against the simulated CKD below).
RSTB_LEAD = 275e-12
T_READ = 14e-9  # s: the first CK250 falling edge read
READS = 32  # CK250 periods compared: 8 bits each of D0 and D1, 256 bits
SENT = 300  # bits sent: 150 ns, enough for the reads and the latency
T_STOP = T_DATA + SENT * UI
STEP = 10e-12  # s: transient step (ngspice's largest step) and the waveform table's grid
IREF = 20e-6  # A


def fail(message: str) -> None:
    print(f"lane bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def bits_of(value: int, count: int) -> list[int]:
    return [(value >> index) & 1 for index in range(count)]


def code_sources(table: dict[str, int]) -> list[str]:
    """Each code bit from a DC level through 1 kohm: the logic's output stands behind it."""
    ports = {"PID": 6, "PIE": 6, "PIM": 6, "TD0": 5, "TD1": 5, "TE0": 5, "TE1": 5, "TM": 7}
    lines = []
    for name, count in ports.items():
        for index, bit in enumerate(bits_of(table[name], count)):
            node = f"{name}{index}" if name.startswith(("PI", "TM")) else f"{name}_{index}"
            lines.append(f"vc_{node} c_{node} 0 {'{vdd}' if bit else '0'}")
            lines.append(f"rc_{node} c_{node} {node} 1k")
    return lines


def slice_ports() -> str:
    names = ["PADP", "PADN", "CKI", "CKIB", "CKQ", "CKQB", "IREF", "RSTB"]
    names += [f"{p}{i}" for p in ("PID", "PIE", "PIM") for i in range(6)]
    names += [f"{p}_{i}" for p in ("TD0", "TD1", "TE0", "TE1") for i in range(5)]
    names += [f"TM{i}" for i in range(7)]
    names += [f"{p}Q{i}" for p in ("D0", "D1", "E0", "E1", "M") for i in range(4)]
    return " ".join(names + ["CK250", "VDD", "0"])


VECTORS = (["v(xslice.sip)", "v(xslice.sin)", "v(ck250)", "v(xslice.ckd)", "v(rstb)", "v(iref)", "i(vdd)"]
           + [f"v({p}q{i})" for p in ("d0", "d1", "m") for i in range(4)])


def deck(header: str, netlist: str, out: Path, bits: list[int], table: dict[str, int]) -> str:
    points = farend.levels(bits, T_DATA)
    rstb_rise = T_CLOCK + 5e-9 + table["CKD_DELAY_PS"] * 1e-12 - RSTB_LEAD
    period, width = 1e-9, 0.5e-9 - CLOCK_EDGE

    def clock(name: str, low: str, high: str, delay: float) -> str:
        """A CMOS square through 50 ohm, its first rising edge at delay; it idles at mid-rail
        until 250 ps before, so that the interpolators' AC-coupled pair gates start at their
        running average, as once the clocks have run a while."""
        edge = CLOCK_EDGE
        points = [(0, "{vdd/2}"), (delay - 250e-12, "{vdd/2}"), (delay - 250e-12 + edge, low),
                  (delay, low), (delay + edge, high), (delay + edge + width, high),
                  (delay + 2 * edge + width, low), (delay + period, low)]
        pwl = " ".join(f"{at:.4e} {level}" for at, level in points)
        return f"vck_{name} s_{name} 0 pwl({pwl}) r={delay:.4e}\nrck_{name} s_{name} {name} 50"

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
        clock("CKI", "0", "{vdd}", T_CLOCK), clock("CKQ", "0", "{vdd}", T_CLOCK + 250e-12),
        clock("CKIB", "{vdd}", "0", T_CLOCK), clock("CKQB", "{vdd}", "0", T_CLOCK + 250e-12),
        "* Reset: released through 1 kohm, 100 ps edge, its mid-point RSTB_LEAD before a CKD rising edge",
        f"vrst s_rstb 0 pwl(0 0 {rstb_rise - 50e-12:.4e} 0 {rstb_rise + 50e-12:.4e} {{vdd}})",
        "rrst s_rstb RSTB 1k",
        "* Codes and trims, from the stated table",
        *code_sources(table),
        "* Reference current and supply",
        f"iiref 0 IREF {IREF}",
        "riref IREF 0 100meg",
        "vdd VDD 0 {vdd}",
        f"xslice {slice_ports()} rx_slice",
        "* KLU: the first 20 ns of this deck took 263 s with it and had not ended after 360 s without it",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.3e} {T_STOP:.4e}",
        "linearize " + " ".join(VECTORS),
        f"wrdata {out} " + " ".join(VECTORS),
        "echo lane_deck_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(deck_path: Path, log: Path, folder: Path, what: str) -> str:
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
    text = ngspice(path, folder / "channel_ac.log", folder, "channel's AC run")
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


def dev_inputs(folder: Path, twins: list[str]) -> tuple[Path, Path]:
    """Outside signoff: a typical-corner header and a netlist of built leaves and twins."""
    unknown = [name for name in twins if name not in BLOCKS]
    if unknown:
        fail(f"--twins names blocks that the slice does not have: {', '.join(unknown)}")
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n")
    parts = []
    for name in BLOCKS:
        path = ROOT / ("benches/behavioural" if name in twins else "build/xschem") / f"{name}.spice"
        if not path.is_file():
            fail(f"there is no {path} for block {name}")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return header, netlist


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dev", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--twins", default="", help="blocks to take from their behavioural twins (with --dev)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change one entry of the stated table (with --dev; the pi twin needs PID=0)")
    args = parser.parse_args()
    if args.set and not args.dev:
        fail("--set changes the stated table and is only for --dev runs")
    if args.dev:
        corner = "tt"
        folder = Path(args.dev).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = dev_inputs(folder, [name for name in args.twins.split(",") if name])
        vdd = 1.8
    else:
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            fail(f"{', '.join(missing)} unset: run it through signoff (make lane), or with --dev")
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    table = stated_table(corner, args.set)
    text = netlist.read_text()
    absent = [name for name in BLOCKS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if absent:
        fail(f"the netlist {netlist} lacks the blocks {', '.join(absent)}")

    loss = channel_loss(folder)
    bits = prbs7(SENT)
    out = folder / "lane.txt"
    path = folder / "lane.sp"
    path.write_text(deck(header, netlist, out, bits, table))
    log = ngspice(path, folder / "lane.log", folder, "lane's transient")
    if "lane_deck_done" not in log:
        fail(f"the lane's transient stopped before its end; see {folder / 'lane.log'}")

    try:
        wave = measure.load_table(out, VECTORS)
        t = wave["time"]
        measure.uniform_step(t)
        half = vdd / 2
        reads = read_times(t, wave, vdd)
        nibble = lambda p: measure.read_bits(t, [wave[f"v({p}q{i})"] for i in range(4)], reads, vdd)  # noqa: E731
        d0, d1, mon = nibble("d0"), nibble("d1"), nibble("m")
        found = measure.align(bits, measure.interleave(d0, d1))
        mismatches = int(np.count_nonzero(mon != d0))

        rstb = measure.crossings(t, wave["v(rstb)"], half, "rise")
        ckd = measure.crossings(t, wave["v(xslice.ckd)"], half, "rise")
        if len(rstb) != 1:
            raise MeasureError(f"RSTB rose {len(rstb)} times, not once")
        after = ckd[ckd > rstb[0]]
        if not len(after):
            raise MeasureError("CKD never rose after the reset")
        lead = after[0] - rstb[0]
        if not 200e-12 <= lead <= 320e-12:
            raise MeasureError(f"RSTB rose {lead * 1e12:.0f} ps before CKD, outside the 200 to 320 ps that "
                               "rx_slice asks for: set CKD_DELAY_PS in the table")

        t_from, t_to = eye_window(reads)
        diff = wave["v(xslice.sip)"] - wave["v(xslice.sin)"]
        opening = measure.eye(t, diff, bits, UI, t_from, t_to)
        best = t_from + opening.phase
        offset = ((ckd[(ckd > t_from) & (ckd < t_to)] - best + UI / 2) % UI - UI / 2).mean()
        energy = measure.energy_per_bit(t, wave["i(vdd)"], vdd, wave["v(iref)"], IREF, reads[0] - 4e-9, reads[-1], BIT_RATE)
    except MeasureError as error:
        fail(str(error))

    print(f"channel_loss_db = {loss:.3f}")
    print(f"bits = {found.bits}")
    print(f"errors = {found.errors}")
    print(f"latency_bits = {found.latency}")
    print(f"monitor_bits = {mon.size}")
    print(f"monitor_mismatches = {mismatches}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width:.3f}")
    print(f"eye_bits = {opening.bits}")
    print(f"sample_offset_ps = {offset * 1e12:.1f}")
    print(f"rstb_lead_ps = {lead * 1e12:.1f}")
    print(f"data_code = {table['PID']}")
    print(f"energy_pj_bit = {energy * 1e12:.3f}")


if __name__ == "__main__":
    main()
