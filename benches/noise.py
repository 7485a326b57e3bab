#!/usr/bin/env python3
# Random jitter estimate of the MDLL

import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches.deck import FREF, RING, Corner, SimulationError, driver, simulate, window_below_vdd  # noqa: E402
from blocks import code_levels, operating_point  # noqa: E402
from measure import noise  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.params import read_params  # noqa: E402
from measure.recurrence import filter_share  # noqa: E402

RATIO = 16
PARALLEL_RUNS = 2

# Kicks of 0.05 fC move the ring by under 1 ps, far above the 0.001 ps that the two runs' time
# steps leave. Kicks of twice the charge gave the same sensitivity within 3% at its peaks.
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 4e-12
KICKED_STAGE = 2
DIFFERENTIAL_KICKS = 20
COMMON_KICKS = 8
FIRST_KICK_NS = 0.6
PROBE_NS = 1.5
PROBE_SETTLED_NS = 0.5
STOP_AFTER_PERIODS = 2.5
SETTLE_PERIODS = 1.0
KICK_STEP_PS = 2.0

STAGES = (("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n"))
RING_NODES = [node for pair in STAGES for node in pair]

# Stages 2 to 4 are the same delay_stage, so the kicked stage's noise stands for all three and
# the mux stage is measured on its own. The outputs' loads play no part, since they are held.
NOISE_STAGES = {0: 1, KICKED_STAGE: 3}
NOISE_POINTS = 16
SWEEP = "dec 4 10k 1g"
WIDE_SWEEP = "dec 4 10k 100g"
FIT_BELOW_HZ = 1e8
GRID_POINTS = 240

TRIM_CODE = 64
EDGE_AT_NS = 0.3
EDGE_STOP_NS = 0.9
EDGE_STEP_PS = 0.5
RING_SWING = 0.38
BUFFER_EDGE_PS = 27.0

# injection path of the reference buffer, in order
REFERENCE_NODES = ["xref.ref_b", "xref.drive_p", "xref.drive_pre", "xref.drive_n"]
REFERENCE_PAIR = ("ref_p", "ref_n")
BUFFER_NODES = ["xbuf.xconv.xa", "xbuf.xconv.xb", "xbuf.xconv.ya", "xbuf.xconv.yb", "xbuf.conv", "xbuf.drive_b", "clk_out"]


def progress(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def spectrum(folder, name):
    """The measured density of NAME.txt and its white and flicker fit."""
    frequency, psd = noise.read_spectrum(folder / f"{name}.txt")
    return frequency, psd, noise.fit_density(frequency, psd, FIT_BELOW_HZ)


def noise_commands(output, source, folder, name, sweep=SWEEP):
    """One noise analysis whose spectrum is written to NAME.txt; the plots are dropped after it."""
    return [f"noise {output} {source} {sweep}", "setplot noise1", f"wrdata {folder / name}.txt onoise_spectrum",
            "destroy all"]


@dataclass(frozen=True)
class RingPoint:
    band: int
    vctrl: float
    period: float


# Ring: impulse sensitivity

def ring_deck(corner, band, vctrl, extra):
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}",
             f"Vvctrl vctrl_src 0 {vctrl:.5f}", "Rvctrl vctrl_src vctrl {1meg*res_scale}", "Cvctrl vctrl vdd {2p*cap_scale}"]
    lines += [line for line in RING if not line.startswith("Vband")]
    lines += [f"Vband{bit} band{bit} 0 {level}" for bit, level in enumerate(code_levels(band, corner.vdd))]
    return lines + extra


def kick_times(edge, period):
    """Kick centres (s), placed from one rising edge of the kicked stage and the ring's period.

    A kick every 1.5 + 1/K periods puts the K kicks of a set at the phases j / K in turn (K even,
    and K / 2 + 1 prime to K), and leaves each kick more than a period to settle before the next.
    """
    times = []
    position = math.ceil((FIRST_KICK_NS * 1e-9 - edge) / period)
    for count in (DIFFERENTIAL_KICKS, COMMON_KICKS):
        step = 1.5 + 1 / count
        times += [edge + (position + k * step) * period for k in range(count)]
        position = math.ceil(position + (count - 1) * step + 2)
    return np.array(times)


