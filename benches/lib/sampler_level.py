"""A sampler level (spice/sampler.spice, spice/monitor.spice) as a bench holds it when the level's
divider and demux cannot reach what the bench measures: its sa, its DAC and their wire loads as
they are, its div4 and demux4 as their gate load.

Shared by the sampler and monitor benches' fixture (benches/sampler/sampler_bench.py
fixture_level: the DUT, which the bench reads at QP) and the front end's AC and .noise runs
(model/frontend.py: the four samplers and the monitor held in reset on the sampler input). In
both the divider is held in reset and the demux is idle, behind the sampler's latch; what they
put on the sampler is the gates of their next stages on its QP and clock nets. held_subckt()
keeps exactly that: every device of div4 and demux4 whose gate is a pin of LOAD_PINS, copied
from the netlist with its sizes and junctions, its gate on the level's net at that pin, its
drain, source and bulk on the rail of its bulk (an nfet's on VSS, a pfet's on VDD), the way the
pi bench makes its clock load (benches/lib/spice.py gate_load). The level's outputs that only
the divider and demux drive (NIBBLE_PORTS) are no ports of the held level, and their wire loads
go with them. demux4 (its static cell of 144 MOS, and the dynamic one of 96 that was tried) takes D into a
transmission gate, no gate: of the demux only its two CK devices stand, nothing on QP (the front
end's runs with and without the whole cells: model/frontend.py).
"""

from __future__ import annotations

import re
from pathlib import Path

import spice
from spice import BenchError

ROOT = Path(__file__).resolve().parents[2]

# The level's outputs that only its divider and demux drive: the held level has neither (they
# stand as their gate load), so these are not its ports.
NIBBLE_PORTS = {"Q0", "Q1", "Q2", "Q3", "CK4", "RSTBO"}
# The pins of the divider and demux whose gates the held level keeps as their load: the clocks,
# and the demux's data input on QP. The divider's RSTB and SYNC, static in both uses, are left out.
LOAD_PINS = {"div4": ("CK", "CKR"), "demux4": ("D", "CK")}


def level_ports(level: str) -> list[str]:
    """The ports of the level spice/LEVEL.spice, in order."""
    return spice.subckt_ports(ROOT / "spice" / f"{level}.spice", level)


def held_ports(ports: list[str]) -> list[str]:
    """A level's ports (in order) less NIBBLE_PORTS: the ports of the held level."""
    return [port for port in ports if port.upper() not in NIBBLE_PORTS]


def held_subckt(level: str, netlist: Path, name: str, ports: list[str] | None = None) -> list[str]:
    """The level spice/LEVEL.spice held as the module says, as a subckt `name` with the ports
    given (by default held_ports(level_ports(level))); its div4 and demux4 come from the leaves'
    netlist at netlist. Raises BenchError where the level or a cell is not as this expects: no
    subckt, not one div4 and one demux4, a cell that the netlist lacks or whose pins its instance
    does not match, or no device of a cell with its gate on its LOAD_PINS."""
    text = (ROOT / "spice" / f"{level}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{level}\s+.*?\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"spice/{level}.spice has no .subckt {level} ... .ends")
    cells = Path(netlist).read_text()
    ports = held_ports(level_ports(level)) if ports is None else ports
    lines = [f"* {level} held: its divider and demux as their gate load (benches/lib/sampler_level.py held_subckt)",
             f".subckt {name} {' '.join(ports)}"]
    held = {cell: 0 for cell in LOAD_PINS}
    for line in re.sub(r"\n\+", " ", body.group(1)).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        cell = words[-1] if words[0].upper().startswith("X") else ""
        if cell in LOAD_PINS:
            held[cell] += 1
            lines += _gate_load(cell, words, cells)
        elif set(w.upper() for w in words[1:3]) & NIBBLE_PORTS:
            continue  # a wire load on a net that only the divider or demux drives
        else:
            lines.append(line)
    if held != {cell: 1 for cell in LOAD_PINS}:
        raise BenchError(f"spice/{level}.spice holds {held} instances of div4 and demux4, not one each")
    return lines + [f".ends {name}"]


def _gate_load(cell: str, instance: list[str], cells: str) -> list[str]:
    """The gate load of one div4 or demux4 instance (its line's words): see held_subckt."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", cells)
    if not found:
        raise BenchError(f"the netlist lacks the block {cell}")
    pins = found.group(1).split()
    nets = instance[1:-1]
    if len(pins) != len(nets):
        raise BenchError(f"{instance[0]} gives {cell} {len(nets)} nets for its {len(pins)} pins")
    net_of = dict(zip(pins, nets))
    lines = spice.gate_load(cells, cell, {pin: net_of[pin] for pin in LOAD_PINS[cell]},
                            vdd=net_of.get("VDD", "VDD"), vss=net_of.get("VSS", "VSS"), prefix=f"X{instance[0][1:]}_")
    return [f"* {instance[0]} ({cell}) as the gate load on {', '.join(net_of[p] for p in LOAD_PINS[cell])}", *lines]
