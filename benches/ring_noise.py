#!/usr/bin/env python3
# Noisy transient of the free ring

import argparse
import concurrent.futures
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise as budget  # noqa: E402
from benches.deck import Corner, SimulationError, run_usage, simulate  # noqa: E402
from measure import jitter, noise  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.params import read_params  # noqa: E402

TT = {"name": "tt", "vdd": 0.7, "model": "7nm_TT.pm", "temp": 25}
PARAMS = ROOT / "model" / "params" / "tt.txt"
SEED = 16
CYCLES = 500
SETTLE_NS = 2.0
SAMPLE_PS = 1.0
STEP_PS = 1.0
LAG = 4
BLOCKS = 20
CONTROL_SHARE = 0.1
SMALLEST_SLOPE = 1e-9

# Every stage gets its own sources, so the held-node noise runs cover all four stages. The budget
# itself runs the mux stage and stage 3, and lets stage 3 stand for stages 2 to 4.
ALL_STAGES = dict.fromkeys(range(len(budget.STAGES)), 1)
BUDGET_STAGES = dict(budget.NOISE_STAGES)
MODES = ("differential", "common")


def progress(text):
    print(f"ring_noise: {text}", file=sys.stderr, flush=True)


def typical_corner(folder):
    """The tt corner for runs outside signoff: the kit's models and every block's schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f".include {pdk}/asap7/models/ngspice/{TT['model']}\n.temp {TT['temp']}\n"
                      f".param vdd={TT['vdd']} res_scale=1 cap_scale=1 wire_cap=0.15e-15\n.options method=trap\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))
                                 if path.stem != "mdll_core"))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return Corner(TT["name"], TT["vdd"], header, netlist, folder)


def stage_inputs():
    """Each stage's input pair, the mux stage taking stage 4 crossed."""
    last_p, last_n = budget.STAGES[-1]
    return [(last_n, last_p)] + list(budget.STAGES[:-1])


def column(values, node):
    return values[:, budget.RING_NODES.index(node)]


def state_angle(values, stage):
    """atan(output / input) of a stage's differential voltages, which turns through pi every half cycle."""
    (in_p, in_n), (out_p, out_n) = stage_inputs()[stage], budget.STAGES[stage]
    with np.errstate(divide="ignore", invalid="ignore"):
            return np.arctan((column(values, out_p) - column(values, out_n)) / (column(values, in_p) - column(values, in_n)))


def angle_expression(stage):
    (in_p, in_n), (out_p, out_n) = stage_inputs()[stage], budget.STAGES[stage]
    below = f"v({in_p})-v({in_n})"
    return f"atan((v({out_p})-v({out_n}))/(abs({below})<1e-9 ? 1e-9 : {below}))"


# Budget's own runs

def noise_instants(time, values, period):
    """The instants of the held-node noise runs, placed exactly as the budget places them."""
    positive, negative = budget.STAGES[budget.KICKED_STAGE]
    own = noise.fine_crossings(time, column(values, positive) - column(values, negative), 0.0, "rising")
    return own[-3] + np.arange(budget.NOISE_POINTS) / budget.NOISE_POINTS * period


def cycle_variance(differential, common, densities, period, stages):
    """White timing variance a ring cycle (s^2), the budget's sum over the stages with the kicked stage's sensitivity."""
    total = 0.0
    for stage, copies in stages.items():
        for mode, sensitivity in zip(MODES, (differential, common)):
            phases, stage_densities = densities[stage, mode]
            white = [noise.Density(density.white, 0.0) for density in stage_densities]
            total += copies * noise.ring_noise(sensitivity, phases, white, period).cycle_variance
    return total


