#!/usr/bin/env python3
# Injection realignment and vctrl dip bench

import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.deck import Corner, SimulationError  # noqa: E402
from benches.kappa_runs import ENDS, probe, pump_operating_point, realign, replica_operating_point  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.kappa import worst_kappa  # noqa: E402

BANDS = range(8)
PARALLEL_RUNS = 4

# The sign-off run takes the bands that bound |kappa|, band 0 (most positive) and band 7 (most
# negative) in the full sweep at tt; KAPPA_BANDS=all gives every band.
BOUNDING_BANDS = (0, 7)

REACH_PS = 20.0


def measure_end(corner, band, end):
    hold = ENDS[end][:2]
    pump = pump_operating_point(corner, band, hold)
    start = pump | replica_operating_point(corner, band, pump["pump_out"])
    found = probe(corner, band, end, start)
    result = realign(corner, band, end, start, found)
    print(f"kappa: band {band}, {end} end done", file=sys.stderr, flush=True)
    return found, result


def chosen_bands(text):
    """Bands to sweep: the bounding bands by default, every band for 'all', or a comma-separated list."""
    text = text.strip()
    if not text:
        return BOUNDING_BANDS
    if text == "all":
        return tuple(BANDS)
    try:
        bands = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise SimulationError(f"KAPPA_BANDS must be 'all' or bands such as '0,7', not {text!r}") from None
    if not bands or any(band not in BANDS for band in bands):
        raise SimulationError(f"KAPPA_BANDS names a band outside 0 to 7: {text!r}")
    return bands


# Priority below the whole-loop runs, which set the sign-off run's length
BENCH_NICENESS = 10


def main():
    corner = Corner.from_environment("kappa")

    # yield the cores to the whole-loop runs, which set the sign-off run's length
    os.nice(BENCH_NICENESS)
    runs_at_once = min(PARALLEL_RUNS, int(os.environ.get("KAPPA_PARALLEL_RUNS", PARALLEL_RUNS)))
    cases = [(band, end) for band in chosen_bands(os.environ.get("KAPPA_BANDS", "")) for end in ENDS]
    print(f"kappa: {len(cases)} cases at {corner.name}, {runs_at_once} at a time", file=sys.stderr, flush=True)
    # stop at the first failure rather than finish the sweep
    with concurrent.futures.ThreadPoolExecutor(runs_at_once) as pool:
        futures = {pool.submit(measure_end, corner, *case): case for case in cases}
        try:
            done = {futures[future]: future.result() for future in concurrent.futures.as_completed(futures)}
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    results = {case: done[case] for case in cases}

    # kappa of every band and window end, with its points
    slopes, idle_dips, injected_dips, cpu, points, steepest = {}, [], [], 0.0, 0, 0.0
    for (band, end), (found, result) in results.items():
        pairs = ", ".join(f"{offset:+.1f} -> {after:+.2f}" for offset, after in zip(result.offsets_ps, result.next_ps))
        print(f"kappa: band {band}, {end} end: period {found.period_ns * 1e3:.2f} ps, held {result.held_mv:+.2f} mV "
              f"from the window end, offset -> next fb less N periods (ps): {pairs}, "
              f"fit residual {result.kappa.residual_ps:.2f} ps", file=sys.stderr)
        print(f"kappa_b{band}_{end} = {result.kappa.kappa:.4f}")
        print(f"kappa_b{band}_{end}_se = {result.kappa.standard_error:.4f}")
        print(f"kappa_b{band}_{end}_bend_per_ps = {result.kappa.curvature:.5f}")
        print(f"kappa_b{band}_{end}_bend_se_per_ps = {result.kappa.curvature_error:.5f}")
        steepest = max(steepest, result.kappa.steepest(REACH_PS))
        slopes[(band, end)] = result.kappa
        idle_dips += result.idle_dips_mv
        injected_dips += result.injected_dips_mv
        cpu += found.run.cpu_s + result.run.cpu_s
        points += found.run.points + result.run.points
    (band, end), worst = worst_kappa(slopes)
    print(f"kappa: worst |kappa| at band {band}, {end} end: {worst.kappa:+.4f} +/- {worst.standard_error:.4f}",
          file=sys.stderr)
    print(f"kappa_max_abs = {abs(worst.kappa):.4f}")
    print(f"kappa_steepest_abs = {steepest:.4f}")

    # dips below a straight line across each edge on the hold
    print(f"vctrl_dip_idle_mv = {max(idle_dips):.4f}")
    print(f"vctrl_dip_injected_mv = {max(injected_dips):.4f}")
    print(f"vctrl_dip_mv = {max(idle_dips + injected_dips):.4f}")
    print(f"analysis_cpu_min = {cpu / 60:.2f}")
    print(f"transient_points = {points}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"kappa: {error}")
