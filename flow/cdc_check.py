"""The structure of rx_digital's clock-domain crossings, on a netlist that Yosys synthesises.

    flow/cdc_check.py [--rtl DIR] [--top NAME] [--domains N] [--json NETLIST] [--keep DIR]

Yosys reads the logic's RTL (tb/sim.py's list of files, from --rtl, rtl/ by default) with
read_slang and synthesises it to generic gates (YOSYS_SCRIPT: flattened, no ABC, no FSM
recoding, so the flops keep the names of their nets) into a JSON netlist; --json reads a netlist
that Yosys wrote before instead. Then, bit by bit:

- Domains. A flop's clock is traced back through buffers and inverters to an input port, or to
  a flop's output and on to that flop's clock (a divider: its clock is of its source's domain).
  The root port is the domain: in rx_digital clk250_i (the lane: CK250 on either edge, and
  clk125, the divider's output) and bus_clk_i (the bus). A clock from any other logic fails.
- Crossings. A flop's input cone is traced back through the logic to flops and ports. A flop
  whose data cone (its D, enable and synchronous reset pins) holds a flop of another domain is
  a data crossing; one whose asynchronous set or reset cone does is a reset crossing.
- Each data crossing must be one of:
  synchroniser  its D is a function of that one flop of the source domain alone (no other flop,
                no port), and it has no enable; its output drives exactly one pin, the D of a
                second flop on the same clock net and edge with no enable: two flops of the
                destination clock in series, nothing between them. The second is the
                synchroniser's output.
  handshake     a flop with an enable, the other domain's flops in its D cone alone: its enable
                (and synchronous reset) cone holds no flop of another domain and reaches the
                output of a synchroniser of its own domain (a word loaded only under the
                handshake's synchronised request or acknowledgement).
- Each reset crossing must be a reset synchroniser: its D a constant, its output driving only
  the D of a second flop on the same clock net and edge whose asynchronous reset is the same
  net.

Not checked: the handshakes' protocol (that a word is still while it is taken), and whether
bits synchronised one by one belong together (each is taken as a single flag).

It prints each crossing, grouped by destination vector (source, destination, kind), then one
line of counts, and fails (exit 1) on any crossing that is none of these, naming the flop and the
reason. A check that cannot run fails too (exit 2): Yosys missing or stopping, a missing RTL file,
a netlist it cannot read (no such module, an unknown cell type, a latch, a loop, a clock from
logic), no flop at all, or fewer clock domains than --domains asks for.
"""

from __future__ import annotations

import argparse
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from sim import RTL, TOP  # noqa: E402  (the logic's files, as the benches build them)

YOSYS_SCRIPT = """read_slang --top {top} {files}
hierarchy -check -top {top}
synth -top {top} -flatten -noabc -nofsm
check -assert
write_json {json}
"""

# Yosys's generic gates (synth without a Liberty): output Y, every other pin an input.
GATES = {"$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_", "$_ANDNOT_",
         "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_", "$_MUX4_", "$_MUX8_",
         "$_MUX16_"}
# Yosys's generic flops, by the letters after the type's name: the clock's edge, then (for
# async reset or set) its polarity and value, then the enable's polarity.
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE)_([NP])([NP01]*)_$")


class CheckError(RuntimeError):
    """The check could not run to its end: never a pass."""


@dataclasses.dataclass
class Flop:
    name: str        # the net its output drives, as the RTL names it
    cell: str
    clock: int       # the clock pin's net
    edge: str        # "P" rising, "N" falling
    d: object
    q: int
    enable: object   # None without one
    sync: object     # a synchronous reset's net, None without one
    resets: list     # the asynchronous reset and set pins' nets
    domain: str = ""


@dataclasses.dataclass
class Crossing:
    flop: Flop
    sources: list    # flops of other domains in the cone
    kind: str        # "synchroniser", "handshake", "reset synchroniser", or "" (a violation)
    detail: str      # what it was recognised by ("output", "enable from"), or the reason it is none
    via: list = dataclasses.field(default_factory=list)  # the flops it names: output, enable's sources


