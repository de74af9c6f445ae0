"""Writes docs/datasheet.md, the receiver slice's datasheet, from one whole sign-off run.

    build/venv/bin/python docs/datasheet.py --run "the fresh-clone CI run of 1234abc" \
        [--signoff build/signoff] [--out docs/datasheet.md]      (or: make datasheet RUN="...")

Generated file: docs/datasheet.md is made by this script and by nothing else. It reads, and
stops (DatasheetError) on any of them missing, empty or garbled:
- for each configuration of signoff/ (lane, pi), signoff's own output of a whole `signoff run`
  under --signoff: report.json (the verdict, each check's status and items, the figures),
  spec/values.csv (each row's value at each corner and mismatch sample, with the netlist it was
  judged on) and spec/table.md (signoff's status of each row);
- each bench's command.log at each corner (spec/BENCH/CORNER/command.log): the figures that
  the bench prints beside the rows ("name = number");
- the project's sources: signoff/NAME.limits.toml (corners, rows, limits), signoff/pending
  (what is not met or not built), the block diagram (README.md's first fenced block), the
  slice's ports (spice/rx_slice.spice's "Ports, in order:" comment), the logic's ports
  (rtl/rx_digital.sv) and its register map (rtl/rx_regs.sv's table of addresses).
It judges nothing: a row's status is the one that signoff's table.md gives it (with what was
simulated beside it where the bench holds the drawn pi), and every value is written as signoff's
values.csv or the bench's log prints it. `.ci/run` makes the datasheet and its plots under build/
from its own run (`make datasheet`), so a run whose outputs the generator cannot read fails.
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("lane", "pi")  # signoff/NAME.toml, in the order the datasheet gives them
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf)$")
# The benches whose figures come from the model or the logic, not from a netlist in ngspice.
SOURCE_OF_BENCH = {
    "model": "model (estimate)",
    "logic": "logic, Icarus, around the model",
    "reset": "logic, Icarus",
    "flow": "logic, the kit's stock OpenROAD flow (sky130hd)",
}
# Figures of bench lane that compare the model (or the scan on it) with the transistor lane.
MODEL_AGAINST_LANE = ("height_error_pct", "width_error_pct", "scan_height_error_pct")
# Figures that count the bits or words a figure was made over.
BITS = {
    "lane.bits": "bits compared in the transistor lane (D0 and D1)",
    "lane.eye_bits": "bits of the ngspice eye at the sampler input",
    "lane.eye_decision_bits": "bits of the eye at D0's and D1's decision instants",
    "lane.monitor_bits": "monitor bits compared with D0's",
    "lane.scan_dwell_bits": "bits a point of the scan on the model (its dwell)",
    "lane.cursor_bits": "samples of the lane's cursor fit (one a UI over its eye's window)",
    "model.det_bits": "bits of the model's noiseless eye",
    "model.cdr_bits": "bits of each CDR run on the model (+300 and -300 ppm with the drift)",
}


class DatasheetError(Exception):
    """An input of the datasheet is missing, empty or garbled."""


@dataclass(frozen=True)
class Row:
    """A row of the specification as a locked limits file states it."""
    config: str
    name: str
    bench: str
    figure: str
    about: str
    unit: str
    limit: str
    stretch: bool
    corners: tuple[str, ...]
    samples: int


@dataclass(frozen=True)
class Value:
    """One line of signoff's values.csv."""
    row: str
    where: str
    value: str
    unit: str
    netlist: str


def read_text(path: Path) -> str:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{path}: empty")
    return text


def limit_text(spec: dict) -> str:
    """The limit in words, as the specification bounds the row ('stated' when it bounds nothing)."""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) if parts else "stated"


def read_limits(config: str) -> tuple[list[dict], list[Row]]:
    """The corners and rows of signoff/CONFIG.limits.toml."""
    path = ROOT / "signoff" / f"{config}.limits.toml"
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = data.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    names = tuple(c["name"] for c in corners)
    rows = []
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise DatasheetError(f"{path}: row {spec['name']}'s figure {spec['figure']!r} is not BENCH.NAME")
        rows.append(Row(config, spec["name"], bench, figure, spec.get("about", spec["name"]), spec.get("unit", ""),
                        limit_text(spec), bool(spec.get("stretch", False)), tuple(spec.get("corners", names)),
                        int(spec.get("samples", 0))))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]]")
    return corners, rows


