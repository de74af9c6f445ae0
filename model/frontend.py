"""The front end's transfer and noise from the pads to the sampler input, at one corner, by ngspice.

Units: Hz, V, A, ohm. The deck (frontend_deck) holds the corner's header and the leaves' netlist
that it is given (a benches/lib/spice.py Corner), the level spice/rx_afe, the sampler and monitor
levels as HELD, and this circuit:

    vsp/vsn (ac +/-0.5 V) -> 50 ohm a side (the channel's termination: its 50 ohm lines)
      -> 100 nF a side (the board caps, which keep the bench's 0 V off the pads' common mode)
      -> 0 V current probes -> PADP/PADN of rx_afe -> SIP/SIN
    SIP/SIN loaded by four samplers and the monitor and the slice's wire load C_WL_SIP/C_WL_SIN,
      read from spice/rx_slice.spice; rx_bias from 20 uA of IREF biases the ctle stages and the
      DACs; its three interpolator outputs go into kit nfet diodes (W=2 L=1), standing for the
      pi's IB diode.
    Samplers: every clock held low (the StrongARM's reset phase), RSTB low, trims at their mid
      codes (16; 64 for the monitor). A latch in evaluation has, at DC, its balanced and
      unstable point, which an AC run cannot use; the evaluating input pair's larger gate
      capacitance (D1 and E1 evaluate while D0 decides) is therefore not counted.
    Each sampler and the monitor as the sampler bench's fixture holds its DUT (HELD;
      benches/lib/sampler_level.py held_subckt, the one implementation of both): its sa, its DAC
      and their wire loads as spice/sampler.spice and spice/monitor.spice hold them, its div4 and
      demux4 as their gate load (every device of theirs whose gate is on CK, CKR or the demux's
      data input QP, its drain, source and bulk on its bulk's rail). The divider is held in reset
      and the demux idles behind the latch: they reach SIP/SIN only through what they load on QP
      and the clock. Their 296 MOS a level, 1480 of the deck's 1891, stand as 30 (the deck 561),
      and ngspice holds about 0.8 MB a MOS instance under the kit's models, whatever its size.
    The levels' ports are joined by name from their .subckt lines (instance()), outputs left
    on nodes of their own, so a level that gains a port needs no change here.

What holding them so changes (the front end's runs by themselves, three at once, on the
schematic leaves of fb13fa9's build/xschem with the headers of model/corners.py: the deck with
the whole levels, as it stood at d0c4f7c and fb13fa9, against this one; peak resident set and CPU
time from benches/lib/spice.py run_measured):

    corner run     peak MB      CPU s        max |dH|/|H|     max |dZ|/|Z|  onoise_total (mV rms)
    tt     AC      1314 -> 455  10.3 -> 2.3  1.9e-5 (20 GHz)  2.6e-8
           .noise  1309 -> 453   6.9 -> 1.7                               1.472578 -> 1.472567
    ss     AC      1314 -> 455  11.5 -> 2.5  8.8e-6 (20 GHz)  1.0e-8
           .noise  1309 -> 453   8.2 -> 2.1                               1.554271 -> 1.554266
    ff     AC      1314 -> 455  10.5 -> 2.0  2.7e-5 (20 GHz)  4.2e-8
           .noise  1309 -> 453   7.5 -> 1.5                               1.399242 -> 1.399227

H at f_dc moved by at most 6.3e-9 (relative), Z_in at f_dc not at the printed digit, the noise
total by at most 1.1e-5 (ff); H's change grows with frequency to its largest at f_max. The whole of
it is the demux's: its data input D enters a transmission gate (no gate on D), so the held level
puts nothing of the demux on QP, where the whole cell put that gate's channel and the latch node
behind it; QP sits at the sampler latch's balanced point in reset (1.132 V on QP and QN at tt). At
tt the deck with the whole div4 and the held demux gave H within 9.4e-9 of the whole deck's, and
the held deck less every gate-load device gave H equal to the held deck's at every printed digit.
The operating point at tt (SIP, SIN, the pads, QP/QN and TRP/TRN of D0 and the monitor, the bias
outputs) was equal at the printed digit; only the supply current fell by the dividers' and demuxes'
own 94 uA (5.015 -> 4.921 mA), which no figure reads. With d0c4f7c's demux4 (144 MOS, its D into a
transmission gate too) the tt runs gave the same figures (H within 1.9e-5, the whole deck 1503 MB).
Bench model at tt (signoff sim signoff/lane.toml model --corner tt, schematic, both trees): its 43
printed figures equal at every printed digit (the eye, noise, drift, CDR and input-match lines;
eye_height_mv 252.01, drift_front_end_ps 24.65; in its stat_eye.json the eye height 252.012753 ->
252.012176 mV, 2.3e-6), its front-end runs at tt, ss and ff 454 to 456 MB against 1310 to 1315 MB.
In the fresh-clone CI run of 48feafb (d0c4f7c's cells, a whole sign-off with the planted ctle
fault's reruns, which it caught) the held front-end runs held 453 to 456 MB and 1.8 to 3.5 CPU s
each, and the model's figures at every corner were those of 18b6ec9's run at the printed digit.

AC (ac_front_end): at f_dc and at the grid's bins up to f_max (model/pulse.py Grid.ac_freqs()),
    H = (V(SIP) - V(SIN)) / (V(PADP) - V(PADN)),   Z_in = (V(PADP) - V(PADN)) / I_d,
    I_d = (I(PADP) - I(PADN)) / 2 (the differential-mode current into the pads).
Noise (noise_front_end): .noise of V(SIP, SIN) over NOISE_BAND (model/stated.py, 1 MHz to
    20 GHz), its integral onoise_total (V rms) the front end's output noise at the sampler
    input, every device's and resistor's, the 50 ohm terminations' included. No KLU: it breaks
    .noise in ngspice; the AC run alone solves with KLU and saves only the vectors it reads
    (AC_ONLY_OPTIONS, AC_SAVE).
Every run's log is checked (benches/lib/spice.py run(): exit code, error lines, done mark), and
a table that is missing, short, garbled or not finite fails with FrontEndError.
"""

