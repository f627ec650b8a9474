#!/usr/bin/env python3
"""The logic bench: every cocotb case on Icarus and the reset test, figures as name = value lines.

    python3 tb/run.py [--cases NAME ...] [--folder DIR] [--reset-only]
"""

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "bench"))

import spicerun  # noqa: E402

CASES = [
    "train_tt", "train_ss", "train_ff", "flight_tt", "flight_ss", "flight_ff", "flight_ss_strobe_late",
    "zq_pin_open", "zq_pin_short", "zq_offset_plus", "zq_offset_minus",
    "tx_start_phases", "separate_reads", "bit_rotations", "gate_early", "gate_late",
    "step_timeout", "short_zq_step", "deskew_small_skew", "deskew_range_ends", "deskew_previous_eye",
    "deskew_beyond_range", "deskew_timeout", "deskew_split_eyes", "idle_deskew_write", "idle_retrain",
    "dfe_long_tt", "dfe_long_ss", "dfe_long_ff", "dfe_zero_tap", "dfe_off_short", "dfe_separate_reads",
    "dfe_threshold_timeout", "dfe_idle_changes",
]
CORNERS = ("tt", "ss", "ff")
FLIGHT_CASES = ("flight_tt", "flight_ss", "flight_ff", "flight_ss_strobe_late")
# Cases that fail on the current design, each with its pending row, where
# the reason is given. They are still run and printed, and the failures
# figure counts the rest.
MISSES = {"deskew_range_ends": "logic_miss_deskew_range_ends"}
CORE_NS = 2.0
# The cases run as three simulations side by side, each of its own build.
# One simulation of all fourteen took 7.9 minutes in the CI run of 81866a9,
# and the longest case under one minute.
GROUPS = 3


def sources():
    rtl = ROOT / "rtl"
    package = rtl / "nisdq_pkg.sv"
    return [package] + sorted(path for path in rtl.glob("*.sv") if path != package)


def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources() + [HERE / "tb_top.sv"], hdl_toplevel="tb_top",
                 build_args=["-g2012"], build_dir=folder, timescale=("1ps", "1ps"),
                 log_file=Path(folder) / "build.log")
    return runner


def run_cases(runner, folder, cases, env, log=True):
    """Run CASES in one simulation; returns {case: passed} from the results file.

    With LOG the simulation's output goes to sim.log in FOLDER, else to this
    process's own output.
    """
    results = Path(folder) / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module="test_logic", hdl_toplevel="tb_top", testcase=cases,
                    build_dir=folder, test_dir=folder, results_xml=str(results),
                    extra_env=env, log_file=Path(folder) / "sim.log" if log else None)
    except Exception as error:  # a crashed simulation leaves every case without a result
        spicerun.progress(f"logic: the simulation ended abnormally: {error}")
    outcome = {}
    if results.exists():
        for case in ElementTree.parse(results).iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            outcome[case.get("name")] = not failed and case.find("skipped") is None
    return outcome


def groups(cases, count=GROUPS):
    """CASES dealt into at most COUNT groups in turn, so that the three trainings fall apart."""
    dealt = [list(cases[index::count]) for index in range(count)]
    return [group for group in dealt if group]


def run_groups(folder, cases, env):
    """{case: passed} of CASES run as simulations side by side, each in its own subfolder."""
    def one(index, group):
        sub = Path(folder) / f"group{index}"
        sub.mkdir(parents=True, exist_ok=True)
        spicerun.progress(f"logic: simulation {index} started with {', '.join(group)}")
        outcome = run_cases(build(sub), sub, group, env)
        spicerun.progress(f"logic: simulation {index} ended, {sum(outcome.values())} of {len(group)} passed")
        return outcome

    outcome = {}
    with ThreadPoolExecutor(GROUPS) as pool:
        for part in pool.map(lambda job: one(*job), enumerate(groups(cases))):
            outcome.update(part)
    return outcome


