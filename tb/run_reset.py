"""The reset test (signoff bench `reset`): rx_digital in Icarus, every output checked for x or z
at every CK250 period through a reset, the stated periods after it (with the calibration, the
CDR and a scan start from the registers, the scan refused while the calibration runs), a second
reset in the middle of that and the same periods after it, a third with a scan running and the
same after it (cocotb_reset.reset_known, which fails when no scan runs at the third); then each
clock domain's reset alone and both together, with bus reads during each, bus_rdata_o also
checked at each bus clock's fall (cocotb_reset.domain_resets). Prints `unknown_outputs = N`: output bits found unknown, summed
over the samples of both tests. The outputs are rtl/rx_digital.sv's output ports, read from its
port list.

Works in $SIGNOFF_DIR (else build/rtl/reset); exits non-zero, naming the cause, when the RTL does
not build, the simulation cannot run or the test stops before its end.
"""

from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb"), str(ROOT / "benches" / "lib")]

import inputs  # noqa: E402
import sim  # noqa: E402
from prbs import prbs7  # noqa: E402

COUNTS = {"reset_periods": 16,     # CK250 periods in reset (64 ns), each checked
          "after_periods": 4000,   # CK250 periods after each release (16 us, 2000 cycles at 125 MHz)
          # CK250 periods from the second release's activity to the third reset (32 us): the
          # calibration's end, the CDR's lock and the alignment check's verdict, then a scan
          # started and running (its grid of 3232 points at a dwell of 2 words lasts far longer)
          "scan_periods": 8000}
TESTS = ["reset_known", "domain_resets"]


def output_ports(path: Path = ROOT / "rtl" / "rx_digital.sv") -> list[str]:
    """The output ports of rx_digital, from its port list; none found is an error."""
    text = path.read_text()
    start = text.index("module rx_digital")
    header = text[start:text.index(");", start)]
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\]\s*)?(\w+)", header, re.M)
    if not names:
        raise sim.SimError(f"no output ports found in {path}")
    return names


def main() -> int:
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "reset")
    try:
        names = output_ports()
        params, _ = inputs.bench_params()
        recorded = sim.simulate(folder, "cocotb_reset", {"params": params, "prbs7": prbs7(127),
                                                         "outputs": names, "counts": COUNTS},
                                expect=TESTS)
    except sim.SimError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    if any(name not in recorded.done for name in TESTS) or \
            not all(key in recorded.values for key in ("unknown", "unknown_domains")):
        print("reset test failed: a test stopped before its end", file=sys.stderr)
        return 1
    for check in recorded.checks:
        print(f"{'pass' if check['passed'] else 'FAIL'} {check['name']}: {check['detail']}")
    print(f"outputs = {len(names)}")
    print(f"samples = {recorded.values['samples'] + recorded.values['samples_domains']}")
    print(f"seconds = {time.time() - started:.1f}")
    unknown = sum(recorded.values["unknown"].values()) + sum(recorded.values["unknown_domains"].values())
    print(f"unknown_outputs = {unknown}")
    # The RTL's own rules broken, or no scan running at the third reset (the state the test must
    # reach to reset it): the test fails whatever the outputs.
    broken = [check for check in recorded.checks if check["name"] in ("rtl_rules", "reset.scan_running")
              and not check["passed"]]
    if broken:
        print(f"reset test failed: {broken[0]['name']}: {broken[0]['detail']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
