"""The machine's memory as a pool of stated shares: a simulation run takes its share before it
starts and gives it back when it ends, so that the runs in flight at once never add up to more
than the pool, whatever their timing.

Why by count: with the kit's models as signoff's header loads them, ngspice holds about 0.8 MB a
MOS instance, whatever its size, before the first time point (a lane transient of 3664 instances
2.77 GB, a front-end AC run with five samplers 1.53 GB, one extracted pi 0.52 GB), and a whole
sign-off runs up to twenty of them beside each other; left to their timing, a slower machine
overlapped more of them and ran out of memory (docs/failures/ci-time.md).

The share of an ngspice run is its deck's estimated peak (deck_share_mb): the kit devices that
the deck's top level expands to, counted through every subcircuit of the deck and of the files
it includes (the kit's own model files are the devices' definitions and are not read),

    share = BASE_MB + FET_MB * fets + OTHER_MB * others   (MB, rounded up to whole MB)

with fets the MOS instances (an instance with mult or nf counts once: ngspice holds one) and
others the kit's resistors, capacitors and diodes. benches/lib/spice.py measures each run's
peak resident set (os.wait4) and fails the run whose peak is above its share, so the estimate
is held to what each run takes. Other runs (the flow, the logic's Icarus runs) take a stated
share with share().

The pool (VERNIER_MEMORY_POOL, a folder; VERNIER_MEMORY_MB, its size in MB; the Makefile sets
both for every target that runs simulations, make signoff's configurations and make test among
them, so that they draw from one pool): a lock file and a state file of the shares held and
the runs waiting, in the order they asked. A run starts when it is the first of the live
waiters and its share fits beside those held (first come, first served: a large run is never
passed over for ever by small ones). A holder or waiter whose process has ended is dropped,
so a run killed by a time-out gives its share back. A share larger than the pool fails at once.
With no pool folder set, a run starts at once (its share is still estimated and held to it).
Only the right to start is shared: no result, no run and no file of a run.
"""

from __future__ import annotations

import contextlib
import fcntl
import itertools
import json
import math
import os
import re
import threading
import time
from pathlib import Path

POOL_ENV = "VERNIER_MEMORY_POOL"
SIZE_ENV = "VERNIER_MEMORY_MB"

# The estimate's terms, in MB. Fitted to operating points of N equal nfet_01v8 under the kit's
# tt section (this machine, /usr/bin/time's maximum resident set): 79 MB at 1, 182 at 200, 337 at
# 400, 648 at 800 (0.78 MB an nfet above 200); pfet_01v8 0.87 MB; 200 kit resistors or MIM
# capacitors added under 1 MB. FET_MB and BASE_MB lie above those points with room for the
# vectors a bench's save keeps; the run's measured peak is held to the sum (spice.py).
BASE_MB = 150.0
FET_MB = 0.9
OTHER_MB = 0.05
# How long a waiter sleeps between looks at the pool (s); it bounds nothing, only the polling.
POLL_S = 0.25

KIT_PREFIX = "sky130_fd_pr__"


class PoolError(RuntimeError):
    """A share that the pool can never hold, or a pool whose state cannot be read."""


# ---- the estimate ---------------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    """The deck's lines with continuations joined, comments and quoted or braced expressions
    left out (a parameter such as ad='int((nf+1)/2) * W/nf * 0.29' holds spaces)."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0] if raw.lstrip().startswith(("x", "X", "m", "M")) else raw
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.lstrip().startswith("*"):
            lines.append(line)
    return [re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "0", line).strip() for line in lines]


def _include_path(words: list[str], folder: Path, root: Path) -> Path | None:
    """The file an .include or .lib line names, as ngspice finds it (absolute, beside the file
    that includes it, or under the project's root on sourcepath); None for a kit file."""
    if len(words) < 2:
        return None
    name = words[1].strip("\"'")
    path = Path(name)
    candidates = [path] if path.is_absolute() else [folder / path, root / path]
    kit = os.environ.get("PDK_ROOT")
    for found in candidates:
        if kit and str(found.resolve()).startswith(str(Path(kit).resolve())):
            return None
        if found.is_file():
            return found
    return None


def _read(path: Path, root: Path, seen: set[Path], subckts: dict[str, list[str]], top: list[str]) -> None:
    """Gather the subcircuits (name -> the callee of each instance line) and the top level's
    instance callees of the file at path and of the files it includes."""
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    stack: list[str] = []
    control = False
    for line in _logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head in (".include", ".inc", ".lib"):
            found = _include_path(words, path.parent, root)
            if found is not None:
                _read(found, root, seen, subckts, top)
        elif head == ".subckt" and len(words) > 1:
            stack.append(words[1].lower())
            subckts.setdefault(stack[-1], [])
        elif head == ".ends":
            if stack:
                stack.pop()
        elif head[0] in "xm":
            callee = _callee(words)
            (subckts[stack[-1]] if stack else top).append(callee)


