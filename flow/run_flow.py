"""rx_digital through the kit's stock OpenROAD flow (signoff bench `flow`, make flow).

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in a run folder outside the
sources ($SIGNOFF_DIR when signoff runs it, else build/flow), on a copy of the logic's RTL (every
.sv file of rtl/, which holds the logic alone; each file of tb/sim.py's RTL list must be there)
and of the SDC taken into that folder, then prints the figures of the flow's own reports
(flow/flow_report.py): the router's violations, the cells and area after synthesis and at the
end, each stage's minutes, and the worst setup and hold slack of the final layout timed at each
corner alone (flow/corner_sta.tcl), where a generated clock's latency is that corner's own; the
judged setup_slack_ns and hold_slack_ns are the worst of the two corners so timed. Printed
beside them: the flow session's own slack at each corner (*_session_ns), where both corners are
loaded and clk125's latency up to its divider mixes them.
A flow that stops, or a report that is missing or unread, exits non-zero with no figure.

    flow/run_flow.py [--rtl DIR] [--sdc FILE] [--out DIR]

--rtl and --sdc take another copy of the RTL or another SDC (a trial); NUM_CORES comes from the
environment (the machine's cores by default); OMP_WAIT_POLICY is PASSIVE unless the environment
sets it (WAIT_POLICY).

The flow: ORFS on sky130hd from Yosys (read_slang, -noabc: flow/config.mk) to a detail-routed
layout; after the clock tree the SDC is read again with the tree built, then the flow's timing
repair runs (flow/post_cts.tcl). It times and repairs two corners, the kit's hd Liberty at ss
100 C 1.60 V and ff -40 C 1.95 V, both beyond the specification's (slow 1.71 V 100 C, fast 1.89 V
0 C), so its setup slack at the slow corner and hold slack at the fast one are pessimistic; the
SDC derates every delay by 5 %, early and late, and puts clk125 on the register found from the
port clk125_o back through buffers, whatever the synthesised cell's name. The session's own
figures, where the timer gives clk125's latency up to its divider the other corner's delays,
judge nothing (docs/failures/flow-session-generated-clock-corners.md).

Runs (setup slack at ss / ff, hold slack at ss / ff, each corner alone; the session's in brackets):
  - the fresh-clone CI run of 18b6ec9 (rx_cdr's lock flag with its stray-edge count, STATUS whole
    in the crossing's snapshot, the scan's interlock; 8 cores, 11.3 minutes, detailed route 6.0 of
    them): 8,773 cells and 86,773 um2 after synthesis, 11,335 cells and 96,269 um2 at the end (tap
    cells and the flow's buffers included, fill excluded), 0 router violations, setup +0.380 /
    +0.528 ns, hold +0.202 / +0.071 ns (the session: -0.333 ns setup at ss, +0.019 ns hold at ff).
    The same figures came from `NUM_CORES=6 signoff sim signoff/lane.toml flow` on 3092d05 (the
    same RTL but for comments); the fresh-clone CI run of 07bebb2, on that RTL too, gave +0.344 /
    +0.521 ns setup and +0.118 / +0.050 ns hold (the session -0.226 / -0.018 ns): the flow's
    result is not the same from run to run.
  - on the way: 5d35571 (the lock flag alone; NUM_CORES=2, 18.6 minutes) +0.287 / +0.501 ns
    setup, +0.213 / +0.063 ns hold, the session -0.057 / -0.046 ns; 87e9acd (STATUS in the
    snapshot; NUM_CORES=3, 13.6 minutes) +0.285 / +0.494 and +0.242 / +0.084 ns; 865be75 (the
    interlock; NUM_CORES=3, 13.4 minutes) +0.178 / +0.481 and +0.250 / +0.084 ns. The figures move
    by a tenth of a nanosecond from one run to the next with the logic's small changes
    (docs/failures/flow-setup-closure.md for the closure's earlier attempts).
  - the logic's area grew from 37,518 um2 after synthesis on 0d661c3: the bus's own clock doubles
    the settings and status words across its crossing (rtl/rx_bus_cdc.sv, 528 flops in its
    synthesis by flow/cdc_check.py), and the pipelines and the alignment check add theirs.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
# The flow's OpenMP threads sleep when idle instead of spinning (unless the environment sets
# OMP_WAIT_POLICY): bench flow runs beside the sign-off's other runs, where spinning threads take
# cores that those runs need. Measured: docs/failures/ci-time.md, attempt 13.
WAIT_POLICY = "PASSIVE"

sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
# The flow's share of the memory pool (benches/lib/memory_pool.py), MB, held from its make to its
# last timing run: its largest step, the detailed route, held 1082 MB at NUM_CORES=2 (signoff sim
# of bench flow on d0c4f7c's RTL, ORFS's own 'Peak memory' of each step); its memory grows with
# its threads, so the share leaves room for the machine's eight. A larger step fails the bench.
SHARE_MB = 2500

import flow_report  # noqa: E402
import memory_pool  # noqa: E402
from sim import RTL  # noqa: E402  (the logic's files, as the benches build them)


def netlist_note() -> None:
    """signoff hands every command bench its netlist; this bench's design is the RTL, so it
    records which netlist it was handed and that the flow does not read it."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        print(f"signoff netlist {netlist} ({'present' if Path(netlist).is_file() else 'missing'}); "
              "the flow reads the RTL of the run folder")


