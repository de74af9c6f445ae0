"""The sign-off benches `sampler` and `monitor`: one data sampler (spice/sampler.spice) or the
monitor (spice/monitor.spice) in transistors, driven by a ctle stage and loaded by the other
four samplers on the same input pair (the fixture and the methods: sampler_bench.py).

    build/venv/bin/python benches/sampler/run_sampler.py sampler|monitor

Run by signoff (signoff sim signoff/lane.toml sampler --corner tt, and ss, ff; --samples N for
mismatch at tt). It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, and
prints `name = value`:
  sampler: offset_raw_mv (the magnitude of the threshold at code 16 less the input's DC
           differential at electrical idle: the sampler's and the ctle's offset; signed in
           offset_raw_signed_mv), trim_code and trim_timeout (the trim
           search of docs/contracts.md, 40-step time-out), offset_trimmed_mv (magnitude at that
           code), trim_span_mv (the lesser of threshold(31) - threshold(16) and threshold(16) -
           threshold(0)), clk_q_5mv_ps and clk_q_10uv_ps (CK rising vdd/2 to QP vdd/2 at 5 mV
           and 10 uV past the trimmed threshold, the slower of QP rising and falling), and
           aperture_ps (the decision instant after CK's rising crossing: the latest crossing of
           a 20 mV input step through the trimmed threshold that the decision still follows,
           the mean of a rising and a falling step);
  monitor: offset_raw_mv, trim_code, trim_timeout (mid code 64, 160-step time-out),
           offset_trimmed_mv, scan_half_range_mv (the lesser of threshold(127) - threshold(trim)
           and threshold(trim) - threshold(0)), max_step_mv and lsb_mv (the largest and the mean
           step between adjacent codes over the trimmed zero +/- 150 mV);
  and to read beside them: vidle_mv (the input's DC differential at idle: the ctle's offset),
  ctle_dc_gain, hysteresis_mv (the trimmed code's threshold approached from decisions of 0 less
  that from decisions of 1), table_fit_mv (the table's largest residual at a searched code),
  dac_superposition_mv (the DAC's top code measured, less the sum of its bits' steps that the
  table's other codes are made of), trials (transients run), the clock-to-QP and aperture of
  each direction.
offset_trimmed_mv is the worse of the trimmed code's two thresholds (from 0 and from 1). The
fixture's four load samplers sit at their DACs' mid codes, and near the DUT's mid code they ring
with it (docs/failures/sampler-fixture-load-ring.md): the band between the thresholds searched
from decisions of 0 and of 1 is the ring's, and the trimmed offsets, the worse edge of it, stand
0.7 to 1.3 mV above the sampler's own (on the safe side of their rows).
Clock-to-QP and the aperture (the confirmation session's timing, 56 short transients, about
half of a corner run) are made only with SAMPLER_TIMING=1 in the environment (`make
sampler-timing`: the three corners, outside CI): no row judges them, the lane and model benches
measure the aperture they use themselves, and CI's time is short (docs/failures/ci-time.md).
In a mismatch sample (SIGNOFF_SEED set) the sampler bench never makes the timing, and it
searches the mid code alone in its first session, the walk's other codes predicted from the
DAC's output (sampler_bench.predicted_table), so trim_span_mv is not made: the sampled rows
judge the raw and trimmed offsets only (the trim span is judged at the corners); the second
session searches the codes that the walk ends at, as at a corner. The searches at codes 0 and 31 were 14 of a sample's 36 trials.
All 20 mismatch samples of each bench ran in the fresh-clone CI run of cd05744; in an earlier run
(b13467d) sample 3 of the sampler bench and sample 8 of the monitor bench stopped on the
sampler's memory at idle (the fix: docs/failures/sampler-bench-idle-memory.md).
From the decision to the nibble: with the clock-to-QP of `make sampler-timing` (284 / 383 ps at
5 mV and 521 / 631 ps at 10 uV of overdrive at tt / ss, on 7d04a65), demux4 takes QP 736 / 806 /
691 ps after CK rises (tt / ss / ff), so that decisions at 5, 1 and 0.1 mV of overdrive of both
signs reach their nibble bit at every corner, with 276 ps of setup at 0.1 mV at ss
(benches/blocks/sampler_nibble.py, schematic, the sampler's instance built from its subcircuit's
ports with SYNC low: 134 of 134 checks at tt, ss and ff on 75cba62, capture setup 327.9 / 275.7 /
377.3 ps and hold 444.0 / 426.5 / 452.0 ps; at ss again with the row's wire loads of the
area-based floorplan (CK 27 fF, QP 6 fF), on 6a279de: 134 of 134, capture setup 271.4 ps, hold
430.5 ps; tt and ff not rerun; docs/failures/demux-capture-before-slow-decision.md).
It exits non-zero, naming the cause, when ngspice fails, a measure or a search fails, the
netlist lacks a block, or the two sessions disagree.

--dev FOLDER runs it outside signoff at tt, with a header written like the lane's and the
leaves in build/xschem (or --netlist FILE).
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import sampler_bench  # noqa: E402
from model import corners  # noqa: E402
from sampler_bench import BenchError, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
ORDER = {"sampler": ["offset_raw_mv", "trim_code", "trim_timeout", "offset_trimmed_mv", "trim_span_mv",
                     "clk_q_5mv_ps", "clk_q_10uv_ps", "aperture_ps"],
         "monitor": ["offset_raw_mv", "trim_code", "trim_timeout", "offset_trimmed_mv", "scan_half_range_mv",
                     "max_step_mv", "lsb_mv"]}
INTEGERS = {"trim_code", "trim_timeout", "trials", "scan_steps"}


def dev_corner(folder: Path, netlist: Path | None) -> spice.Corner:
    """Outside signoff: the typical corner's header (model/corners.py) and the given netlist, or
    every leaf of build/xschem."""
    if netlist is None:
        return corners.dev_corner("tt", folder)
    return corners.corner("tt", folder, Path(netlist).resolve())


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=sorted(sampler_bench.KINDS))
    parser.add_argument("--dev", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--netlist", metavar="FILE", help="with --dev: the leaves' netlist")
    args = parser.parse_args()
    try:
        if args.dev:
            corner = dev_corner(Path(args.dev).resolve(), Path(args.netlist) if args.netlist else None)
        else:
            corner = spice.signoff_corner()
        spice.require_blocks(corner.netlist, sampler_bench.blocks())
        full = corner.seed is None
        timing = full and os.environ.get("SAMPLER_TIMING") == "1"
        figures = sampler_bench.bench(corner, args.kind, corner.folder, timing=timing, full=full)
    except (BenchError, FileNotFoundError) as error:
        spice.fail(args.kind, str(error))
    left_out = (() if timing else ("clk_q", "aperture")) + (("trim_span",) if corner.seed is not None else ())
    for name in ORDER[args.kind]:
        if name not in figures and not (left_out and name.startswith(left_out)):
            spice.fail(args.kind, f"the figure {name} was not made")
    names = [n for n in ORDER[args.kind] if n in figures] + sorted(set(figures) - set(ORDER[args.kind]))
    for name in names:
        value = figures[name]
        print(f"{name} = {int(value)}" if name in INTEGERS else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
