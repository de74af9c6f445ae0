"""docs/long_sweeps.md, one section a sweep, each written from that sweep's record
(build/sweeps/SWEEP/record.json, benches/sweeps/run_sweep.py) and its runs' own output: signoff's
printed summary, spec/values.csv and each run's folder (their minutes: benches/lib/run_times.py).
`run_sweep.py doc SWEEP` rewrites SWEEP's section alone and keeps the others; `--not-run
REASON` writes a section that says the sweep did not run, and why. A record or output that
cannot be read fails (exit 1) and leaves the document as it was.
"""

from __future__ import annotations

import csv
import datetime
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "lib"), str(HERE.parents[1] / "tb"), str(HERE.parents[1])]
import inputs  # noqa: E402  tb/inputs.py: the rounds' seed offsets
import mismatch_stats  # noqa: E402
import run_times  # noqa: E402

SWEEPS = ("lane-ss", "mismatch", "pi-mismatch", "logic")
SPEC_SAMPLES = 100  # the specification's mismatch seeds
TITLE = "# Long sweeps"
INTRO = f"""{TITLE}

The specification's long sweeps, outside CI (no row of signoff/, no step of .ci/run): `make
sweep-lane-ss`, `make sweep-mismatch`, `make sweep-pi-mismatch` and `make sweep-logic`. Each runs
its `signoff sim` commands (benches/sweeps/run_sweep.py: niced, two runs in flight, one ngspice
thread or one Icarus simulation a run) and then writes its own section below from their output
(benches/sweeps/sweep_doc.py): the command, the commit, the cores and minutes, every result and
every failure. A section is replaced only by its own sweep's next run. None is a sign-off.
"""


class DocError(RuntimeError):
    """A record or a run's output that cannot be read."""


def begin(sweep: str) -> str:
    return f"<!-- sweep {sweep}: written by benches/sweeps/sweep_doc.py -->"


def end(sweep: str) -> str:
    return f"<!-- end of sweep {sweep} -->"


