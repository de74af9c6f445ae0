"""The memory pool (benches/lib/memory_pool.py): the deck's device count and share, the pool's
first-come order and bound, shares of ended processes, and what must fail."""

import json
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import memory_pool  # noqa: E402
import spice  # noqa: E402

CELL = """* a cell of three MOS and a kit resistor, its params quoted with spaces
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=4
XM3 y a vss vss sky130_fd_pr__nfet_01v8_lvt params: L=0.15 W=0.5
XR1 y vss vss sky130_fd_pr__res_high_po_0p35 L=3
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
C1 m vss 1f
.ends pair
"""


def deck(folder: Path, top: str, kit_include: bool = True) -> Path:
    (folder / "cells.spice").write_text(CELL)
    lines = ["* deck", ".include cells.spice"]
    if kit_include:  # a kit file is the devices' definition: never read for instances
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        lines.append(f".lib {kit} tt")
    lines += [top, ".control", "* x9 a b c d inv (in a control section: no instance)", ".endc", ".end"]
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_device_counts_known_answer(tmp_path):
    # two pairs of two inverters (3 MOS, 1 resistor each) and a bare MOS line: 13 MOS, 4 others
    path = deck(tmp_path, "xa in o1 vdd 0 pair\nxb in o2 vdd 0 pair\nM1 o1 in 0 0 nmos_model W=1u L=1u")
    assert memory_pool.device_counts(path, tmp_path) == (13, 4)


def test_device_counts_nested_and_undefined(tmp_path):
    path = deck(tmp_path, "xa in o1 vdd 0 inv\nxz in o1 vdd 0 nowhere_defined")
    assert memory_pool.device_counts(path, tmp_path) == (3, 1)


def test_share_known_answer():
    assert memory_pool.share_mb(0, 0) == 150
    assert memory_pool.share_mb(1000, 100) == 150 + 900 + 5
    # the lane of d0c4f7c: 3436 MOS and 228 others, 2.77 GB measured; its share lies above
    assert 2770 < memory_pool.share_mb(3436, 228) < 1.25 * 2770


@pytest.mark.parametrize("size, mb, state, message", [
    ("100", 101, None, "more than the whole memory pool"),
    ("lots", 1, None, "no size"),
    ("100", 1, '{"held": [{"pid": "x"', "garbled"),
    ("100", 1, '{"held": [{"pid": 1}], "waiting": []}', "garbled"),
])
def test_refused_shares_fail(tmp_path, monkeypatch, size, mb, state, message):
    """A share larger than the pool, a pool with no size, a garbled state file."""
    folder = tmp_path / "pool"
    folder.mkdir()
    if state is not None:
        (folder / "pool.json").write_text(state)
    monkeypatch.setenv(memory_pool.POOL_ENV, str(folder))
    monkeypatch.setenv(memory_pool.SIZE_ENV, size)
    with pytest.raises(memory_pool.PoolError, match=message):
        with memory_pool.share(mb, "a run"):
            pass


def test_no_pool_starts_at_once(monkeypatch):
    monkeypatch.delenv(memory_pool.POOL_ENV, raising=False)
    with memory_pool.share(10**9, "a run with no pool"):
        pass


def test_first_come_and_bound(tmp_path, monkeypatch):
    """A holds 80 of 100; B (40) must wait for A's end; C (10), asking after B, would fit beside
    A but waits behind B; once A ends, B then C run, and the shares held never pass 100."""
    monkeypatch.setenv(memory_pool.POOL_ENV, str(tmp_path / "pool"))
    monkeypatch.setenv(memory_pool.SIZE_ENV, "100")
    monkeypatch.setattr(memory_pool, "POLL_S", 0.01)
    order, held, lock = [], [0], threading.Lock()
    release_a = threading.Event()

    def run(name, mb, wait=None):
        with memory_pool.share(mb, name):
            with lock:
                order.append(name)
                held[0] += mb
                assert held[0] <= 100
            if wait:
                wait.wait(5)
            else:
                time.sleep(0.05)
            with lock:
                held[0] -= mb

    a = threading.Thread(target=run, args=("A", 80, release_a))
    a.start()
    while order != ["A"]:
        time.sleep(0.01)
    b = threading.Thread(target=run, args=("B", 40))
    b.start()
    time.sleep(0.2)  # B is waiting first
    c = threading.Thread(target=run, args=("C", 10))
    c.start()
    time.sleep(0.3)
    assert order == ["A"], "B or C started beside A although B asked first and does not fit"
    release_a.set()
    for thread in (a, b, c):
        thread.join(5)
    assert order == ["A", "B", "C"]
    state = json.loads((tmp_path / "pool" / "pool.json").read_text())
    assert state == {"held": [], "waiting": []}


def test_share_of_an_ended_process_is_dropped(tmp_path, monkeypatch):
    folder = tmp_path / "pool"
    folder.mkdir()
    ended = subprocess.Popen(["true"])
    ended.wait()
    stale = {"id": "x", "pid": ended.pid, "started": "1", "mb": 100, "what": "a killed run"}
    (folder / "pool.json").write_text(json.dumps({"held": [stale], "waiting": [stale]}))
    monkeypatch.setenv(memory_pool.POOL_ENV, str(folder))
    monkeypatch.setenv(memory_pool.SIZE_ENV, "100")
    done = []
    thread = threading.Thread(target=lambda: memory_pool.share(100, "a run").__enter__() or done.append(1))
    thread.start()
    thread.join(5)
    assert done == [1], "the share of an ended process still blocks the pool"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_above_its_share_fails(tmp_path, monkeypatch):
    path = tmp_path / "r.sp"
    path.write_text("* r\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho r_done\n.endc\n.end\n")
    text, usage = spice.run_measured(path, "resistor run", "r_done")
    assert usage.share_mb == 150 and 1 < usage.peak_mb < 150 and usage.cpu_s >= 0
    assert "ngspice peak" in path.with_suffix(".log").read_text()
    monkeypatch.setattr(memory_pool, "deck_share_mb", lambda deck, root: 1)
    with pytest.raises(spice.BenchError, match="above its share of 1 MB"):
        spice.run(path, "resistor run", "r_done")
