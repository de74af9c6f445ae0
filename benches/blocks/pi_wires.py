"""pi_wires.py: the drawn pi's wiring capacitance, from its extracted netlist.

Run from the project's root after `signoff extract signoff/pi.toml pi`:
    build/venv/bin/python benches/blocks/pi_wires.py [build/extracted/pi.spice]

The extracted netlist holds the wiring as capacitors `C... NET1 NET2 VALUE` (farads) inside
.subckt pi; a net's capacitance is the sum of every one that touches it (to the rails and to
other nets). Figures (fF): pi_wire_<a>_<b> each twin pair's two capacitances, and
pi_twin_mismatch_pct (the largest |a - b| / min(a, b) over the pairs, TWIN_LIMIT_PCT at most),
pi_buffer_coupling_ff (the sum of every capacitor between a net of BUFFER and one of INPUTS,
COUPLING_LIMIT_FF at most). Exits 1 when the netlist cannot be read or a limit is not met.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402
# X/Y and P/N twins of the pi's layout (layout/pi.tcl TWIN), lower case as the extraction names them
TWINS = [("op", "on"), ("tx", "ty"), ("gxp", "gyn"), ("gxn", "gyp"), ("mxp", "myn"), ("mxn", "myp"),
         ("xp", "xn"), ("yp", "yn"), ("zp", "zn"), ("wp", "wn"), ("out", "outb"), ("ckr", "ckrb"),
         ("sx", "sy"), ("sxn", "syn"), ("cki", "ckqb"), ("ckib", "ckq")]
# the output buffer's nets, and the pair gates, the quadrant muxes and the clock inputs
BUFFER = {"op", "on", "xp", "xn", "yp", "yn", "zp", "zn", "wp", "wn", "out", "outb"}
INPUTS = {"gxp", "gxn", "gyp", "gyn", "mxp", "mxn", "myp", "myn", "cki", "ckib", "ckq", "ckqb"}
TWIN_LIMIT_PCT = 3.0
COUPLING_LIMIT_FF = 5.0


def capacitors(text: str) -> dict[tuple[str, str], float]:
    """Capacitance (F) between each pair of nets (names in lower case, the pair sorted) of the
    capacitors inside .subckt pi; raises ValueError on no subckt pi, no capacitor, or a
    capacitor line that is not `Cname net net value`."""
    try:
        body = spice.subckt_body(text, "pi")
    except spice.BenchError:
        raise ValueError("no .subckt pi in the netlist") from None
    caps: dict[tuple[str, str], float] = {}
    for line in body.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
        except ValueError:
            raise ValueError(f"not a capacitor line: {line.strip()!r}") from None
        pair = tuple(sorted((words[1].lower(), words[2].lower())))
        caps[pair] = caps.get(pair, 0.0) + value
    if not caps:
        raise ValueError("no capacitor in .subckt pi")
    return caps


def totals(caps: dict[tuple[str, str], float]) -> dict[str, float]:
    """Each net's capacitance (F): every capacitor that touches it, once."""
    out: dict[str, float] = {}
    for (a, b), c in caps.items():
        for net in {a, b}:
            out[net] = out.get(net, 0.0) + c
    return out


def mismatch_pct(a: float, b: float) -> float:
    """|a - b| as a percentage of the smaller (a, b > 0)."""
    if min(a, b) <= 0:
        raise ValueError(f"a twin without capacitance ({a}, {b})")
    return 100.0 * abs(a - b) / min(a, b)


def coupling(caps: dict[tuple[str, str], float], one: set[str], other: set[str]) -> float:
    """Sum (F) of the capacitors between a net of one and a net of other."""
    return sum(c for (a, b), c in caps.items() if (a in one and b in other) or (a in other and b in one))


def figures(text: str) -> dict[str, float]:
    caps = capacitors(text)
    total = totals(caps)
    out: dict[str, float] = {}
    worst = 0.0
    for a, b in TWINS:
        if a not in total or b not in total:
            raise ValueError(f"the twin nets {a} and {b} are not both in the netlist")
        out[f"pi_wire_{a}_ff"] = round(total[a] * 1e15, 2)
        out[f"pi_wire_{b}_ff"] = round(total[b] * 1e15, 2)
        worst = max(worst, mismatch_pct(total[a], total[b]))
    out["pi_twin_mismatch_pct"] = round(worst, 2)
    out["pi_buffer_coupling_ff"] = round(coupling(caps, BUFFER, INPUTS) * 1e15, 3)
    return out


def main(argv: list[str]) -> int:
    path = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "extracted" / "pi.spice"
    try:
        result = figures(path.read_text())
    except (OSError, ValueError) as error:
        print(f"pi_wires failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    ok = result["pi_twin_mismatch_pct"] <= TWIN_LIMIT_PCT and result["pi_buffer_coupling_ff"] <= COUPLING_LIMIT_FF
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
