"""Corners for the model's own runs outside signoff: headers from the kit's combined library.

The corners are read from signoff/lane.limits.toml (the specification's: process, vdd in V,
temperature in C, and the passive corner res/cap where it states one). A header holds the
section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice named by the process, with
its includes written as whole paths and, where the corner names a passive corner, the kit's
nominal resistor and capacitor files swapped for it (the kit pairs its passive corners with
typical transistors only); then `.temp` and `.param vdd`. Under signoff the bench takes
$SIGNOFF_HEADER instead (benches/lib/spice.py signoff_corner()).
"""

from __future__ import annotations

import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
from spice import Corner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lane.limits.toml"


def corners(path: Path = LIMITS) -> dict[str, dict]:
    """The corners of the limits file by name: process, vdd (V), temp (C), res and cap."""
    found = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("corner", [])}
    if not found:
        raise ValueError(f"{path} states no corner")
    return found


def library() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def section_lines(process: str, res: str = "typ", cap: str = "typ", path: Path | None = None) -> list[str]:
    """The cards of one section of the combined library, includes as whole paths, the passive
    corner swapped in where res/cap are not typical."""
    path = path or library()
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", path.read_text())
    if not found:
        raise ValueError(f"{path} has no section {process}")
    lines = []
    for line in found.group(1).splitlines():
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {path.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            lines.append(line)
    if res not in ("typ", "typical") or cap not in ("typ", "typical"):
        res, cap = (res if res not in ("typ", "typical") else "nom"), (cap if cap not in ("typ", "typical") else "nom")
        text = "\n".join(lines)
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res.replace('nom', 'typical')}__cap_{cap.replace('nom', 'typical')}")
        lines = text.split("\n")
    missing = [line for line in lines if line.startswith(".include ") and not Path(line.split()[1]).is_file()]
    if missing:
        raise ValueError(f"the kit lacks {missing[0].split()[1]}")
    return lines


def header(name: str, folder: Path) -> Path:
    """Write the corner's header (models, .temp, .param vdd) into folder; returns its path."""
    entry = corners()[name]
    lines = [f"* header of corner {name}: {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C"
             f" (model/corners.py, from signoff/lane.limits.toml)",
             *section_lines(entry["process"], entry.get("res", "typ"), entry.get("cap", "typ")),
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    path = Path(folder) / f"header_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def dev_corner(name: str, folder: Path) -> Corner:
    """A Corner outside signoff: the header above and, in one netlist, every leaf of xschem/
    (as make netlists writes them into build/xschem)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for leaf in sorted(path.stem for path in (ROOT / "xschem").glob("*.sch")):
        path = ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"there is no {path}: run make netlists")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return corner(name, folder, netlist)


def corner(name: str, folder: Path, netlist: Path) -> Corner:
    """A Corner of the limits file with its header written into folder and the given netlist."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entry = corners()[name]
    return Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]), seed=None,
                  header=header(name, folder), netlist=Path(netlist), folder=folder)