@dataclasses.dataclass
class Netlist:
    flops: dict                # bit of the Q net -> Flop
    drivers: dict              # bit -> ("cell", name, type, inputs), ("flop", name) or ("port", name)
    sinks: dict                # bit -> [(cell, pin)], the top's output ports as ("port", name)
    types: dict                # cell -> its type
    by_cell: dict              # a flop's cell -> Flop
    names: dict                # bit -> its net's readable name (bit_names)


def bit_names(module: dict) -> dict:
    """bit -> the readable name of its net: a name of the RTL (never one that Yosys made up),
    one of a flop (`_q`) first, then the shortest."""
    names = defaultdict(list)
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits, offset = net["bits"], net.get("offset", 0)
        for i, bit in enumerate(bits):
            if isinstance(bit, int):
                index = offset + (len(bits) - 1 - i if net.get("upto") else i)
                names[bit].append(name if len(bits) == 1 else f"{name}[{index}]")

    def rank(name: str):
        base = name.split("[")[0]
        return (not base.endswith("_q"), len(name), name)
    return {bit: min(candidates, key=rank) for bit, candidates in names.items()}


def one_bit(cell: str, pin: str, connections: dict):
    bits = connections.get(pin)
    if not isinstance(bits, list) or len(bits) != 1:
        raise CheckError(f"cell {cell}: pin {pin} is not one bit ({bits!r})")
    return bits[0]


def read_netlist(path: Path, top: str) -> Netlist:
    """The flops, each bit's driver and each bit's sinks of the top module of a Yosys JSON
    netlist of generic gates."""
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        return netlist_of(module)
    except FileNotFoundError:
        raise CheckError(f"no netlist {path}") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{path} is not a Yosys JSON netlist with module {top} ({error!r})") from None


def netlist_of(module: dict) -> Netlist:
    cells, ports = module["cells"], module["ports"]
    names = bit_names(module)
    flops, drivers, sinks = {}, {}, defaultdict(list)
    for name, port in ports.items():
        for bit in port["bits"]:
            if not isinstance(bit, int):
                continue
            if port["direction"] == "input":
                drivers[bit] = ("port", name)
            else:
                sinks[bit].append(("port", name))
    for cell_name, cell in cells.items():
        kind, connections = cell["type"], cell["connections"]
        match = FLOP.match(kind)
        if kind in GATES:
            inputs = [one_bit(cell_name, pin, connections) for pin in connections if pin != "Y"]
            out = one_bit(cell_name, "Y", connections)
            if not isinstance(out, int):
                raise CheckError(f"cell {cell_name} ({kind}) drives a constant")
            drivers[out] = ("cell", cell_name, kind, inputs)
            for pin in connections:
                if pin != "Y":
                    sinks[one_bit(cell_name, pin, connections)].append((cell_name, pin))
        elif match:
            family, edge, rest = match.groups()
            pin = {p: one_bit(cell_name, p, connections) for p in connections}
            asynchronous = family in ("DFFSR", "DFFSRE") or (family in ("DFF", "DFFE") and len(rest) >= 2)
            flop = Flop(name="", cell=cell_name, clock=pin["C"], edge=edge, d=pin["D"], q=pin["Q"],
                        enable=pin.get("E"), sync=pin.get("R") if family.startswith("SDFF") else None,
                        resets=[pin[p] for p in ("R", "S") if p in pin and asynchronous])
            if not isinstance(flop.q, int):
                raise CheckError(f"flop {cell_name} drives a constant")
            flop.name = names.get(flop.q, cell_name)
            flops[flop.q] = flop
            drivers[flop.q] = ("flop", cell_name)
            for p, bit in pin.items():
                if p != "Q":
                    sinks[bit].append((cell_name, p))
        elif "DLATCH" in kind or kind.startswith("$_SR_"):
            raise CheckError(f"cell {cell_name} is a latch ({kind}): its crossings are not checked here")
        else:
            raise CheckError(f"cell {cell_name} is of a type the check does not know ({kind})")
    if not flops:
        raise CheckError("the module has no flop")
    types = {name: cell["type"] for name, cell in cells.items()}
    return Netlist(flops, drivers, dict(sinks), types, {flop.cell: flop for flop in flops.values()}, names)


