"""The interpolator's phase tables of a run of signoff/lane.toml's bench pi (run_pi.py --table,
one upward turn at each corner), read and checked; and the data file of the schematic pi's
tables (docs/pi_inl_schematic.json), written from such a run and read back.

    build/venv/bin/python benches/pi/inl_data.py RUN_FOLDER OUT.json --command "make pi-inl-schematic"

RUN_FOLDER is signoff's out folder of the run (`signoff sim signoff/lane.toml pi --schematic
--corner tt,ss,ff --out RUN_FOLDER`, or build/signoff/lane of a whole `signoff run`): it holds
spec/pi/CORNER/phase_table.txt (code, OUT rising after CKI rising in ps, written by
run_pi.table_run) at tt, ss and ff, beside cells.spice, the netlist that signoff gave the bench
there, whose header names each cell it holds ("* pi" for the schematic pi, "* pi, extracted by
Magic" for its layout's extraction); a corner whose pi is not the one asked for is refused.

Generated file: OUT.json is made by this script alone. It holds, at each corner, the 64 delays
(ps) of the table as phase_table.txt gives them, the INL of each code (deg,
pimeasure.inl_by_code_deg) and the table's figures (run_pi.table_figures), with the command,
the commit and the netlist that made them. A missing or garbled table, netlist or data file
fails (InlDataError; exit 1).
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pimeasure  # noqa: E402
import run_pi  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff")
ROW = "pi_inl"  # the row of signoff/lane.limits.toml that the INL is judged by
PI_NOTE = re.compile(r"^\*\s*pi(?:,\s*(.*?))?\s*$", re.MULTILINE)  # signoff's line naming the pi in cells.spice
RECORD_KEYS = ("delays_ps", "inl_by_code_deg", "figures")
HEADER_KEYS = ("generated_by", "command", "commit", "netlist", "corners")
NUMBERS = re.compile(r"\[\s+([^\[\]{}]*?)\s+\]")  # a list of numbers, written on one line


class InlDataError(Exception):
    """A phase table, a run's values.csv or the data file is missing or garbled."""


def read_phase_table(path: Path) -> np.ndarray:
    """The 64 delays (s) of a phase_table.txt: two columns, the codes 0..63 in order and the
    delay in ps, '#' lines a header."""
    path = Path(path)
    if not path.is_file():
        raise InlDataError(f"no phase table at {path} (bench pi of signoff/lane.toml writes it)")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InlDataError(f"{path}: {error}") from None
    if rows.shape != (pimeasure.CODES, 2) or not np.array_equal(rows[:, 0], np.arange(pimeasure.CODES)):
        raise InlDataError(f"{path}: not the codes 0..63 in order, each with one delay")
    if not np.all(np.isfinite(rows[:, 1])):
        raise InlDataError(f"{path}: a delay is not a number")
    return rows[:, 1] * 1e-12


def corner_netlist(folder: Path) -> str:
    """Which pi the bench simulated in a corner's folder: "schematic" or "extracted", as the
    header of the netlist that signoff gave it (cells.spice) names it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise InlDataError(f"no {path}: not a corner of a signoff run of bench pi")
    note = PI_NOTE.search(path.read_text())
    if note is None:
        raise InlDataError(f"{path} names no pi in its header")
    if note.group(1) is None:
        return "schematic"
    if note.group(1).startswith("extracted"):
        return "extracted"
    raise InlDataError(f"{path} names its pi '{note.group(0)}': neither its schematic nor its extraction")


def run_tables(run_folder: Path, netlist: str) -> dict[str, np.ndarray]:
    """The phase table (64 delays, s) at each of CORNERS of a run of bench pi, each checked to
    stand on `netlist` ("schematic" or "extracted") by the corner's cells.spice."""
    tables = {}
    for corner in CORNERS:
        folder = Path(run_folder) / "spec" / "pi" / corner
        table = read_phase_table(folder / "phase_table.txt")
        simulated = corner_netlist(folder)
        if simulated != netlist:
            raise InlDataError(f"{folder}: the bench simulated the {simulated} pi, not the {netlist}")
        tables[corner] = table
    return tables