def reset_test(folder):
    """The plain Icarus reset test; returns the count of unknown output bits it saw."""
    binary = Path(folder) / "reset_test.vvp"
    files = [str(path) for path in sources()] + [str(HERE / "reset_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary)] + files,
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    unknown = None
    for line in run.stdout.splitlines():
        if line.startswith("unknown_outputs = "):
            unknown = int(line.split("=")[1])
    if run.returncode != 0 or unknown is None:
        raise RuntimeError(f"reset test gave no result:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return unknown


def environment(folder):
    """Variables for the simulation: the bench's own folder first on the Python path."""
    path = [str(HERE)] + [part for part in os.environ.get("PYTHONPATH", "").split(os.pathsep) if part]
    env = {"PYTHONPATH": os.pathsep.join(path)}
    if "NISDQ_CORNERS" in os.environ:
        env["NISDQ_CORNERS"] = os.environ["NISDQ_CORNERS"]
    return env


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", nargs="+", default=CASES, choices=CASES)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = folder / "figures.jsonl"
    if figures_file.exists():
        figures_file.unlink()

    started = time.time()
    if args.reset_only:
        unknown = reset_test(folder)
        print(f"unknown_outputs = {unknown}")
        return 1 if unknown else 0

    env = environment(folder)
    env["LOGIC_FIGURES"] = str(figures_file)
    spicerun.progress(f"logic: running {len(args.cases)} cases on Icarus")
    outcome = run_groups(folder, args.cases, env)
    spicerun.progress("logic: reset test")
    unknown = reset_test(folder)

    figures = {}
    if figures_file.exists():
        for line in figures_file.read_text().splitlines():
            entry = json.loads(line)
            figures[entry.pop("case")] = entry
    failures = misses = 0
    for case in args.cases:
        passed = outcome.get(case, False)
        listed = case in MISSES and case in outcome
        failures += not passed and not listed
        misses += not passed and listed
        if passed:
            result = "pass"
        elif listed:
            result = f"FAIL, listed miss ({MISSES[case]} in signoff/pending)"
        else:
            result = "FAIL" if case in outcome else "FAIL, no result"
        print(f"# {case}: {result} {json.dumps(figures.get(case, {}))}")
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(args.cases)}")
    print(f"unknown_outputs = {unknown}")
    for corner in CORNERS:
        case = figures.get(f"train_{corner}")
        if case is not None:
            print(f"training_cycles_{corner} = {case['training_cycles']}")
            print(f"training_us_{corner} = {case['training_us']:.3f}")
            deskew = case.get("step_cycles", {}).get("deskew")
            if deskew is not None:
                print(f"deskew_step_us_{corner} = {deskew * CORE_NS / 1000:.3f}")
        case = figures.get(f"dfe_long_{corner}")
        if case is not None:
            print(f"dfe_training_us_{corner} = {case['training_us']:.3f}")
            threshold = case.get("step_cycles", {}).get("threshold")
            if threshold is not None:
                print(f"threshold_step_us_{corner} = {threshold * CORE_NS / 1000:.3f}")
    flights = [case for case in FLIGHT_CASES if case in args.cases]
    if flights:
        if not all(case in figures for case in flights):
            raise RuntimeError(f"a flight case left no figures: {[case for case in flights if case not in figures]}")
        print(f"flight_points = {sum(figures[case]['flight_points'] for case in flights)}")
        print(f"flight_failures = {sum(figures[case]['flight_failures'] for case in flights)}")
        for case in flights:
            lags = figures[case]["failed_lags_ps"]
            spicerun.progress(f"logic: {case} failed at DQ {', '.join(f'{lag:+g}' for lag in lags) or 'no point'} ps")
    if "short_zq_step" in figures:
        print(f"short_zq_ns = {figures['short_zq_step']['short_zq_ns']:g}")
    spicerun.progress(f"logic: done in {time.time() - started:.0f} s")
    # A case that fails is a figure (failures), which the sign-off judges; a
    # case that left no result means that a simulation did not run through.
    missing = [case for case in args.cases if case not in outcome]
    if missing:
        spicerun.progress(f"logic: no result for {', '.join(missing)}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
