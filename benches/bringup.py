#!/usr/bin/env python3
# Bring-up bench: the C driver through Verilator DPI, around mdll_ctrl and the loop model

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches.parameter_figures import scaled_ring, trim_reach_s  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.params import ParamsError, read_params, write_params  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RATIOS = (12, 14, 16)
TRIM_MARGIN_S = 10e-12
TIMEOUT_POLLS = 4
SEED = 1
WORKERS = 2
TOP = "bringup_tb"


class BenchError(MeasurementError):
    """A build or a case whose output cannot give a result."""


def progress(text):
    print(f"bringup: {text}", flush=True)


# Output of a case

def case_result(text, source):
    """(failures, failure lines) of one harness run; a run without its count gives no result."""
    counts = re.findall(r"(?m)^case_failures = (\d+)\s*$", text)
    if len(counts) != 1:
        raise BenchError(f"{source}: the run printed {len(counts)} case_failures lines, expected one")
    lines = re.findall(r"(?m)^bringup_tb: FAIL \S+: (.*)$", text)
    failures = int(counts[0])
    if failures != len(lines):
        raise BenchError(f"{source}: case_failures = {failures} but {len(lines)} FAIL lines")
    return failures, lines


def figure(text, name, source):
    """A whole-number figure printed once as `name = value`."""
    found = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"{source}: {name} printed {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{source}: {name} = {found[0]!r} is not a whole number")
    return int(found[0])


def lock_us(cycles, params):
    """Reference cycles as microseconds."""
    if cycles < 0:
        raise BenchError(f"lock time of {cycles} reference cycles")
    return cycles / params["fref_hz"] * 1e6


# Parameter sets that cannot lock

def unreachable_trim(params):
    """Sets whose path offset lies beyond the trim's reach, so the ring edge stays early or late."""
    low, high = trim_reach_s(params)
    if not low < high:
        raise BenchError(f"the trim's reach runs from {low} s to {high} s, so it has no direction")
    early = dict(params, path_offset_s=params["detector_offset_s"] - low + TRIM_MARGIN_S)
    late = dict(params, path_offset_s=params["detector_offset_s"] - high - TRIM_MARGIN_S)
    return {"early": early, "late": late}


def outside_bands(params):
    """Rings scaled 1% past the target: band 0's slow end above 3 GHz, band 7's fast end below 4 GHz."""
    fref = params["fref_hz"]
    fast = scaled_ring(params, 1.01 * 12 * fref / params["ring_b0_slow_hz"])
    slow = scaled_ring(params, 0.99 * 16 * fref / params["ring_b7_fast_hz"])
    return {"fast": fast, "slow": slow}


def write_set(folder, name, values, why):
    path = folder / "params" / f"{name}.txt"
    write_params(path, values, [f"Parameter set of the bring-up bench: {why}",
                                "Written by benches/bringup.py from the committed tt set."])
    return path


def cases(folder, sets, values):
    """(name, parameter file, plusargs, parameters) of every case."""
    listed = [(f"lock_{corner}_n{ratio}", sets[corner], {"case": "lock", "ratio": ratio}, values[corner])
              for corner in CORNERS for ratio in RATIOS]
    tt, params = sets["tt"], values["tt"]
    listed += [
        ("ref_loss", tt, {"case": "ref_loss", "ratio": 16}, params),
        ("ref_loss_during_bringup", tt, {"case": "ref_loss_bringup", "ratio": 14}, params),
        ("ref_gone", tt, {"case": "ref_gone", "ratio": 16}, params),
        ("lock_timeout", tt, {"case": "lock_timeout", "ratio": 16, "polls": TIMEOUT_POLLS}, params),
        ("registers", tt, {"case": "registers", "ratio": 16}, params),
    ]
    for side, changed in unreachable_trim(params).items():
        path = write_set(folder, f"trim_{side}", changed, f"path offset beyond the trim's reach, ring edge always {side}")
        listed.append((f"trim_out_of_reach_{side}", path, {"case": "trim_fail", "ratio": 16}, changed))
    scaled = outside_bands(params)
    listed.append(("range_above_bands", write_set(folder, "ring_fast", scaled["fast"], "band 0's slow end at 1.01 of 3 GHz"),
                   {"case": "range_error", "ratio": 12}, scaled["fast"]))
    listed.append(("range_below_bands", write_set(folder, "ring_slow", scaled["slow"], "band 7's fast end at 0.99 of 4 GHz"),
                   {"case": "range_error", "ratio": 16}, scaled["slow"]))
    return listed


# Build and run