def read_values(path: Path) -> list[Value]:
    """signoff's spec/values.csv: a header and a line a row, corner and sample."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {lines[0]} is not {VALUES_HEADER}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        value = Value(*(field.strip() for field in line))
        if not NUMBER.match(value.value):
            raise DatasheetError(f"{path}:{number}: value {value.value!r} of {value.row} is not a number")
        values.append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_table(path: Path) -> dict[str, str]:
    """signoff's spec/table.md: each row's text (its `about`) and signoff's status of it."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or not all(set(c) <= set("-: ") for c in cells[1]):
        raise DatasheetError(f"{path}: not signoff's table (header {TABLE_HEADER})")
    status = {}
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER) or not row[-1]:
            raise DatasheetError(f"{path}:{number}: {len(row)} cells, not {len(TABLE_HEADER)} with a status")
        status[row[0]] = row[-1]
    return status


def read_report(path: Path) -> dict:
    """signoff's report.json: the verdict, the checks and the figures."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def read_figures(path: Path) -> dict[str, str]:
    """A bench's command.log: its 'name = number' lines (a line 'name = text' is garbled)."""
    figures = {}
    for line in read_text(path).splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            if not NUMBER.match(found.group(2)):
                raise DatasheetError(f"{path}: figure {found.group(1)} = {found.group(2)!r} is not a number")
            figures[found.group(1)] = found.group(2)
    if not figures:
        raise DatasheetError(f"{path}: no 'name = number' line")
    return figures


def fenced_block(path: Path, after: str = "") -> str:
    """The first ``` block of a file (after a line starting with `after`)."""
    text = read_text(path)
    if after:
        start = text.find(after)
        if start < 0:
            raise DatasheetError(f"{path}: no {after!r}")
        text = text[start:]
    found = re.search(r"^```[a-z]*\n(.*?)^```", text, re.S | re.M)
    if not found:
        raise DatasheetError(f"{path}: no fenced block")
    return found.group(1).rstrip()


def comment_block(path: Path, first: str, comment: str, stop: re.Pattern) -> list[str]:
    """The comment lines of a file from the one holding `first` to the last before `stop`
    matches, their comment mark taken off."""
    lines = read_text(path).splitlines()
    start = next((k for k, line in enumerate(lines) if first in line), None)
    if start is None:
        raise DatasheetError(f"{path}: no comment {first!r}")
    out = []
    for line in lines[start:]:
        if not line.startswith(comment) or (out and stop.match(line[len(comment):])):
            break
        out.append(line[len(comment):].rstrip())
    if len(out) < 2:
        raise DatasheetError(f"{path}: the comment from {first!r} is empty")
    return out


def logic_ports(path: Path) -> list[tuple[str, str, str]]:
    """rx_digital's ports: (name, direction, width) from its module header."""
    text = read_text(path)
    header = re.search(r"^module rx_digital\b.*?\(\n(.*?)^\);", text, re.S | re.M)
    if not header:
        raise DatasheetError(f"{path}: no module rx_digital header")
    ports = []
    for line in header.group(1).splitlines():
        code = line.partition("//")[0]
        if not code.strip():
            continue
        found = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*$", code)
        if not found:
            raise DatasheetError(f"{path}: port line not read: {line.strip()!r}")
        width = found.group(2) or "1"
        ports.append((found.group(3), found.group(1), width))
    return ports


def pending_rows(path: Path) -> list[tuple[str, str]]:
    """signoff/pending: (key, reason) a row; comments and blank lines skipped."""
    rows = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}: row {key!r} gives no reason")
            rows.append((key, reason.strip()))
    return rows


def read_config(config: str) -> dict:
    """signoff/CONFIG.toml, the configuration itself (not its locked limits)."""
    path = ROOT / "signoff" / f"{config}.toml"
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def drawn_cells(config: str) -> dict[str, list[str]]:
    """signoff/CONFIG.toml: for each bench, the drawn cells it holds (a [[cell]] with a layout),
    which signoff hands to it extracted whatever the row's netlist column says of the rest."""
    data = read_config(config)
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    return {bench["name"]: sorted(drawn & set(bench.get("cell", []))) for bench in data.get("bench", [])}


# A drawn cell's `parasitics` in signoff/CONFIG.toml ("c" unless it says otherwise), in words.
PARASITICS = {"c": "capacitance", "rc": "resistance and capacitance"}