def corner_record(table) -> dict:
    """A corner of the data file: the table's delays (ps), each code's INL (deg) and its figures."""
    try:
        figures = run_pi.table_figures(table)
        inl = pimeasure.inl_by_code_deg(table, run_pi.PERIOD)
    except MeasureError as error:
        raise InlDataError(str(error)) from None
    return {"delays_ps": [round(float(d) * 1e12, 3) for d in table],
            "inl_by_code_deg": [round(float(e), 4) for e in inl],
            "figures": {name: float(value) for name, value in figures.items()}}


def source_commit() -> str:
    """HEAD's hash, with a note where the tree differs from it."""
    def git(*args: str) -> str:
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    try:
        head, changes = git("rev-parse", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise InlDataError(f"git gives no commit: {error}") from None
    return head + (" with uncommitted changes" if changes else "")


def data(tables: dict[str, np.ndarray], command: str, commit: str, netlist: str) -> dict:
    """The data file's content."""
    if not command.strip():
        raise InlDataError("no command named: the data file must say what made it")
    return {"generated_by": "generated by benches/pi/inl_data.py from the phase_table.txt of bench pi of signoff/lane.toml "
                            f"(benches/pi/run_pi.py --table) at each corner, the {netlist} pi",
            "command": command, "commit": commit, "netlist": netlist,
            "corners": {corner: corner_record(tables[corner]) for corner in CORNERS}}


def read_data(path: Path) -> tuple[dict, dict[str, np.ndarray]]:
    """The data file's header (every key but the corners) and its table (64 delays, s) at each
    corner. Refused: a missing file or key, a table not of 64 numbers, or an INL figure that its
    own table does not give."""
    path = Path(path)
    if not path.is_file():
        raise InlDataError(f"no data file at {path} (make pi-inl-schematic writes it)")
    try:
        made = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InlDataError(f"{path}: {error}") from None
    if not isinstance(made, dict) or any(key not in made for key in HEADER_KEYS):
        raise InlDataError(f"{path}: not a data file of inl_data.py (keys {', '.join(HEADER_KEYS)})")
    tables = {}
    for corner in CORNERS:
        record = made["corners"].get(corner) if isinstance(made["corners"], dict) else None
        if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS):
            raise InlDataError(f"{path}: no {', '.join(RECORD_KEYS)} at {corner}")
        try:
            table = np.asarray(record["delays_ps"], dtype=float) * 1e-12
            inl = pimeasure.inl_deg(table, run_pi.PERIOD)
            stated = float(record["figures"]["inl_deg"])
        except (TypeError, ValueError, KeyError, MeasureError) as error:
            raise InlDataError(f"{path}: the table at {corner}: {error}") from None
        if abs(inl - stated) > 1e-6:
            raise InlDataError(f"{path}: at {corner} the table gives an INL of {inl:.4f} deg, "
                               f"the file states {stated:.4f}")
        tables[corner] = table
    return {key: made[key] for key in HEADER_KEYS if key != "corners"}, tables


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff's out folder of the run of bench pi")
    parser.add_argument("out", type=Path, help="the data file to write (.json)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"))
    args = parser.parse_args(argv)
    try:
        made = data(run_tables(args.run, args.netlist), args.command, source_commit(), args.netlist)
    except InlDataError as error:
        print(f"inl_data: {error}", file=sys.stderr)
        return 1
    args.out.write_text(NUMBERS.sub(lambda m: "[" + " ".join(m.group(1).split()) + "]", json.dumps(made, indent=1)) + "\n")
    peaks = ", ".join(f"{c} {made['corners'][c]['figures']['inl_deg']:.2f}" for c in CORNERS)
    print(f"inl_data: {args.out} from {args.run} ({args.netlist}): INL {peaks} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
