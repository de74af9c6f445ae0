"""The lane's power by block: rx_slice's top level with each block's supply pin on a meter.

ngspice gives the branch current of a source at a deck's top level, and its .probe I(inst,pin)
works on top-level instances only, so the lane's deck calls rx_slice_metered: a copy of
rx_slice's body (spice/rx_slice.spice, read when the deck is written) in which the supply pin of
each top-level instance, the port named VDD on the called subckt's .subckt line, is on a port of
its own, SUP_<label>; the deck feeds each of these from the supply node through a 0 V source
vm_<label>, an ammeter on the supply feed (no element between blocks: the circuit's equations
are unchanged). A VDD on any other pin (a tie: sampler D0's SYNC) and every other element of the
top level stay on the common VDD, and so does the supply pin of rx_bias (COMMON): a 0 V source
there sent ngspice's operating point of the lane's deck into another state of the samplers' and
demuxes' latches, or through failed gmin and source stepping (docs/failures, 'lane: a meter on
the bias's supply moves the operating point'); the bias's power is the supply's whole less the
meters'.

Groups, printed as power_<group>_uw (mean supply power over energy_pj_bit's window, vdd times
the mean current of the group's meters) and share_<group>_pct (of power_total_uw, the power
behind energy_pj_bit):
  afe       xafe: the pads and their ESD, the termination, ctle stages 1 and 2
  bias      xbias: rx_bias's mirrors, on the common VDD: vdd times the mean supply current less
            the meters' (with it the VDD ties, CMOS gate inputs, which draw no mean current)
  pi_d, pi_e, pi_m   xpid, xpie, xpim: the data, edge and monitor interpolators
  samplers  xd0, xd1, xe0, xe1: the data and edge samplers, each an sa with its sa_dac5 trim
            DAC, div4 and demux4
  monitor   xmon: the monitor's sa, sa_dac7, div4 and demux4
  rest      power_total_uw less the supply's: IREF's input power (v(IREF) x 20 uA)
An instance of rx_slice's top level under no label above gets a group of its own, its label
less the x.
"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np

import measure
import spice
from measure import MeasureError

SLICE = "rx_slice"
METERED = "rx_slice_metered"
SUPPLY_PORT = "VDD"  # the supply port's name on every block's .subckt line, and rx_slice's own
COMMON = ("xbias",)  # instances whose supply pin stays on the common VDD
GROUPS = {"xafe": "afe", "xbias": "bias", "xpid": "pi_d", "xpie": "pi_e", "xpim": "pi_m",
          "xd0": "samplers", "xd1": "samplers", "xe0": "samplers", "xe1": "samplers", "xmon": "monitor"}


@dataclasses.dataclass
class Metered:
    """rx_slice_metered's text, the labels of the instances it meters, in the order of its
    extra ports (SUP_<label>, after rx_slice's own ports), and those left on the common VDD."""
    subckt: str
    labels: list[str]
    common: list[str] = dataclasses.field(default_factory=list)

    def meter(self, label: str) -> str:
        return f"vm_{label}"

    def vectors(self) -> list[str]:
        return [f"i({self.meter(label)})" for label in self.labels]

    def feeds(self, supply: str) -> list[str]:
        """The 0 V sources from the deck's supply node to each block's own supply node."""
        return [f"{self.meter(label)} {supply} sup_{label} 0" for label in self.labels]

    def nodes(self) -> str:
        """The extra nodes of the call, after rx_slice's own."""
        return " ".join(f"sup_{label}" for label in self.labels)


def ports_of(texts: list[str], cell: str, where: str = "the netlists that rx_slice's instances call") -> list[str]:
    """The ports of `.subckt cell` (continuation lines joined, parameters left out) in the first
    of texts that holds it; BenchError if none does."""
    for text in texts:
        found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
        if found:
            return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]
    raise spice.BenchError(f"no .subckt {cell} in {where}")