def extraction_of(config: str) -> dict[str, str]:
    """signoff/CONFIG.toml: each drawn cell's extraction in words ('capacitance' for "c")."""
    path = ROOT / "signoff" / f"{config}.toml"
    out = {}
    for cell in read_config(config).get("cell", []):
        if "layout" in cell:
            kind = cell.get("parasitics", "c")
            if kind not in PARASITICS:
                raise DatasheetError(f"{path}: cell {cell['name']}'s parasitics {kind!r} is not one of {sorted(PARASITICS)}")
            out[cell["name"]] = PARASITICS[kind]
    return out


ON_SCHEMATIC = "on the schematic"


def status_text(status: str, drawn: list[str] = (), extraction: dict[str, str] | None = None) -> str:
    """signoff's status of a row as its table.md gives it; where it says 'on the schematic' and
    the row's bench holds drawn cells (which signoff hands to it extracted), what the bench
    simulated stands beside it: 'met on the schematic; simulated: schematic leaves, the pi
    extracted (capacitance)'. Any other status is left as signoff wrote it."""
    if not drawn or ON_SCHEMATIC not in status:
        return status
    extraction = extraction or {}
    cells = ", ".join(f"the {cell} extracted ({extraction.get(cell, PARASITICS['c'])})" for cell in drawn)
    return f"{status}; simulated: schematic leaves, {cells}"


def source_of(row: Row, netlists: set[str], drawn: list[str] = ()) -> str:
    """Where a row's figure comes from: the model, the logic or the netlists ngspice ran (with
    the drawn cells that its bench holds, extracted, beside schematic leaves)."""
    if row.bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[row.bench]
    kinds = ", ".join(sorted(netlists)) or "?"
    if drawn and netlists == {"schematic"}:
        kinds = f"schematic leaves, {', '.join(drawn)} extracted"
    if row.bench == "lane" and row.figure in MODEL_AGAINST_LANE:
        return f"model against transistors ({kinds})"
    return f"transistors ({kinds})"


def corner_cells(values: list[Value], corners: tuple[str, ...]) -> tuple[dict[str, str], str]:
    """A row's value at each corner, and its mismatch samples in words (count, least, greatest)."""
    at = {v.where: v.value for v in values if v.where in corners}
    samples = [v for v in values if v.where not in corners]
    if not samples:
        return at, ""
    numbers = sorted(float(v.value) for v in samples)
    where = sorted({v.where.split(" sample")[0] for v in samples})
    return at, f"{len(samples)} samples at {', '.join(where)}: {numbers[0]:g} to {numbers[-1]:g}"


@dataclass
class Run:
    """One configuration's whole sign-off run."""
    config: str
    corners: list[dict]
    rows: list[Row]
    report: dict
    values: dict[str, list[Value]]
    status: dict[str, str]
    figures: dict[tuple[str, str], dict[str, str]]  # (bench, corner) -> figures


def read_run(top: Path, config: str) -> Run:
    """A configuration's run under `top` (build/signoff/CONFIG): every row with a value and a status."""
    corners, rows = read_limits(config)
    folder = top / config
    report = read_report(folder / "report.json")
    values: dict[str, list[Value]] = {}
    for value in read_values(folder / "spec" / "values.csv"):
        values.setdefault(value.row, []).append(value)
    status = read_table(folder / "spec" / "table.md")
    known = {row.name for row in rows}
    for name in values:
        if name not in known:
            raise DatasheetError(f"{folder}: values.csv's row {name!r} is no row of signoff/{config}.limits.toml")
    for row in rows:
        if row.name not in values:
            raise DatasheetError(f"{folder}: row {row.name} has no value in values.csv")
        if row.about not in status:
            raise DatasheetError(f"{folder}: row {row.name} ({row.about!r}) has no line in table.md")
    figures = {}
    names = [c["name"] for c in corners]
    for bench in sorted({row.bench for row in rows}):
        found = [c for c in names if (folder / "spec" / bench / c / "command.log").is_file()]
        if not found:
            raise DatasheetError(f"{folder}: bench {bench} left no command.log at any corner")
        for corner in found:
            figures[bench, corner] = read_figures(folder / "spec" / bench / corner / "command.log")
    return Run(config, corners, rows, report, values, status, figures)


def md_table(header: list[str], rows: list[list[str]]) -> list[str]:
    clean = lambda cell: str(cell).replace("|", "/").replace("\n", " ")  # noqa: E731
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(clean(c) for c in row) + " |" for row in rows]