def load(top: Path) -> dict:
    path = top / "record.json"
    if not path.is_file():
        raise DocError(f"there is no record {path}: run `run_sweep.py run` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DocError(f"{path} is not JSON ({error})") from None


def when(seconds: float) -> str:
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def summary_lines(root: Path, step: dict) -> list[str]:
    """signoff's printed summary of a command: its lines per bench and corner, per row, and the last."""
    path = root / step["log"]
    if not path.is_file():
        raise DocError(f"the command's log {path} is missing")
    return [line for line in path.read_text().splitlines() if line.strip()]


def values(root: Path, step: dict) -> list[mismatch_stats.Value]:
    return mismatch_stats.read_values(root / step["out"] / "spec" / "values.csv")


def run_minutes(root: Path, step: dict) -> str:
    """The sum of the command's run minutes and their span, or why they cannot be read."""
    try:
        found = run_times.runs(root / step["out"] / "spec")
    except run_times.RunTimesError as error:
        return f"runs' times not read: {error}"
    total = sum(run.minutes for run in found)
    return f"{len(found)} run{'s' * (len(found) != 1)}, {total:.1f} run minutes"


def make_line(sweep: str, record: dict) -> str:
    more = {"lane-ss": f"LANE_READS={record['reads']}", "mismatch": f"MISMATCH_SAMPLES={record['samples']}",
            "pi-mismatch": f"PI_SAMPLES={record['samples']}", "logic": f"LOGIC_ROUNDS={record['rounds']}"}[sweep]
    return f"make sweep-{sweep} {more}"


def header(root: Path, sweep: str, record: dict) -> list[str]:
    steps = record["steps"]
    if not steps:
        raise DocError(f"the record of sweep {sweep} holds no command")
    changed = record.get("changed_files") or []
    tree = "no tracked file changed" if not changed else f"tracked files changed: {', '.join(changed)}"
    minutes = (steps[-1]["end"] - record["started"]) / 60
    lines = [f"Run: `{make_line(sweep, record)}` on commit {record['commit']} ({tree}), {record['jobs']} runs "
             f"in flight (at most {record['jobs']} cores), nice {record['nice']}, from {when(record['started'])}: "
             f"{minutes:.1f} minutes of wall time" + (f", on a machine shared with other work (load average "
                                                          f"{record['load_average']:.1f} at the start)"
                                                          if "load_average" in record else "") + ".", "",
             "| command | exit | minutes | runs |", "|---|---|---|---|"]
    for step in steps:
        env = " ".join(f"{name}={value}" for name, value in step["env"].items())
        command = " ".join(step["argv"])
        lines.append(f"| `{(env + ' ') if env else ''}{command}` | {step['rc']} | "
                     f"{(step['end'] - step['start']) / 60:.1f} | {run_minutes(root, step)} |")
    failed = [step["name"] for step in steps if step["rc"] != 0]
    lines += ["", f"Commands that failed: {', '.join(failed)}." if failed else "Every command exited 0.", ""]
    return lines


def printed(root: Path, step: dict) -> list[str]:
    return ["signoff's summary of `" + step["name"] + "`:", "", "```", *summary_lines(root, step), "```", ""]


def mismatch_section(root: Path, record: dict) -> list[str]:
    steps = {step["name"]: step for step in record["steps"]}
    n = record["samples"]
    lines = [f"Extent: {min(n, SPEC_SAMPLES)} of the specification's {SPEC_SAMPLES} mismatch seeds (signoff's "
             f"samples 1 to {n} at tt, MC_MM_SWITCH=1, one fixed seed a sample)"
             + (f"; samples {n + 1} to {SPEC_SAMPLES} did not run." if n < SPEC_SAMPLES else ".")
             + " The trim's reach comes from bench sampler's plain runs at tt, ss and ff. Figures: ngspice on the "
             "schematics of the leaves (the configured netlists of benches sampler and monitor; no drawn block).", ""]
    for step in record["steps"]:
        lines += printed(root, step)
    try:
        found = [value for name in ("tt", "corners") if name in steps for value in values(root, steps[name])]
        lines += ["Figures (benches/sweeps/mismatch_stats.py on the two runs' spec/values.csv):", "",
                  mismatch_stats.report(found)]
    except mismatch_stats.StatsError as error:
        lines += [f"The figures could not be made: {error}", ""]
    return lines


def logic_section(root: Path, record: dict) -> list[str]:
    lines = [f"Extent: rounds 1 to {record['rounds']} of the logic bench (LOGIC_ROUND; round 0 is CI's); round N's "
             f"link seeds are the fixed ones of tb/cocotb_logic.py at the run's commit plus {inputs.SEED_STEP} N, cdr_lock's "
             "starting codes 0, 8, .., 56 plus N (tb/inputs.py; the codes below are those the bench's checks name). "
             "Figures: rx_digital's RTL in Icarus around the bit-level link (model), no transistor.", "",
             "| round | added to each link seed | cdr_lock's starting codes | checks | failed checks | exit |", "|---|---|---|---|---|---|"]
    fails = []
    for step in record["steps"]:
        n = int(step["env"]["LOGIC_ROUND"])
        log = next(iter(sorted((root / step["out"] / "spec" / "logic").glob("*/command.log"))), None)
        text = log.read_text() if log else ""
        checks = re.search(r"(?m)^checks = (\d+)$", text)
        failures = re.search(r"(?m)^failures = (\d+)$", text)
        codes = ", ".join(dict.fromkeys(re.findall(r"(?m)^(?:pass|FAIL) cdr_lock\.(\d+)\.locked", text))) or "none printed"
        offset = inputs.round_inputs(n)["seed_offset"]
        lines.append(f"| {n} | {offset} | {codes} | {checks.group(1) if checks else 'none printed'} | "
                     f"{failures.group(1) if failures else 'none printed (the bench did not end)'} | {step['rc']} |")
        fails += [f"round {n}: {line}" for line in text.splitlines() if line.startswith("FAIL")]
    lines += ["", "Failed checks, each as the bench printed it:" if fails else "No check failed in any round.", ""]
    lines += [f"- {line}" for line in fails] + ([""] if fails else [])
    for step in record["steps"]:
        lines += printed(root, step)
    return lines


def lane_section(root: Path, record: dict) -> list[str]:
    reads = record["reads"]
    lines = [f"Extent: LANE_READS={reads}: {reads} CK250 periods compared, {8 * reads} bits of PRBS7 (period 127) "
             "in one transient at ss; a transistor run of this length shows no low error rate. Figures: ngspice, "
             "the schematic leaves with the pi's extracted netlist.", ""]
    for step in record["steps"]:
        lines += printed(root, step)
        try:
            found = values(root, step)
            lines += ["| row | where | value | unit |", "|---|---|---|---|"]
            lines += [f"| {value.row} | {value.where} | {value.value:g} | {value.unit} |" for value in found] + [""]
        except mismatch_stats.StatsError as error:
            lines += [f"No values: {error}", ""]
    return lines


def pi_section(root: Path, record: dict) -> list[str]:
    lines = [f"Extent: {record['samples']} mismatch samples of bench pi at tt. No pi row has samples, so signoff runs "
             "them under a nameless row and judges none: the figures are its printed summary's. Figures: ngspice, "
             "the pi's extracted netlist.", ""]
    for step in record["steps"]:
        lines += printed(root, step)
    return lines


SECTIONS = {"lane-ss": ("`make sweep-lane-ss`: the transistor lane at ss over more bits", lane_section),
            "mismatch": ("`make sweep-mismatch`: benches sampler and monitor over mismatch seeds at tt", mismatch_section),
            "pi-mismatch": ("`make sweep-pi-mismatch`: bench pi over mismatch seeds at tt", pi_section),
            "logic": ("`make sweep-logic`: the logic bench over more link seeds and starting codes", logic_section)}


def section(root: Path, sweep: str, top: Path, not_run: str = "") -> str:
    title, body = SECTIONS[sweep]
    if not_run:
        lines = [f"Not run: {not_run}"]
    else:
        record = load(top)
        lines = header(root, sweep, record) + body(root, record)
    return "\n".join([begin(sweep), f"## {title}", "", *lines, end(sweep)]).rstrip() + "\n"


def replace(text: str, sweep: str, new: str) -> str:
    """The document with SWEEP's section replaced (or placed in SWEEPS' order)."""
    if not text.startswith(TITLE):
        text = INTRO
    parts = {}
    for name in SWEEPS:
        found = re.search(re.escape(begin(name)) + r".*?" + re.escape(end(name)) + r"\n", text, re.S)
        if found:
            parts[name] = found.group(0)
    parts[sweep] = new
    return INTRO + "".join("\n" + parts[name] for name in SWEEPS if name in parts)


def write(sweep: str, top: Path, doc: Path, not_run: str = "") -> int:
    if sweep not in SECTIONS:
        print(f"sweep_doc: no sweep {sweep!r}", file=sys.stderr)
        return 1
    root = doc.resolve().parents[1]
    try:
        new = section(root, sweep, top, not_run)
    except (DocError, KeyError, ValueError) as error:
        print(f"sweep_doc failed: {error}", file=sys.stderr)
        return 1
    doc.write_text(replace(doc.read_text() if doc.is_file() else "", sweep, new))
    print(f"sweep_doc: wrote the section of sweep {sweep} in {doc}")
    return 0
