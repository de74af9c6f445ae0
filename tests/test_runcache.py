"""benches/lib/runcache.py: a deck run once for two folders with the same inputs, its outputs
restored at the second deck's paths; any change of an input that ngspice reads a miss; a run
that fails never kept; a kept entry with a part missing fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import runcache  # noqa: E402
import spice  # noqa: E402


def deck(folder: Path, cells: Path, extra: str = "") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(f"* a bench deck\n.include {cells}\n{extra}.control\ntran 1p 1n\n"
                    f"wrdata {folder / 'out.txt'} v(a)\necho done\n.endc\n.end\n")
    return path


class Maker:
    """Stands for ngspice: writes each deck's wrdata file and returns a log naming the deck."""

    def __init__(self, fail: bool = False):
        self.calls: list[Path] = []
        self.fail = fail

    def __call__(self, path: Path) -> str:
        self.calls.append(path)
        if self.fail:
            raise spice.BenchError("ngspice failed")
        (path.parent / "out.txt").write_text(f"table of {len(self.calls)}\n")
        return f"log {len(self.calls)}\ndone\n"


@pytest.fixture
def cells(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    path = tmp_path / "one" / "cells.spice"
    path.parent.mkdir()
    path.write_text("* The cells of bench lane\n.subckt a x y\nr1 x y 1k\n.ends\n")
    return path


def test_same_inputs_in_another_folder_run_once(tmp_path, cells):
    other = tmp_path / "two" / "cells.spice"
    other.parent.mkdir()
    other.write_text(cells.read_text().replace("lane", "model"))  # a comment line: not read by ngspice
    make, cache = Maker(), tmp_path / "cache"
    first = runcache.run(cache, deck(tmp_path / "one" / "blocks", cells), make)
    second_deck = deck(tmp_path / "two" / "blocks", other)
    second = runcache.run(cache, second_deck, make)
    assert len(make.calls) == 1 and first == second == "log 1\ndone\n"
    assert (second_deck.parent / "out.txt").read_text() == "table of 1\n"
    assert second_deck.with_suffix(".log").read_text() == "log 1\ndone\n"
    assert str(tmp_path / "one" / "blocks" / "run.sp") in second_deck.with_suffix(".reused").read_text()


@pytest.mark.parametrize("change", ["cells", "deck", "spiceinit", "env"])
def test_a_changed_input_is_a_miss(tmp_path, cells, monkeypatch, change):
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, make)
    if change == "cells":
        cells.write_text(cells.read_text().replace("1k", "1.1k"))
    elif change == "deck":
        deck(tmp_path / "one" / "blocks", cells, extra=".param w=2\n")
    elif change == "spiceinit":
        (path.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    else:
        monkeypatch.setenv("SPICE_SCRIPTS", str(tmp_path))
    runcache.run(cache, path, make)
    assert len(make.calls) == 2


def test_each_benchs_own_spiceinit_folder_with_the_same_content_is_a_hit(tmp_path, cells, monkeypatch):
    """signoff gives each bench its own SPICE_USERINIT_DIR: the content of its .spiceinit
    counts, not the folder's name."""
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    for bench in ("lane", "model"):
        init = tmp_path / f"sim.{bench}" / "spice"
        init.mkdir(parents=True)
        (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
        runcache.run(cache, path, make)
    assert len(make.calls) == 1
    (init / ".spiceinit").write_text("set ngbehavior=ps\n")
    runcache.run(cache, path, make)
    assert len(make.calls) == 2


def test_a_nested_include_counts(tmp_path, cells):
    inner = tmp_path / "inner.spice"
    inner.write_text("r2 a b 5k\n")
    cells.write_text(cells.read_text() + f".include {inner}\n")
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, make)
    runcache.run(cache, path, make)
    assert len(make.calls) == 1
    inner.write_text("r2 a b 6k\n")
    runcache.run(cache, path, make)
    assert len(make.calls) == 2


def test_a_failed_run_is_not_kept(tmp_path, cells):
    cache = tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    with pytest.raises(spice.BenchError):
        runcache.run(cache, path, Maker(fail=True))
    make = Maker()
    runcache.run(cache, path, make)
    assert len(make.calls) == 1


def test_an_output_outside_the_folder_is_never_kept(tmp_path, cells):
    path = deck(tmp_path / "one" / "blocks", cells)
    path.write_text(path.read_text().replace(str(path.parent / "out.txt"), str(tmp_path / "elsewhere.txt")))
    make = Maker()
    runcache.run(tmp_path / "cache", path, make)
    runcache.run(tmp_path / "cache", path, make)
    assert len(make.calls) == 2


def test_a_kept_entry_without_its_output_fails(tmp_path, cells):
    cache = tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, Maker())
    entry = cache / runcache.deck_key(path)
    (entry / "out0").unlink()
    with pytest.raises(runcache.CacheError, match="out.txt"):
        runcache.run(cache, path, Maker())
    (entry / "log.txt").unlink()
    with pytest.raises(runcache.CacheError, match="log.txt"):
        runcache.run(cache, path, Maker())


def test_spice_run_checks_a_kept_log_as_a_fresh_one(tmp_path, cells, monkeypatch):
    """A kept log is checked again: a done mark that it lacks fails the bench."""
    cache = tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, Maker())
    monkeypatch.setenv(runcache.ENV, str(cache))
    assert spice.run(path, "test run", "done").startswith("log 1")
    with pytest.raises(spice.BenchError, match="stopped before its end"):
        spice.run(path, "test run", "another_mark")
