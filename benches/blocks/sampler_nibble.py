"""Sampler nibble bench: slow decisions of the sampler through its demux, at one corner a run.

Block bench (schematic, build/xschem), used while designing demux4's capture timing; signoff
does not run it. From the project root, after make netlists:

    build/venv/bin/python benches/blocks/sampler_nibble.py tt ss ff

The circuit (spice/sampler.spice; run folder build/nibble/NETLISTS/CORNER/):
- The sampler level as the slice has it: sa, sa_dac5 at code 16 (no trim), div4 and demux4
  with the level's wire loads; QP is loaded by the real demux. div4's CKR is CK (as E0's and
  the monitor's in rx_slice.spice) and SYNC low (no synchroniser, as every sampler but D0). The
  instance is built from the sampler subcircuit's ports by name (SAMPLER_NETS).
- Input: INP and INN each from a bench source through 500 ohm (ctle stage 2's output
  resistance) with a kit MIM capacitor of about 20 fF at the pin (the sampler-input spine's
  wire), common mode 1.25 V; each side's source is a history square in series with a test
  pulse, every step with a 50 ps 20-80 % edge half a clock period before the edge that decides
  on it (at the CK falling edge before it), so that it holds through CK high.
- CK: a 1 GHz rail-to-rail square, 50 ps 20-80 % edges, through 50 ohm; edge k (50 % at the
  source) at 0.5 ns + k ns. RSTB through 50 ohm, released at 1.0 ns; IB an ideal 20 uA (a bench
  model of rx_bias's output); T0..T4 tied to code 16.
- Loads: each Q a kit MIM capacitor of about 20 fF (the logic's input register and its wire),
  CK4 one of about 25 fF (the logic's clock pin and wire), RSTBO a 2 fF stub.

A trial is one transient from t = 0: edges 0 .. TEST_EDGE - 1 see the history, -HISTORY_V (a
run of 0s) or +HISTORY_V (1s); edge TEST_EDGE sees the test input near the threshold of that
history, so the test decision changes QP after a run of nine of the other decision (the worst
history: the sampler's state memory is set against it); every later edge sees the history
again, so the next decision changes QP back at a large overdrive (the fastest clock-to-QP: the
hold case). CK4 rises after edges 2, 6, 10, 14, so the test decision is Q3 of the nibble
loaded after edge 10. Each trial starts afresh, because the sampler's threshold moves by tens
of microvolts with decisions several edges back (a first version of the bench, with tests in
blocks of three history edges, found decisions 1 0 0 1 0 1 at inputs rising in 24 uV steps at
ss), so the search and the check see the same history exactly.

1. Threshold search, after 0s (thr_up) and after 1s (thr_dn), one ngspice run a step, both
   histories in it: the first step tries +/-SEARCH_SPAN_V and must decide 0 at the lower and 1
   at the higher; each later step halves the bracket (SEARCH_STEPS of them, to about 2.9 uV),
   and the threshold is its middle. The decision is QP's level 0.95 ns after the test edge
   (settled, before the next decision).
2. Check: tests at thr_up + od (meant 1) and thr_dn - od (meant 0) for od = 5, 1 and 0.1 mV,
   and 10 uV (read beside, not judged), one trial each. Every nibble bit is compared with the
   decision its edge was meant to make (CK4 rising after edge n loads edges n-4 .. n-1 into
   Q0 .. Q3; read 2 ns after that CK4 edge). At the test edge: clock-to-QP, the capture
   margins at the shift register's first flip-flop (setup: its master's clock, demux4's ck_p,
   falling at mid-rail, less QP's crossing; hold: QP's next crossing less that clock's), and
   at the load flip-flops the worst setup and hold of the shift-register outputs against c4_p
   rising, over the trial.

Prints `name = value` lines (ps, mV) and nibble_checks_pass / nibble_checks_fail (bits meant
and read, plus each judged test's margins above zero); exits non-zero when a simulation or a
measure fails or a check fails. At most --jobs (JOBS) ngspice runs at once.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import measure  # noqa: E402
import spice  # noqa: E402
import nibble_measure as nm  # noqa: E402

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 100), "ff": ("ff", 1.89, 0)}
PERIOD = 1e-9  # s
T_EDGE0 = 0.5e-9  # s: CK edge 0's mid-point at the source
EDGE = 83.3e-12  # s, 0 to 100 %: 50 ps from 20 to 80 %
T_RSTB = 1.0e-9  # s: RSTB's release (mid-point)
VCM = 1.25  # V
HISTORY_V = 0.15  # V: about half the eye at the sampler input (the lane's eye is 326 mV high at tt)
TEST_EDGE = 9  # the test decision: Q3 of the nibble loaded after edge 10
LAST_EDGE = 16  # the check's last edge: the nibble loaded after edge 14 is read 2 ns after it
SEARCH_SPAN_V = 1.5e-3  # the thresholds lie within 0.6 mV of 0 at every corner (sa.sch)
SEARCH_STEPS = 10
READ_QP = 0.95e-9  # s after the test edge
READ_Q = 2e-9  # s after CK4's edge
ODS = [5e-3, 1e-3, 1e-4]  # V, judged
ODS_BESIDE = [1e-5]  # V, read beside
MAX_STEP = 5e-12  # s: ngspice's largest step
JOBS = 2
NAMES = ["v(ck)", "v(ck4)", "v(xs.qp)", "v(xs.xdmx.ck_p)", "v(xs.xdmx.c4_p)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
         "v(xs.xdmx.sh0_q)", "v(xs.xdmx.sh1_q)", "v(xs.xdmx.sh2_q)", "v(xs.xdmx.sh3_q)"]
SLOTS = threading.Semaphore(JOBS)


def od_name(od: float) -> str:
    return f"{od * 1e3:g}mv".replace(".", "p") if od >= 1e-3 else f"{od * 1e6:g}uv"


def meant(bit: int, test: int | None) -> dict[int, int]:
    """The decisions meant at edges 0 .. LAST_EDGE: the history bit, and test (or nothing, for
    a case read beside) at TEST_EDGE."""
    out = {k: bit for k in range(LAST_EDGE + 1) if k != TEST_EDGE}
    if test is not None:
        out[TEST_EDGE] = test
    return out


def sources(bit: int, value: float) -> list[str]:
    """alter lines: each side's history square (its value everywhere but the test edge's
    window, 0 there) and test pulse (value / 2 in that window)."""
    start = T_EDGE0 + (TEST_EDGE - 0.5) * PERIOD - EDGE / 2
    width = PERIOD - EDGE
    h = (HISTORY_V if bit else -HISTORY_V) / 2
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        lines.append(f"alter @vh{name}[pulse] = [ {sign * h:.10e} 0 {start:.6e} {EDGE:.4e} {EDGE:.4e} {width:.4e} 1e-6 ]")
        lines.append(f"alter @vt{name}[pulse] = [ 0 {sign * value / 2:.10e} {start:.6e} {EDGE:.4e} {EDGE:.4e} {width:.4e} 1e-6 ]")
    return lines


# The sampler's nets in the bench, by port name. SYNC low: no synchroniser on RSTB, as the edge
# samplers and the monitor have it in rx_slice (their RSTB is D0's RSTBO); the bench releases
# RSTB at a stated moment between two CK edges, so that CK4 rises after edges 2, 6, 10 and 14.
SAMPLER_NETS = {"INP": "inp", "INN": "inn", "CK": "ck", "CKR": "ck", "RSTB": "rstb", "SYNC": "0",
                **{f"T{i}": f"t{i}" for i in range(5)}, "IB": "ib", **{f"Q{i}": f"q{i}" for i in range(4)},
                "CK4": "ck4", "RSTBO": "rstbo", "VDD": "vdd", "VSS": "0"}


def sampler_instance(level: Path = ROOT / "spice" / "sampler.spice") -> str:
    """The sampler's instance line, built from its subcircuit's ports in level: a port that
    SAMPLER_NETS does not name, or a name that is no port, stops the bench (spice.BenchError)."""
    return spice.instance("xs", "sampler", spice.subckt_ports(level, "sampler"), SAMPLER_NETS)


def deck(corner: str, trials: list[tuple[int, float]], stop: float, folder: Path, tag: str, netlists: Path,
         level: Path = ROOT / "spice" / "sampler.spice") -> str:
    """One ngspice run of trials (history bit, test input V), each a transient from t = 0 to
    stop (s) whose waveforms go to folder/tag_i.txt; the sampler level from level."""
    lib, vdd, temp = CORNERS[corner]
    lines = [f"* sampler_nibble: {corner} (generated by benches/blocks/sampler_nibble.py)", f".lib {LIB} {lib}"]
    lines += [f".include {netlists / cell}.spice" for cell in ("sa", "sa_dac5", "div4", "demux4")]
    lines += [f".include {level}"]
    lines += [f".param vdd={vdd}", f".temp {temp}", "vdd vdd 0 {vdd}",
              f"vck cks 0 PULSE(0 {{vdd}} {T_EDGE0 - EDGE / 2:.5e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} 1n)",
              "rck cks ck 50",
              f"vr rss 0 PWL(0 0 {T_RSTB - EDGE / 2:.5e} 0 {T_RSTB + EDGE / 2:.5e} {{vdd}})",
              "rr rss rstb 50",
              f"vcp cmp 0 {VCM}", "vhp hp cmp PULSE(0 0 1n 83p 83p 1n 1e-6)", "vtp ips hp PULSE(0 0 1n 83p 83p 1n 1e-6)",
              f"vcn cmn 0 {VCM}", "vhn hn cmn PULSE(0 0 1n 83p 83p 1n 1e-6)", "vtn ins hn PULSE(0 0 1n 83p 83p 1n 1e-6)",
              "rip ips inp 500", "rin ins inn 500",
              "xcip inp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
              "xcin inn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
              "ib vdd ib 20u",
              "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0", "vt4 t4 0 {vdd}",
              sampler_instance(level),
              "c_wl_rstbo rstbo 0 2f",
              "xc4 ck4 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1"]
    lines += [f"xcq{i} q{i} 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1" for i in range(4)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for i, (bit, value) in enumerate(trials):
        lines += sources(bit, value)
        lines += [f"tran {MAX_STEP:.1e} {stop:.4e}", f"wrdata {folder / f'{tag}_{i}.txt'} " + " ".join(NAMES),
                  f"echo trial_{i}_done", "destroy all"]
    lines += ["echo sampler_nibble_done", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner: str, tag: str, trials: list[tuple[int, float]], stop: float,
             netlists: Path) -> list[tuple[dict[str, np.ndarray], np.ndarray]]:
    """Run one deck of trials; each trial's waveforms and clock edges."""
    folder = ROOT / "build" / "nibble" / netlists.name / corner
    folder.mkdir(parents=True, exist_ok=True)
    tables = [folder / f"{tag}_{i}.txt" for i in range(len(trials))]
    for table in tables:
        table.unlink(missing_ok=True)
    path = folder / f"{tag}.sp"
    path.write_text(deck(corner, trials, stop, folder, tag, netlists))
    with SLOTS:
        spice.run(path, f"sampler nibble {corner} {tag} deck", "sampler_nibble_done")
    out = []
    for table in tables:
        try:
            waves = measure.load_table(table, NAMES)
        except measure.MeasureError as error:
            raise nm.NibbleError(str(error)) from None
        edges = nm.clock_edges(waves["time"], waves["v(ck)"], CORNERS[corner][1], T_EDGE0, PERIOD,
                               int((stop - T_EDGE0) / PERIOD) + 1)
        out.append((waves, edges))
    return out