def check_lines(report: dict) -> list[str]:
    """Each check of a report: its status, and the text of any item that did not pass."""
    out = []
    for name, check in report["checks"].items():
        line = f"- {name}: {check.get('status', '?')}"
        failed = [i for i in check.get("items", []) if i.get("status") != "pass"]
        if failed:
            line += "; " + "; ".join(f"{i.get('name')}: {i.get('status')} ({i.get('text', '')})" for i in failed)
        out.append(line)
    for name in report.get("not_run", []):
        out.append(f"- {name}: not run")
    return out


# Bench lane's power groups (benches/lane/block_power.py), in the order of its lines.
POWER_GROUPS = (
    ("afe", "front end: pads and ESD, termination, ctle 1 and 2"),
    ("bias", "bias mirrors (rx_bias), on the common supply: the whole supply less the meters"),
    ("pi_d", "data interpolator"),
    ("pi_e", "edge interpolator"),
    ("pi_m", "monitor interpolator"),
    ("samplers", "data and edge samplers D0, D1, E0, E1, each with its trim DAC, divider and demux"),
    ("monitor", "monitor path: its sampler, threshold DAC, divider and demux"),
    ("rest", "the rest: IREF's input power"),
)
# Bench model's input match (model/input_match.py): its frequency tags in MHz, in words.
MATCH_FREQS = (("100", "100 MHz"), ("500", "500 MHz"), ("1000", "1 GHz (Nyquist)"), ("2000", "2 GHz"))


def bench_figure(run: Run, bench: str, corner: str, name: str) -> str:
    """A figure that a bench's log at a corner must print: DatasheetError if it does not."""
    value = run.figures.get((bench, corner), {}).get(name)
    if value is None:
        raise DatasheetError(f"bench {bench}'s log at {corner} prints no {name}")
    return value


def bench_corners(run: Run, bench: str) -> list[str]:
    names = [c["name"] for c in run.corners if (bench, c["name"]) in run.figures]
    if not names:
        raise DatasheetError(f"bench {bench} left no log in this run")
    return names


def section(title: str, words: list[str], header: list[str], rows: list[list[str]]) -> list[str]:
    return [f"## {title}", "", *words, "", *md_table(header, rows), ""]


def corner_rows(run: Run, bench: str, cells) -> tuple[list[str], list[list[str]]]:
    """The corners of a bench's logs and a row for each (label, cell) of cells: the label, then
    cell(figure) at each corner, figure(name) being that corner's printed figure (bench_figure:
    DatasheetError where the log does not print it)."""
    names = bench_corners(run, bench)
    return names, [[label] + [cell(lambda name, c=c: bench_figure(run, bench, c, name)) for c in names]
                   for label, cell in cells]


def lane_kinds(run: Run) -> str:
    """What bench lane simulates: the schematic leaves, with the drawn cells extracted."""
    drawn = drawn_cells(run.config).get("lane", [])
    return f"schematic leaves, {', '.join(drawn)} extracted" if drawn else "schematic leaves"


def power_section(run: Run, run_name: str) -> list[str]:
    """Power by block: bench lane's power_<group>_uw and share_<group>_pct at each corner, and the
    whole (power_total_uw, energy_pj_bit)."""
    cells = [(what, lambda f, g=group: f"{f(f'power_{g}_uw')} uW, {f(f'share_{g}_pct')} %")
             for group, what in POWER_GROUPS]
    cells.append(("whole slice (energy per bit at 2 Gb/s)",
                  lambda f: f"{f('power_total_uw')} uW, {f('energy_pj_bit')} pJ/bit"))
    names, rows = corner_rows(run, "lane", cells)
    return section("Power by block", [
        "Each block's mean supply power and its share of the slice's whole, over the window of",
        "energy_pj_bit, in bench lane's transient (PRBS7 at 2 Gb/s through the channel, the whole",
        "slice in ngspice at the logic's codes), each block's supply pin fed through a 0 V meter of",
        "its own but the bias's (benches/lane/block_power.py); transistors",
        f"({lane_kinds(run)}); from {run_name}."], ["block"] + names, rows)


def impedance_cell(f, tag: str) -> str:
    """Z at a frequency tag as re +/- j|im| ohm with its return loss, from figure getter f."""
    imag = f(f"zin_{tag}mhz_im_ohm")
    sign = "-" if imag.startswith("-") else "+"
    return f"{f(f'zin_{tag}mhz_re_ohm')} {sign} j{imag.lstrip('+-')} ohm, {f(f'return_loss_{tag}mhz_db')} dB"


