"""ngspice runs kept by their inputs, so that two benches that simulate the same deck at the same
corner run it once (the lane and model benches' block runs, the model's drift runs at ss and ff,
and the planted ctle fault's reruns of bench `model`, whose patch touches none of the decks of
the interpolator or the samplers).

Used by spice.run when VERNIER_SPICE_CACHE names a folder. Only `make signoff` sets it, to
build/spice_cache, which it empties first: the runs kept are those of one sign-off, whose
ngspice, kit and spinit cannot change while it runs. Without it every run is made.

A run is kept only when it succeeded (spice.run's checks passed), and only when ngspice reads
and writes nothing that the key and the kept outputs do not cover; a deck is run without the
cache when:
  - a .include/.inc/.lib names a relative path (ngspice looks for it in its working folder,
    along sourcepath and beside the including file: the key would follow one of them);
  - a file it includes, other than the kit's, holds a .control section;
  - it writes a file other than by `wrdata FILE` or `write FILE` in its own text inside its own
    folder (a bare `write`, or an output redirected with '>' from print, echo and the like).

The key is a SHA-256 of all that ngspice reads or that shapes its result:
  - the deck's text, with its folder written as $DIR and the project's root as $ROOT (each at a
    path's end or followed by '/');
  - for each .include/.inc/.lib line, the file it names: a file under PDK_ROOT by its path,
    size and modification time (the kit is read-only: its model files run to many megabytes),
    any other by its content, its own includes followed the same way, its comment lines
    (first character '*', but not '*#', which ngspice runs as a command) left out, as ngspice
    skips them (the cells that signoff writes for each bench differ only in their first line);
  - each .spiceinit or spice.rc that ngspice may read (the deck's folder, SPICE_USERINIT_DIR,
    HOME), with the same paths written as $DIR and $ROOT, and every other SPICE* and NGSPICE*
    variable;
  - the ngspice binary's path, size and modification time.
An included file that is missing leaves its path in the key: the run then fails as it would.
The key is made again after the run; a run whose inputs changed while it ran is not kept.

A hit writes the kept log beside the deck as a fresh run would, copies the kept outputs to the
paths that this deck names, and writes DECK.reused with the key and the deck that made the run;
spice.run then checks the log as it checks any run. Runs of one key are made one at a time (an
exclusive lock on KEY.lock): a second bench that needs a run being made waits for it.
"""

from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[2]
ENV = "VERNIER_SPICE_CACHE"
# ngspice takes a line that starts .inc... or .lib... as an include (.include, .inc, .lib)
INCLUDE = re.compile(r"(?im)^[ \t]*\.(?:inc|lib)[a-z]*[ \t]+(\"[^\"]+\"|'[^']+'|\S+)")
OUTPUT = re.compile(r"(?im)^[ \t]*(?:wrdata|write)[ \t]+(\S+)")
BARE_WRITE = re.compile(r"(?im)^[ \t]*write[ \t]*$")
# a command whose output goes to a file: `print v(a) > out.txt`, `echo x >> log`
REDIRECT = re.compile(r"(?im)^[ \t]*(?:print|echo|listing|show|showmod|display|rusage|meas\w*|fourier|"
                      r"wrs2p|wrnodev|option|status|version)\b[^\n]*>")
CONTROL = re.compile(r"(?im)^[ \t]*\.control\b")


class CacheError(RuntimeError):
    """A kept run that cannot be used: its entry lacks its log or one of its outputs."""


class Uncached(Exception):
    """A deck that the cache does not cover (module docstring): it is run as it is."""


def _replace_path(text: str, path: Path, token: str) -> str:
    return re.sub(re.escape(str(path)) + r"(?=/|[\s'\"]|$)", token, text)


def _normal(text: str, folder: Path) -> str:
    """Paths of this run written as $DIR (the deck's folder) and $ROOT (the project)."""
    return _replace_path(_replace_path(text, folder, "$DIR"), ROOT, "$ROOT")


def _pdk_root() -> str | None:
    value = os.environ.get("PDK_ROOT")
    return str(Path(value).resolve()) if value else None


def _file_part(path: Path, folder: Path, seen: tuple[Path, ...]) -> str:
    """What an included file adds to the key (module docstring)."""
    try:
        resolved = path.resolve()
    except OSError:
        resolved = path
    if not resolved.is_file():
        return f"missing:{_normal(str(path), folder)}"
    pdk = _pdk_root()
    if pdk and str(resolved).startswith(pdk + os.sep):
        stat = resolved.stat()
        return f"kit:{resolved}:{stat.st_size}:{stat.st_mtime_ns}"
    if resolved in seen:
        return f"loop:{_normal(str(resolved), folder)}"
    text = resolved.read_text(errors="replace")
    if CONTROL.search(text):
        raise Uncached(f"{resolved} holds a .control section")
    body = "\n".join(line for line in text.splitlines()
                     if not (line.lstrip().startswith("*") and not line.startswith("*#")))
    return "file:" + hashlib.sha256(_inlined(body, resolved.parent, folder, seen + (resolved,)).encode()).hexdigest()


