"""The codes that the logic settles on around the model, and the CDR's run through a frequency
offset and a drift ramp: rx_digital in Icarus around the bit-level link (model/link.py) of the
given LinkParams. For the lane and model benches; importable.

  train(params, folder) -> Trained
      calibration first, with the far end at electrical idle, then the CDR closed from code 0
      on PRBS7 (benches/lib/prbs.py, its stated seed) until its lock flag, and 256 cycles more;
      the codes, trims and the monitor's trimmed zero read from the registers.
  cdr_run(params, ppm, ramp_s, bits, folder, trace_png=None) -> CdrRun
      the same bring-up, then `bits` bits (200,000 bits = 100 us) with the far end `ppm` fast
      and a drift ramp of ramp_s (s) over the run, one record each 125 MHz update (16 UI).

A slip is either a slip of the data code, or a PRBS error burst (tb/measures.py):
  - the data code, unwrapped, is held against the eye centre's track, which starts at the code
    at the run's start and follows the far end (earlier by t ppm 1e-6, later by the ramp), one
    code 15.625 ps: a slip is each change of floor((code - track) / 32 + 1/2), a whole UI gained
    or lost;
  - a burst is a run of updates in which the PRBS7 checker's count rose or it was not locked,
    ending after 64 clean updates.
slips = code slips + bursts (a code slip that breaks the data counts twice: either one fails).
SI units (s) in the arguments; the trace's times are s from the run's start.
"""

from __future__ import annotations

import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _path in (ROOT, ROOT / "tb", ROOT / "benches" / "lib"):
    if str(_path) not in sys.path:
        sys.path.insert(0, str(_path))

import measures  # noqa: E402
import sim  # noqa: E402
from model.params import UI, LinkParams  # noqa: E402
from prbs import prbs7  # noqa: E402

CAL_CYCLES = 1500  # calibration done within (160 monitor steps of 9 cycles: 1440)
LOCK_CYCLES = 1500  # the CDR's lock flag within (12 us)
UPDATE = 8e-9  # s, one 125 MHz update
FREQ_UNIT = 2.0 ** -16  # codes an update, the frequency word's LSB (rtl/rx_cdr.sv)


class TrainError(RuntimeError):
    """The logic could not be run around the model."""


@dataclasses.dataclass
class Trained:
    pid: int  # data interpolator code
    pie: int  # edge interpolator code (pid + 16 mod 64)
    pim: int  # monitor interpolator code
    td0: int  # trims (16 = none)
    td1: int
    te0: int
    te1: int
    tm: int  # the monitor's DAC code (its trimmed zero plus the idle threshold offset 0)
    mon_zero: int  # the monitor's trimmed zero
    locked: bool  # the CDR's lock flag when read
    cycles: int  # 125 MHz cycles from the CDR's enable to its lock flag (-1: none)
    cal_done: bool
    timeouts: int  # calibration time-out flags, bit 0 D0 .. bit 4 MON


@dataclasses.dataclass
class Trace:
    t: np.ndarray  # s from the run's start, one an update
    code: np.ndarray  # the data code, unwrapped (codes)
    freq: np.ndarray  # the frequency word (codes an update)
    track: np.ndarray  # the eye centre's track (codes)


@dataclasses.dataclass
class CdrRun:
    slips: int  # code slips + PRBS error bursts
    bits: int  # bits run
    trace: Trace
    code_slips: int
    error_bursts: int
    locked: bool  # the CDR locked before the run
    lock_cycles: int


def _inputs(params: LinkParams, **more) -> dict:
    return {"params": params, "prbs7": prbs7(127), "cal_cycles": CAL_CYCLES,
            "lock_cycles": LOCK_CYCLES, "ui": UI, **more}


def train(params: LinkParams, folder) -> Trained:
    """Run calibration and CDR lock in Icarus around the link of params (see the module)."""
    folder = Path(folder)
    try:
        recorded = sim.simulate(folder, "cocotb_train", _inputs(params), testcase="train", expect=["train"])
    except sim.SimError as error:
        raise TrainError(str(error)) from None
    if "codes" not in recorded.values:
        raise TrainError(f"the training run stopped before its end; see {folder}")
    c = recorded.values["codes"]
    return Trained(pid=c["pid"], pie=c["pie"], pim=c["pim"], td0=c["td0"], td1=c["td1"], te0=c["te0"],
                   te1=c["te1"], tm=c["tm"], mon_zero=c["mon_zero"], locked=c["locked"] and c["lock_cycles"] > 0,
                   cycles=c["lock_cycles"], cal_done=c["cal_done"], timeouts=c["timeouts"])


def cdr_run(params: LinkParams, ppm: float, ramp_s: float, bits: int, folder, trace_png=None) -> CdrRun:
    """The CDR's run through ppm and a drift ramp of ramp_s (s) over `bits` bits (see the module)."""
    if bits < 16 * 64:
        raise TrainError(f"a CDR run needs at least 1024 bits, not {bits}")
    folder = Path(folder)
    try:
        recorded = sim.simulate(folder, "cocotb_train", _inputs(params, ppm=ppm, ramp_s=ramp_s, bits=bits),
                                testcase="cdr_run", expect=["cdr_run"])
    except sim.SimError as error:
        raise TrainError(str(error)) from None
    if "run" not in recorded.values:
        raise TrainError(f"the CDR run stopped before its end; see {folder}")
    r = recorded.values["run"]
    code = measures.unwrap(r["code"])
    t = UPDATE * np.arange(1, len(code) + 1)
    track = measures.centre_track(t, float(code[0]), ppm, ramp_s, bits * UI)
    slips_code = measures.code_slips(code, track)
    bursts = measures.error_bursts(r["errors"], r["locked"])
    trace = Trace(t=t, code=code, freq=np.asarray(r["freq"]) * FREQ_UNIT, track=track)
    if trace_png:
        _plot(trace, ppm, ramp_s, bits, Path(trace_png))
    return CdrRun(slips=slips_code + bursts, bits=bits, trace=trace, code_slips=slips_code,
                  error_bursts=bursts, locked=r["lock_cycles"] > 0, lock_cycles=r["lock_cycles"])


def _plot(trace: Trace, ppm: float, ramp_s: float, bits: int, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    top.plot(trace.t * 1e6, trace.code, label="data code (unwrapped)")
    top.plot(trace.t * 1e6, trace.track, "--", label="eye centre's track")
    top.set_ylabel("code (15.6 ps)")
    top.legend(loc="best")
    # A code more an update is the far end slower by CODE_STEP / UPDATE: -freq * that, in ppm.
    bottom.plot(trace.t * 1e6, -trace.freq * measures.CODE_STEP / UPDATE * 1e6)
    bottom.set_ylabel("frequency word (far end, ppm)")
    bottom.set_xlabel("time from the run's start (us)")
    fig.suptitle(f"rx_cdr in Icarus on the model: {ppm:+g} ppm, ramp {ramp_s * 1e12:g} ps, {bits} bits "
                 "(generated by tb/train.py cdr_run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