def impedance_section(run: Run, run_name: str) -> list[str]:
    """Input impedance: bench model's zin_<f>mhz_re_ohm, _im_ohm and return_loss_<f>mhz_db at
    each corner, and the worst return loss up to Nyquist."""
    cells = [(words, lambda f, tag=tag: impedance_cell(f, tag)) for tag, words in MATCH_FREQS]
    cells.append(("worst from DC to 1 GHz",
                  lambda f: f"{f('return_loss_worst_db')} dB at {f('return_loss_worst_mhz')} MHz"))
    names, rows = corner_rows(run, "model", cells)
    return section("Input impedance", [
        "The differential input impedance at the pads and the return loss against 100 ohm,",
        "20 log10 |(Z - 100) / (Z + 100)|, from bench model's AC run of the front end's schematic",
        "(pads, termination, ctle 1 and 2, loaded by the five samplers held in reset: clocks low),",
        "ngspice; Z between the model grid's bins (24.4 MHz apart) taken linearly",
        f"(model/input_match.py); from {run_name}."], ["frequency"] + names, rows)


CURSORS = (("pre1", "h-1, the pre-cursor"), ("main", "h0, the main cursor"), ("post1", "h1"), ("post2", "h2"),
           ("post3", "h3"))


def cursor_section(run: Run, run_name: str) -> list[str]:
    """The model's cursors against the lane's: bench lane's cursor_<k>_lane_mv and
    cursor_<k>_model_mv at each corner, the main cursor's and first post-cursor's error."""
    cells = [(words, lambda f, k=k: f"{f(f'cursor_{k}_lane_mv')} / {f(f'cursor_{k}_model_mv')} mV")
             for k, words in CURSORS]
    cells.append(("main cursor, first post-cursor: model against lane",
                  lambda f: f"{f('cursor_main_error_pct')} %, {f('cursor_post1_error_pct')} %"))
    cells.append(("lane samples fitted, the fit's residual",
                  lambda f: f"{f('cursor_bits')}, {f('cursor_lane_residual_mv')} mV rms"))
    names, rows = corner_rows(run, "lane", cells)
    return section("Cursors: the model against the lane", [
        "The pulse's cursors at the sampler input (h_k, k UIs after the main cursor: half the swing a",
        "lone bit adds k UIs later), fitted by least squares on the bits sent (benches/lib/measure.py",
        f"cursors) to the lane's ngspice waveform at its eye's best phase (transistors: {lane_kinds(run)})",
        "and to the model's noiseless waveform of the same bits at its own eye's best phase (model),",
        f"lane / model; from {run_name}."], ["cursor"] + names, rows)


