"""Plots the bench channel's SDD21 loss and its pulse response to docs/channel_loss.png.

Generated file: docs/channel_loss.png is made by this script (`make docs`), from ngspice runs
of channel/channel.sp (a bench model).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sdd21  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    freqs = np.linspace(10e6, 5e9, 500)
    loss = -20 * np.log10(np.abs(sdd21.sdd21(freqs)))
    t = np.arange(4096) * 5e-12
    spice, fft = sdd21.pulse(t), sdd21.fft_pulse(t)
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.plot(freqs / 1e9, loss)
    at = np.interp(1e9, freqs, loss)
    left.plot([1], [at], "o")
    left.annotate(f"{at:.2f} dB at 1 GHz", (1, at), (1.5, at - 4))
    left.set(xlabel="frequency (GHz)", ylabel="SDD21 loss (dB)", title="channel loss, ngspice AC")
    left.invert_yaxis()
    left.grid(alpha=0.3)
    right.plot(t * 1e9, spice * 1e3, label="ngspice transient")
    right.plot(t * 1e9, fft * 1e3, "--", label="IFFT of SDD21")
    right.set(xlim=(1.5, 8), xlabel="time (ns)", ylabel="output (mV)", title="500 ps pulse of 1 V (open circuit)")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)
    fig.text(0.01, 0.01, "made by channel/plot_loss.py from channel/channel.sp (bench model)", fontsize=6)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "channel_loss.png")


if __name__ == "__main__":
    main()
