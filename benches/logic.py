#!/usr/bin/env python3
# Logic bench: mdll_ctrl around the loop model, and the Icarus reset test

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.parameter_figures import (BenchError, loop_gain, path_offset_for_code, scaled_ring,  # noqa: E402
                                       trim_reach_s, zero_error_code)
from measure.params import ParamsError, read_params, write_params  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RATIOS = (12, 14, 16)
G_MIN, G_MAX = 0.14, 0.5
CLOSURES = (0.5, -0.5, 0.9, -0.9)
TRIM_CODES = (32, 64, 96)
LOCK_LIMIT_US = 3.0
JITTER_WINDOWS = 10000
SEED = 1
WORKERS = 2
TOP = "logic_tb"


def progress(text):
    print(f"logic: {text}", flush=True)


# Output of a run

def case_result(text, source):
    """(failures, failure lines) of one testbench run; a run without its count cannot pass."""
    counts = re.findall(r"(?m)^case_failures = (\d+)\s*$", text)
    if len(counts) != 1:
        raise BenchError(f"{source}: the run printed {len(counts)} case_failures lines, expected one")
    lines = re.findall(r"(?m)^logic_tb: FAIL \S+: (.*)$", text)
    failures = int(counts[0])
    if failures != len(lines):
        raise BenchError(f"{source}: case_failures = {failures} but {len(lines)} FAIL lines")
    return failures, lines


def unknown_outputs(text):
    """The reset test's count of unknown output bits."""
    counts = re.findall(r"(?m)^unknown_outputs\s*=\s*(\d+)\s*$", text)
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} unknown_outputs lines, expected one")
    return int(counts[0])


# Build and run

def build(folder):
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "logic_tb.sv"]
    missing = [str(path) for path in sources if not path.exists()]
    if missing or not any(path.parent.name == "rtl" for path in sources):
        raise BenchError(f"sources missing: {', '.join(missing) or 'rtl/*.sv'}")
    command = ["verilator", "--binary", "-O2", "-Wno-fatal", "-j", "2", "--top-module", TOP,
               "-Mdir", str(folder / "build"), "-o", f"V{TOP}", *map(str, sources)]
    log = folder / "build.log"
    progress(f"building {TOP} from {len(sources)} sources")
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    executable = folder / "build" / f"V{TOP}"
    if done.returncode or not executable.exists():
        raise BenchError(f"Verilator failed (exit {done.returncode}), see {log}")
    return executable


def run_case(executable, folder, case):
    name, params_path, plusargs = case
    arguments = [str(executable), f"+params={params_path}", f"+seed={SEED}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    text = " ".join(arguments) + "\n" + done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode:
        return name, 1, [f"the testbench exited with {done.returncode}, see {name}.log"], done.stdout
    try:
        failures, lines = case_result(done.stdout, name)
    except BenchError as error:
        return name, 1, [str(error)], done.stdout
    return name, failures, lines, done.stdout


def run_cases(executable, folder, cases):
    """Run the cases two at a time and print a line for each as it ends."""
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, failures, lines, text in pool.map(lambda case: run_case(executable, folder, case), cases):
            status = "pass" if failures == 0 else "FAIL"
            lock = re.search(r"(?m)^lock_time_us = (\S+)$", text)
            extra = f", lock {float(lock[1]):.3f} us" if lock else ""
            progress(f"case {name}: {status}{extra}")
            for line in lines:
                progress(f"  {name}: {line}")
            results[name] = (failures, text)
    return results


def figure(text, name, source):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"{source}: {name} printed {len(found)} times")
    return float(found[0])


def reset_test(folder):
    """Run the Icarus reset test; returns its unknown_outputs figure."""
    bench = ROOT / "benches" / "logic_reset.sv"
    if not bench.exists():
        raise BenchError("benches/logic_reset.sv is missing, so the reset test cannot run")
    program = folder / "logic_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(bench), *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "logic_reset_build.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"iverilog failed (exit {done.returncode}), see {folder / 'logic_reset_build.log'}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the reset test exited with {done.returncode}, see {folder / 'logic_reset.log'}")
    return unknown_outputs(done.stdout)


# Cases

def write_set(folder, name, values, why):
    path = folder / "params" / f"{name}.txt"
    write_params(path, values, [f"Parameter set of the logic bench: {why}", "Written by benches/logic.py from the committed set."])
    return path


def lock_cases(sets):
    return [(f"lock_{corner}_n{ratio}", sets[corner], {"case": "lock", "ratio": ratio, "limit_us": LOCK_LIMIT_US})
            for corner in CORNERS for ratio in RATIOS]