def write(runs: list[Run], run_name: str) -> str:
    lane = runs[0]
    names = [c["name"] for c in lane.corners]
    out = [
        "# Datasheet: vernier scan receiver slice, 2 Gb/s NRZ, SKY130",
        "",
        f"Generated by docs/datasheet.py from {run_name}: signoff's report.json, spec/values.csv and",
        "spec/table.md of each configuration's whole `signoff run`, each bench's log at each corner,",
        "and the project's own sources (the limits, signoff/pending, the ports, the register map).",
        "Do not edit it by hand: run `make datasheet RUN=...` on a whole run.",
        "",
        "## What it is",
        "",
        "A half-rate NRZ receiver slice for 2 Gb/s over a board trace and a short cable, on SKY130",
        "at 1.8 V, from the pads to five nibbles at 250 MHz and, with its logic, a 16-bit word at",
        "125 MHz. A fifth, monitor sampler with its own phase interpolator and a 7-bit threshold",
        "DAC lets the logic scan the eye while data flows. Analog leaves are transistor-level",
        "schematics; the phase interpolator with its output buffer is drawn, and every bench that",
        "holds it simulates its extracted netlist (capacitance). Figures of the model are",
        "estimates, with the noise and jitter that they assume given below. A short transistor",
        "run proves no low error rate: the bits simulated are given with each figure.",
        "",
        "## Sign-off of this run",
        "",
    ]
    for run in runs:
        out.append(f"signoff/{run.config}.toml: SIGNOFF {run.report['verdict']}")
        out += check_lines(run.report)
        out.append("")
    out += ["## Block diagram", "", "```", fenced_block(ROOT / "README.md"), "```", "",
            "## Operating conditions", "",
            "Supply 1.8 V +/-5 %, junction 0 to 100 C. Every binding row holds at each corner:", ""]
    out += md_table(["corner", "process", "VDD (V)", "temperature (C)", "resistors", "capacitors"],
                    [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical"),
                      c.get("cap", "typical")] for c in lane.corners])
    out += ["", "## Ports", "", "The analog slice (spice/rx_slice.spice):", "", "```"]
    out += comment_block(ROOT / "spice" / "rx_slice.spice", "Ports, in order:", "*", re.compile(r"^\s*$"))
    out += ["```", "", "The logic (rtl/rx_digital.sv), its ports' widths from its module header and their", "meaning from its comment:", ""]
    out += md_table(["port", "direction", "width"], [list(p) for p in logic_ports(ROOT / "rtl" / "rx_digital.sv")])
    out += ["", "```"]
    out += comment_block(ROOT / "rtl" / "rx_digital.sv", "Ports (rx_slice's names", "//", re.compile(r"^\s*$"))
    out += ["```"]
    out += ["", "The register map (rtl/rx_regs.sv):", "", "```"]
    out += comment_block(ROOT / "rtl" / "rx_regs.sv", "addr  name", "//", re.compile(r"^\s*$"))
    out += ["```", ""]
    out += ["## The specification's rows at every corner", "",
            "Each value as signoff's values.csv gives it, at each corner and over the fixed-seed",
            "mismatch samples; the status is signoff's. A row marked stretch or stated gates nothing.",
            "Where signoff's status says \"on the schematic\" of a bench that holds the drawn pi, what",
            "that bench simulated stands beside it: schematic leaves with the pi extracted.", ""]
    table = []
    for run in runs:
        drawn = drawn_cells(run.config)
        extraction = extraction_of(run.config)
        for row in run.rows:
            values = run.values[row.name]
            at, samples = corner_cells(values, tuple(names))
            kind = "stretch" if row.stretch and row.limit != "stated" else ("stated" if row.limit == "stated" else "binding")
            table.append([row.name, row.about, source_of(row, {v.netlist for v in values}, drawn.get(row.bench, [])), kind,
                          row.limit if row.limit == "stated" else f"{row.limit} {row.unit}".strip()]
                         + [at.get(c, "") for c in names]
                         + [samples, status_text(run.status[row.about], drawn.get(row.bench, []), extraction)])
    out += md_table(["row", "what", "source", "kind", "limit"] + names + ["mismatch", "status"], table)
    out += ["", "## Bits and words simulated", ""]
    bits = []
    for key, what in BITS.items():
        bench, name = key.split(".")
        cells = [lane.figures.get((bench, c), {}).get(name, "") for c in names]
        if not any(cells):
            raise DatasheetError(f"no bench log of this run prints {key}")
        bits.append([what, key] + cells)
    out += md_table(["what", "figure"] + names, bits)
    pi = next((run for run in runs if run.config == "pi"), None)
    out += ["", "## The drawn block", ""]
    if pi is None or "pi.area_um2" not in pi.report["figures"]:
        raise DatasheetError("the pi's run gives no pi.area_um2")
    out.append(f"The phase interpolator with its CMOS output buffer (layout/pi.tcl): "
               f"{float(pi.report['figures']['pi.area_um2']):,.0f} um2 (signoff's pi.area_um2); its DRC, LVS "
               "and extraction are the checks of signoff/pi.toml above.")
    out += ["", *power_section(lane, run_name), *impedance_section(lane, run_name), *cursor_section(lane, run_name)]
    out += ["## Figures the benches print beside the rows", "",
            "Each bench's 'name = number' lines at each corner of this run, as its header defines",
            "them (the lane bench's in benches/lane/run_lane.py, the pi bench's in benches/pi/run_pi.py,",
            "the sampler's and monitor's in benches/sampler/run_sampler.py); a blank cell: the bench did",
            "not run at that corner.", ""]
    for run in runs:
        for bench in sorted({b for b, _ in run.figures}):
            corners = [c for c in names if (bench, c) in run.figures]
            keys = sorted({k for c in corners for k in run.figures[bench, c]})
            out += [f"Bench {bench} of signoff/{run.config}.toml:", ""]
            out += md_table(["figure"] + corners, [[k] + [run.figures[bench, c].get(k, "") for c in corners] for k in keys])
            out.append("")
    out += ["## Not met or not built", "",
            "signoff/pending as this run printed it: every row not met and every part not built yet.", ""]
    out += md_table(["item", "why"], [list(r) for r in pending_rows(ROOT / "signoff" / "pending")])
    out += ["", "## Plots", "",
            "The ngspice eye at the sampler input at each corner, above the eye scan's map made on the",
            "model by the logic's rx_scan at the same node and corner, on the same axes (time after D0's",
            "decision in UI, from the model's interpolator phase table; mV about the monitor's trimmed",
            "zero, from its threshold table), made by benches/lane/plot_scan.py from bench lane's",
            f"scan_map.json and lane.txt of {run_name} (`make datasheet`):", "",
            "![ngspice eyes and the scan's eye maps](eye_scan.png)", "",
            "The model's statistical eye at each corner, an estimate with the noise and jitter that each plot states",
            "as bench model printed them: its bathtub at the decision threshold, with the timing margin at 1e-12",
            "that row model_timing_margin reads, and its BER contours over the sampling phase and the threshold,",
            f"made by model/plot_stat_eye.py from bench model's stat_eye.json and log of {run_name}:", "",
            "![bathtubs of the model's statistical eye](bathtub.png)",
            "![BER contours of the model's statistical eye](ber_contour.png)", "",
            "Each fixed-seed mismatch sample's input-referred offset at tt, schematic, before the trim search",
            "(signed) and after it (magnitude), for the data sampler and the monitor, with the 10 mV limit and",
            "the trim's reach at the corners, made by benches/sampler/plot_offset.py from values.csv and the",
            f"samples' logs of {run_name}:", "", "![sampler and monitor offsets before and after trim](sampler_offset.png)",
            "",
            "The interpolator's INL against its code at each corner, its extracted layout (bench pi of",
            f"signoff/lane.toml in {run_name}) against its schematic (the same bench's table, made out of CI",
            "by `make pi-inl-schematic` into pi_inl_schematic.json, which names its commit), with the row's",
            "limit, made by benches/pi/plot_inl.py (`make datasheet`):", "",
            "![INL of the interpolator, schematic and extracted](pi_inl.png)", "",
            "Made by `make docs RUN=...` and `make layout-png` (each plot names the run that made it): the",
            "channel's loss by channel/plot_loss.py from channel/channel.sp; the eye at the sampler input at tt,",
            "with the bits it was measured over, by benches/lane/plot_eye.py from bench lane at tt, and the CDR's",
            "training trace on the model at tt, +300 ppm, by tb/train.py's cdr_run in bench model at tt,",
            "captioned by benches/lane/caption.py (both from the fresh-clone CI run of c2b049d, the pi",
            "extracted); the drawn pi's layout by layout/render.py from the layout that `make layout` builds:", "",
            "![channel loss](channel_loss.png)", "![eye at the sampler input, tt](eye_tt.png)",
            "![training trace of the CDR on the model](training_trace.png)",
            "![layout of the drawn interpolator](pi_layout.png)", "",
            "The CDR's jitter tolerance, an estimate on the model with the logic's loop in Icarus, made by",
            "`make jtol` out of CI (jtol.md gives its run, the bits a point and the noise and jitter it",
            "assumes):", "", "![jitter tolerance of the CDR on the model](jtol.png)", ""]
    out += ["## Notes", ""]
    for title, text in NOTES:
        out += [f"### {title}", "", *text.strip().splitlines(), ""]
    return "\n".join(out)


