"""The bench's channel and board as scikit-rf networks, read from channel/channel.sp.

Units: Hz, ohm, F, H, V throughout. The channel is two equal, uncoupled single-ended lines
(subckt `channel`: INP->OUTP and INN->OUTN through the same subckt), so its differential mode is
one 2-port whose ABCD follows from one side's

    [A  2B ; C/2  D]   (V_d = 2 V_side, I_d = I_side),

taken here with a 100 ohm reference, so that its S21 is the channel's SDD21. One side is the
chain of the file's subckts down to `channel_section`, whose R, L and C elements are solved by
nodal analysis at each frequency: nothing of the ladder is typed in here, the element values
are the file's `.param` expressions, evaluated. A change of channel.sp changes this network.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import skrf
from skrf.network import a2s

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_SP = ROOT / "channel" / "channel.sp"
Z_DIFF = 100.0  # ohm, the differential reference of SDD21
BOARD_CAP = 100e-9  # F, the board's AC-coupling capacitor, one a side

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])")


class ChannelFileError(ValueError):
    """channel.sp holds something this reader does not understand: it refuses, never guesses."""


def _lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ChannelFileError("a continuation line opens the file")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _number(text: str) -> str:
    """A SPICE literal with its scale suffix as a Python number (31.25p -> 3.125e-11)."""
    def one(match: re.Match) -> str:
        suffix = (match.group(2) or "").lower()
        return repr(float(match.group(1)) * _SUFFIX.get(suffix, 1.0))
    return _NUMBER.sub(one, text)


def _evaluate(expression: str, names: dict[str, float]) -> float:
    """One .param value: a literal or a {braced} expression of earlier names, sqrt and arithmetic."""
    body = expression[1:-1] if expression.startswith("{") else expression
    unknown = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"(?i)\d\.?\d*e[-+]?\d+", "", _number(body)))) - set(names) - {"sqrt"}
    if unknown:
        raise ChannelFileError(f"the expression {expression} names {', '.join(sorted(unknown))}, not defined before it")
    value = eval(_number(body), {"__builtins__": {}}, {"sqrt": math.sqrt, **names})  # noqa: S307 - the project's own file
    return float(value)


def read_params(path: Path = CHANNEL_SP) -> dict[str, float]:
    """Every .param of the file, evaluated in order (names in lower case)."""
    names: dict[str, float] = {}
    for line in _lines(Path(path).read_text()):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
            names[name.lower()] = _evaluate(value, names)
    if not names:
        raise ChannelFileError(f"{path} holds no .param")
    return names


def read_subckts(path: Path = CHANNEL_SP) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each subckt's ports and element lines (split into words, lower case)."""
    found: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in _lines(Path(path).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _value(word: str, params: dict[str, float]) -> float:
    if word.startswith("{"):
        return _evaluate(word, params)
    try:
        return float(_number(word))
    except ValueError:
        raise ChannelFileError(f"the value {word} is neither a number nor a {{braced}} expression") from None


def _rlc_abcd(ports: list[str], elements: list[list[str]], params: dict[str, float], freqs: np.ndarray) -> np.ndarray:
    """ABCD (F, 2, 2) of a 2-port subckt of R, L and C elements, port 1 to port 2, ground 0:
    nodal admittances Y = sum of 1/R, 1/(j w L), j w C; the inner nodes eliminated,
    Y_port = Y_pp - Y_pi Y_ii^-1 Y_ip; then A = -Y22/Y21, B = -1/Y21, C = -det(Y)/Y21, D = -Y11/Y21."""
    nodes = list(ports)
    for words in elements:
        for node in words[1:3]:
            if node != "0" and node not in nodes:
                nodes.append(node)
    w = 2 * np.pi * freqs
    y = np.zeros((len(freqs), len(nodes), len(nodes)), complex)
    for words in elements:
        kind = words[0][0]
        if kind not in "rlc" or len(words) != 4:
            raise ChannelFileError(f"the element {' '.join(words)} is not an R, L or C between two nodes")
        a, b, value = words[1], words[2], _value(words[3], params)
        if kind == "r":
            admittance = np.full(len(freqs), 1 / value, complex)
        elif kind == "l":
            admittance = 1 / (1j * w * value)
        else:
            admittance = 1j * w * value
        for node, other in ((a, b), (b, a)):
            if node != "0":
                y[:, nodes.index(node), nodes.index(node)] += admittance
                if other != "0":
                    y[:, nodes.index(node), nodes.index(other)] -= admittance
    yp, yi = y[:, :2, :2], y[:, 2:, 2:]
    port = yp - y[:, :2, 2:] @ np.linalg.solve(yi, y[:, 2:, :2]) if len(nodes) > 2 else yp
    y11, y12, y21, y22 = port[:, 0, 0], port[:, 0, 1], port[:, 1, 0], port[:, 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-det / y21, -y11 / y21], -1)], -2)