def clock_domains(netlist: Netlist) -> None:
    """Each flop's domain: the input port at the root of its clock, through buffers, inverters and
    dividers (a flop's output used as a clock)."""
    roots: dict = {}

    def root(bit, seen=()):
        if bit in roots:
            return roots[bit]
        if bit in seen:
            raise CheckError("a clock that loops through its own divider")
        driver = netlist.drivers.get(bit)
        if driver is None:
            raise CheckError(f"a clock net with no driver (bit {bit!r})")
        if driver[0] == "port":
            found = driver[1]
        elif driver[0] == "flop":
            found = root(netlist.flops[bit].clock, seen + (bit,))
        elif driver[2] in ("$_BUF_", "$_NOT_"):
            found = root(driver[3][0], seen + (bit,))
        else:
            raise CheckError(f"a clock made by logic ({driver[2]} {driver[1]})")
        roots[bit] = found
        return found

    for flop in netlist.flops.values():
        try:
            flop.domain = root(flop.clock)
        except CheckError as error:
            raise CheckError(f"flop {flop.name}: {error}") from None


class Cones:
    """The flops and ports that a net's value comes from, through the logic (memoised)."""

    def __init__(self, netlist: Netlist):
        self.netlist = netlist
        self.memo: dict = {}

    def of(self, bit) -> frozenset:
        """Leaves: ("flop", q bit) and ("port", name); constants add none."""
        if not isinstance(bit, int):
            return frozenset()
        stack, active = [bit], set()
        while stack:
            top = stack[-1]
            if top in self.memo:
                stack.pop()
                continue
            driver = self.netlist.drivers.get(top)
            if driver is None:
                raise CheckError(f"a net with no driver (bit {top})")
            if driver[0] == "flop":
                self.memo[top] = frozenset({("flop", top)})
            elif driver[0] == "port":
                self.memo[top] = frozenset({("port", driver[1])})
            else:
                pending = [b for b in driver[3] if isinstance(b, int) and b not in self.memo]
                if pending:
                    if top in active:
                        raise CheckError(f"a combinational loop through {driver[1]}")
                    active.add(top)
                    stack.extend(pending)
                    continue
                leaves = set()
                for b in driver[3]:
                    if isinstance(b, int):
                        leaves |= self.memo[b]
                self.memo[top] = frozenset(leaves)
                active.discard(top)
            stack.pop()
        return self.memo[bit]

    def flops(self, *bits) -> set:
        return {leaf[1] for bit in bits if bit is not None for leaf in self.of(bit) if leaf[0] == "flop"}


def only_sink_is_d(netlist: Netlist, flop: Flop):
    """The flop whose D is the only pin this flop's output drives, else the reason it is not."""
    sinks = netlist.sinks.get(flop.q, [])
    if len(sinks) != 1:
        return None, f"its output drives {len(sinks)} pins, not the D of one flop"
    cell, pin = sinks[0]
    if cell == "port":
        return None, f"its output drives the port {pin}"
    follower = netlist.by_cell.get(cell)
    if follower is None or pin != "D":
        return None, f"its output drives a {netlist.types[cell]} ({pin}), not straight into a second flop's D"
    if follower.clock != flop.clock or follower.edge != flop.edge:
        return None, f"its output goes to {follower.name}, on another clock net or edge"
    if follower.enable is not None or follower.sync is not None:
        return None, f"its output goes to {follower.name}, which has an enable or a synchronous reset"
    return follower, ""