from __future__ import annotations

import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import sampler_level  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, Corner  # noqa: E402

from model import stated  # noqa: E402
from model.pulse import GRID, FrontEnd, Grid  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "spice" / "rx_slice.spice"
LEVELS = ("rx_afe", "sampler", "monitor")
# The samplers' levels as the deck holds them (benches/lib/sampler_level.py held_subckt): sa, DAC
# and wire loads as they are, div4 and demux4 as their gate load: level -> the held subckt's name.
HELD = {"sampler": "sampler_held", "monitor": "monitor_held"}
IREF = 20e-6  # A
DONE = "frontend_deck_done"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# One front-end run at a time in a bench's process: a run of the front end with its five
# samplers held about 1.5 GB while it held their whole dividers and demuxes (0.46 GB as HELD:
# the module's docstring), and three model runs each running four at once at the end of a
# sign-off's spec phase ran the machine out of memory (CI takes far longer than its aim of 30
# minutes, attempt 6).
# Any chain of a bench may start one (the blocks' AC and .noise, bench `model`'s drift AC runs at
# ss and ff); they take turns here.
ONE_RUN = threading.Lock()
# An AC run alone (no .noise in its deck, as ac_front_end makes it) solves with KLU and keeps
# only the vectors that its measures read. The AC run at tt (the leaves of build/xschem, alone
# on the machine, /usr/bin/time): 38.3 CPU s and 1.73 GB of maximum RSS with Sparse and every
# vector kept, 37.2 s and 1.52 GB with the save alone, 18.6 s and 1.53 GB with both; H within
# 1e-8 of Sparse's (relative), Z_in and the DC point equal to the printed digit. The 1.5 GB is
# the expanded circuit (321,443 deck lines; 1.48 GB before the first operating point), not the
# vectors. The .noise run keeps Sparse (KLU breaks .noise in ngspice). Those runs held the whole
# dividers and demuxes; the module's docstring has the runs as HELD.
AC_ONLY_OPTIONS = ["* KLU for the AC run alone (model/frontend.py AC_ONLY_OPTIONS)", ".option klu"]
AC_SAVE = "save v(PADP) v(PADN) v(SIP) v(SIN) i(vip) i(vin)"


class FrontEndError(BenchError):
    """The front end's AC or noise run gave nothing usable."""


def level_blocks(levels: tuple[str, ...] = LEVELS) -> list[str]:
    """The leaf cells that the levels instance (the last word of each X line that is not a
    parameter), less the subckts the levels define themselves, and rx_bias, which the deck adds."""
    used, defined = set(), set()
    for name in levels:
        for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if not words:
                continue
            if words[0].lower() == ".subckt":
                defined.add(words[1].lower())
            elif words[0][0].lower() == "x":
                used.add(words[-1].lower())
    return sorted((used - defined) | {"rx_bias"})


