"""The logic bench (signoff bench `logic`): rx_digital in Icarus with its loops closed around the
bit-level link (model/link.py), self-checking; prints `failures = N`, the failed checks.

The checks are tb/cocotb_logic.py's, the inputs and limits tb/inputs.py's. It works in
$SIGNOFF_DIR (else build/rtl/logic), and exits non-zero, naming the cause, when the RTL does not
build or the simulation cannot run; a test that stops before its end counts as a failure.
"""

from __future__ import annotations

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb"), str(ROOT / "benches" / "lib")]

import inputs  # noqa: E402
import sim  # noqa: E402
from model.link import eye_centre  # noqa: E402
from patterns import prbs31  # noqa: E402
from prbs import prbs7  # noqa: E402

TESTS = ["registers", "calibration", "cal_timeout", "cdr_lock", "prbs", "scan", "lane_stopped", "lane_reset",
         "crossing", "dead_link", "swapped_pair", "mon_reach", "mon_align", "scan_clamp"]


def main() -> int:
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "logic")
    params, out_of_reach = inputs.bench_params()
    bits7 = prbs7(127)
    centre = eye_centre(params, bits7).code
    bench_inputs = {
        "params": params, "params_out_of_reach": out_of_reach, "out_of_reach": inputs.OUT_OF_REACH[0],
        "prbs7": bits7, "prbs31": prbs31(302000)[2000:], "eye_centre": centre,
        "limits": inputs.LIMITS, "scan_grid": inputs.SCAN_GRID,
        "params_mon": inputs.mon_params(params), "mon_reach": inputs.MON_REACH,
    }
    try:
        recorded = sim.simulate(folder, "cocotb_logic", bench_inputs, expect=TESTS)
    except sim.SimError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for check in recorded.checks:
        print(f"{'pass' if check['passed'] else 'FAIL'} {check['name']}: {check['detail']}")
    print(f"eye_centre_code = {centre}")
    print(f"checks = {len(recorded.checks)}")
    print(f"seconds = {time.time() - started:.1f}")
    print(f"failures = {len(recorded.failures())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