def calibration_cases(folder, params, tt_path):
    """Cases on modified tt sets: trim out of reach, range ends, lost reference, jitter and slips."""
    cases = []
    low, high = trim_reach_s(params)
    margin = 10e-12

    # trim out of reach on both sides
    early = dict(params, path_offset_s=params["detector_offset_s"] - low + margin)
    late = dict(params, path_offset_s=params["detector_offset_s"] - high - margin)
    cases.append(("trim_out_of_reach_early", write_set(folder, "trim_early", early, "path offset beyond the trim's reach, ring edge always early"),
                  {"case": "trim_fail", "ratio": 16}))
    cases.append(("trim_out_of_reach_late", write_set(folder, "trim_late", late, "path offset beyond the trim's reach, ring edge always late"),
                  {"case": "trim_fail", "ratio": 16}))

    # band 0's bottom and band 7's top either side of the target
    for share, expect in ((0.99, "lock"), (1.01, "range_error")):
        values = scaled_ring(params, share * 12 * params["fref_hz"] / params["ring_b0_slow_hz"])
        path = write_set(folder, f"band0_{share:.2f}", values, f"band 0's slow end at {share:.2f} of 3 GHz")
        plus = {"case": expect, "ratio": 12, "limit_us": LOCK_LIMIT_US}
        if expect == "lock":
            plus["expect_band"] = 0
        cases.append((f"band0_bottom_{share:.2f}", path, plus))
    for share, expect in ((1.01, "lock"), (0.99, "range_error")):
        values = scaled_ring(params, share * 16 * params["fref_hz"] / params["ring_b7_fast_hz"])
        path = write_set(folder, f"band7_{share:.2f}", values, f"band 7's fast end at {share:.2f} of 4 GHz")
        plus = {"case": expect, "ratio": 16, "limit_us": LOCK_LIMIT_US}
        if expect == "lock":
            plus["expect_band"] = 7
        cases.append((f"band7_top_{share:.2f}", path, plus))

    # lost reference, fb jitter on the reference edge, and slips
    cases.append(("reference_lost", tt_path, {"case": "ref_loss", "ratio": 16}))
    centred = dict(params, path_offset_s=path_offset_for_code(params, zero_error_code(params)))
    centred_path = write_set(folder, "fb_on_reference", centred, f"detector balance at code {zero_error_code(params)}, where fb settles on the reference edge")
    cases.append(("fb_jitter", centred_path, {"case": "jitter", "ratio": 16, "windows": JITTER_WINDOWS}))
    cases.append(("fb_slip_dropped", centred_path, {"case": "slip", "ratio": 16, "slip": -2}))
    cases.append(("fb_slip_added", centred_path, {"case": "slip", "ratio": 16, "slip": 2}))
    return cases


def gain_cases(folder, params, tt_path, band):
    """Closure phases at g_min and g_max, and trim waits at g_min."""
    cases = []
    g = loop_gain(params, band)
    period_ps = 1e12 / params["fref_hz"]
    for label, target in (("gmin", G_MIN), ("gmax", G_MAX)):
        for share in CLOSURES:
            sign = "p" if share > 0 else "m"
            cases.append((f"closure_{label}_{sign}{abs(share):.1f}T", tt_path,
                          {"case": "lock", "ratio": 16, "gain_scale": f"{target / g:.6g}",
                           "closure_ps": f"{share * period_ps:.1f}", "limit_us": LOCK_LIMIT_US}))
    for code in TRIM_CODES:
        values = dict(params, path_offset_s=path_offset_for_code(params, code))
        path = write_set(folder, f"balance_{code}", values, f"detector balance at trim code {code}")
        cases.append((f"trim_wait_code{code}", path,
                      {"case": "trim_code", "ratio": 16, "gain_scale": f"{G_MIN / g:.6g}", "expect_trim": code,
                       "limit_us": LOCK_LIMIT_US}))
    return cases, g


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-dir", default=str(ROOT / "model" / "params"),
                        help="folder of tt.txt, ss.txt and ff.txt (default model/params)")
    arguments = parser.parse_args()
    start = time.monotonic()

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    folder = (base / "logic").resolve()
    (folder / "params").mkdir(parents=True, exist_ok=True)

    # parameter sets and the testbench
    try:
        sets = {corner: Path(arguments.params_dir, f"{corner}.txt").resolve() for corner in CORNERS}
        values = {corner: read_params(path) for corner, path in sets.items()}
        executable = build(folder)
    except (ParamsError, BenchError) as error:
        progress(f"cannot run: {error}")
        return 1

    # lock at every corner and ratio, then the cases that need the tt figures
    results = run_cases(executable, folder, lock_cases(sets))
    failures = sum(count for count, _ in results.values())
    params = values["tt"]
    try:
        band = int(figure(results["lock_tt_n16"][1], "band", "lock_tt_n16"))
    except BenchError as error:
        progress(f"no band from lock_tt_n16 ({error}), so the gain cases use band 4")
        band = 4
    gains, g = gain_cases(folder, params, sets["tt"], band)
    progress(f"tt band {band}: g = {g:.4f}, gain scale {G_MIN / g:.4f} for g_min and {G_MAX / g:.4f} for g_max")
    later = run_cases(executable, folder, calibration_cases(folder, params, sets["tt"]) + gains)
    failures += sum(count for count, _ in later.values())
    cases = len(results) + len(later)

    # reset test in Icarus
    try:
        unknown = reset_test(folder)
    except BenchError as error:
        progress(f"reset test: {error}")
        unknown = None

    progress(f"{cases} cases in {time.monotonic() - start:.0f} s")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    if unknown is None:
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