def corner_alone(out: Path, work: Path, corner: str, make_vars: list[str], env: dict) -> tuple[float, float]:
    """(setup, hold) worst slack of the final layout at one corner alone (flow/corner_sta.tcl),
    with the corner's Liberty as flow/config.mk names it (SLOW_LIB_FILES, FAST_LIB_FILES)."""
    key = f"{corner.upper()}_LIB_FILES"
    done = subprocess.run(["make", "-s", *make_vars, f"print-{key}"], cwd=out, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    libs = [line.split(":", 1)[1].split() for line in done.stdout.splitlines() if line.startswith(f"{key}:")]
    if done.returncode != 0 or len(libs) != 1 or len(libs[0]) != 1 or not Path(libs[0][0]).is_file():
        raise flow_report.ReportError(f"flow/config.mk gives no single Liberty file in {key}")
    results = work / "results" / flow_report.BASE
    final = {"RX_ODB": "6_final.odb", "RX_FINAL_SDC": "6_final.sdc", "RX_SPEF": "6_final.spef"}
    for name in final.values():
        if not (results / name).is_file():
            raise flow_report.ReportError(f"the flow left no {results / name}")
    run_env = dict(env, RX_LIB=libs[0][0], RX_REPORT=str(out / f"alone_{corner}.rpt"),
                   **{key_: str(results / name) for key_, name in final.items()})
    log = out / f"alone_{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "corner_sta.tcl")],
                              cwd=out, env=run_env, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise flow_report.ReportError(f"the one-corner timing at {corner} stopped (exit {done.returncode}); see {log}")
    return flow_report.alone_slacks(log.read_text(errors="replace"), f"{log}")


def peak_mb(work: Path) -> float:
    """The largest peak resident set (MB) of the flow's steps, from the 'Peak memory: NKB' line
    that ORFS's time wrapper writes into each step's log; ReportError if no log has one."""
    peaks = [int(found) / 1024 for path in sorted(work.glob("logs/**/*.log"))
             for found in re.findall(r"Peak memory: (\d+)KB", path.read_text(errors="replace"))]
    if not peaks:
        raise flow_report.ReportError(f"no step log under {work / 'logs'} states its peak memory")
    return max(peaks)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--sdc", type=Path, default=ROOT / "flow" / "rx_digital.sdc")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print(f"flow: no ORFS Makefile under FLOW_HOME ({flow_home or 'unset'})", file=sys.stderr)
        return 1
    out = args.out.resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    source = out / "src"
    if source.exists():
        shutil.rmtree(source)
    source.mkdir(parents=True)
    missing = [name for name in RTL if not (args.rtl / f"{name}.sv").is_file()]
    if missing:
        print(f"flow: missing RTL {', '.join(missing)} in {args.rtl}", file=sys.stderr)
        return 1
    for file in sorted(args.rtl.glob("*.sv")):
        shutil.copy2(file, source / file.name)
    if not args.sdc.is_file():
        print(f"flow: missing SDC {args.sdc}", file=sys.stderr)
        return 1
    sdc = source / "rx_digital.sdc"
    shutil.copy2(args.sdc, sdc)
    netlist_note()

    cores = os.environ.get("NUM_CORES") or str(os.cpu_count() or 1)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
    env.setdefault("OMP_WAIT_POLICY", WAIT_POLICY)
    make_vars = ["-f", str(Path(flow_home) / "Makefile"),
                 f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                 f"RX_RTL_DIR={source}", f"RX_SDC={sdc}"]
    command = ["make", *make_vars, "finish"]
    print("flow: " + " ".join(command), flush=True)
    log = out / "flow.log"
    started = time.time()
    try:
        with memory_pool.share(SHARE_MB, "flow"):
            with open(log, "w") as handle:
                done = subprocess.run(command, cwd=out, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL)
            minutes = (time.time() - started) / 60
            if done.returncode != 0:
                tail = log.read_text(errors="replace").splitlines()[-30:]
                print("\n".join(tail), file=sys.stderr)
                print(f"flow: make stopped (exit {done.returncode}) after {minutes:.1f} minutes; see {log}",
                      file=sys.stderr)
                return 1
            figures = flow_report.read_run(work)
            figures["alone"] = {corner: corner_alone(out, work, corner, make_vars, env) for corner in flow_report.CORNERS}
            printed = flow_report.lines(figures)
        peak = peak_mb(work)
    except (flow_report.ReportError, memory_pool.PoolError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if peak > SHARE_MB:
        print(f"flow: a step held {peak:.0f} MB, above the flow's share of {SHARE_MB} MB of the memory pool",
              file=sys.stderr)
        return 1
    print(f"cores = {cores}")
    print(f"flow_minutes = {minutes:.1f}")
    print(f"flow_peak_mb = {peak:.0f}")
    for line in printed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
