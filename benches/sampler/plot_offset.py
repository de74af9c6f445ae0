"""Plots each mismatch sample's input-referred offset before and after the trim search, for the
data sampler and for the monitor, with the 10 mV limit and the data sampler's trim reach.

    build/venv/bin/python benches/sampler/plot_offset.py SPEC_FOLDER OUT.png "run" [--corners tt,ss,ff]

SPEC_FOLDER is the spec folder of a sign-off run of signoff/lane.toml (build/signoff/lane/spec),
which holds signoff's values.csv and, for benches sampler and monitor, a folder a corner
(BENCH/tt, ...) and a folder a mismatch sample (BENCH/tt_sample_N), each with the bench's
command.log (benches/sampler/run_sampler.py). Generated file: the PNG is made by this script
from those files; "run" names the run, which the plot states.

Each sample: offset_raw_signed_mv (the threshold at the mid code less the input's idle
differential: the sampler's and the ctle's offset, signed) and offset_trimmed_mv (after the trim
search, the magnitude, the worse of the thresholds approached from 0 and from 1), from the
sample's command.log; the samples are those of values.csv's rows sampler_offset_untrimmed and
monitor_offset_trimmed_mismatch, whose values must equal the logs' (to the logs' four decimals).
The trim reach: trim_span_mv at each corner (the data sampler's 5-bit DAC, the lesser of its two
directions), and for the monitor scan_half_range_mv (its 7-bit threshold DAC about the trimmed
zero), from the corners' logs. A missing, empty or garbled file fails (exit 1).
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import bench_log  # noqa: E402
import caption as caption_  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LIMIT_MV = 10.0  # signoff/lane.limits.toml: sampler_offset_trimmed and monitor_offset_trimmed, at most
# bench: (values.csv's row of the samples and the figure it holds, the reach's figure at the corners)
BENCHES = {"sampler": ("sampler_offset_untrimmed", "offset_raw_mv", "trim_span_mv"),
           "monitor": ("monitor_offset_trimmed_mismatch", "offset_trimmed_mv", "scan_half_range_mv")}
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
AGREE = 5e-5 + 1e-9  # mV: half the last decimal of the logs' figures


PlotError = bench_log.LogError  # a file missing or garbled, or values.csv and the logs disagreeing


def read_samples(path: Path, row: str) -> dict[int, float]:
    """values.csv's values of `row` at each mismatch sample: {sample number: value}."""
    if not path.is_file():
        raise PlotError(f"no values at {path}")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: not signoff's values.csv (row,where,value,unit,netlist)")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise PlotError(f"{path}:{number}: {len(line)} fields, not 5")
        match = SAMPLE.match(line[1].strip())
        if line[0] == row and match:
            try:
                found[int(match.group(2))] = float(line[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: value {line[2]!r} is not a number") from None
    if not found:
        raise PlotError(f"{path}: no mismatch sample of row {row}")
    return found


def read_bench(spec: Path, bench: str, corners: tuple[str, ...]) -> dict:
    """A bench's samples (number -> (before trim, signed; after trim, magnitude), mV), checked
    against values.csv, and its reach at each corner (mV)."""
    row, figure, reach = BENCHES[bench]
    listed = read_samples(spec / "values.csv", row)
    samples = {}
    for number, value in sorted(listed.items()):
        log = spec / bench / f"tt_sample_{number}" / "command.log"
        got = bench_log.figures(log, ("offset_raw_signed_mv", "offset_raw_mv", "offset_trimmed_mv"))
        if abs(abs(got["offset_raw_signed_mv"]) - got["offset_raw_mv"]) > AGREE or abs(got[figure] - value) > AGREE:
            raise PlotError(f"{log}: offset_raw_signed_mv {got['offset_raw_signed_mv']}, offset_raw_mv "
                            f"{got['offset_raw_mv']}; values.csv gives {row} = {value} at sample {number}")
        samples[number] = (got["offset_raw_signed_mv"], got["offset_trimmed_mv"])
    reaches = {c: bench_log.figures(spec / bench / c / "command.log", (reach,))[reach] for c in corners}
    return {"samples": samples, "reach": reaches}


def draw(axis, bench: str, made: dict) -> float:
    """One bench's samples on axis; returns the largest magnitude drawn (mV)."""
    numbers = np.array(sorted(made["samples"]))
    before = np.array([made["samples"][n][0] for n in numbers])
    after = np.array([made["samples"][n][1] for n in numbers])
    axis.vlines(numbers, before, after, color="gray", lw=0.6)
    axis.plot(numbers, before, "o", color="tab:blue", ms=4, label="before trim (signed)")
    axis.plot(numbers, after, "s", color="tab:green", ms=4, label="after trim (magnitude)")
    for sign in (-1, 1):
        axis.axhline(sign * LIMIT_MV, color="tab:red", lw=0.9, ls="--",
                     label=f"+/-{LIMIT_MV:g} mV: limit after trim" if sign > 0 else None)
    axis.axhline(0, color="k", lw=0.4)
    largest = max(np.max(np.abs(before)), LIMIT_MV)
    if bench == "sampler":
        for (corner, span), style in zip(made["reach"].items(), (":", "-.", (0, (5, 2)))):
            for sign in (-1, 1):
                axis.axhline(sign * span, color="tab:purple", lw=0.8, ls=style,
                             label=f"trim reach at {corner}: +/-{span:.1f} mV" if sign > 0 else None)
        largest = max(largest, max(made["reach"].values()))
        title = "data sampler (5-bit trim DAC)"
    else:
        reach = ", ".join(f"{v:.0f} mV at {c}" for c, v in made["reach"].items())
        title = f"monitor (7-bit threshold DAC: its reach about the trimmed zero,\n{reach}, lies beyond this axis)"
    axis.set_xticks(numbers)
    axis.set_title(title, fontsize=8)
    axis.set_xlabel("mismatch sample at tt", fontsize=8)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="lower left")
    return largest


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run of signoff/lane.toml")
    parser.add_argument("out", type=Path)
    args = caption_.plot_arguments(parser, argv, CORNERS)
    try:
        made = {bench: read_bench(args.spec, bench, args.corners) for bench in BENCHES}
    except PlotError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1
    fig, grid = plt.subplots(1, 2, figsize=(11, 4.8), dpi=90, sharey=True)
    largest = max(draw(axis, bench, found) for axis, (bench, found) in zip(grid, made.items()))
    grid[0].set_ylim(-1.15 * largest, 1.15 * largest)
    grid[0].set_ylabel("input-referred offset (mV)", fontsize=8)
    counts = " and ".join(f"{len(found['samples'])} of bench {bench}" for bench, found in made.items())
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    caption_.save_lines(fig, args.out, [f"Schematic, tt 1.8 V 27 C, fixed-seed mismatch samples ({counts}; the "
                                        "offset is the sampler's and the ctle's before it);",
                                        f"benches sampler and monitor of {args.run}"], 0.07)
    return 0


if __name__ == "__main__":
    sys.exit(main())