def wire_load(path: Path = SLICE) -> dict[str, str]:
    """The sampler input's wire load in rx_slice: {'SIP': value, 'SIN': value} as written."""
    text = Path(path).read_text()
    found = {}
    for side in ("SIP", "SIN"):
        match = re.search(rf"(?im)^\s*C_WL_{side}\s+{side}\s+VSS\s+(\S+)\s*$", text)
        if not match:
            raise FrontEndError(f"{path} holds no C_WL_{side} from {side} to VSS")
        found[side] = match.group(1)
    return found


def ports(level: str) -> list[str]:
    """The ports of the subckt `level` in spice/LEVEL.spice, in order."""
    text = (ROOT / "spice" / f"{level}.spice").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{level}\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise FrontEndError(f"spice/{level}.spice holds no .subckt {level}")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def instance(level: str, name: str, tag: str, joined: dict[str, str]) -> str:
    """An instance of a level (of the held level for a sampler or the monitor: HELD), its ports
    joined by name: `joined` first (port: node), then INP/INN to SIP/SIN, every clock input (CK,
    CKR) held low, RSTB low, VDD, VSS to ground; any other port (SYNC, which only the divider
    reads, or an output) on a node of its own, <tag>_<port>."""
    fixed = {"INP": "SIP", "INN": "SIN", "CK": "CKLOW", "CKR": "CKLOW", "RSTB": "RSTB", "VDD": "VDD", "VSS": "0",
             **joined}
    level_ports = sampler_level.held_ports(ports(level)) if level in HELD else ports(level)
    nodes = [fixed.get(port.upper(), f"{tag}_{port}") for port in level_ports]
    return f"{name} {' '.join(nodes)} {HELD.get(level, level)}"


def _code_lines(prefix: str, count: int, code: int, vdd: float) -> list[str]:
    """One DC level a code bit, through 1 kohm (the logic's output stands behind it)."""
    lines = []
    for index in range(count):
        level = vdd if (code >> index) & 1 else 0.0
        lines += [f"vc_{prefix}{index} c_{prefix}{index} 0 {level:g}", f"rc_{prefix}{index} c_{prefix}{index} {prefix}{index} 1k"]
    return lines


def circuit(corner: Corner) -> list[str]:
    """The circuit's lines (without analyses): header, leaves, levels, sources, loads. A netlist
    that lacks a block raises BenchError."""
    spice.require_blocks(corner.netlist, level_blocks())
    vdd = corner.vdd
    load = wire_load()
    diode = ("sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 "
             "sa=0 sb=0 sd=0 mult=1 m=1")
    lines = [
        "* front end: pads to the sampler input, loaded by the five samplers and the wire load",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *spice.levels("rx_afe"),
        *(line for level, held in HELD.items() for line in sampler_level.held_subckt(level, corner.netlist, held)),
        "* source: +/-0.5 V AC through 50 ohm a side (the channel's termination), board caps, probes",
        "vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac -0.5",
        "rsp sp cp 50", "rsn sn cn 50",
        "cbp cp xp 100n", "cbn cn xn 100n",
        "vip xp PADP dc 0", "vin xn PADN dc 0",
        instance("rx_afe", "xafe", "AFE", {"PADP": "PADP", "PADN": "PADN", "OUTP": "SIP", "OUTN": "SIN",
                                           "IB1": "IB_CTLE1", "IB2": "IB_CTLE2"}),
        "xbias IREF IB_CTLE1 IB_CTLE2 IB_PID IB_PIE IB_PIM IB_TD0 IB_TD1 IB_TE0 IB_TE1 IB_TM VDD 0 rx_bias",
        f"iiref 0 IREF {IREF:g}", "riref IREF 0 100meg",
        "* the interpolators' bias diodes",
        *(f"xd_{name} {name} {name} 0 0 {diode}" for name in ("IB_PID", "IB_PIE", "IB_PIM")),
        "* samplers: clocks low (reset phase), trims at mid code; div4 and demux4 as their gate load",
        "vck ck_s 0 dc 0", "rck ck_s CKLOW 50",
        "vrst rst_s 0 dc 0", "rrst rst_s RSTB 1k",
    ]
    for name in ("D0", "D1", "E0", "E1"):
        lines += _code_lines(f"T{name}_", 5, 16, vdd)
        lines.append(instance("sampler", f"x{name.lower()}", name,
                              {"IB": f"IB_T{name}", **{f"T{i}": f"T{name}_{i}" for i in range(5)}}))
    lines += _code_lines("TM", 7, 64, vdd)
    lines.append(instance("monitor", "xmon", "MON", {"IB": "IB_TM", **{f"M{i}": f"TM{i}" for i in range(7)}}))
    lines += ["* the slice's wire load at the sampler input (spice/rx_slice.spice)",
              f"C_WL_SIP SIP 0 {load['SIP']}", f"C_WL_SIN SIN 0 {load['SIN']}",
              f"vdd VDD 0 {vdd:g}"]
    return lines