def budget_runs(corner, point):
    """Impulse sensitivity and the held-node noise of every stage, through the budget's own code."""
    differential, common, (time, values), period, isf_cpu = budget.sensitivities(corner, point)
    budget.NOISE_STAGES = ALL_STAGES
    try:
        densities, noise_cpu = budget.ring_noise_run(corner, point, time, values, period)
    finally:
        budget.NOISE_STAGES = BUDGET_STAGES
    return differential, common, time, values, period, densities, isf_cpu + noise_cpu


# Noisy deck

def source_tables(time, values, period, densities):
    """Per stage and mode, the table from state angle to the deviation of a unit sample (A)."""
    instants = noise_instants(time, values, period)
    one_cycle = (time >= instants[0]) & (time <= instants[0] + period)
    held = np.column_stack([np.interp(instants, time, values[:, index]) for index in range(len(budget.RING_NODES))])
    tables = {}
    for stage in ALL_STAGES:
        jitter.check_turning(state_angle(values[one_cycle], stage))
        angles = state_angle(held, stage)
        for mode in MODES:
            white = np.array([density.white for density in densities[stage, mode][1]])
            deviation = jitter.sample_deviation(white, SAMPLE_PS * 1e-12)
            tables[stage, mode] = jitter.half_cycle_table(angles, deviation)
    return tables


def noise_file(folder, stop, seed):
    """Unit samples SAMPLE_PS apart, one column for each stage and mode, from time zero past the stop."""
    count = int(math.ceil(stop / (SAMPLE_PS * 1e-12))) + 2
    samples = jitter.unit_samples(seed, count, 2 * len(ALL_STAGES))
    time = np.arange(count) * SAMPLE_PS * 1e-12
    path = folder / f"ring_noise_samples_{seed}.txt"
    np.savetxt(path, np.column_stack([time, samples]), fmt="%.6e")
    return path


def noise_sources(tables, samples):
    """A differential and a common current source at each stage's outputs, each scaled by the stage's state."""
    columns = 2 * len(ALL_STAGES)
    outputs = " ".join(f"unit{index} 0" for index in range(columns))
    zeros, ones = " ".join(["0"] * columns), " ".join(["1"] * columns)
    lines = [f"Asamples %vd([{outputs}]) samples",
             f".model samples filesource (file=\"{samples}\" amploffset=[{zeros}] amplscale=[{ones}] timeoffset=0 "
             f"timescale=1 timerelative=false amplstep=false)"]
    for stage in ALL_STAGES:
        positive, negative = budget.STAGES[stage]
        angle = angle_expression(stage)
        for offset, mode in enumerate(MODES):
            points = ", ".join(f"{x:.6f}, {y:.6e}" for x, y in tables[stage, mode])
            current = f"{{noise_on}}*v(unit{2 * stage + offset})*pwl({angle}, {points})"
            if mode == "differential":
                lines.append(f"Bd{stage} {negative} {positive} I = {current}")
            else:
                lines += [f"Bc{stage}p 0 {positive} I = {current}", f"Bc{stage}n 0 {negative} I = {current}"]
    return lines


def transient(corner, point, sources, stop, on):
    """The free ring with its sources on or off; both decks are the same but for noise_on."""
    name = "ring_noise_" + ("noisy" if on else "control")
    positive, negative = budget.STAGES[-1]
    extra = [f".param noise_on={1 if on else 0}", *sources, ".ic v(s1p)={vdd} v(s1n)={vdd-0.38}",
             ".options method=trap klu", ".control", "set num_threads=1", f"save v({positive}) v({negative})",
             f"tran 0.1p {stop * 1e9:.4f}n 0 {STEP_PS}p", f"wrdata {corner.folder / name}.txt v({positive}) v({negative})",
             "rusage all", ".endc"]
    run = simulate(corner, name, "\n".join(budget.ring_deck(corner, point.band, point.vctrl, extra)))
    time, values = budget.read_columns(corner.folder / f"{name}.txt", 2)
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the run ended at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    edges = noise.fine_crossings(time, values[:, 0] - values[:, 1], 0.0, "rising")
    return run, edges


