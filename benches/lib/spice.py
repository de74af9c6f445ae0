"""Running ngspice from the benches, and the environment that signoff gives a command bench.

Shared by the command benches (lane, sampler, monitor, pi, model): each writes its decks into
its run folder, runs them here one thread a run, and stops with a non-zero exit naming the
cause when ngspice fails, aborts or leaves a measure undone.
"""

from __future__ import annotations

import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import memory_pool

ROOT = Path(__file__).resolve().parents[2]

# Lines of an ngspice log that void a run.
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|undefined parameter|could not find|unknown subckt|no such vector")


class BenchError(RuntimeError):
    """A bench that cannot give its figures: a simulation failed or its output is unusable."""


def fail(bench: str, message: str) -> None:
    """Stop the bench with exit code 1 and its cause on stderr."""
    print(f"{bench} bench failed: {message}", file=sys.stderr)
    sys.exit(1)


@dataclasses.dataclass(frozen=True)
class Usage:
    """What one ngspice run took: its share of the memory pool (MB, benches/lib/memory_pool.py),
    its peak resident set (MB) and its CPU time (user and system, s)."""
    share_mb: int
    peak_mb: float
    cpu_s: float


def run(deck_path: Path, what: str, done_mark: str | None = None) -> str:
    """Run ngspice in batch on deck_path in its folder; returns the log (also written beside
    the deck as .log). Raises BenchError on a non-zero exit, an error line, or a missing
    done_mark (an echo that the deck's control section prints last). Every call makes its run:
    nothing is kept between runs or benches."""
    return run_measured(deck_path, what, done_mark)[0]


def run_measured(deck_path: Path, what: str, done_mark: str | None = None) -> tuple[str, Usage]:
    """run(), and what the run took (Usage). The run first takes its deck's share of the memory
    pool (memory_pool.deck_share_mb; it waits for it where a pool is set) and gives it back when
    ngspice ends; a run whose peak resident set is above its share raises BenchError, since the
    pool's bound rests on every run staying within its share. The .log's last line states the
    peak, the share and the CPU time."""
    deck_path = Path(deck_path)
    try:
        need = memory_pool.deck_share_mb(deck_path, ROOT)
        with memory_pool.share(need, what):
            text, code, peak_mb, cpu_s = _ngspice(deck_path)
    except memory_pool.PoolError as error:
        raise BenchError(f"the {what}: {error}") from None
    usage = Usage(share_mb=need, peak_mb=peak_mb, cpu_s=cpu_s)
    with deck_path.with_suffix(".log").open("a") as log:
        log.write(f"\n* ngspice peak {peak_mb:.0f} MB of its share {need} MB, CPU {cpu_s:.1f} s\n")
    text = _checked(text, code, deck_path, what, done_mark)
    if peak_mb > need:
        raise BenchError(f"the {what} held {peak_mb:.0f} MB at its peak, above its share of {need} MB "
                         f"(benches/lib/memory_pool.py): the memory pool's bound does not hold for it")
    return text, usage