def crossings(netlist: Netlist) -> list[Crossing]:
    """Every crossing of the netlist, each with its kind or the reason it has none."""
    cones = Cones(netlist)
    found: list[Crossing] = []
    outputs: dict = {}   # a synchroniser's output flop (q bit) -> its domain
    pending, resets = [], []
    for flop in netlist.flops.values():
        data = cones.flops(flop.d, flop.enable, flop.sync)
        other = sorted(q for q in data if netlist.flops[q].domain != flop.domain)
        if other:
            alone = cones.of(flop.d) == frozenset({("flop", other[0])})
            reason = "" if alone else "its D is not a function of one flop of the other domain alone"
            follower = None
            if alone and flop.enable is None and flop.sync is None:
                follower, reason = only_sink_is_d(netlist, flop)
            if follower is not None:
                outputs[follower.q] = flop.domain
                found.append(Crossing(flop, other, "synchroniser", "output", [follower.name]))
            else:
                pending.append((flop, other, reason))
        reset_other = sorted(q for q in cones.flops(*flop.resets) if netlist.flops[q].domain != flop.domain)
        if reset_other:
            resets.append((flop, reset_other))
    for flop, other, reason in pending:
        found.append(handshake(netlist, cones, outputs, flop, other, reason))
    found += reset_crossings(netlist, resets)
    return found


def handshake(netlist, cones, outputs, flop, other, reason) -> Crossing:
    """A data crossing that is not a synchroniser's first flop: a handshake's load, or the
    reason it is not."""
    if flop.enable is None:
        why = f"{reason}; " if reason else ""
        return Crossing(flop, other, "", f"{why}no enable: it loads the other domain's flops every cycle")
    control = cones.flops(flop.enable, flop.sync)
    crossing_control = sorted(netlist.flops[q].name for q in control if netlist.flops[q].domain != flop.domain)
    if crossing_control:
        return Crossing(flop, other, "", "its enable comes from the other domain unsynchronised "
                        f"({', '.join(crossing_control)})")
    synced = sorted(netlist.flops[q].name for q in control if outputs.get(q) == flop.domain)
    if not synced:
        return Crossing(flop, other, "", "its enable reaches no synchroniser's output of its domain")
    return Crossing(flop, other, "handshake", "enable from", synced)


def reset_crossings(netlist, resets) -> list[Crossing]:
    """The reset crossings: each a reset synchroniser's first flop (with its second, reset by the
    same net, folded into it), or a violation."""
    found, second = [], set()
    for flop, other in resets:
        if isinstance(flop.d, int):
            continue
        follower, reason = only_sink_is_d(netlist, flop)
        if follower is None:
            found.append(Crossing(flop, other, "", reason))
        elif sorted(follower.resets, key=str) != sorted(flop.resets, key=str):
            found.append(Crossing(flop, other, "", f"its second flop {follower.name} is not reset by the same net"))
        else:
            second.add(follower.q)
            found.append(Crossing(flop, other, "reset synchroniser", "output", [follower.name]))
    for flop, other in resets:
        if isinstance(flop.d, int) and flop.q not in second:
            found.append(Crossing(flop, other, "", "a reset from the other domain into a flop that is no "
                                  "reset synchroniser (its D is not a constant)"))
    return found


def vector(name: str) -> tuple[str, int | None]:
    match = re.match(r"^(.*)\[(\d+)\]$", name)
    return (match.group(1), int(match.group(2))) if match else (name, None)


def ranges(indices: list) -> str:
    """[0, 1, 2, 5] -> "[0:2,5]"; no index -> ""."""
    indices = sorted({i for i in indices if i is not None})
    if not indices:
        return ""
    parts, start = [], indices[0]
    for a, b in zip(indices, indices[1:] + [None]):
        if b != a + 1:
            parts.append(f"{start}" if start == a else f"{start}:{a}")
            start = b
    return "[" + ",".join(parts) + "]"