def metered_slice(slice_text: str, texts: list[str], common: tuple[str, ...] = COMMON) -> Metered:
    """rx_slice_metered from rx_slice's text and the texts of the netlists its instances call
    (the leaves and the levels): each instance line of rx_slice's top level with the node at its
    cell's VDD port turned to SUP_<label>, but those labelled in common, left on the common VDD.
    BenchError for an instance whose cell has no VDD port or has it more than once, whose nodes
    do not match its cell's ports in number, or whose VDD port is not on rx_slice's VDD; for a
    top level with no instance to meter; for a label of common that is no instance, or common
    labels of more than one group."""
    own = ports_of([slice_text], SLICE, "the slice's text")
    if SUPPLY_PORT not in [port.upper() for port in own]:
        raise spice.BenchError(f"{SLICE} has no port {SUPPLY_PORT}")
    lines, labels, kept = [], [], []
    for line in spice.subckt_body(slice_text, SLICE).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            lines.append(line)
            continue
        label = words[0].lower()
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise spice.BenchError(f"{SLICE}'s instance line {line.strip()!r} names no nodes and cell")
        nodes, cell = names[:-1], names[-1]
        ports = ports_of(texts, cell)
        if len(nodes) != len(ports):
            raise spice.BenchError(f"{SLICE}'s instance {label} has {len(nodes)} nodes and {cell} {len(ports)} ports")
        supply = [index for index, port in enumerate(ports) if port.upper() == SUPPLY_PORT]
        if len(supply) != 1:
            raise spice.BenchError(f"{cell} (instance {label}) has {len(supply)} ports named {SUPPLY_PORT}, not one")
        if nodes[supply[0]].upper() != SUPPLY_PORT:
            raise spice.BenchError(f"{SLICE}'s instance {label} has its {SUPPLY_PORT} port on {nodes[supply[0]]}, "
                                   f"not on {SLICE}'s {SUPPLY_PORT}")
        if label in common:
            lines.append(line)
            kept.append(label)
            continue
        nodes[supply[0]] = f"SUP_{label}"
        params = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([words[0], *nodes, cell, *params]))
        labels.append(label)
    if not labels:
        raise spice.BenchError(f"{SLICE}'s top level has no instance to meter")
    if set(kept) != set(common) or len({group_of(label) for label in kept}) > 1:
        raise spice.BenchError(f"the instances left on the common {SUPPLY_PORT} are {kept or 'none'}, not {list(common)} "
                               "of one group")
    header = f".subckt {METERED} {' '.join(own)} {' '.join(f'SUP_{label}' for label in labels)}"
    text = "\n".join([f"* {SLICE}'s body, each block's supply pin on its own port (benches/lane/block_power.py)",
                      header, *lines, f".ends {METERED}"]) + "\n"
    return Metered(subckt=text, labels=labels, common=kept)


def metered_from_files(slice_path: Path, paths: list[Path]) -> Metered:
    return metered_slice(Path(slice_path).read_text(), [Path(path).read_text() for path in paths])


def group_of(label: str) -> str:
    return GROUPS.get(label, label[1:])


def block_powers(t: np.ndarray, currents: dict[str, np.ndarray], vdd: float, i_vdd: np.ndarray, iref_power: float,
                 t_from: float, t_to: float, common: list[str] = list(COMMON)) -> dict[str, float]:
    """Each group's mean supply power in W over [t_from, t_to] (s), in the groups' order
    (GROUPS, then any other label's), then 'rest':
        metered group   vdd (V) times the mean of its meters' currents (A, ngspice's branch
                        currents of the 0 V sources, positive into the block)
        common's group  vdd times the mean of -i_vdd (ngspice's branch current of the supply
                        source, negative while it delivers) less the metered groups
        rest            iref_power (W, the reference current's input power), and with no
                        common instance, the supply's power that no meter carries (the ties)
    MeasureError for a group that takes no power (a current's sign swapped, or the meters
    drawing more than the supply gives), a negative iref_power or no meters."""
    if not currents or iref_power < 0:
        raise MeasureError(f"no meters, or a reference input power of {iref_power:.3g} W")
    labels = [*currents, *common]
    order = list(dict.fromkeys([group_of(label) for label in GROUPS if label in labels]
                               + [group_of(label) for label in labels]))
    powers = {name: 0.0 for name in order}
    for label, current in currents.items():
        powers[group_of(label)] += vdd * measure.window_mean(t, np.asarray(current, float), t_from, t_to)
    supply = vdd * measure.window_mean(t, -np.asarray(i_vdd, float), t_from, t_to)
    metered = sum(powers.values())
    if common:
        powers[group_of(common[0])] += supply - metered
    for name, power in powers.items():
        if power <= 0:
            raise MeasureError(f"the block group {name} draws {power:.3g} W: a meter's sign or node is wrong, or "
                               f"the meters draw more than the supply's {supply:.4g} W")
    if metered > supply:
        raise MeasureError(f"the meters draw {metered:.4g} W, more than the supply's {supply:.4g} W")
    powers["rest"] = supply + iref_power - sum(powers.values())
    return powers


def power_lines(powers: dict[str, float], total: float) -> list[str]:
    """The bench's lines: power_<group>_uw and share_<group>_pct for each group and the rest,
    then power_total_uw."""
    lines = []
    for name, power in powers.items():
        lines.append(f"power_{name}_uw = {power * 1e6:.1f}")
        lines.append(f"share_{name}_pct = {100 * power / total:.2f}")
    lines.append(f"power_total_uw = {total * 1e6:.1f}")
    return lines
