#!/usr/bin/env python3
# Model bench: block runs, then the loop model

import concurrent.futures
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import noise as noise_budget  # noqa: E402
from benches.deck import T_REF, Corner, SimulationError, window_below_vdd  # noqa: E402
from benches.loop_model import ModelError, build_model, progress, run_model, write_measured  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.model_run import ModelRunError, parse_figures, worst  # noqa: E402
from measure.params import KEYS, TEXT_KEYS  # noqa: E402

RATIOS = (12, 14, 16)
CLOSURES_PS = (0.0, T_REF * 0.5e12, -T_REF * 0.5e12, T_REF * 0.9e12, -T_REF * 0.9e12)
MAX_US = 20.0
RIPPLE_MV = 10.0
RIPPLE_HZ = 20e6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def closure_label(closure_ps):
    return f"c{'m' if closure_ps < 0 else 'p' if closure_ps > 0 else ''}{abs(closure_ps):.0f}"


def lock_runs(executable, params, folder):
    """Lock at every N and closure phase; returns the (run, lock time) pairs and the runs that failed."""
    results, failed = [], []
    for ratio in RATIOS:
        for closure in CLOSURES_PS:
            name = f"lock_n{ratio}_{closure_label(closure)}"
            try:
                text = run_model(executable, params, folder, name, scenario="lock", ratio=ratio, closure_ps=f"{closure:.1f}",
                                 max_us=MAX_US)
                figures = parse_figures(text, ["locked", "lock_time_us", "error_code", "band", "trim", "g_estimate"], name)
            except (ModelError, ModelRunError) as error:
                failed.append(f"{name}: {error}")
                continue
            # a run that ends unlocked is a measured miss: its lock time is at least the run's length
            if figures["locked"] != 1:
                progress(f"{name}: no lock within {MAX_US:g} us (error code {figures['error_code']:.0f}), "
                         f"counted as {MAX_US:g} us")
                print(f"{name}_us = {MAX_US:.4f}")
                print(f"{name}_error_code = {figures['error_code']:.0f}")
                results.append((name, MAX_US))
                continue
            progress(f"{name}: locked in {figures['lock_time_us']:.3f} us, band {figures['band']:.0f}, "
                     f"trim {figures['trim']:.0f}, g {figures['g_estimate']:.3f}")
            print(f"{name}_us = {figures['lock_time_us']:.4f}")
            print(f"{name}_g_estimate = {figures['g_estimate']:.4f}")
            results.append((name, figures["lock_time_us"]))
    return results, failed


def ripple_runs(executable, params, folder):
    """Supply ripple from lock at every N; returns the (run, jitter) pairs, the runs that failed and those that never
    locked, which have no jitter to give."""
    results, failed, unlocked = [], [], []
    for ratio in RATIOS:
        name = f"ripple_n{ratio}"
        try:
            text = run_model(executable, params, folder, name, scenario="ripple", ratio=ratio, ripple_mv=RIPPLE_MV,
                             ripple_hz=f"{RIPPLE_HZ:.6g}", max_us=MAX_US)
            if parse_figures(text, ["locked"], name)["locked"] != 1:
                progress(f"{name}: no lock within {MAX_US:g} us, so no ripple run")
                unlocked.append(name)
                continue
            jitter = parse_figures(text, ["supply_jitter_ps"], name)["supply_jitter_ps"]
        except (ModelError, ModelRunError) as error:
            failed.append(f"{name}: {error}")
            continue
        progress(f"{name}: {jitter:.3f} ps peak-to-peak")
        print(f"{name}_ps = {jitter:.4f}")
        results.append((name, jitter))
    return results, failed, unlocked


# Priority below the whole-loop runs, which set the sign-off run's length
BENCH_NICENESS = 10


def main():
    corner = Corner.from_environment("model")

    # yield the cores to the whole-loop runs, which set the sign-off run's length
    os.nice(BENCH_NICENESS)
    start = cpu_seconds()

    # find the ring's operating point first, so that the noise runs go beside the other block runs
    progress(f"block runs at {corner.name}")
    ring_cost = blocks.Cost()
    frequencies = blocks.ring_frequencies(corner, ring_cost)
    point = noise_budget.ring_point({f"ring_b{band}_{end}_hz": frequencies[band, below]
                                     for band in blocks.BANDS
                                     for end, below in zip(("fast", "slow"), window_below_vdd(corner.vdd))}
                                    | {"vdd_v": corner.vdd})
    progress(f"noise runs in band {point.band} at {point.vctrl:.4f} V")
    noise_pool = concurrent.futures.ThreadPoolExecutor(1)
    noise_job = noise_pool.submit(noise_budget.measure_point, corner, point)

    # measure the other blocks and write the parameter file
    values, cost, notes = blocks.measure(corner, frequencies)
    for run, cpu in (ring_cost.runs | cost.runs).items():
        print(f"block_{run}_cpu_s = {cpu:.1f}")
    print(f"block_cpu_s = {sum(ring_cost.runs.values()) + sum(cost.runs.values()):.1f}")
    for key in KEYS:
        if key not in TEXT_KEYS:
            print(f"{key} = {values[key]:.6g}")
    print(f"kappa_band = {notes['kappa_band']}")
    print(f"kappa_offset_max_ps = {notes['kappa_offset_max_ps']:.2f}")
    progress(f"kappa points: {notes['kappa_points']}")
    params = corner.folder / "params.txt"
    write_measured(corner, values, notes, params)
    progress(f"wrote {params}")

    # build and run the model
    executable = build_model(corner.folder)
    locks, lock_failures = lock_runs(executable, params, corner.folder)
    ripples, ripple_failures, unlocked = ripple_runs(executable, params, corner.folder)
    if not lock_failures:
        name, value = worst(locks)
        print(f"lock_time_us = {value:.4f}")
        progress(f"worst lock time from {name}")

    # the loop that never locks has no supply jitter, so the row is left without a figure
    if unlocked:
        progress(f"no supply_jitter_ps, as {', '.join(unlocked)} never locked")
    elif not ripple_failures:
        name, value = worst(ripples)
        print(f"supply_jitter_ps = {value:.4f}")
        progress(f"worst supply jitter from {name}")

    # random jitter from the noise runs and the parameters
    noise_failures = []
    progress("noise budget")
    try:
        noise_budget.report(noise_budget.budget(corner, values, noise_job.result()))
    except (SimulationError, MeasurementError) as error:
        noise_failures.append(f"noise budget: {error}")
    noise_pool.shutdown()
    print(f"model_bench_cpu_s = {cpu_seconds() - start:.1f}")
    failures = lock_failures + ripple_failures + noise_failures
    if failures:
        raise ModelError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ModelError) as error:
        sys.exit(f"model: {error}")
