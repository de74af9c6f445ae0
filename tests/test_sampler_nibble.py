"""benches/blocks/sampler_nibble.py's deck: the sampler's instance built from its subcircuit's
ports, so that a port added to spice/sampler.spice (as SYNC was) stops the bench instead of
leaving ngspice too few nets; and the instance builder in benches/lib/spice.py."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "lib"), str(ROOT / "benches" / "blocks")]

import sampler_nibble  # noqa: E402
import spice  # noqa: E402


def instance_line(deck: str) -> list[str]:
    lines = [line for line in deck.splitlines() if re.match(r"(?i)^xs\s", line)]
    assert len(lines) == 1
    return lines[0].split()


def test_the_deck_gives_every_port_of_the_sampler_a_net(tmp_path):
    ports = spice.subckt_ports(ROOT / "spice" / "sampler.spice", "sampler")
    assert len(ports) == 20 and ports[5] == "SYNC"
    words = instance_line(sampler_nibble.deck("tt", [(0, 0.0)], 10e-9, tmp_path, "t", tmp_path))
    assert words[-1] == "sampler" and len(words) == 1 + len(ports) + 1
    nets = dict(zip(ports, words[1:-1]))
    assert nets["SYNC"] == "0" and nets["CKR"] == "ck" and nets["RSTBO"] == "rstbo" and nets["VSS"] == "0"
    assert [nets[f"Q{i}"] for i in range(4)] == ["q0", "q1", "q2", "q3"]


def level_copy(tmp_path: Path, ports: str) -> Path:
    text = (ROOT / "spice" / "sampler.spice").read_text()
    path = tmp_path / "sampler.spice"
    path.write_text(re.sub(r"(?im)^\.subckt sampler .*$", f".subckt sampler {ports}", text))
    return path


def test_a_port_more_or_less_stops_the_deck(tmp_path):
    ports = spice.subckt_ports(ROOT / "spice" / "sampler.spice", "sampler")
    more = level_copy(tmp_path, " ".join(ports[:6] + ["TEST"] + ports[6:]))
    with pytest.raises(spice.BenchError, match="no net for the ports TEST"):
        sampler_nibble.deck("tt", [(0, 0.0)], 10e-9, tmp_path, "t", tmp_path, level=more)
    fewer = level_copy(tmp_path, " ".join(port for port in ports if port != "SYNC"))
    with pytest.raises(spice.BenchError, match="nets for no port: SYNC"):
        sampler_nibble.deck("tt", [(0, 0.0)], 10e-9, tmp_path, "t", tmp_path, level=fewer)


def test_instance_joins_by_name_in_the_subckts_order():
    assert spice.instance("x1", "cell", ["B", "a", "VSS"], {"a": "n1", "vss": "0", "b": "n2"}) == "x1 n2 n1 0 cell"


def test_subckt_ports_join_continuations_and_drop_parameters(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text("* c\n.subckt cell A B\n+ C W=1\n.ends cell\n")
    assert spice.subckt_ports(path, "cell") == ["A", "B", "C"]
    with pytest.raises(spice.BenchError, match="holds no .subckt other"):
        spice.subckt_ports(path, "other")
