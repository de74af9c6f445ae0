"""SDD21 and the pulse response of channel/channel.sp, from ngspice (a bench model's own check).

sdd21(freqs): an AC run, 50 ohm a side (100 ohm differential reference), SDD21 = 2 Vout / Vs.
pulse(...): a transient run of one differential pulse through the same terminations.
fft_pulse(...): the pulse that SDD21 predicts, Vout = IFFT(SDD21/2 * FFT(Vs)).
"""

from __future__ import annotations

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402
CHANNEL = ROOT / "channel" / "channel.sp"

FIXTURE = """\
.include {channel}
vs sp 0 {source_p}
vsn sn 0 {source_n}
rsp sp a 50
rsn sn b 50
xch a b c d channel
rlp c 0 50
rln d 0 50
"""


def _run(deck: str, folder: Path) -> str:
    path = folder / "deck.sp"
    path.write_text(deck)
    try:  # spice.run: the memory pool's share, the run's peak held to it, the log's checks
        text = spice.run(path, "channel's ngspice run")
    except spice.BenchError as error:
        raise RuntimeError(f"ngspice failed on the channel: {error}") from None
    if re.search(r"(?im)^\s*error\b|aborted", text):
        raise RuntimeError(f"ngspice failed on the channel:\n{text[-2000:]}")
    return text


def _table(path: Path) -> np.ndarray:
    return np.loadtxt(path, skiprows=1)


def sdd21(freqs: np.ndarray) -> np.ndarray:
    """Complex SDD21 at the given frequencies (Hz, each above 0)."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        lines = [FIXTURE.format(channel=CHANNEL, source_p="dc 0 ac 0.5", source_n="dc 0 ac -0.5"), ".control",
                 "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        # One AC run a frequency would be slow; a linear sweep serves when the grid is uniform.
        steps = np.diff(freqs)
        if len(freqs) > 2 and np.allclose(steps, steps[0], rtol=1e-9):
            lines.append(f"ac lin {len(freqs)} {freqs[0]:.9e} {freqs[-1]:.9e}")
        else:
            raise ValueError("sdd21 takes a uniform grid of frequencies")
        lines += ["let re21 = real(2*(v(c)-v(d)))", "let im21 = imag(2*(v(c)-v(d)))",
                  f"wrdata {folder / 'ac.txt'} re21 im21", ".endc", ".end"]
        _run("\n".join(lines) + "\n", folder)
        data = _table(folder / "ac.txt")
    return data[:, 1] + 1j * data[:, 2]


def source_pulse(t: np.ndarray, width: float = 500e-12, edge: float = 100e-12, start: float = 0.5e-9) -> np.ndarray:
    """One differential pulse of 1 V (open circuit), straight edges of `edge` from 0 to 100 %."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return rise - fall


def pulse(t: np.ndarray) -> np.ndarray:
    """The channel's differential output (V) for source_pulse, from an ngspice transient on t's grid."""
    step = t[1] - t[0]
    # PWL of the two sides, +v/2 and -v/2: the pulse's corners are enough.
    corners = [0, 0.5e-9, 0.6e-9, 1.0e-9, 1.1e-9, t[-1]]
    levels = source_pulse(np.array(corners))
    side = lambda sign: "pwl(" + " ".join(f"{c:.6e} {sign * v / 2:.6f}" for c, v in zip(corners, levels)) + ")"  # noqa: E731
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        lines = [FIXTURE.format(channel=CHANNEL, source_p=side(+1), source_n=side(-1)), ".control",
                 "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 f"tran {step:.4e} {t[-1]:.6e} 0 {step:.4e}", "linearize v(c) v(d)",
                 f"wrdata {folder / 'tran.txt'} v(c) v(d)", ".endc", ".end"]
        _run("\n".join(lines) + "\n", folder)
        data = _table(folder / "tran.txt")
    return np.interp(t, data[:, 0], data[:, 1] - data[:, 2])


def fft_pulse(t: np.ndarray) -> np.ndarray:
    """The output that SDD21 predicts for source_pulse: IFFT(SDD21/2 * FFT(source)) on t's grid."""
    count, step = len(t), t[1] - t[0]
    freqs = np.fft.rfftfreq(count, step)
    response = np.empty(len(freqs), complex)
    response[1:] = sdd21(freqs[1:])
    response[0] = sdd21(np.array([1e3, 2e3, 3e3]))[0].real  # DC: the loads over the line's resistance
    return np.fft.irfft(np.fft.rfft(source_pulse(t)) * response / 2, count)