def frontend_deck(corner: Corner, folder: Path, grid: Grid = GRID, ac: bool = True, noise: bool = True) -> str:
    """The deck's text: the circuit, an AC run at grid.ac_freqs() (written to ac_dc.txt and
    ac.txt in folder) and a .noise run over stated.NOISE_BAND (its total printed)."""
    freqs = grid.ac_freqs()
    bins = freqs[1:]
    if not np.allclose(np.diff(bins), bins[0], rtol=1e-9):
        raise ValueError("the grid's bins must be uniform")
    lines = circuit(corner)
    if ac and not noise:
        lines += AC_ONLY_OPTIONS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if ac and not noise:
        lines.append(AC_SAVE)
    vectors = "real(h) imag(h) real(z) imag(z)"
    measures = ["let vd = v(PADP) - v(PADN)", "let id = (i(vip) - i(vin)) / 2",
                "let h = (v(SIP) - v(SIN)) / vd", "let z = vd / id"]
    if ac:
        lines += [f"ac lin 1 {freqs[0]:.9e} {freqs[0]:.9e}", *measures, f"wrdata {folder / 'ac_dc.txt'} {vectors}",
                  f"ac lin {len(bins)} {bins[0]:.9e} {bins[-1]:.9e}", *measures, f"wrdata {folder / 'ac.txt'} {vectors}"]
    if noise:
        low, high = stated.NOISE_BAND
        lines += [f"noise v(SIP,SIN) vsp dec 20 {low:.4e} {high:.4e}", "print onoise_total"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path: Path, freqs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """H and Z_in from a wrdata table (frequency, Re h, Im h, Re z, Im z) at freqs."""
    path = Path(path)
    if not path.is_file():
        raise FrontEndError(f"the AC run wrote no table {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FrontEndError(f"the AC table {path} is garbled: {error}") from None
    if data.shape != (len(freqs), 5):
        raise FrontEndError(f"the AC table {path} holds {data.shape} values, not {len(freqs)} rows of 5")
    if not np.all(np.isfinite(data)):
        raise FrontEndError(f"the AC table {path} holds NaN or infinite values")
    if not np.allclose(data[:, 0], freqs, rtol=1e-6):
        raise FrontEndError(f"the AC table {path} is not at the grid's frequencies")
    return data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def _run(corner: Corner, folder: Path, grid: Grid, ac: bool, noise: bool, name: str) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(frontend_deck(corner, folder, grid, ac, noise))
    with ONE_RUN:
        return spice.run(deck, f"front end's {name} run at {corner.name}", DONE)


def ac_front_end(corner: Corner, folder: Path, grid: Grid = GRID) -> FrontEnd:
    """The front end's H and Z_in at the corner, at grid.ac_freqs(), from ngspice's AC run."""
    freqs = grid.ac_freqs()
    _run(corner, folder, grid, True, False, "ac")
    h_dc, z_dc = read_ac(Path(folder) / "ac_dc.txt", freqs[:1])
    h, z = read_ac(Path(folder) / "ac.txt", freqs[1:])
    return FrontEnd(freqs=freqs, h=np.concatenate([h_dc, h]), z_in=np.concatenate([z_dc, z]),
                    source=f"ngspice AC of rx_afe with the five samplers, corner {corner.name} ({folder})")


def read_noise(text: str) -> float:
    """onoise_total (V rms) from the log of a .noise run; missing, not finite or not positive fails."""
    try:
        value = spice.measures(text, ["onoise_total"], "front end's noise run")["onoise_total"]
    except BenchError as error:
        raise FrontEndError(str(error)) from None
    if not np.isfinite(value) or value <= 0:
        raise FrontEndError(f"the front end's output noise is {value}: a .noise run gives a positive figure")
    return value


def noise_front_end(corner: Corner, folder: Path) -> float:
    """The front end's output noise at the sampler input (V rms, integrated over NOISE_BAND)."""
    return read_noise(_run(corner, folder, GRID, False, True, "noise"))