def kick_source(times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {{{peak:.6e}*kick}}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def probe_run(corner, band, vctrl):
    """The ring alone for a few cycles: one rising edge of the kicked stage and the period."""
    name = "noise_isf_probe"
    positive, negative = STAGES[KICKED_STAGE]
    extra = [".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap klu", ".control", "set num_threads=1",
             f"tran 0.1p {PROBE_NS}n 0 {KICK_STEP_PS}p", f"wrdata {corner.folder / name}.txt v({positive}) v({negative})",
             ".endc"]
    run = simulate(corner, name, "\n".join(ring_deck(corner, band, vctrl, extra)))
    time, values = read_columns(corner.folder / f"{name}.txt", 2)
    edges = noise.fine_crossings(time, values[:, 0] - values[:, 1], 0.0, "rising")
    edges = edges[edges > PROBE_SETTLED_NS * 1e-9]
    if edges.size < 3:
        raise MeasurementError(f"{name}: {edges.size} ring edges after {PROBE_SETTLED_NS} ns")
    return edges[-1], float(np.mean(np.diff(edges))), run.cpu_s


def kick_run(corner, band, vctrl, times, kicked):
    """The ring with or without kicks; the sources and their breakpoints are the same in both."""
    name = "noise_isf_" + ("kicked" if kicked else "plain")
    positive, negative = STAGES[KICKED_STAGE]
    differential = kick_source(times[:DIFFERENTIAL_KICKS], KICK_CHARGE)
    common = kick_source(times[DIFFERENTIAL_KICKS:], KICK_CHARGE)
    stop = times[-1] + STOP_AFTER_PERIODS * (times[-1] - times[-2]) / 1.5
    extra = [f".param kick={1 if kicked else 0}",
             f"Ikick_dp 0 {positive} {differential}", f"Ikick_dn {negative} 0 {differential}",
             f"Ikick_cp 0 {positive} {common}", f"Ikick_cn 0 {negative} {common}",
             ".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap klu", ".control", "set num_threads=1",
             f"tran 0.1p {stop * 1e9:.4f}n 0 {KICK_STEP_PS}p",
             f"wrdata {corner.folder / name}.txt " + " ".join(f"v({node})" for node in RING_NODES + ["vctrl", "vbn"]),
             ".endc"]
    run = simulate(corner, name, "\n".join(ring_deck(corner, band, vctrl, extra)))
    return run, read_columns(corner.folder / f"{name}.txt", len(RING_NODES) + 2)


def read_columns(path, count):
    """Time and the values of a wrdata file of `count` vectors."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected {2 * count} columns of a transient")
    time = data[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], data[keep][:, 1::2]


def ring_edges(time, values):
    edges = []
    for index in range(len(STAGES)):
        difference = values[:, 2 * index] - values[:, 2 * index + 1]
        for direction in ("rising", "falling"):
            edges.append(noise.fine_crossings(time, difference, 0.0, direction))
    return np.sort(np.concatenate(edges))


def sensitivities(corner, point):
    """Differential and common impulse sensitivity of the kicked stage, and the plain run."""
    edge, probed, probe_cpu = probe_run(corner, point.band, point.vctrl)
    times = kick_times(edge, probed)
    progress(f"impulse sensitivity: {DIFFERENTIAL_KICKS} differential and {COMMON_KICKS} common kicks of "
             f"{KICK_CHARGE * 1e15:g} fC, band {point.band}, vctrl {point.vctrl:.4f} V, period {probed * 1e12:.2f} ps")
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        plain, kicked = pool.map(lambda flag: kick_run(corner, point.band, point.vctrl, times, flag), (False, True))
    (plain_run, (time, values)), (kicked_run, (kicked_time, kicked_values)) = plain, kicked
    plain_edges, kicked_edges = ring_edges(time, values), ring_edges(kicked_time, kicked_values)
    if plain_edges.size != kicked_edges.size:
        raise MeasurementError(f"the kicked run has {kicked_edges.size} ring edges against {plain_edges.size}")
    positive, negative = (2 * KICKED_STAGE, 2 * KICKED_STAGE + 1)
    own = noise.fine_crossings(time, values[:, positive] - values[:, negative], 0.0, "rising")
    period = float(np.median(np.diff(own[own > FIRST_KICK_NS * 1e-9])))
    if abs(period / point.period - 1) > 0.1:
        raise MeasurementError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {1e-9 / point.period:.3f} GHz")

    # each set of kicks against the same stretch of the plain run
    split = times[DIFFERENTIAL_KICKS] - period / 4
    first = plain_edges < split
    differential = noise.kick_shifts(plain_edges[first], kicked_edges[first], times[:DIFFERENTIAL_KICKS], KICK_CHARGE,
                                     period, own, SETTLE_PERIODS)
    common = noise.kick_shifts(plain_edges, kicked_edges, times[DIFFERENTIAL_KICKS:], KICK_CHARGE, period, own,
                               SETTLE_PERIODS)
    for label, found in (("differential", differential), ("common", common)):
        progress(f"{label} sensitivity {np.min(found.shift_per_charge) * 1e-15:.4g} to "
                 f"{np.max(found.shift_per_charge) * 1e-15:.4g} s/fC, settled within {found.settling:.2%}")
    return differential, common, (time, values), period, probe_cpu + plain_run.cpu_s + kicked_run.cpu_s


# Ring: device noise through the cycle

def ring_noise_run(corner, point, time, values, period):
    """Current noise into each stage's pair, differential and common, at points through one cycle.

    Every ring output is held at its voltage in the plain run, so the devices sit at that
    point's bias, and a sensor reads the current into each output. vctrl is held, because its
    noise belongs to the pump and filter.
    """
    name = "noise_ring"
    positive, negative = (2 * KICKED_STAGE, 2 * KICKED_STAGE + 1)
    own = noise.fine_crossings(time, values[:, positive] - values[:, negative], 0.0, "rising")
    start = own[-3]
    instants = start + np.arange(NOISE_POINTS) / NOISE_POINTS * period
    # Drop the converters and the reference buffer, whose gates only load the held outputs, and
    # hold the reference pair idle. Each noise analysis repeats the operating point, and they
    # would triple its time.
    lines = [line for line in ring_deck(corner, point.band, point.vctrl, [])
             if not line.startswith(("Vvctrl", "Rvctrl", "Cvctrl", "Xclk", "Xtap", "Ntap", "Ctap", "Xref", "Vref "))]
    lines += [f"Vvctrl vctrl 0 {point.vctrl:.5f} ac 1", f"Vref_p ref_p 0 {{vdd-{RING_SWING}}}", "Vref_n ref_n 0 {vdd}"]
    for index, node in enumerate(RING_NODES):
        lines += [f"Vhold_{node} hold_{node} 0 {values[0, index]:.6f}", f"Vsense_{node} hold_{node} {node} 0",
                  f"Hsense_{node} sense_{node} 0 Vsense_{node} 1"]
    for _, negative_node in STAGES:
        lines += [f"Hinvert_{negative_node} invert_{negative_node} 0 Vsense_{negative_node} -1"]
    lines += [".control", "set num_threads=1"]
    for point_index, instant in enumerate(instants):
        for index, node in enumerate(RING_NODES):
            lines.append(f"alter vhold_{node} dc={np.interp(instant, time, values[:, index]):.6f}")
        for stage in NOISE_STAGES:
            positive_node, negative_node = STAGES[stage]
            lines += noise_commands(f"v(sense_{positive_node},sense_{negative_node})", "vvctrl", corner.folder,
                                    f"{name}_p{point_index}_s{stage}_differential")
            lines += noise_commands(f"v(sense_{positive_node},invert_{negative_node})", "vvctrl", corner.folder,
                                    f"{name}_p{point_index}_s{stage}_common")
    lines += [".endc"]
    run = simulate(corner, name, "\n".join(lines))

    # phases of the points against each stage's own rising edge
    found = {}
    for stage in NOISE_STAGES:
        edges = noise.fine_crossings(time, values[:, 2 * stage] - values[:, 2 * stage + 1], 0.0, "rising")
        phases = []
        for instant in instants:
            before = edges[edges <= instant]
            if before.size == 0:
                raise MeasurementError(f"stage {stage + 1} has no edge before {instant * 1e9:.4f} ns")
            phases.append(((instant - before[-1]) / period) % 1.0)
        # the pair's differential and common currents are half the sum and difference that the sensors read
        for mode in ("differential", "common"):
            densities = []
            for point_index in range(NOISE_POINTS):
                fitted = spectrum(corner.folder, f"{name}_p{point_index}_s{stage}_{mode}")[2]
                densities.append(noise.Density(fitted.white / 4, fitted.flicker / 4))
            found[stage, mode] = (np.array(phases), densities)
    return found, run.cpu_s


# Pump

def pump_noise(corner, vctrl):
    """Output current noise of the pump with up and dn both on, its output held at vctrl."""
    name = "noise_pump"
    static = {"up": 1, "up_b": 0, "dn": 1, "dn_b": 0, "hold0": 0, "hold1": 0}
    static |= {f"trim{bit}": TRIM_CODE >> bit & 1 for bit in range(7)}
    lines = ["Vsupply vdd 0 {vdd}"]
    for pin, level in static.items():
        lines += [f"V{pin} {pin}_src 0 {level * corner.vdd:.4f}", f"R{pin} {pin}_src {pin} {{1k*res_scale}}",
                  f"C{pin} {pin} 0 {{wire_cap}}"]
    lines += ["Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              f"Vhold hold 0 {vctrl:.5f} ac 1", "Vsense hold pump_out 0", "Hsense sense 0 Vsense 1",
              ".control", "set num_threads=1", "op", "let pump_current = i(vsense)", "print pump_current"]
    lines += noise_commands("v(sense)", "vhold", corner.folder, name, WIDE_SWEEP) + [".endc"]
    run = simulate(corner, name, "\n".join(lines))
    noise.read_printed(run.log, "pump_current", name)
    return spectrum(corner.folder, name), run.cpu_s


# Edges of the reference path and the output buffer

def edge_points(time, values, names, vdd, after_s, pair=None):
    """Crossing instant and charging window (s) of each node's first edge after the input edge."""
    found = {}
    signals = {name: values[:, index] for index, name in enumerate(names)}
    if pair:
        signals["pair"] = signals[pair[0]] - signals[pair[1]]
    for name, signal in signals.items():
        if pair and name in pair:
            continue
        middle = 0.0 if name == "pair" else vdd / 2
        crossings = [(t, direction) for direction in ("rising", "falling")
                     for t in noise.fine_crossings(time, signal, middle, direction) if t > after_s]
        if not crossings:
            raise MeasurementError(f"{name} has no edge after the input edge")
        instant, direction = min(crossings)
        before, after = np.interp(after_s, time, signal), signal[-1]
        tenth = before + 0.1 * (after - before)
        early = [t for t in noise.fine_crossings(time, signal, tenth, direction) if after_s < t <= instant]
        if not early:
            raise MeasurementError(f"{name}: no 10 % point before its crossing")
        found[name] = (instant, 1.25 * (instant - early[-1]))
    return found


def edge_noise_run(corner, name, lines, nodes, pair, vdd):
    """Transient of one edge, then at each node's crossing the held bias, its current and its noise.

    Every node of the path is held at its voltage at that instant. The current that the holding
    source takes is the current that charges the node, and the noise that it reads is the noise
    charge that moves the edge.
    """
    saved = nodes + list(pair or ())
    transient = lines + [".control", "set num_threads=1", f"tran 0.1p {EDGE_STOP_NS}n 0 {EDGE_STEP_PS}p",
                         f"wrdata {corner.folder / name}_edge.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
    first = simulate(corner, f"{name}_edge", "\n".join(transient))
    time, values = read_columns(corner.folder / f"{name}_edge.txt", len(saved))
    points = edge_points(time, values, saved, vdd, EDGE_AT_NS * 1e-9, pair)

    held = list(lines)
    for index, node in enumerate(saved):
        label = node.replace(".", "_")
        held += [f"Vhold_{label} hold_{label} 0 {values[0, index]:.6f} ac 1", f"Vsense_{label} hold_{label} {node} 0",
                 f"Hsense_{label} sense_{label} 0 Vsense_{label} 1"]
    held += [".control", "set num_threads=1"]
    for target, (instant, _) in points.items():
        label = target.replace(".", "_")
        for index, node in enumerate(saved):
            held.append(f"alter vhold_{node.replace('.', '_')} dc={np.interp(instant, time, values[:, index]):.6f}")
        if target == "pair":
            p, n = (node.replace(".", "_") for node in pair)
            held += ["op", f"let current_{label} = i(vsense_{p}) - i(vsense_{n})", f"print current_{label}"]
            output = f"v(sense_{p},sense_{n})"
        else:
            held += ["op", f"let current_{label} = i(vsense_{label})", f"print current_{label}"]
            output = f"v(sense_{label})"
        held += noise_commands(output, f"vhold_{saved[0].replace('.', '_')}", corner.folder, f"{name}_{label}", WIDE_SWEEP)
    held += [".endc"]
    second = simulate(corner, name, "\n".join(held))

    variance = flicker = 0.0
    for target, (_, window) in points.items():
        label = target.replace(".", "_")
        current = noise.read_printed(second.log, f"current_{label}", name)
        frequency, psd, fitted = spectrum(corner.folder, f"{name}_{label}")
        charge = noise.window_charge(frequency, psd, window, fitted.flicker)
        node_variance, node_flicker = noise.edge_noise(charge, fitted.flicker, current, window)
        progress(f"{name}: {target} {math.sqrt(node_variance) * 1e15:.2f} fs white, charged by "
                 f"{abs(current) * 1e6:.1f} uA over {window * 1e12:.1f} ps")
        variance += node_variance
        flicker += node_flicker
    return variance, flicker, first.cpu_s + second.cpu_s


def reference_path(corner, point):
    """The reference buffer's injection edge at the mux's reference pair, with the mux as its load."""
    sources = ["Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {point.vctrl:.5f}",
               f"Vref ref_src 0 pulse(0 {{vdd}} {EDGE_AT_NS}n 15p 15p 2n 4n)", "Vbias bias_en 0 {vdd}",
               "Vsel sel 0 {vdd}", "Vselb sel_b 0 0", "Vring_p ring_p 0 {vdd}", "Vring_n ring_n 0 {vdd-0.38}"]
    sources += [f"Vband{bit} band{bit} 0 {level}" for bit, level in enumerate(code_levels(point.band, corner.vdd))]
    lines = sources + driver("drvref", "ref_src", "ref_in") + [
        "Xbias vctrl vbn band0 band1 band2 bias_en vdd 0 replica_bias",
        "Xref ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd 0 ref_buffer",
        "Xmux ring_p ring_n ref_p ref_n sel sel_b s1p s1n vctrl vbn band0 band1 band2 vdd 0 mux_stage",
        "Xtapr ref_p ref_n tapr vdd 0 ring_to_cmos", "Ctapr tapr 0 {wire_cap}"]
    return edge_noise_run(corner, "noise_reference", lines, REFERENCE_NODES, REFERENCE_PAIR, corner.vdd)


def output_buffer(corner):
    """output_buffer into 20 fF, fed with ring levels through 1 kOhm."""
    edge = BUFFER_EDGE_PS
    lines = ["Vsupply vdd 0 {vdd}",
             f"Vin_p in_p_src 0 pwl(0 {{vdd-{RING_SWING}}} {EDGE_AT_NS}n {{vdd-{RING_SWING}}} {EDGE_AT_NS * 1e3 + edge}p {{vdd}})",
             f"Vin_n in_n_src 0 pwl(0 {{vdd}} {EDGE_AT_NS}n {{vdd}} {EDGE_AT_NS * 1e3 + edge}p {{vdd-{RING_SWING}}})",
             "Rin_p in_p_src in_p {1k*res_scale}", "Rin_n in_n_src in_n {1k*res_scale}",
             "Cin_p in_p 0 {wire_cap}", "Cin_n in_n 0 {wire_cap}",
             "Xbuf in_p in_n clk_out vdd 0 output_buffer", "Cload clk_out 0 {20f*cap_scale}"]
    return edge_noise_run(corner, "noise_buffer", lines, BUFFER_NODES, None, corner.vdd)


# Budget

def ring_point(values):
    frequencies = {}
    for band in range(8):
        for end, below in zip(("fast", "slow"), window_below_vdd(values["vdd_v"])):
            frequencies[band, below] = values[f"ring_b{band}_{end}_hz"]
    band, vctrl, _ = operating_point(frequencies, RATIO, values["vdd_v"])
    return RingPoint(band, vctrl, 1 / (RATIO * FREF))


def corner_temperature(corner):
    match = re.search(r"(?im)^\.temp\s+(\S+)", corner.header.read_text())
    if not match:
        raise MeasurementError(f"{corner.header}: no .temp line")
    return float(match[1]) + 273.15


@dataclass
class Measured:
    point: object
    ring: object
    period: float
    pump_spectrum: object
    buffer: tuple
    reference: tuple
    cost: dict


def measure_point(corner, point):
    """Every noise and sensitivity run at the ring's operating point; needs no parameter but the point."""
    cost = {}

    # ring
    differential, common, (time, ring_values), period, cost["isf"] = sensitivities(corner, point)
    densities, cost["ring_noise"] = ring_noise_run(corner, point, time, ring_values, period)
    ring = noise.RingNoise(0.0, 0.0)
    for (stage, mode), (phases, stage_densities) in densities.items():
        found = noise.ring_noise(differential if mode == "differential" else common, phases, stage_densities, period)
        copies = NOISE_STAGES[stage]
        ring = noise.RingNoise(ring.cycle_variance + copies * found.cycle_variance,
                               ring.flicker_rate + copies * found.flicker_rate)
    progress(f"ring: {math.sqrt(ring.cycle_variance) * 1e15:.2f} fs a cycle white, flicker rate {ring.flicker_rate:.3g}")

    # pump, filter, reference path and output buffer, two runs at a time
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        reference_job = pool.submit(reference_path, corner, point)
        pump_spectrum, cost["pump"] = pump_noise(corner, point.vctrl)
        buffer_variance, buffer_flicker, cost["buffer"] = output_buffer(corner)
        reference_variance, reference_flicker, cost["reference"] = reference_job.result()
    return Measured(point, ring, period, pump_spectrum, (buffer_variance, buffer_flicker),
                    (reference_variance, reference_flicker), cost)


def budget(corner, values, measured=None):
    """The noise budget at the corner from the model's parameter values; returns the figures by name.

    measured: the runs of measure_point, when they were started ahead of the parameter file.
    """
    point = ring_point(values)
    if measured is None:
        measured = measure_point(corner, point)
    elif (measured.point.band, round(measured.point.vctrl, 6)) != (point.band, round(point.vctrl, 6)):
        raise MeasurementError(f"the noise runs were made in band {measured.point.band} at {measured.point.vctrl:.4f} V, "
                               f"not at the parameters' band {point.band} at {point.vctrl:.4f} V")
    kvco = math.log(values[f"ring_b{point.band}_fast_hz"] / values[f"ring_b{point.band}_slow_hz"]) / (
        values["vctrl_slow_v"] - values["vctrl_fast_v"])
    capacitance = values["c1_f"] + values["c2_f"]
    g = kvco * values["icp_dn_a"] / (capacitance * FREF)
    a = filter_share(values["r_ohm"], values["c1_f"], values["c2_f"], 1 / FREF)
    loop = noise.Loop(RATIO, values["kappa"], g, a)
    progress(f"{corner.name}: band {point.band}, vctrl {point.vctrl:.4f} V, Kvco,rel {kvco:.3f} /V, g {g:.4f}, "
             f"a {a:.3f}, kappa {values['kappa']:.4f}")
    ring, period, pump_spectrum, cost = measured.ring, measured.period, measured.pump_spectrum, dict(measured.cost)
    buffer_variance, buffer_flicker = measured.buffer
    reference_variance, reference_flicker = measured.reference
    on_time = values["pfd_reset_s"]
    icp = values["icp_dn_a"]
    pump_frequency, pump_psd, pump = pump_spectrum
    pump_charge = noise.window_charge(pump_frequency, pump_psd, on_time, pump.flicker)
    filter_density = noise.filter_voltage_noise(values["r_ohm"], values["c1_f"], values["c2_f"], corner_temperature(corner))

    # output densities
    frequency = np.logspace(math.log10(noise.BAND_HZ[0]), math.log10(noise.BAND_HZ[1]), GRID_POINTS)
    transfers = noise.mdll_transfers(loop, frequency, period)
    result = noise.Budget(frequency, 1 / period)
    ring_white = noise.ring_density(transfers, period, noise.RingNoise(ring.cycle_variance, 0.0))
    ring_flicker = noise.ring_density(transfers, period, noise.RingNoise(0.0, ring.flicker_rate))
    result.add("ring", ring_white + ring_flicker)
    result.add("pump_filter", noise.reference_density(transfers, period, RATIO, pump_charge / icp**2,
                                                      pump.flicker * (on_time / icp)**2, "pump"))
    result.add("pump_filter", noise.rate_density(transfers, period, kvco**2 * filter_density))
    result.add("reference", noise.reference_density(transfers, period, RATIO, reference_variance, reference_flicker,
                                                    "reference"))
    result.add("output_buffer", noise.output_density(frequency, period, buffer_variance, buffer_flicker))

    figures = {"rj_ps": result.rms() * 1e12}
    figures |= {f"rj_{name}_ps": result.rms(name) * 1e12 for name in result.sources}
    figures["rj_ring_white_ps"] = noise.rms_jitter(frequency, ring_white) * 1e12
    figures["rj_ring_flicker_ps"] = noise.rms_jitter(frequency, ring_flicker) * 1e12
    figures |= {"noise_g": g, "noise_kappa": values["kappa"], "noise_band": point.band, "noise_vctrl_v": point.vctrl}
    figures |= {f"noise_{run}_cpu_s": cpu for run, cpu in cost.items()}
    figures["noise_cpu_s"] = sum(cost.values())
    table = corner.folder / "noise_budget.csv"
    noise.write_table(table, result, [
        f"Phase noise estimate by source at {corner.name}, N = {RATIO}, band {point.band}, vctrl {point.vctrl:.4f} V,",
        f"written by benches/noise.py from .noise and impulse sensitivity runs on the schematic,",
        f"with g = {g:.4f}, kappa = {values['kappa']:.4f} and a = {a:.3f} from the model's parameters.",
        f"rj_ps {figures['rj_ps']:.4f} over 10 kHz to 125 MHz"])
    progress(f"wrote {table}")
    return figures


def report(figures):
    """Print the figures as `name = value`, the random jitter labelled an estimate."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    progress(f"rj_ps = {figures['rj_ps']:.4f} is an estimate from linear noise analysis, not a noisy transient")


def main():
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                        Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]).resolve())
    except KeyError as missing:
        raise SystemExit(f"noise: {missing} is not set") from None
    if len(sys.argv) != 2:
        raise SystemExit("usage: noise.py PARAMS")
    report(budget(corner, read_params(sys.argv[1])))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"noise: {error}")
