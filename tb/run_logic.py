"""The logic bench (signoff bench `logic`): rx_digital in Icarus with its loops closed around the
bit-level link (model/link.py), self-checking; prints `failures = N`, the failed checks: those of
the cocotb tests, and each error line that the RTL's own rule checks (immediate assertions,
$error) printed in the simulators' logs (tb/rtl_log.py), which a missing log fails. The tests
run in four simulations side by side (GROUPS), each in a folder of its own.

The checks are tb/cocotb_logic.py's, the inputs and limits tb/inputs.py's. LOGIC_ROUND in the
environment (make sweep-logic) runs round N of the link's seeds and starting codes (tb/inputs.py;
unset, round 0, CI's), LOGIC_JOBS the simulations at once (unset, all four). It works in
$SIGNOFF_DIR (else build/rtl/logic), and exits non-zero, naming the cause, when the RTL does not
build or the simulation cannot run; a test that stops before its end counts as a failure.
"""

from __future__ import annotations

import concurrent.futures
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb"), str(ROOT / "benches" / "lib")]

import cdr_model  # noqa: E402
import inputs  # noqa: E402
import rtl_log  # noqa: E402
import sim  # noqa: E402
from model.link import eye_centre  # noqa: E402
from patterns import prbs31  # noqa: E402
from prbs import prbs7  # noqa: E402

TESTS = ["registers", "calibration", "cal_timeout", "cdr_lock", "prbs", "cdr_ppm", "scan", "lane_stopped",
         "lane_reset", "crossing", "dead_link", "swapped_pair", "mon_reach", "mon_align", "scan_clamp",
         "prbs_zero_run", "cdr_idle", "status_coherent", "scan_interlock"]
# The tests in four simulations side by side, each its own build and log in a folder of its own
# (each test resets the logic and reads nothing that another left). Grouped by their times in
# one simulation of them all, in order (ce88fe2's RTL, 497 s in all): scan 129 s, cdr_lock 108,
# cdr_ppm 88, swapped_pair 56, crossing 32, dead_link 23, mon_align 18, prbs 16, the rest 10 or
# less; about 140 s a group. status_coherent (about 17 s) joins the shortest group, scan_interlock
# (about 4 s) the third.
GROUPS = [["scan", "registers", "calibration", "cal_timeout"],
          ["cdr_lock", "mon_reach", "lane_stopped", "lane_reset", "scan_clamp"],
          ["cdr_ppm", "crossing", "mon_align", "scan_interlock"],
          ["swapped_pair", "dead_link", "prbs", "prbs_zero_run", "cdr_idle", "status_coherent"]]
assert sorted(sum(GROUPS, [])) == sorted(TESTS)


def logic_jobs(environ) -> int:
    """The simulations run side by side: LOGIC_JOBS (1 to len(GROUPS)), else len(GROUPS)."""
    text = environ.get("LOGIC_JOBS", "")
    if not text:
        return len(GROUPS)
    if not text.isdigit() or not 1 <= int(text) <= len(GROUPS):
        raise ValueError(f"LOGIC_JOBS is {text!r}, not a whole number from 1 to {len(GROUPS)}")
    return int(text)


def main() -> int:
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "logic")
    try:
        round_ = inputs.round_inputs(inputs.logic_round())
        workers = logic_jobs(os.environ)
    except ValueError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    params, out_of_reach = inputs.bench_params()
    bits7 = prbs7(127)
    centre = eye_centre(params, bits7).code
    bench_inputs = {
        "params": params, "params_out_of_reach": out_of_reach, "out_of_reach": inputs.OUT_OF_REACH[0],
        "params_no_offset": inputs.no_offset_params(),
        "prbs7": bits7, "prbs31": prbs31(302000)[2000:], "eye_centre": centre,
        "limits": inputs.LIMITS, "scan_grid": inputs.SCAN_GRID, "interlock": inputs.INTERLOCK,
        "params_mon": inputs.mon_params(params), "mon_reach": inputs.MON_REACH,
        "ppm_case": inputs.PPM_CASE, "ppm_reach": inputs.ppm_reach_window(),
        "seed_offset": round_["seed_offset"], "start_codes": round_["start_codes"],
        "status_case": inputs.STATUS_CASE,
    }
    folders = [folder / f"group{index + 1}" for index in range(len(GROUPS))]
    for group_folder in folders:  # the RTL's rule checks are read from this run's logs alone
        (group_folder / "cocotb_logic.log").unlink(missing_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(sim.simulate, group_folder, "cocotb_logic", bench_inputs, testcase=group, expect=group)
                for group_folder, group in zip(folders, GROUPS)]
        try:
            recorded = [job.result() for job in jobs]
        except sim.SimError as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1
    # tb/sim.py adds one failed check `rtl_rules` for a log with broken rules; here each error
    # line of the logs is a failed check of its own (rtl_rules below), so that one is left out.
    checks = [check for run in recorded for check in run.checks if check["name"] != "rtl_rules"]
    values = {name: value for run in recorded for name, value in run.values.items()}
    for check in checks:
        print(f"{'pass' if check['passed'] else 'FAIL'} {check['name']}: {check['detail']}")
    rule_checks, rule_failures = 0, 0
    for group_folder in folders:
        group_checks, group_failures = rtl_rules(group_folder / "cocotb_logic.log")
        rule_checks += group_checks
        rule_failures += group_failures
    print(f"eye_centre_code = {centre}")
    print(f"reach_window_low = {bench_inputs['ppm_reach'][0]}")
    print(f"reach_window_high = {bench_inputs['ppm_reach'][1]}")
    for ppm in inputs.PPM_CASE["ppms"]:
        found = values.get(f"cdr_ppm_{ppm:+.0f}")
        if found:
            side = f"{'plus' if ppm > 0 else 'minus'}{abs(ppm):.0f}ppm"
            print(f"cdr_ppm_reach_updates_{side} = {found['reach']}")
            print(f"cdr_ppm_freq_ppm_{side} = {cdr_model.units_ppm(found['settled']):.1f}")
    print(f"rtl_rule_errors = {rule_failures}")
    print(f"checks = {len(checks) + rule_checks}")
    print(f"seconds = {time.time() - started:.1f}")
    print(f"failures = {sum(not check['passed'] for check in checks) + rule_failures}")
    return 0


def rtl_rules(log: Path) -> tuple[int, int]:
    """The RTL's own rule checks in the simulator's log (tb/rtl_log.py): each error line a failed
    check, printed by rule; a missing log one failed check. Returns (checks, failures)."""
    try:
        errors = rtl_log.rule_errors(log)
    except rtl_log.LogError as error:
        print(f"FAIL rtl_rules: {error}")
        return 1, 1
    if not errors:
        print(f"pass rtl_rules: no error line from the RTL's rule checks in {log}")
        return 1, 0
    for rule, count, first in rtl_log.by_rule(errors):
        print(f"FAIL rtl_rules.{rule}: {count} error lines in the simulator's log (first: {first.level} "
              f"{Path(first.file).name}:{first.line}: {first.message})")
    return len(errors), len(errors)


if __name__ == "__main__":
    sys.exit(main())
