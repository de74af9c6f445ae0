"""Building rx_digital for Icarus and running a cocotb test module on it (cocotb_tools' runner).

build(folder) compiles rtl/*.sv (iverilog -g2012, timescale 1 ns / 1 ps) into folder/sim_build;
simulate(folder, module, inputs) pickles the bench's inputs for the test module, runs it with
a fixed seed, and returns what it recorded (tb/harness.py Results): checks, values and the
tests that finished, and a failed check `rtl_rules` when the simulator's log holds a broken rule
of the RTL (its immediate assertions print and go on). A simulator that fails, or a test that
records no end, raises SimError.
"""

from __future__ import annotations

import dataclasses
import json
import os
import pickle
import sys
from pathlib import Path

import rtl_log

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import memory_pool  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rx_gearbox", "rx_cdr", "rx_trim_search", "rx_offset_cal", "rx_prbs_check", "rx_scan",
       "rx_mon_align", "rx_regs", "rx_bus_cdc", "rx_pi_ctl", "rx_digital"]
TOP = "rx_digital"
SEED = 1  # the simulator's seed (the link has its own)
# A simulation's share of the memory pool (benches/lib/memory_pool.py), MB: no process of the
# logic bench (four simulations side by side) held more than 101 MB (signoff sim of bench logic
# on d0c4f7c, /usr/bin/time's maximum resident set of the bench and its children).
SIM_SHARE_MB = 250


class SimError(RuntimeError):
    """A simulation that could not give its results."""


@dataclasses.dataclass
class Recorded:
    checks: list[dict]
    values: dict[str, object]
    done: list[str]

    def failures(self) -> list[dict]:
        return [check for check in self.checks if not check["passed"]]


def broken_rules(log: Path) -> list[str]:
    """The lines of a simulator's log that report a broken rule of the RTL, as tb/rtl_log.py
    reads them (every `ERROR:` or `FATAL:` line that an immediate assertion of rtl/ prints through
    Icarus). A missing log raises SimError."""
    try:
        errors = rtl_log.rule_errors(log)
    except rtl_log.LogError as error:
        raise SimError(str(error)) from None
    return [f"{error.level}: {error.file}:{error.line}: {error.message}" if error.file
            else f"{error.level}: {error.message}" for error in errors]


def sources() -> list[Path]:
    paths = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimError(f"missing RTL: {', '.join(missing)}")
    return paths


def build(folder: Path):
    """Compile rx_digital into folder/sim_build; returns the runner that built it."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:  # the runner raises its own errors for a failed compile
        raise SimError(f"iverilog failed to build {TOP} ({error}); see {folder / 'build.log'}") from None
    return runner


def simulate(folder: Path, module: str, inputs: dict, testcase: str | None = None,
             expect: list[str] | None = None) -> Recorded:
    """Build rx_digital in folder and run the cocotb test module (tb/MODULE.py) on it with
    these inputs."""
    folder = Path(folder)
    runner = build(folder)
    results = folder / f"{module}.results.jsonl"
    results.unlink(missing_ok=True)
    inputs_file = folder / f"{module}.inputs.pkl"
    inputs_file.write_bytes(pickle.dumps(inputs))
    env = {"LOGIC_INPUTS": str(inputs_file), "LOGIC_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tb"), str(ROOT / "benches" / "lib"),
                                          os.environ.get("PYTHONPATH", "")])}
    try:
        with memory_pool.share(SIM_SHARE_MB, f"simulation of {module}"):
            runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, seed=SEED,
                        build_dir=folder / "sim_build", test_dir=folder, extra_env=env,
                        results_xml=str(folder / f"{module}.xml"), timescale=("1ns", "1ps"),
                        log_file=folder / f"{module}.log")
    except Exception as error:
        raise SimError(f"the simulation of {module} failed ({error}); see {folder / (module + '.log')}") from None
    if not results.is_file():
        raise SimError(f"the simulation of {module} recorded nothing; see {folder / (module + '.log')}")
    recorded = Recorded([], {}, [])
    for line in results.read_text().splitlines():
        record = json.loads(line)
        if record["kind"] == "check":
            recorded.checks.append(record)
        elif record["kind"] == "value":
            recorded.values[record["name"]] = record["value"]
        elif record["kind"] == "done":
            recorded.done.append(record["name"])
    # The RTL's numbered rules are immediate assertions that print an ERROR line and go on: any
    # one broken fails the run as a check of its own.
    broken = broken_rules(folder / f"{module}.log")
    if broken:
        recorded.checks.append({"kind": "check", "name": "rtl_rules", "passed": False,
                                "detail": f"{len(broken)} rule assertions of the RTL failed; first: {broken[0]}"})
    missing = [name for name in (expect or []) if name not in recorded.done]
    if missing:
        recorded.checks.append({"kind": "check", "name": "finished", "passed": False,
                                "detail": f"tests that did not finish: {', '.join(missing)}"})
    return recorded