def report(netlist: Netlist, found: list[Crossing]) -> list[str]:
    """One line a destination vector, clock and kind:
    KIND: destination (domain; clock, edge; flops) <- sources (domain): detail."""
    groups = defaultdict(list)
    for crossing in found:
        flop = crossing.flop
        groups[(crossing.kind or "VIOLATION", vector(flop.name)[0], flop.domain, netlist.names.get(flop.clock, "?"),
                flop.edge, crossing.detail)].append(crossing)
    lines = []
    for (kind, base, domain, clock, edge, detail), members in sorted(groups.items()):
        sources, via = defaultdict(list), defaultdict(list)
        for crossing in members:
            for q in crossing.sources:
                source = netlist.flops[q]
                sources[(vector(source.name)[0], source.domain)].append(vector(source.name)[1])
            for name in crossing.via:
                via[vector(name)[0]].append(vector(name)[1])
        destination = base + ranges([vector(c.flop.name)[1] for c in members])
        origin = ", ".join(f"{name}{ranges(idx)} ({dom})" for (name, dom), idx in sorted(sources.items()))
        named = ", ".join(f"{name}{ranges(idx)}" for name, idx in sorted(via.items()))
        rising = "rising" if edge == "P" else "falling"
        lines.append(f"{kind}: {destination} ({domain}; {clock} {rising}; {len(members)} flops) <- {origin}: "
                     f"{detail}{' ' + named if named else ''}")
    return lines


def synthesise(rtl: Path, top: str, folder: Path) -> Path:
    """The RTL through Yosys (YOSYS_SCRIPT) into folder/TOP.json."""
    if not shutil.which("yosys"):
        raise CheckError("yosys is not installed")
    files = [rtl / f"{name}.sv" for name in RTL]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise CheckError(f"missing RTL: {', '.join(missing)}")
    netlist = folder / f"{top}.json"
    script = folder / "cdc_synth.ys"
    script.write_text(YOSYS_SCRIPT.format(top=top, files=" ".join(str(f) for f in files), json=netlist))
    log = folder / "yosys.log"
    with open(log, "w") as handle:
        done = subprocess.run(["yosys", "-q", "-s", str(script)], stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=600)
    if done.returncode != 0 or not netlist.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-10:])
        raise CheckError(f"yosys stopped (exit {done.returncode}); see {log}\n{tail}")
    return netlist


def check(netlist_path: Path, top: str, domains: int) -> tuple[list[str], int]:
    """The report's lines and the number of violations."""
    netlist = read_netlist(netlist_path, top)
    clock_domains(netlist)
    counts = defaultdict(int)
    for flop in netlist.flops.values():
        counts[flop.domain] += 1
    if len(counts) < domains:
        raise CheckError(f"{len(counts)} clock domains ({', '.join(sorted(counts))}), not {domains}")
    found = crossings(netlist)
    lines = ["domains: " + ", ".join(f"{name} {n} flops" for name, n in sorted(counts.items()))]
    lines += report(netlist, found)
    kinds = defaultdict(int)
    for crossing in found:
        kinds[crossing.kind or "violations"] += 1
    lines.append(f"crossings = {len(found)} (" + ", ".join(f"{kind} {n}" for kind, n in sorted(kinds.items()))
                 + ")")
    violations = kinds["violations"]
    lines.append(f"cdc_violations = {violations}")
    return lines, violations


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="the RTL's folder (rtl/)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--domains", type=int, default=2, help="clock domains the netlist must hold (2)")
    parser.add_argument("--json", type=Path, help="check this Yosys JSON netlist instead of synthesising")
    parser.add_argument("--keep", type=Path, help="synthesise into this folder and keep it")
    args = parser.parse_args(argv)
    try:
        if args.json:
            netlist = args.json
            lines, violations = check(netlist, args.top, args.domains)
        elif args.keep:
            args.keep.mkdir(parents=True, exist_ok=True)
            lines, violations = check(synthesise(args.rtl, args.top, args.keep), args.top, args.domains)
        else:
            with tempfile.TemporaryDirectory(prefix="cdc_check.", dir="/tmp") as folder:
                lines, violations = check(synthesise(args.rtl, args.top, Path(folder)), args.top, args.domains)
    except CheckError as error:
        print(f"cdc_check: cannot check: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if violations:
        print(f"cdc_check: FAIL, {violations} crossings are none of the kinds")
        return 1
    print("cdc_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