def build(folder):
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / f"{TOP}.sv"]
    main = ROOT / "benches" / "bringup_main.cpp"
    driver = ROOT / "sw" / "mdll.c"
    missing = [str(path) for path in sources + [main, driver, ROOT / "sw" / "mdll.h"] if not path.exists()]
    if missing or not any(path.parent.name == "rtl" for path in sources):
        raise BenchError(f"sources missing: {', '.join(missing) or 'rtl/*.sv'}")
    log = folder / "build.log"

    # compile the driver as C, then the harness around it, both from scratch
    shutil.rmtree(folder / "build", ignore_errors=True)
    driver_object = folder / "mdll.o"
    progress("compiling the driver sw/mdll.c")
    with open(log, "w") as stream:
        done = subprocess.run(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-c", str(driver), "-o", str(driver_object)],
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode or not driver_object.exists():
        raise BenchError(f"gcc failed on the driver (exit {done.returncode}), see {log}")
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "-O2", "-Wno-fatal", "-j", "2",
               "--top-module", TOP, "-Mdir", str(folder / "build"), "-o", f"V{TOP}",
               "-CFLAGS", f"-I{ROOT / 'sw'}", *map(str, sources), str(main), str(driver_object)]
    progress(f"building {TOP} from {len(sources)} SystemVerilog sources, the C++ main and the driver")
    with open(log, "a") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    executable = folder / "build" / f"V{TOP}"
    if done.returncode or not executable.exists():
        raise BenchError(f"Verilator failed (exit {done.returncode}), see {log}")
    return executable


def run_case(executable, folder, case):
    """(name, failures or None, failure lines, output) of one case."""
    name, params_path, plusargs, _ = case
    arguments = [str(executable), f"+params={params_path}", f"+seed={SEED}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    text = " ".join(arguments) + "\n" + done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode:
        return name, None, [f"the harness exited with {done.returncode}, see {name}.log"], done.stdout
    try:
        failures, lines = case_result(done.stdout, name)
    except BenchError as error:
        return name, None, [str(error)], done.stdout
    return name, failures, lines, done.stdout


def summary(name, text, params):
    """Progress detail of a case that passed."""
    if "lock_cycles = " not in text:
        return ""
    cycles = figure(text, "lock_cycles", name)
    detail = (f", {cycles} reference cycles ({lock_us(cycles, params):.3f} us), band {figure(text, 'band', name)}, "
              f"trim {figure(text, 'trim', name)}, {figure(text, 'polls', name)} polls")
    recoveries = figure(text, "recoveries", name)
    if recoveries:
        detail += f" after {recoveries} recovery"
    if "relock_cycles = " in text:
        detail += f", relocked {figure(text, 'relock_cycles', name)} cycles after the restart"
    return detail


def main():
    parser = argparse.ArgumentParser(description="C bring-up code through Verilator DPI against the loop model")
    parser.add_argument("--params-dir", default=str(ROOT / "model" / "params"),
                        help="folder of tt.txt, ss.txt and ff.txt (default model/params)")
    arguments = parser.parse_args()
    start = time.monotonic()

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    folder = (base / "bringup").resolve()
    (folder / "params").mkdir(parents=True, exist_ok=True)

    # parameter sets and the harness
    try:
        sets = {corner: Path(arguments.params_dir, f"{corner}.txt").resolve() for corner in CORNERS}
        values = {corner: read_params(path) for corner, path in sets.items()}
        listed = cases(folder, sets, values)
        executable = build(folder)
    except (ParamsError, BenchError) as error:
        progress(f"cannot run: {error}")
        return 1
    built = time.monotonic() - start
    progress(f"built in {built:.0f} s, running {len(listed)} cases")

    # every case, two at a time
    failures = 0
    no_result = []
    lock_cycles = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case, (name, count, lines, text) in zip(listed, pool.map(lambda case: run_case(executable, folder, case), listed)):
            try:
                detail = summary(name, text, case[3]) if count == 0 else ""
                if count == 0 and case[2]["case"] == "lock":
                    lock_cycles.append(figure(text, "lock_cycles", name))
            except BenchError as error:
                count, lines = None, [str(error)]
                detail = ""
            if count is None:
                no_result.append(name)
                failures += 1
                progress(f"case {name}: NO RESULT")
            else:
                failures += count
                progress(f"case {name}: {'pass' if count == 0 else 'FAIL'}{detail}")
            for line in lines:
                progress(f"  {name}: {line}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{len(listed)} cases in {time.monotonic() - start:.0f} s wall ({built:.0f} s to build), "
             f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"cases = {len(listed)}")
    if lock_cycles:
        print(f"lock_cycles_max = {max(lock_cycles)}")
    print(f"failures = {failures}")
    if no_result:
        progress(f"no result from {', '.join(no_result)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
