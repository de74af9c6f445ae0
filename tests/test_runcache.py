"""benches/lib/runcache.py: a deck run once for two folders with the same inputs, its outputs
restored at the second deck's paths; any change of an input that ngspice reads a miss; a run
that fails never kept; a kept entry with a part missing fails."""

import os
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


def hit_with(tmp_path, cells, included: Path):
    """cells with an include of `included`, its deck run twice: one run made. Returns what a
    third run needs."""
    cells.write_text(cells.read_text() + f".include {included}\n")
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, make)
    runcache.run(cache, path, make)
    assert len(make.calls) == 1
    return make, cache, path


def test_a_nested_include_counts(tmp_path, cells):
    inner = tmp_path / "inner.spice"
    inner.write_text("r2 a b 5k\n")
    make, cache, path = hit_with(tmp_path, cells, inner)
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


def test_a_star_hash_line_counts_and_a_star_inside_a_line_counts(tmp_path, cells):
    """'*#' starts a command that ngspice runs, and a '*' inside a line is a product: changing
    either is a miss; changing a comment line is not."""
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    base = cells.read_text()
    for text, runs in ((base + "* a comment\n", 1), (base + "* another comment\n", 1),
                       (base + "*# alter r1 3k\n", 2), (base + "b1 x 0 v=v(y)*2\n", 3), (base + "b1 x 0 v=v(y)*3\n", 4)):
        cells.write_text(text)
        runcache.run(cache, path, make)
        assert len(make.calls) == runs, text


@pytest.mark.parametrize("case", ["relative include", "control in an include", "redirect", "bare write", "outside"])
def test_decks_the_cache_does_not_cover_are_run_each_time(tmp_path, cells, case):
    """A relative include (ngspice searches its folder, sourcepath and the includer's folder), a
    .control section in an included file, output redirected with '>', a bare write, a wrdata
    outside the folder: run each time, never kept."""
    path = deck(tmp_path / "one" / "blocks", cells)
    text = path.read_text()
    if case == "relative include":
        text = text.replace(f".include {cells}", "spice/cells.spice".join([".include ", ""]))
    elif case == "control in an include":
        cells.write_text(cells.read_text() + ".control\nalter r1 2k\n.endc\n")
    elif case == "redirect":
        text = text.replace("echo done", "print v(a) > extra.txt\necho done")
    elif case == "bare write":
        text = text.replace("echo done", "write\necho done")
    else:
        text = text.replace(str(path.parent / "out.txt"), str(tmp_path / "elsewhere.txt"))
    path.write_text(text)
    make = Maker()
    runcache.run(tmp_path / "cache", path, make)
    runcache.run(tmp_path / "cache", path, make)
    assert len(make.calls) == 2
    assert not [p for p in (tmp_path / "cache").glob("*") if p.is_dir()] if (tmp_path / "cache").exists() else True


def test_a_kit_file_counts_by_its_size_and_time(tmp_path, cells, monkeypatch):
    kit = tmp_path / "pdk" / "models.spice"
    kit.parent.mkdir()
    kit.write_text(".model n nmos level=1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    make, cache, path = hit_with(tmp_path, cells, kit)
    os.utime(kit, ns=(kit.stat().st_atime_ns, kit.stat().st_mtime_ns + 10**9))
    runcache.run(cache, path, make)
    assert len(make.calls) == 2


def test_the_homes_spiceinit_counts(tmp_path, cells):
    make, cache = Maker(), tmp_path / "cache"
    path = deck(tmp_path / "one" / "blocks", cells)
    runcache.run(cache, path, make)
    home = Path(os.environ["HOME"])
    home.mkdir(parents=True, exist_ok=True)
    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    runcache.run(cache, path, make)
    assert len(make.calls) == 2


def test_paths_are_replaced_only_where_they_end():
    """The folder /x/tt is $DIR in /x/tt/out.txt and 'x /x/tt', never in /x/tt2/out.txt."""
    folder = Path("/x/tt")
    text = runcache._normal("/x/tt/out.txt /x/tt2/out.txt '/x/tt' /x/tt", folder)
    assert text == "$DIR/out.txt /x/tt2/out.txt '$DIR' $DIR"


def test_a_run_whose_inputs_change_while_it_runs_is_not_kept(tmp_path, cells):
    path = deck(tmp_path / "one" / "blocks", cells)

    class Changing(Maker):
        def __call__(self, p):
            text = super().__call__(p)
            cells.write_text(cells.read_text() + "r9 x y 9k\n")
            return text
    make = Changing()
    runcache.run(tmp_path / "cache", path, make)
    assert not [p for p in (tmp_path / "cache").iterdir() if p.is_dir()]