def _ngspice(deck_path: Path) -> tuple[str, int, float, float]:
    """ngspice's log (stdout, then stderr), exit code, peak resident set (MB) and CPU time (s)
    of one run, from the kernel's account of that child alone (os.wait4)."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    deck_path.with_suffix(".log").write_text(text)
    return text, process.returncode, usage.ru_maxrss / 1024.0, usage.ru_utime + usage.ru_stime


def _checked(text: str, code: int, deck_path: Path, what: str, done_mark: str | None) -> str:
    """The log, once it shows a run that succeeded (exit code, error lines, done mark); else BenchError."""
    log = deck_path.with_suffix(".log")
    found = ERRORS.search(text)
    if code != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {code}"
        line = next((l for l in text.splitlines() if found and found.group(0).strip() in l), cause)
        raise BenchError(f"ngspice failed in the {what} ({line.strip()[:200]}); see {log}")
    if done_mark and done_mark not in text:
        raise BenchError(f"the {what} stopped before its end (no '{done_mark}'); see {log}")
    return text


def measures(text: str, names: list[str], what: str) -> dict[str, float]:
    """The values of ngspice `meas` or `print` lines `name = value` in a log, the value alone on
    the rest of its line; a missing or failed one, or one that is not a finite number, raises
    BenchError (ngspice keeps a failed meas's old value, so each is checked)."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", text)
        if not found or re.search(rf"(?im)^\s*{re.escape(name)}\b.*\bfailed\b", text):
            raise BenchError(f"the measure {name} failed in the {what}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"the measure {name} in the {what} is not a number: {found[-1]!r}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"the measure {name} in the {what} is not finite: {found[-1]!r}")
    return values


@dataclasses.dataclass
class Corner:
    """What signoff gives a command bench: the corner, its header (models, temperature, vdd)
    and the netlist of the leaf cells; the bench works in folder."""
    name: str
    process: str
    vdd: float  # V
    temp: float  # C
    seed: int | None  # mismatch sample's seed, None for a corner run
    header: Path
    netlist: Path
    folder: Path


def signoff_corner() -> Corner:
    """The corner from signoff's environment; a missing variable raises BenchError."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset: run it through signoff (signoff sim signoff/lane.toml BENCH)")
    seed = os.environ.get("SIGNOFF_SEED")
    return Corner(name=os.environ["SIGNOFF_CORNER"], process=os.environ.get("SIGNOFF_PROCESS", ""),
                  vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                  seed=int(seed) if seed not in (None, "") else None,
                  header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  folder=Path(os.environ["SIGNOFF_DIR"]))


def require_blocks(netlist: Path, blocks: list[str]) -> None:
    """Raise BenchError if the netlist lacks a .subckt of any of the blocks."""
    text = Path(netlist).read_text()
    absent = [name for name in blocks if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if absent:
        raise BenchError(f"the netlist {netlist} lacks the blocks {', '.join(absent)}")


def subckt_ports(path: Path, name: str) -> list[str]:
    """The ports of `.subckt name` in the file at path, in order (continuation lines joined,
    parameters left out); BenchError if the file holds no such subckt."""
    text = Path(path).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise BenchError(f"{path} holds no .subckt {name}")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def instance(label: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    """The instance line `label nets... cell`, each of the subckt's ports (in order) on the net
    that `nets` gives for its name (any case); BenchError for a port with no net, or a net given
    for a name that is no port of the cell, so that a port added to or taken from the subckt
    stops the bench rather than shifting every net after it."""
    given = {name.upper(): net for name, net in nets.items()}
    missing = [port for port in ports if port.upper() not in given]
    extra = sorted(set(given) - {port.upper() for port in ports})
    if missing or extra:
        raise BenchError(f"the instance {label} of {cell}: "
                         + "; ".join(part for part in (f"no net for the ports {', '.join(missing)}" if missing else "",
                                                       f"nets for no port: {', '.join(extra)}" if extra else "") if part))
    return f"{label} {' '.join(given[port.upper()] for port in ports)} {cell}"


def wire_load(name: str, net: str) -> str:
    """The estimated wire load C_WL_<net> of the hand-written level spice/<name>.spice, as it is
    written there (for example '27f'), so that a bench's fixture carries the level's own figure
    rather than a copy; BenchError if the level has no such capacitor or its value is no
    number with a unit of farads."""
    path = ROOT / "spice" / f"{name}.spice"
    found = re.findall(rf"(?im)^C_WL_{re.escape(net)}\s+\S+\s+\S+\s+(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} lines C_WL_{net}, not one")
    if not re.fullmatch(r"\d+(\.\d+)?[fp]", found[0], flags=re.I):
        raise BenchError(f"{path}: C_WL_{net} is {found[0]}, not a capacitance in fF or pF")
    return found[0]


def farads(text: str) -> float:
    """A capacitance as written in a level ('27f', '1.5p') in farads; BenchError otherwise."""
    found = re.fullmatch(r"(\d+(?:\.\d+)?)([fp])", text.strip(), flags=re.I)
    if not found:
        raise BenchError(f"{text!r} is not a capacitance in fF or pF")
    return float(found.group(1)) * (1e-15 if found.group(2).lower() == "f" else 1e-12)


def levels(*names: str) -> list[str]:
    """`.include` lines of the hand-written levels above the leaves, from spice/."""
    return [f".include {ROOT / 'spice' / name}.spice" for name in names]


def subckt_body(netlist_text: str, cell: str) -> str:
    """The lines between `.subckt cell ...` (its port lines left out) and its `.ends`, each
    continuation line joined to the line it continues; BenchError if the netlist lacks the cell."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?\n(?!\+)(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchError(f"the netlist lacks the block {cell}")
    return re.sub(r"\n\+", " ", body.group(1))


def gate_load(netlist_text: str, cell: str, net_of: dict[str, str], vdd: str = "VDD", vss: str = "VSS",
              prefix: str | None = None) -> list[str]:
    """The gate load that a cell of the netlist puts on the nets it is given: every device of
    the cell whose gate is a pin in net_of (pin -> net), copied with its sizes and junctions, its
    gate on that net, its drain, source and bulk on the rail of its bulk (an nfet's on vss, a
    pfet's on vdd); named prefix + the device's name less its X (prefix: X<cell>_). Raises
    BenchError if the netlist lacks the cell or no device of it has its gate on those pins."""
    prefix = f"X{cell}_" if prefix is None else prefix
    lines = []
    for line in subckt_body(netlist_text, cell).splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and "fet" in words[5] and words[2] in net_of:
            rail = vdd if "pfet" in words[5] else vss
            lines.append(f"{prefix}{words[0][1:]} {rail} {net_of[words[2]]} {rail} {rail} " + " ".join(words[5:]))
    if not lines:
        raise BenchError(f"no device of {cell} has its gate on {' or '.join(net_of)}")
    return lines