def walk(name, edges, cycles):
    edges = edges[edges > SETTLE_NS * 1e-9]
    if edges.size < cycles + 1:
        raise MeasurementError(f"{name}: {edges.size} rising edges after {SETTLE_NS} ns, {cycles + 1} needed")
    return jitter.timing_walk(edges[:cycles + 1], LAG, BLOCKS)


def main():
    parser = argparse.ArgumentParser(description="Direct check of the ring's white timing noise at tt, N = 16")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ring_noise_tt")
    arguments = parser.parse_args()
    corner = typical_corner(arguments.out.resolve())
    point = budget.ring_point(read_params(PARAMS))
    progress(f"band {point.band}, vctrl {point.vctrl:.4f} V from {PARAMS.relative_to(ROOT)}, {arguments.cycles} cycles, "
             f"seed {arguments.seed}, in {corner.folder}")

    # sensitivity and held-node noise
    differential, common, time, values, period, densities, budget_cpu = budget_runs(corner, point)
    estimate = math.sqrt(cycle_variance(differential, common, densities, period, BUDGET_STAGES))
    every_stage = math.sqrt(cycle_variance(differential, common, densities, period, ALL_STAGES))
    progress(f"budget: {estimate * 1e15:.1f} fs a cycle, {every_stage * 1e15:.1f} fs with every stage's own density")

    # sources and the two transients
    tables = source_tables(time, values, period, densities)
    stop = (SETTLE_NS * 1e-9) + (arguments.cycles + 3) * period
    samples = noise_file(corner.folder, stop, arguments.seed)
    sources = noise_sources(tables, samples)
    progress(f"noisy and control runs of {stop * 1e9:.2f} ns, samples every {SAMPLE_PS:g} ps")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        noisy, control = pool.map(lambda on: transient(corner, point, sources, stop, on), (True, False))
    found = walk("noisy run", noisy[1], arguments.cycles)
    quiet = walk("control run", control[1], arguments.cycles)
    if quiet.cycle_rms > CONTROL_SHARE * found.cycle_rms:
        raise MeasurementError(f"the control run walks {quiet.cycle_rms * 1e15:.1f} fs a cycle, not far below the noisy run's "
                               f"{found.cycle_rms * 1e15:.1f} fs")

    # figures
    runs = [noisy[0], control[0]]
    simulation_cpu = budget_cpu + sum(run.cpu_s for run in runs)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures = {
        "band": point.band, "vctrl_v": point.vctrl, "seed": arguments.seed, "cycles": found.cycles, "lag": LAG,
        "period_ps": found.period * 1e12, "period_rms_fs": found.period_rms * 1e15,
        "direct_fs": found.cycle_rms * 1e15, "direct_uncertainty_fs": found.uncertainty * 1e15,
        **{f"direct_lag{lag}_fs": value * 1e15 for lag, value in found.by_lag.items()},
        "control_fs": quiet.cycle_rms * 1e15, "budget_fs": estimate * 1e15, "budget_every_stage_fs": every_stage * 1e15,
        "direct_over_budget": found.cycle_rms / estimate,
        "noisy_points": run_usage(noisy[0]).points, "control_points": run_usage(control[0]).points,
        "budget_runs_cpu_s": budget_cpu, "noisy_cpu_s": noisy[0].cpu_s, "control_cpu_s": control[0].cpu_s,
        "cpu_s": simulation_cpu + own.ru_utime + own.ru_stime,
    }
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in figures.items()]
    (corner.folder / "ring_noise.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    progress(f"direct {found.cycle_rms * 1e15:.0f} ± {found.uncertainty * 1e15:.0f} fs a cycle against the budget's "
             f"estimate of {estimate * 1e15:.0f} fs ({(found.cycle_rms / estimate - 1) * 100:+.0f} %), control "
             f"{quiet.cycle_rms * 1e15:.2f} fs, schematic at tt")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"ring_noise: {error}")