def side_abcd(name: str, freqs: np.ndarray, path: Path = CHANNEL_SP) -> np.ndarray:
    """ABCD (F, 2, 2) of the 2-port subckt `name` of the file: a chain of X instances
    (the product of theirs, in order) or a network of R, L and C (solved by nodes)."""
    subckts, params = read_subckts(path), read_params(path)

    def solve(cell: str) -> np.ndarray:
        if cell not in subckts:
            raise ChannelFileError(f"{path} has no subckt {cell}")
        ports, elements = subckts[cell]
        if len(ports) != 2:
            raise ChannelFileError(f"the subckt {cell} has {len(ports)} ports, not 2")
        if all(words[0].startswith("x") for words in elements):
            total, node = np.broadcast_to(np.eye(2, dtype=complex), (len(freqs), 2, 2)).copy(), ports[0]
            for words in elements:
                if len(words) != 4 or words[1] != node:
                    raise ChannelFileError(f"the instances of {cell} are not a chain from {ports[0]} to {ports[1]}")
                total, node = total @ solve(words[3]), words[2]
            if node != ports[1]:
                raise ChannelFileError(f"the chain of {cell} ends at {node}, not at {ports[1]}")
            return total
        return _rlc_abcd(ports, elements, params, freqs)

    return solve(name)


def _differential(side: np.ndarray) -> np.ndarray:
    """Differential-mode ABCD of two equal uncoupled sides: [A 2B; C/2 D]."""
    out = side.copy()
    out[:, 0, 1] *= 2
    out[:, 1, 0] /= 2
    return out


def _network(abcd: np.ndarray, freqs: np.ndarray, name: str) -> skrf.Network:
    frequency = skrf.Frequency.from_f(freqs, unit="hz")
    return skrf.Network(frequency=frequency, s=a2s(abcd, Z_DIFF), z0=Z_DIFF, name=name)


def channel_network(freqs: np.ndarray, path: Path = CHANNEL_SP) -> skrf.Network:
    """The channel's differential 2-port (100 ohm reference, S21 = SDD21) at freqs (Hz, > 0)."""
    freqs = np.asarray(freqs, float)
    if np.any(freqs <= 0):
        raise ValueError("the channel network takes frequencies above 0 Hz")
    subckts = read_subckts(path)
    if "channel" not in subckts:
        raise ChannelFileError(f"{path} has no subckt channel")
    ports, elements = subckts["channel"]
    pairs = sorted((words[1], words[2], words[3]) for words in elements)
    inp, inn, outp, outn = ports
    if len(elements) != 2 or {p[:2] for p in pairs} != {(inp, outp), (inn, outn)} or pairs[0][2] != pairs[1][2]:
        raise ChannelFileError("the subckt channel is not two equal lines INP->OUTP and INN->OUTN")
    return _network(_differential(side_abcd(pairs[0][2], freqs, path)), freqs, "channel")


def board_caps_network(freqs: np.ndarray, cap: float = BOARD_CAP) -> skrf.Network:
    """The board's coupling, one series capacitor cap (F) a side: differentially a series
    impedance Z = 2 / (j w cap)."""
    freqs = np.asarray(freqs, float)
    z = 2 / (1j * 2 * np.pi * freqs * cap)
    abcd = np.zeros((len(freqs), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = z
    return _network(abcd, freqs, "board caps")


def through_network(freqs: np.ndarray) -> skrf.Network:
    """A lossless zero-length through (ABCD the identity), for tests and references."""
    freqs = np.asarray(freqs, float)
    return _network(np.broadcast_to(np.eye(2, dtype=complex), (len(freqs), 2, 2)).copy(), freqs, "through")


def sdd21(freqs: np.ndarray, path: Path = CHANNEL_SP) -> np.ndarray:
    """The channel's SDD21 (complex, V/V) at freqs (Hz)."""
    return channel_network(freqs, path).s[:, 1, 0]