def search(corner: str, netlists: Path) -> tuple[float, float]:
    """thr_up (after 0s) and thr_dn (after 1s), V."""
    vdd = CORNERS[corner][1]
    stop = T_EDGE0 + TEST_EDGE * PERIOD + READ_QP + 20e-12
    brackets = {0: (-SEARCH_SPAN_V, SEARCH_SPAN_V), 1: (-SEARCH_SPAN_V, SEARCH_SPAN_V)}
    for step in range(SEARCH_STEPS + 1):
        grids = {bit: nm.grid(*brackets[bit], 2 if step == 0 else 1, ends=step == 0) for bit in (0, 1)}
        trials = [(bit, float(v)) for bit in (0, 1) for v in grids[bit]]
        runs = simulate(corner, f"search{step}", trials, stop, netlists)
        decided = [nm.level_at(w["time"], w["v(xs.qp)"], e[TEST_EDGE] + READ_QP, vdd) for w, e in runs]
        for bit in (0, 1):
            got = np.array([d for (b, _), d in zip(trials, decided) if b == bit])
            brackets[bit] = nm.narrow(*brackets[bit], grids[bit], got)
        print(f"# {corner} search step {step}: after 0s {brackets[0][0] * 1e3:.6f} .. {brackets[0][1] * 1e3:.6f} mV, "
              f"after 1s {brackets[1][0] * 1e3:.6f} .. {brackets[1][1] * 1e3:.6f} mV", flush=True)
    return sum(brackets[0]) / 2, sum(brackets[1]) / 2


