"""The footprint of a schematic cell's devices, from its netlist: the estimate behind the floorplans
of the hand-written levels (spice/sampler.spice, spice/monitor.spice, spice/rx_slice.spice), whose
wire loads follow from the floorplan.

Each device counts as the fixed box of the kit's generator cell that layout/pi.tcl draws (nf 1 a
finger; um):
  - MOS (nfet_01v8, its lvt, pfet_01v8): (L + 1.43) x (W / nf + 1.28) a finger, nf fingers, times
    its multiplier: the gate, a contacted source and drain strip either side and the diffusion's
    and poly's extensions;
  - MIM (cap_mim_m3_1): (W + 1.86) x (L + 0.4), on metal 3 and 4, which may lie over MOS devices;
  - poly resistor (res_xhigh_po_0p35 / _0p69 / _1p41, res_high_po_*): (w + 1.13) x (L + 5.29),
    w the width in its name (the heads' contacts and the implant's margin).
The floorplans take three times the MOS and resistor boxes for spacing, wells, taps and wiring,
with the MIMs over them (FACTOR). The one drawn block checks it on this kit: the pi of
layout/pi.tcl as first drawn, with a tap ring round every device and wiring channels between
its rows, came to 21,850 um2 against 1,954 um2 of MOS and resistor boxes (11 times).

Run: build/venv/bin/python benches/lib/footprint.py build/xschem/sa.spice build/xschem/sa_dac5.spice ...
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

FACTOR = 3.0
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


class FootprintError(ValueError):
    """A netlist whose devices cannot be sized: a missing W or L, or an unknown device."""


def _value(params: dict[str, str], key: str, line: str, default: float | None = None) -> float:
    text = params.get(key)
    if text is None:
        if default is None:
            raise FootprintError(f"no {key.upper()} in: {line[:120]}")
        return default
    text = text.strip("'\"")
    try:
        return float(text)
    except ValueError:
        raise FootprintError(f"{key.upper()}={text} is not a number in: {line[:120]}") from None


def devices(text: str) -> dict[str, dict[str, float]]:
    """Per kind ('mos', 'mim', 'res'): the device count (multipliers counted), the boxes' area and
    the gate (MOS W x L) or plate (MIM W x L) area, um2, over every kit device of the netlist text
    (subcircuit instances of other cells are not followed). FootprintError on a kit device it
    cannot size."""
    joined = re.sub(r"\n\+", " ", text)
    out: dict[str, dict[str, float]] = {}
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        params = {k.lower(): v for k, v in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
        mult = _value(params, "mult", line, 1.0) if "mult" in params else _value(params, "m", line, 1.0)
        l = _value(params, "l", line)
        named = WIDTHS.get(model.rsplit("_", 1)[-1]) if "res_" in model else None
        w = _value(params, "w", line, named)
        if "fet" in model:
            nf = _value(params, "nf", line, 1.0)
            kind, box, core = "mos", nf * (l + 1.43) * (w / nf + 1.28), w * l
        elif "cap_mim" in model:
            kind, box, core = "mim", (w + 1.86) * (l + 0.4), w * l
        elif "res_" in model:
            kind, box, core = "res", (w + 1.13) * (l + 5.29), 0.0
        else:
            raise FootprintError(f"unknown kit device {model}")
        entry = out.setdefault(kind, {"count": 0.0, "box_um2": 0.0, "core_um2": 0.0})
        entry["count"] += mult
        entry["box_um2"] += mult * box
        entry["core_um2"] += mult * core
    return out


def floor_area(kinds: dict[str, dict[str, float]], factor: float = FACTOR) -> float:
    """The floorplan's area for these devices, um2: factor times the MOS and resistor boxes,
    the MIMs over them; the MIMs' boxes where they are the larger."""
    ground = sum(kinds.get(k, {}).get("box_um2", 0.0) for k in ("mos", "res"))
    return factor * max(ground, kinds.get("mim", {}).get("box_um2", 0.0))


def main(paths: list[str]) -> int:
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    total = 0.0
    for path in paths:
        kinds = devices(Path(path).read_text())
        if not kinds:
            raise FootprintError(f"{path}: no kit device")
        area = floor_area(kinds)
        total += area
        parts = ", ".join(f"{k} {v['count']:.0f} ({v['box_um2']:.0f} um2 of boxes, {v['core_um2']:.0f} of gate or plate)"
                          for k, v in sorted(kinds.items()))
        print(f"{Path(path).stem}: {parts}; floorplan {area:.0f} um2")
    print(f"all: floorplan {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