def _inlined(text: str, base: Path, folder: Path, seen: tuple[Path, ...]) -> str:
    """text with each include line's path replaced by what its file adds to the key, and the
    rest of this run's paths written as $DIR and $ROOT."""
    parts, last = [], 0
    for found in INCLUDE.finditer(text):
        parts.append(_normal(text[last:found.start(1)], folder))
        parts.append("{" + _file_part(_resolve(found.group(1)), folder, seen) + "}")
        last = found.end(1)
    parts.append(_normal(text[last:], folder))
    return "".join(parts)


def _resolve(name: str) -> Path:
    path = Path(name.strip("\"'"))
    if not path.is_absolute():
        raise Uncached(f"the include {name} is a relative path")
    return path


def _init_files(folder: Path) -> list[Path]:
    places = [folder]
    if os.environ.get("SPICE_USERINIT_DIR"):
        places.append(Path(os.environ["SPICE_USERINIT_DIR"]))
    if os.environ.get("HOME"):
        places.append(Path(os.environ["HOME"]))
    return [place / name for place in places for name in (".spiceinit", "spice.rc")]


def deck_key(deck_path: Path) -> str:
    """The run's key (module docstring); raises Uncached for a deck that the cache does not cover."""
    deck_path = Path(deck_path).resolve()
    folder = deck_path.parent
    try:
        text = deck_path.read_text(errors="replace")
    except OSError as error:
        raise CacheError(f"the deck {deck_path} cannot be read: {error}") from None
    parts = ["deck", _inlined(text, folder, folder, ())]
    for index, init in enumerate(_init_files(folder)):  # by place and name, not by path
        parts.append(f"init{index}:{init.is_file() and _normal(init.read_text(errors='replace'), folder)}")
    for name in sorted(os.environ):
        # SPICE_USERINIT_DIR names the folder whose .spiceinit is read above: each bench has its own
        if name.startswith(("SPICE", "NGSPICE")) and name != "SPICE_USERINIT_DIR":
            parts.append(f"env:{name}={_normal(os.environ[name], folder)}")
    binary = shutil.which("ngspice")
    if binary:
        stat = Path(binary).stat()
        parts.append(f"ngspice:{binary}:{stat.st_size}:{stat.st_mtime_ns}")
    else:
        parts.append("ngspice:none")
    return hashlib.sha256("\n\0".join(parts).encode()).hexdigest()


def outputs(deck_path: Path) -> list[Path]:
    """The files the deck writes (wrdata FILE, write FILE); raises Uncached when it writes
    another way or outside its folder (module docstring)."""
    deck_path = Path(deck_path).resolve()
    folder = deck_path.parent
    text = deck_path.read_text(errors="replace")
    if BARE_WRITE.search(text) or REDIRECT.search(text):
        raise Uncached("the deck writes a file other than by wrdata or write FILE")
    found = []
    for name in OUTPUT.findall(text):
        path = Path(name.strip("\"'"))
        path = (path if path.is_absolute() else folder / path).resolve()
        if folder not in path.parents:
            raise Uncached(f"the deck writes {path}, outside its folder")
        found.append(path)
    return found


def run(cache: Path, deck_path: Path, make: Callable[[Path], str]) -> str:
    """The log of deck_path's run: kept in cache under its key, else made by make(deck_path),
    which raises on a failed run (nothing is kept then), and kept."""
    deck_path = Path(deck_path).resolve()
    try:
        written = outputs(deck_path)
        key = deck_key(deck_path)
    except Uncached:
        return make(deck_path)
    except OSError as error:
        raise CacheError(f"the deck {deck_path} cannot be read: {error}") from None
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            return _reuse(entry, deck_path, written, key)
        text = make(deck_path)
        try:
            unchanged = deck_key(deck_path) == key
        except (Uncached, OSError):
            unchanged = False
        if unchanged:
            _keep(cache, entry, deck_path, written, text)
        return text


def _keep(cache: Path, entry: Path, deck_path: Path, written: list[Path], text: str) -> None:
    folder = deck_path.parent
    staging = Path(tempfile.mkdtemp(prefix=f"{entry.name}.", dir=cache))
    (staging / "log.txt").write_text(text)
    (staging / "origin.txt").write_text(f"{deck_path}\n")
    for index, path in enumerate(written):
        if not path.is_file():
            shutil.rmtree(staging)
            return  # a named output that the run did not write: not kept (the bench reports it)
        shutil.copyfile(path, staging / f"out{index}")
        (staging / f"out{index}.name").write_text(_normal(str(path), folder))
    os.rename(staging, entry)


def _reuse(entry: Path, deck_path: Path, written: list[Path], key: str) -> str:
    folder = deck_path.parent
    log = entry / "log.txt"
    if not log.is_file():
        raise CacheError(f"the kept run {entry} has no log.txt")
    for index, path in enumerate(written):
        kept, name = entry / f"out{index}", entry / f"out{index}.name"
        if not kept.is_file() or not name.is_file() or name.read_text() != _normal(str(path), folder):
            raise CacheError(f"the kept run {entry} lacks the output {path.name} that {deck_path.name} writes")
        shutil.copyfile(kept, path)
    text = log.read_text()
    deck_path.with_suffix(".log").write_text(text)
    origin = (entry / "origin.txt").read_text().strip() if (entry / "origin.txt").is_file() else "unknown"
    deck_path.with_suffix(".reused").write_text(f"key {key}\nmade by {origin}\n")
    return text
