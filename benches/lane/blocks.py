"""The block measurements that the model and lane benches make at their own corner, and the
model's parameters built from them. Each bench makes every one of these runs itself, at every
corner and in every fault's rerun: no run is shared or kept between benches.

    phase      the interpolator's 64-code phase table     benches/pi/run_pi.py phase_table()
    samplers   the threshold tables of a data sampler (32 codes) and of the monitor (128
               codes), less the input's differential at electrical idle, so that they are
               thresholds against the signal the model sums       benches/sampler/sampler_bench.py
               (its short form, as in a mismatch sample: the thresholds at the mid, bottom
               and top codes searched, the others on straight lines through them in the DAC's
               swept output; the sampler and monitor benches search more codes)
    aperture   the sampler's decision instant after its clock's rising crossing   (the same)
    pulse, noise   the front end's AC and .noise runs, then the pulse at the sampler input
                                                                    model/run.py params_at()
The phase table (three runs), the sampler's session with the aperture beside it (a session at
the mid code that searches the mid code's threshold again first, standing when the trim walk
ends there: sampler_bench.mid_aperture_session; else the aperture at the walk's code after it),
the monitor's session and the front end's AC and then .noise run all run side by side (ngspice
runs of one thread each).
The four data and edge samplers share one measured table, and so do their positions: at a
corner run (no mismatch) they are the same cell at the same bias; a mismatch sample is the
sampler and monitor benches' business, not the lane's.
Bench `model` (monitor=False) leaves the monitor's session out: none of its figures reads the
monitor (the statistical eye takes D0 and D1, the CDR run's slips D0 D1 E0 E1), and the CDR
run's bring-up, which calibrates all five samplers, gets an ideal sa_dac7 table for it
(model/nominal.py dac(128)); monitor_vidle and monitor_table are then None.

Time reference (model/params.py): the model's t = 0 is CKI's rising crossing at the pi's input,
which in the lane comes CLOCK_EDGE/2 after its source starts the edge at T_CLOCK (the 50 ohm
source into the CKI wire and three interpolator inputs, about 5 ps more, is not counted); the
far end starts bit 0's edge at T_DATA, so t_launch = T_DATA - T_CLOCK - CLOCK_EDGE/2.
"""

from __future__ import annotations

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (ROOT, ROOT / "benches" / "lib", ROOT / "benches" / "pi", ROOT / "benches" / "sampler"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import run_pi  # noqa: E402
import sampler_bench  # noqa: E402
import spice  # noqa: E402
from model import nominal  # noqa: E402
from model.params import Sampler  # noqa: E402
from model.run import AtCorner, front_end_runs, params_at  # noqa: E402

T_DATA = 2e-9  # s: the far end leaves its midpoint and starts the PRBS
T_CLOCK = 1e-9  # s: CKI's first rising edge starts (Q 250 ps later, IB 500 ps, QB 750 ps)
CLOCK_EDGE = 50e-12 / 0.6  # s, 0 to 100 %: 50 ps from 20 to 80 %
T_LAUNCH = T_DATA - T_CLOCK - CLOCK_EDGE / 2  # s: bit 0 after CKI's rising crossing


@dataclasses.dataclass
class Blocks:
    """What the block runs gave at this corner, and the model's parameters made of it."""
    at: AtCorner  # LinkParams, the front end's AC and its noise
    sampler_vidle: float  # V: the sampler fixture's input differential at electrical idle
    monitor_vidle: float | None  # V (None: not measured, bench model)
    sampler_table: np.ndarray  # V a code, as measured (before vidle is taken off)
    monitor_table: np.ndarray | None  # V a code


def measure_blocks(corner: spice.Corner, folder: Path, monitor: bool = True) -> Blocks:
    """Run the block measurements at corner in folder and build the model's parameters
    (monitor=False: without the monitor's session, as the module says)."""
    folder = Path(folder)

    def session(kind: str):
        return sampler_bench.thresholds_session(corner, sampler_bench.kind_of(kind), folder / kind, full=False)

    def sampler_and_aperture():
        # The aperture at the mid code runs beside the threshold session (it searches the mid
        # code's threshold again first); it stands when the trim walk ends at the mid code with
        # the same idle input and mid threshold, else the aperture at the walk's code follows.
        with ThreadPoolExecutor(max_workers=1) as beside:
            mid_job = beside.submit(sampler_bench.mid_aperture_session, corner, folder / "aperture")
            found = session("sampler")
            at_mid = mid_job.result()
        if sampler_bench.use_mid_aperture(found, at_mid):
            return found, at_mid.aperture
        print(f"note: the sampler's trim walk did not end at the mid code with the mid-code session's threshold "
              f"at {corner.name}: the aperture at the walk's code runs after it", file=sys.stderr)
        return found, sampler_bench.aperture(corner, folder / "aperture_walk", found)

    # The chains share nothing but the corner: each a sequence of ngspice runs of one thread (the
    # sampler's two sessions side by side), so that the bench's own wait is the longest chain, not
    # their sum (the phase table is itself three runs side by side, run_pi.TABLE_PARTS; the front
    # end's AC and .noise one after the other, each holding about 0.46 GB: model/frontend.py). The
    # front end starts once the phase table has ended: the table's three runs of the drawn pi hold
    # about 0.5 GB each, and while a front-end run held 1.5 GB (the samplers' whole dividers and
    # demuxes) the two together held about 3 GB of a bench's 4, and six benches' blocks beside the
    # lanes' transients (about 2.8 GB each) and pi.toml's pi runs approached the machine's 24 GB
    # (CI takes far longer than its aim of 30 minutes, attempt 14). The front end's two runs take a few CPU seconds of
    # the blocks' several minutes.
    with ThreadPoolExecutor(max_workers=4) as pool:
        phase_job = pool.submit(run_pi.phase_table, corner, folder / "pi")
        sampler_job = pool.submit(sampler_and_aperture)
        monitor_job = pool.submit(session, "monitor") if monitor else None
        phase = phase_job.result()
        front_job = pool.submit(front_end_runs, corner, folder / "front")
        found_sampler, aperture = sampler_job.result()
        found = {"sampler": found_sampler}
        if monitor_job is not None:
            found["monitor"] = monitor_job.result()
        runs = front_job.result()
    data = Sampler(found["sampler"].table - found["sampler"].vidle)
    mon = Sampler(found["monitor"].table - found["monitor"].vidle) if monitor else nominal.dac(128)
    samplers = {"D0": data, "D1": data, "E0": data, "E1": data, "MON": mon}
    at = params_at(corner, folder / "front", phase, samplers, aperture=aperture, t_launch=T_LAUNCH, runs=runs)
    measured = found.get("monitor")  # None for bench model
    return Blocks(at, found["sampler"].vidle, measured.vidle if measured else None, found["sampler"].table,
                  measured.table if measured else None)