def check(corner: str, netlists: Path) -> list[str]:
    """The whole bench at one corner: its printed lines (the last ones the counts)."""
    vdd = CORNERS[corner][1]
    thr_up, thr_dn = search(corner, netlists)
    cases = [(od, bit) for bit in (0, 1) for od in ODS + ODS_BESIDE]
    trials = [(bit, thr_up + od if bit == 0 else thr_dn - od) for od, bit in cases]
    stop = T_EDGE0 + LAST_EDGE * PERIOD + 0.3e-9
    half = len(trials) // 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        parts = [pool.submit(simulate, corner, "check_a", trials[:half], stop, netlists),
                 pool.submit(simulate, corner, "check_b", trials[half:], stop, netlists)]
        runs = parts[0].result() + parts[1].result()
    out = [f"thr_up_mv_{corner} = {thr_up * 1e3:.6f}", f"thr_dn_mv_{corner} = {thr_dn * 1e3:.6f}"]
    passed = failed = 0
    worst = {"setup": np.inf, "hold": np.inf, "load_setup": np.inf, "load_hold": np.inf}
    for (od, bit), (waves, edges) in zip(cases, runs):
        name = f"{od_name(od)}_{'rise' if bit == 0 else 'fall'}_{corner}"
        judged = od in ODS
        t = waves["time"]
        read = nm.nibbles(t, waves["v(ck4)"], [waves[f"v(q{i})"] for i in range(4)], edges, vdd, READ_Q)
        result = nm.compare(read, meant(bit, 1 - bit if judged else None), [TEST_EDGE])
        passed, failed = passed + result.passed, failed + result.failed
        landed = result.landed[TEST_EDGE]
        out.append(f"landed_{name} = {'none' if landed is None else landed}  (meant {1 - bit}{'' if judged else ', read beside'})")
        out += [f"# {name}: {line}" for line in result.mismatches]
        if judged and landed is None:
            failed += 1
        try:
            m = nm.capture_margins(t, waves["v(xs.qp)"], waves["v(xs.xdmx.ck_p)"], edges[TEST_EDGE], bit == 0, vdd)
            stages = [waves[f"v(xs.xdmx.sh{i}_q)"] for i in range(4)]
            load_setup, load_hold = nm.load_margins(t, stages, waves["v(xs.xdmx.c4_p)"], vdd, edges[4], t[-1])
        except nm.NibbleError as error:
            if judged:
                raise
            out.append(f"# {name}: no margins ({error})")
            continue
        out += [f"clkq_ps_{name} = {m.clock_to_qp * 1e12:.1f}", f"capture_setup_ps_{name} = {m.setup * 1e12:.1f}",
                f"capture_hold_ps_{name} = {m.hold * 1e12:.1f}", f"load_setup_ps_{name} = {load_setup * 1e12:.1f}",
                f"load_hold_ps_{name} = {load_hold * 1e12:.1f}"]
        if judged:
            for key, margin in (("setup", m.setup), ("hold", m.hold), ("load_setup", load_setup), ("load_hold", load_hold)):
                worst[key] = min(worst[key], margin)
                passed, failed = (passed + 1, failed) if margin > 0 else (passed, failed + 1)
    out += [f"capture_setup_ps_worst_{corner} = {worst['setup'] * 1e12:.1f}",
            f"capture_hold_ps_worst_{corner} = {worst['hold'] * 1e12:.1f}",
            f"load_setup_ps_worst_{corner} = {worst['load_setup'] * 1e12:.1f}",
            f"load_hold_ps_worst_{corner} = {worst['load_hold'] * 1e12:.1f}"]
    out += [f"nibble_checks_pass_{corner} = {passed}", f"nibble_checks_fail_{corner} = {failed}"]
    return out


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem",
                        help="the folder of the leaves' netlists (sa, sa_dac5, div4, demux4)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args()
    global SLOTS
    SLOTS = threading.Semaphore(args.jobs)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        runs = {corner: pool.submit(check, corner, args.netlists.resolve()) for corner in args.corners}
        for corner, run in runs.items():
            try:
                lines = run.result()
            except (spice.BenchError, nm.NibbleError) as error:
                print(f"# {corner}: {error}")
                failed += 1
                continue
            print("\n".join(lines), flush=True)
            failed += int(lines[-1].split("=")[1])
    if failed:
        spice.fail("sampler_nibble", f"{failed} checks failed")
    print("sampler_nibble_failures = 0")


if __name__ == "__main__":
    main()