def _callee(words: list[str]) -> str:
    """What an instance line calls: a subcircuit's name (the word before its first name=value),
    or 'mos' for a bare MOS line."""
    if words[0][0].lower() == "m":
        return "mos"
    plain = [word for word in itertools.takewhile(lambda w: "=" not in w and w.lower() != "params:", words[1:])]
    return plain[-1].lower() if plain else ""


def device_counts(deck: Path, root: Path) -> tuple[int, int]:
    """(MOS instances, other kit devices) that the deck's top level expands to; a subcircuit
    that no file defines and that is not the kit's counts nothing (ngspice then fails the run)."""
    subckts: dict[str, list[str]] = {}
    top: list[str] = []
    _read(Path(deck), Path(root), set(), subckts, top)
    memo: dict[str, tuple[int, int]] = {}

    def count(callee: str, depth: int = 0) -> tuple[int, int]:
        if callee == "mos":
            return 1, 0
        if callee.startswith(KIT_PREFIX) and callee not in subckts:
            return (1, 0) if "fet" in callee else (0, 1)
        if callee not in subckts or depth > 50:
            return 0, 0
        if callee not in memo:
            parts = [count(child, depth + 1) for child in subckts[callee]]
            memo[callee] = (sum(p[0] for p in parts), sum(p[1] for p in parts))
        return memo[callee]

    parts = [count(callee) for callee in top]
    return sum(p[0] for p in parts), sum(p[1] for p in parts)


def share_mb(fets: int, others: int) -> int:
    """The share in MB of an ngspice run of that many kit devices."""
    return math.ceil(BASE_MB + FET_MB * fets + OTHER_MB * others)


def deck_share_mb(deck: Path, root: Path) -> int:
    """The share in MB of an ngspice run of the deck."""
    return share_mb(*device_counts(deck, root))


# ---- the pool ---------------------------------------------------------------------------

_ids = itertools.count()
_ids_lock = threading.Lock()


def _started(pid: int) -> str | None:
    """The process's start time in clock ticks since boot (field 22 of /proc/PID/stat), None
    for a process that has ended: with the pid it names one process, even after its pid is
    taken again by another."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return stat[stat.rindex(")") + 2:].split()[19]


def _alive(entry: dict) -> bool:
    return _started(int(entry["pid"])) == entry["started"]


@contextlib.contextmanager
def _locked(folder: Path):
    """The pool's state under its lock: yields the state (a dict), written back on leaving."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "pool.lock", "a+") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            path = folder / "pool.json"
            text = path.read_text() if path.exists() else ""
            try:
                state = json.loads(text) if text.strip() else {"held": [], "waiting": []}
                if not isinstance(state, dict) or not all(isinstance(state.get(key), list) for key in ("held", "waiting")):
                    raise ValueError("no lists held and waiting")
                state["held"] = [entry for entry in state["held"] if _alive(entry)]
                state["waiting"] = [entry for entry in state["waiting"] if _alive(entry)]
                sum(int(entry["mb"]) for entry in state["held"] + state["waiting"])
            except (ValueError, KeyError, TypeError) as error:
                raise PoolError(f"the memory pool's state {path} is garbled: {error!r}") from None
            yield state
            temporary = path.with_suffix(".tmp")
            temporary.write_text(json.dumps(state))
            temporary.replace(path)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def pool_size_mb() -> int | None:
    """The pool's size in MB, None where no pool is set; PoolError for a folder without a size."""
    if not os.environ.get(POOL_ENV):
        return None
    size = os.environ.get(SIZE_ENV, "")
    if not re.fullmatch(r"\d+", size) or int(size) <= 0:
        raise PoolError(f"{POOL_ENV} is set but {SIZE_ENV} ({size!r}) is no size in MB")
    return int(size)


@contextlib.contextmanager
def share(mb: int, what: str):
    """Hold a share of mb MB of the pool while the body runs (at once where no pool is set)."""
    size = pool_size_mb()
    if size is None:
        yield
        return
    if mb > size:
        raise PoolError(f"the {what} needs {mb} MB, more than the whole memory pool of {size} MB")
    folder = Path(os.environ[POOL_ENV])
    with _ids_lock:
        token = f"{os.getpid()}.{threading.get_ident()}.{next(_ids)}"
    entry = {"id": token, "pid": os.getpid(), "started": _started(os.getpid()), "mb": int(mb), "what": what[:80]}
    with _locked(folder) as state:
        state["waiting"].append(entry)
    try:
        while True:
            with _locked(folder) as state:
                first = state["waiting"][0]["id"] if state["waiting"] else None
                held = sum(item["mb"] for item in state["held"])
                if first == token and held + mb <= size:
                    state["waiting"].pop(0)
                    state["held"].append(entry)
                    break
            time.sleep(POLL_S)
        yield
    finally:
        with _locked(folder) as state:
            state["waiting"] = [item for item in state["waiting"] if item["id"] != token]
            state["held"] = [item for item in state["held"] if item["id"] != token]