# The datasheet's notes: how some rows are made and what they assume, each figure with its run
# (text, written as it stands).
NOTES = (
    ("The model's rows (model_noise, model_rj, model_eye_height, model_timing_margin)", """
The model's figures (bench `model`, `signoff sim signoff/lane.toml model`) are estimates at a BER
of 1e-12 and assume (model/stated.py gives each source and run; each is one figure for every
corner, the largest of tt, ss and ff where measured): Gaussian noise, the front end's .noise
integrated from 1 MHz to 20 GHz in root-sum-square with 1.78 mV rms of sampler input noise (the
input and trim pairs' noise, kT/C and the trim DAC referred through the integration phase,
benches/blocks/sa_noise.py at ss, schematic; `make sampler-noise`, not in CI); 1.5 ps rms of
random jitter (stated, not simulated: 1.0 ps of the clock source, 0.5 ps of the interpolator,
1.0 ps of the far end's transmitter); deterministic jitter from the interpolator's phase table
(its largest step, as the bang-bang dither, or the pi bench's stated excursion of a step across
a quadrant where larger, and its INL), convolved with the far end's 8 ps peak to peak (a
transmitter's DCD and DDJ as the Open-SERDES Tutorial, Chapter 14: The Open-SERDES Architecture,
section "Block specifications", budgets it for its serializer: an assumption), +/-9.75 ps of the
interpolator's delay under 10 mV peak of supply ripple (an assumption, times the drawn pi's
0.975 ps/mV at ss) and D1's instant 5.3 ps from D0's plus one UI (the drawn pi's OUTB against
OUT at ss); a residual offset of one trim step with 4.82 mV of decision-dependent kick-back
beside it, both at their bound (benches/blocks/sa_kick_tb.sp at ss, schematic); and one phase
step of CDR tracking error.

The README's model rows are the fresh-clone CI run of cd05744's, with these terms (c2b049d's,
with 1.0 mV of sampler noise, 1.12 ps of random jitter and none of the four bounded terms, gave
0.675 / 0.620 / 0.720 UI of timing margin at tt / ss / ff). Bench model at tt on a80400f
(`signoff sim signoff/lane.toml model --corner tt`, the pi extracted, 3.3 minutes) gives a timing
margin of 0.541 UI (c2b049d: 0.675 UI; 0.629 UI from the same run's blocks with the earlier
assumptions and the 45.3 ps excursion, model/run.py outside the bench), a statistical eye of
252 mV, 2.31 mV rms of noise (1.47 mV of it the front end's) and 1.5 ps rms of random jitter,
all estimates at 1e-12; of the 0.088 UI, the supply ripple's term takes 0.038 and the kick-back
0.016. The drift ramp is the slow-to-fast shift measured in the same run: 24.7 ps of the front
end's pulse peak and 12.4 ps of the sampler's aperture in 247f923's tt run (12.1 ps in its ss and
ff runs, whose own corner's aperture comes from their block runs: the two sessions' searches end
within their brackets).
"""),
    ("The drawn block", """
The drawn interpolator with its output buffer (layout/pi.tcl, `make layout`; pi_layout.png):
201.8 x 133.2 um (26,915 um2, signoff's pi.area_um2 in the fresh-clone CI run of c2b049d), 559
devices, all from the kit's generators, every track and riser placed where the script says (no
router). Along the bottom the 16 unit slices in centre-out order with a dummy at each end; a p-tap
guard strip on VSS; the 18 static registers in four rows, each over its unit, right under the
clock buffers, CKR and CKRB in one channel; the pairs, quadrant muxes and output buffers; the
bias, load and feedback resistors and the MIMs on top, with two decoupling MIMs; X on the left, Y
its mirror image on the right, cells turned sideways, so every twin net lies within 2.5 % of its
twin's capacitance and the buffer's nets couple 3.05 fF into the pair gates, muxes and clock
inputs (benches/blocks/pi_wires.py on the extraction). `signoff extract signoff/pi.toml pi`:
Magic's DRC 0, LVS matched; the planted layout fault (tests/faults/pi_layout_tx_strap.patch:
every unit's X switch drain on its own C node instead of the TX strap) builds and fails LVS. The
pi bench on the extracted pi (`signoff sim signoff/pi.toml pi --corner C`, at 6ad3c31): INL
2.61 / 4.95 / 3.47 deg at tt / ss / ff, 0 wrong edges on OUT and OUTB, IDD 2.51 mA at tt, code 0
616.3 ps after CKI at tt (783.1 at ss); the aims of 3.5 deg at ss and 1.7 mA at tt are not met
(signoff/pending). The registers and the layout: xschem/pi.sch's header,
docs/failures/pi-layout-channel-router.md and the notes it names.
"""),
    ("Planted faults", """
Each planted fault (tests/faults) is caught in CI by the row or check it names in
signoff/lane.toml or signoff/pi.toml, each rerun making every simulation it reads (the fault
phase of the CI run of b977c5e): sa_dac5's top bit of half its weight (sampler_trim_span, 30.8 mV
at ff against 40), the phase detector's sign reversed (logic_bench, 20 failed checks), ctle stage
2 wired to the pads' side (model_timing_margin, 0.055 UI at ff against the row's 0.15), and in
the drawn pi's script every unit's X switch drain on its own slice's net instead of the TX bus
(lvs).
"""),
)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made --signoff, in words")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "docs" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(args.signoff, config) for config in CONFIGS]
        text = write(runs, args.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: {args.out} from {args.signoff} ({args.run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
