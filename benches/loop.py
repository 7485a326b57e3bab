#!/usr/bin/env python3
# Whole-loop bench on transistors

import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
from benches.deck import (FREF, RING, T_REF, Corner, Run, SimulationError,  # noqa: E402
                          combined_usage, driver, filter_elements, header_parameters, initial_conditions,
                          parse_snapshot, pwl, ring_average, run_usage, simulate, snapshot_commands, vector,
                          window_below_vdd)
from benches.loop_model import ModelError, build_model, run_model, write_measured  # noqa: E402
from measure.dip import largest_dip_mv  # noqa: E402
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.lock import WINDOW_CYCLES, cycle_inputs, judge_lock  # noqa: E402
from measure.model_run import parse_figures, step_errors  # noqa: E402
from measure.offset import cycle_pattern_ps, offsets_per_cycle_ps, settled_offset, split_spur  # noqa: E402
from measure.recurrence import filter_share, fit_loop, model_error_pct  # noqa: E402
from measure.spur import reference_spur  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

T_REF_NS = T_REF * 1e9
RATIOS = (12, 14, 16)
NSEL = {12: (0, 0), 14: (1, 0), 16: (0, 1)}

# Pump trim law: up current = down current * (TRIM_LOW + code * (TRIM_HIGH - TRIM_LOW) / TRIM_CODES)
TRIM_LOW, TRIM_HIGH, TRIM_CODES = 0.70, 1.45, 127

WARM_CYCLES = 3
REALIGN_CYCLES = 2
COMPARED_CYCLES = 22
STEP_AFTER_CYCLES = 6
STEP_PS = 20.0
START_ERROR_PS = 10.0
FIRST_ERROR_LIMIT_PS = 3.0
START_STEP_LIMIT_MV = 0.1
RELEASE_NS = 1.0
SNAPSHOT_AFTER_NS = 1.0
RESET_RELEASE_NS = T_REF_NS - SNAPSHOT_AFTER_NS + RELEASE_NS
VCTRL_LEAD_NS = 0.5
PROBE_AFTER_FB_NS = 0.15
EDGE_PS = 15.0
MAX_STEP_PS = 2.0
SPUR_CYCLES = 8
DIP_CYCLES = 8
PARALLEL_RUNS = 3
STEP_RATIO = 16
TRIAL_TOLERANCE_PS = 1.0

# Ratios run as the whole transistor loop at each corner. The others take the specification's
# two-run substitute: a settling run with the ring, divider and mux behavioural, fitted to the
# preset's ring runs, and ten reference cycles of the whole core started near lock.
# LOOP_WHOLE=all runs every ratio whole.
WHOLE_RATIOS = {"tt": (12, 14, 16)}
SUBSTITUTE_CYCLES = 10
SUBSTITUTE_OFFSET_PS = 5.0

# behavioural ring: sample-and-hold rate while a pulse is on (1/s), pulse width and the fb pulse's
# hold-off after the injection (ns)
SAMPLE_RATE = 3e12
SAMPLE_NS = 0.005
FB_HOLD_NS = 0.08


@dataclass(frozen=True)
class Setup:
    ratio: int
    band: int
    vctrl: float
    trim: int = 64
    pump_start: tuple = ()
    first_reference_ns: float = 0.0


def without_repeated_times(text):
    """wrdata text without the rows whose time does not increase.

    A run that stops on a breakpoint can end with a step too short for the printed digits,
    which would read as time standing still.
    """
    kept, last = [], -math.inf
    for line in text.splitlines():
        words = line.split()
        try:
            time = float(words[0])
        except (IndexError, ValueError):
            kept.append(line)
            continue
        if time > last:
            kept.append(line)
            last = time
    return "\n".join(kept) + "\n"


def read_wave(path):
    path.write_text(without_repeated_times(path.read_text()))
    return read_wrdata(path, SAVED)


def clipped(points):
    """PWL points from time zero on, with the level at zero interpolated from earlier points."""
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points], dtype=float)
    start = float(np.interp(0.0, times, levels))
    return [(0.0, round(start, 6))] + [(time, level) for time, level in points if time > 0]


def code_sources(setup):
    """Static codes and enables, each through a source resistance."""
    levels = {f"band{bit}": (setup.band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (setup.trim >> bit) & 1 for bit in range(7)}
    levels |= {"nsel0": NSEL[setup.ratio][0], "nsel1": NSEL[setup.ratio][1], "hold0": 0, "hold1": 0, "bias_en": 1, "inj_en": 1}
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {{{level}*vdd}}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    return lines


def step_points(change_ns, before, after):
    """A level that changes once, or holds when change_ns is None, for a PWL source."""
    if change_ns is None:
        return [(0.0, before), (1.0, before)]
    if change_ns <= 0:
        return [(0.0, after), (1.0, after)]
    return [(0.0, before), (change_ns, before), (change_ns + EDGE_PS * 1e-3, after)]


def release_sources(release_ns, reset_release_ns):
    """div_en rises at release_ns and pfd_rst falls at reset_release_ns, through drivers.

    A time of zero or less means released from the start, and a reset time of None holds the
    PFD in reset for the whole run.
    """
    lines = []
    for name, node, change, before, after in (("div", "div_en", release_ns, 0, 1), ("rst", "pfd_rst", reset_release_ns, 1, 0)):
        lines += [f"V{name} {name}_src 0 PWL({pwl(step_points(change, before, after))})"] + driver(f"drv{name}", f"{name}_src", node)
    return lines


def reference_edges(first_ns, count, step_index=None, step_ps=STEP_PS):
    """Rising-edge times of the reference (ns), later by step_ps from step_index on."""
    times = first_ns + T_REF_NS * np.arange(count)
    if step_index is not None:
        times[step_index:] += step_ps * 1e-3
    return times


def reference_source(edges_ns):
    """The reference as a PWL square wave, low before its first rising edge.

    Edges before time zero set the level the run starts from, so a run that starts from a
    snapshot inside a reference cycle carries on where the snapshot left it.
    """
    points = [(min(0.0, edges_ns[0]) - 1.0, 0)]
    half = T_REF_NS / 2
    for edge in edges_ns:
        points += [(edge, 0), (edge + EDGE_PS * 1e-3, 1), (edge + half, 1), (edge + half + EDGE_PS * 1e-3, 0)]
    return [f"Vref ref_src 0 PWL({pwl(clipped(points))})"]


CORE = ("Xcore ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
        "nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd 0 mdll_core")
SAVED = ["xcore.ref_pfd", "xcore.fb", "xcore.clk", "xcore.vctrl", "xcore.ref_p", "xcore.ref_n", "xcore.s4p", "xcore.s4n",
         "xcore.up", "xcore.dn", "clk_out", "i(vsupply)"]


def parse_node_list(log):
    """Nodes that .ic can set, from ngspice's `display`: device-internal nodes (with #) are left out."""
    names = re.findall(r"(?m)^\s+([^\s:]+)\s*:\s*voltage,", log)
    nodes = [name for name in names if "#" not in name]
    if not any(node == "xcore.vctrl" for node in nodes):
        raise SimulationError("the node list does not hold xcore.vctrl")
    return nodes


def moved_snapshot(snapshot, shift_v):
    """The snapshot with vctrl, the pump output and the loop filter's nodes moved by shift_v."""
    moved = {"xcore.vctrl", "xcore.pump_out"} | {node for node in snapshot if node.startswith("xcore.xfilter.")}
    if not {"xcore.vctrl", "xcore.pump_out"} <= snapshot.keys():
        raise SimulationError("the snapshot lacks vctrl or the pump output")
    return {node: value + shift_v if node in moved else value for node, value in snapshot.items()}


def loop_deck(corner, setup, stop_ns, reference_ns, wave, voltages, release_ns, reset_release_ns, nodes=(), from_rest=True):
    """The whole core with its bench around it; with nodes, the deck also prints their last voltages.

    A run from rest starts from its voltages with uic. A run from a snapshot does not use uic:
    the operating point then holds every node at its snapshot voltage and solves the devices'
    internal nodes, which .ic cannot set. With uic they would start at zero and kick vctrl by
    tens of mV in the first femtoseconds.
    """
    saved = SAVED + [node for node in nodes if node not in SAVED]
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}"]
    lines += reference_source(reference_ns) + driver("drvref", "ref_src", "ref_in")
    lines += code_sources(setup) + release_sources(release_ns, reset_release_ns)
    lines += [CORE, "Cload clk_out 0 20f",
              "Nearly_n early_b early 0 0 nmos_rvt l=20n nfin=2", "Nearly_p early_b early vdd vdd pmos_rvt l=20n nfin=2",
              "Cearly early_b 0 {wire_cap}"]
    lines += initial_conditions(voltages)
    lines += [".options method=trap klu",
              ".control", "set num_threads=1", "set numdgt=12"]
    lines += [f"save {' '.join(vector(name) for name in saved[start:start + 16])}" for start in range(0, len(saved), 16)]
    lines += [f"tran 0.5p {stop_ns:.4f}n 0 {MAX_STEP_PS}p{' uic' if from_rest else ''}",
              f"wrdata {wave} {' '.join(vector(name) for name in SAVED)}"]
    lines += snapshot_commands(nodes) if nodes else []
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def preset_voltages(corner, setup, vctrl):
    """Start voltages of a run from rest: vctrl, the supply, a ring node and the pump's operating point.

    The reference buffer's filtered copy of vctrl starts at vctrl, because its 4 ns filter would
    otherwise leave the reference path dead through the first reference cycles.
    """
    return [("vdd", corner.vdd), ("xcore.vctrl", vctrl), ("xcore.pump_out", vctrl), ("xcore.xref.vctrl_ref", vctrl),
            ("xcore.s1p", corner.vdd)] + list(setup.pump_start)


def rising(wave, node, vdd, count=None):
    return crossings(wave.time, wave[node], vdd / 2, "rising", count=count)


def pulse_widths(data, node, vdd, after_s):
    """Widths (s) of the high pulses of a node that start after a time."""
    starts = crossings(data.time, data[node], vdd / 2, "rising")
    ends = crossings(data.time, data[node], vdd / 2, "falling")
    return np.array([ends[ends > start][0] - start for start in starts[starts > after_s] if (ends > start).any()])


def error_at_ratio(ratio, reset_ps):
    """PFD timing error (reference minus fb, ps) that holds the pump's charge balanced at an up/down ratio."""
    return reset_ps * (ratio - 1) if ratio >= 1 else reset_ps * (1 - 1 / ratio)


def trim_reach_ps(reset_ps):
    return error_at_ratio(TRIM_LOW, reset_ps), error_at_ratio(TRIM_HIGH, reset_ps)


def code_for_error(error_ps, reset_ps):
    """Trim code whose balance holds the PFD at a given timing error."""
    ratio = 1 + error_ps / reset_ps if error_ps >= 0 else 1 / (1 - error_ps / reset_ps)
    return int(np.clip(round((ratio - TRIM_LOW) * TRIM_CODES / (TRIM_HIGH - TRIM_LOW)), 0, TRIM_CODES))


def paired_errors_ps(references, fb):
    """PFD error of each reference edge against its nearest fb edge (ps)."""
    references, fb = np.asarray(references, dtype=float), np.asarray(fb, dtype=float)
    if references.size == 0 or fb.size == 0:
        raise MeasurementError("no reference or no fb edges to pair")
    index = np.searchsorted(fb, references)
    after = fb[np.minimum(index, fb.size - 1)]
    before = fb[np.maximum(index - 1, 0)]
    nearest = np.where(np.abs(after - references) < np.abs(before - references), after, before)
    return (references - nearest) * 1e12


def window_slope(frequencies, band, vdd):
    """d(ln f)/d(vctrl) of a band (1/V) between the window's ends."""
    fast_below, slow_below = window_below_vdd(vdd)
    fast, slow = frequencies[band, fast_below], frequencies[band, slow_below]
    return math.log(fast / slow) / (slow_below - fast_below)


def error_slope_ps_per_v(log_slope_per_v, share=1.0):
    """Change of the PFD error (ps) per volt of vctrl when vctrl moves for `share` of a reference cycle.

    The fb edge comes N ring periods after the injected edge, so a faster ring (larger ln f)
    brings it earlier and makes the error, reference minus fb, larger by T_ref per unit of ln f.
    """
    return T_REF * 1e12 * log_slope_per_v * share


def vctrl_correction(target_ps, measured_ps, slope_ps_per_v):
    """vctrl move (V) that brings the PFD error from the measured to the target value."""
    if not (math.isfinite(slope_ps_per_v) and slope_ps_per_v != 0):
        raise MeasurementError(f"the error's slope against vctrl is {slope_ps_per_v!r} ps/V")
    return (target_ps - measured_ps) / slope_ps_per_v


def pump_operating_point(corner, setup):
    """Node voltages of the pump at rest with its output at the preset vctrl.

    The pump's servo takes about 0.3 us to come up from zero, far longer than a loop run, and
    the whole core has no operating point that ngspice finds, so the loop run starts the pump
    from this one.
    """
    name = f"pump_op_n{setup.ratio}"
    lines = ["Vsupply vdd 0 {vdd}", "Vup up 0 0", "Vup_b up_b 0 {vdd}", "Vdn dn 0 0", "Vdn_b dn_b 0 {vdd}",
             "Vhold0 hold0 0 0", "Vhold1 hold1 0 0", f"Vout pump_out 0 {setup.vctrl:.5f}"]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{(setup.trim >> bit) & 1}*vdd}}" for bit in range(7)]
    lines += ["Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              ".control", "set num_threads=1", "op", "print all", ".endc"]
    log = simulate(corner, name, "\n".join(lines)).log
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xpump\.[\w.]+)\s*=\s*(\S+)", log)}
    if len(found) < 10:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} pump nodes")
    return tuple((f"xcore.{node}", value) for node, value in found.items())


def preset_phase(corner, setup):
    """Short run up to the first fb edge: the reference's timing, the PFD's reset delay, the trim code and the start kick.

    One reference edge just after the first fb edge gives the reference path's delays and the
    reset delay (the up pulse). The mux sees the reference pair's crossing later than the PFD
    sees the reference by one path delay, and the ring pair's crossing earlier than fb by another.
    Their difference is the PFD error that puts the injected edge on the ring's own edge.
    """
    name = f"preset_n{setup.ratio}"
    wave = corner.folder / f"{name}.txt"
    vdd = corner.vdd
    probe = RELEASE_NS + T_REF_NS + 0.25
    setup = replace(setup, pump_start=pump_operating_point(corner, setup))

    # take the kick that the starting ring puts on vctrl ahead of the probe edge, then start that much lower
    # and place the probe edge after the first fb edge, once more if the guess was early
    # The ring waits for the replica's vbn before it starts, about 2 ns from rest, so the first
    # run lasts a reference period longer to be sure of an fb edge.
    runs, start, kick = [], setup.vctrl, None
    for _ in range(3):
        stop = probe + 0.6 + (T_REF_NS if kick is None else 0.0)
        runs.append(simulate(corner, name, loop_deck(corner, setup, stop, [probe], wave,
                                                     preset_voltages(corner, setup, start), RELEASE_NS, RELEASE_NS)))
        data = read_wave(wave)
        fb = rising(data, "xcore.fb", vdd, count=1)[0]
        if kick is None:
            kick = float(np.interp((probe - VCTRL_LEAD_NS) * 1e-9, data.time, data["xcore.vctrl"])) - setup.vctrl
            start = setup.vctrl - kick
        elif fb * 1e9 < probe - 0.05:
            break
        probe = max(probe, fb * 1e9 + PROBE_AFTER_FB_NS)
    else:
        raise SimulationError(f"{name}: the first fb edge ({fb * 1e9:.3f} ns) does not come before the probe edge")
    reference = rising(data, "xcore.ref_pfd", vdd, count=1)[-1]
    reference_pair = differential_crossings(data.time, data["xcore.ref_p"], data["xcore.ref_n"], "rising")
    reference_pair = reference_pair[reference_pair > reference - 0.2e-9][0]
    ring_pair = differential_crossings(data.time, data["xcore.s4n"], data["xcore.s4p"], "rising")
    ring_pair = ring_pair[ring_pair < fb][-1]
    widths = pulse_widths(data, "xcore.up", vdd, reference - 0.1e-9)
    if widths.size == 0:
        raise SimulationError(f"{name}: no up pulse after the probe edge, so the reset delay is unknown")
    reset_ps = widths[0] * 1e12
    path_ps = ((reference_pair - reference) - (ring_pair - fb)) * 1e12
    code = code_for_error(-path_ps, reset_ps)

    pump = pump_operating_point(corner, replace(setup, trim=code))

    # put the first reference edge START_ERROR_PS after the first fb edge
    first = fb * 1e9 + START_ERROR_PS * 1e-3 - (reference * 1e9 - probe)
    setup = replace(setup, first_reference_ns=first, trim=code, pump_start=pump)
    return setup, reset_ps, path_ps, kick, runs


def list_nodes(corner, setup):
    """Every node of the bench that .ic can set, from a two-point run."""
    name = f"nodes_n{setup.ratio}"
    deck = loop_deck(corner, setup, 0.002, [5.0], corner.folder / f"{name}.txt", preset_voltages(corner, setup, setup.vctrl), 1.0, None)
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("save "))
    deck = deck.replace(f"tran 0.5p 0.0020n 0 {MAX_STEP_PS}p uic", f"tran 0.5p 0.0020n 0 {MAX_STEP_PS}p uic\ndisplay")
    return parse_node_list(simulate(corner, name, deck).log)


@dataclass
class Warm:
    snapshot: dict
    errors_ps: np.ndarray
    vctrl: np.ndarray
    start_vctrl: float
    run: Run


def warm_start(corner, setup, kick, nodes):
    """Pre-run with the PFD held in reset, ending in a snapshot 1 ns after its last reference edge."""
    name = f"warm_n{setup.ratio}"
    wave = corner.folder / f"{name}.txt"
    edges = reference_edges(setup.first_reference_ns, WARM_CYCLES + 1)
    stop = edges[-1] + SNAPSHOT_AFTER_NS
    start = setup.vctrl - kick
    run = simulate(corner, name, loop_deck(corner, setup, stop, edges, wave, preset_voltages(corner, setup, start),
                                           RELEASE_NS, None, nodes))
    data = read_wave(wave)
    references = rising(data, "xcore.ref_pfd", corner.vdd, count=edges.size)
    errors = paired_errors_ps(references, rising(data, "xcore.fb", corner.vdd, count=1))
    samples = np.array([ring_average(data.time, data["xcore.vctrl"], edge - VCTRL_LEAD_NS * 1e-9, T_REF / setup.ratio)
                        for edge in references])
    return Warm(parse_snapshot(run.log, nodes, stop), errors, samples, start, run)


def realign(corner, setup, warm, shift_v, nodes):
    """Second pre-run from the first one's snapshot with vctrl moved, ending in a new snapshot."""
    name = f"realign_n{setup.ratio}"
    edges = reference_edges(-SNAPSHOT_AFTER_NS, REALIGN_CYCLES + 1)
    stop = edges[-1] + SNAPSHOT_AFTER_NS
    data, run = from_snapshot(corner, setup, name, moved_snapshot(warm.snapshot, shift_v), edges, stop, None, nodes)
    references = rising(data, "xcore.ref_pfd", corner.vdd, count=REALIGN_CYCLES)
    errors = paired_errors_ps(references, rising(data, "xcore.fb", corner.vdd, count=1))
    samples = np.array([ring_average(data.time, data["xcore.vctrl"], edge - VCTRL_LEAD_NS * 1e-9, T_REF / setup.ratio)
                        for edge in references])
    return Warm(parse_snapshot(run.log, nodes, stop), errors, samples, warm.snapshot["xcore.vctrl"] + shift_v, run)


def main_edges(compared=COMPARED_CYCLES, stepped=False):
    """Reference edges of a run that starts SNAPSHOT_AFTER_NS after a reference edge (ns).

    The first edge after the start only realigns the ring, with the PFD still held in reset,
    so that the first compared cycle runs whole at the corrected vctrl. A stepped run goes on
    after the compared cycles with the reference moved by STEP_PS, one cycle later and for
    STEP_AFTER_CYCLES more.
    """
    settled = compared + 3
    if not stepped:
        return reference_edges(-SNAPSHOT_AFTER_NS, settled)
    return reference_edges(-SNAPSHOT_AFTER_NS, settled + STEP_AFTER_CYCLES + 1, step_index=settled)


def from_snapshot(corner, setup, name, snapshot, edges, stop_ns, reset_release_ns, nodes=()):
    """A run that starts from a snapshot, with the divider released."""
    wave = corner.folder / f"{name}.txt"
    run = simulate(corner, name, loop_deck(corner, setup, stop_ns, edges, wave, list(snapshot.items()), 0.0,
                                           reset_release_ns, nodes, from_rest=False))
    return read_wave(wave), run


def compared_references(corner, data, count):
    """Rising edges at the PFD's reference input after the PFD's release (s)."""
    references = rising(data, "xcore.ref_pfd", corner.vdd)
    references = references[references > RESET_RELEASE_NS * 1e-9]
    if references.size < count:
        raise MeasurementError(f"{references.size} compared reference edges, expected {count}")
    return references[:count]


def first_error_ps(corner, data):
    references = compared_references(corner, data, 1)
    return float(paired_errors_ps(references, rising(data, "xcore.fb", corner.vdd, count=1))[0])


@dataclass
class Outcome:
    setup: Setup
    reset_ps: float
    path_ps: float
    kick_v: float
    first_warm: Warm
    realign_shift_v: float
    warm: Warm
    slope_ps_per_v: float
    shift_v: float
    target_ps: float
    compared: int
    main: object
    step_from_ns: object
    usage: dict
    behaviour: object = None
    trials: tuple = ()


def settle(corner, setup, frequencies, nodes, compared=COMPARED_CYCLES, stepped=False, substitute=False):
    """Warm start, correction and settling run of one ratio, with the phase step where stepped.

    A substitute ratio runs the behavioural settling run beside its warm start, and starts its
    transistor cycles SUBSTITUTE_OFFSET_PS from the balance that the behavioural run settled at.
    """
    usage = {}
    setup, reset_ps, path_ps, kick, preset_runs = preset_phase(corner, setup)
    usage["preset"] = combined_usage(preset_runs)
    behaviour_pool = concurrent.futures.ThreadPoolExecutor(1)
    behaviour = None
    if substitute:
        band_ends = tuple(frequencies[setup.band, below] for below in window_below_vdd(corner.vdd))
        behaviour = behaviour_pool.submit(behavioural_settle, corner, setup, band_ends, reset_ps, path_ps)
    warm = warm_start(corner, setup, kick, nodes)
    usage["warm"] = run_usage(warm.run)

    # move vctrl by the estimated correction and let every node follow it with the PFD still in reset
    # Nodes that follow vctrl (vbn, the ring's levels) keep their old voltages in a moved snapshot and
    # pull vctrl back by about 8 % of the move as they settle, which would show as a start step.
    slope = error_slope_ps_per_v(window_slope(frequencies, setup.band, corner.vdd))
    moved = vctrl_correction(START_ERROR_PS, warm.errors_ps[-1], slope)
    first_warm, warm = warm, realign(corner, setup, warm, moved, nodes)
    usage["realign"] = run_usage(warm.run)

    # correct the rest so that the first compared error is the intended one
    found = behaviour.result() if behaviour is not None else None
    behaviour_pool.shutdown()
    target_ps = START_ERROR_PS if found is None else found.settled_ps + SUBSTITUTE_OFFSET_PS
    shift = vctrl_correction(target_ps, warm.errors_ps[-1], slope)

    # run the first cycle alone and correct once more from its error, for a whole run
    # Without trials the realignment's last error missed the first compared one by 3.5 to 5.1 ps
    # at tt. The substitute needs only an error off its balance, so it takes no trial.
    points, trial_runs, edges = [], [], main_edges()
    if not substitute:
        data, run = from_snapshot(corner, setup, f"trial0_n{setup.ratio}", moved_snapshot(warm.snapshot, shift),
                                  edges[:4], edges[2] + 0.3, RESET_RELEASE_NS)
        trial_runs.append(run)
        points.append((shift, first_error_ps(corner, data)))
        if abs(points[-1][1] - target_ps) > TRIAL_TOLERANCE_PS:
            shift += vctrl_correction(target_ps, points[-1][1], slope)
    if trial_runs:
        usage["trial"] = combined_usage(trial_runs)

    # settle from the corrected snapshot, and step the reference phase in the same run once it has settled
    edges = main_edges(compared, stepped)
    stop = edges[-1] + (0.3 if stepped else SNAPSHOT_AFTER_NS)
    data, run = from_snapshot(corner, setup, f"loop_n{setup.ratio}", moved_snapshot(warm.snapshot, shift), edges, stop,
                              RESET_RELEASE_NS)
    usage["main"] = run_usage(run)
    step_from = main_edges(compared)[-1] if stepped else None
    return Outcome(setup, reset_ps, path_ps, kick, first_warm, moved, warm, slope, shift, target_ps, compared, data,
                   step_from, usage, found, tuple(points))


@dataclass
class Behaviour:
    errors_ps: np.ndarray
    vctrl: np.ndarray
    verdict: object
    settled_ps: float
    start_vctrl: float
    run: Run


def pulse_train(times_ns, width_ns):
    """A 0-to-1 PWL pulse at each time, with 1 ps edges."""
    edge = 0.001
    points = [(min(0.0, times_ns[0]) - 1.0, 0)]
    for time in times_ns:
        points += [(time - edge, 0), (time, 1), (time + width_ns, 1), (time + width_ns + edge, 0)]
    return pwl(clipped(points)).replace("*vdd}", "}")


def behavioural_ring(band_ends, vdd, ratio, injections_ns):
    """Ring, divider and mux as behavioural elements, for the two-run substitute.

    psi integrates the ring's frequency in cycles, with ln f straight in vctrl through the band's
    window ends. The first sample-and-hold takes psi at each injection, when the reference starts
    the ring's next cycle, and the second passes it on FB_HOLD_NS later, so fb rises on the ring's
    own N-th edge after the injection before it, late or early, and falls once the hold moves on.
    """
    fast, slow = band_ends
    fast_below, slow_below = window_below_vdd(vdd)
    slow_v, fast_v = vdd - slow_below, vdd - fast_below
    slope = math.log(fast / slow) / (fast_v - slow_v)
    return [
        f"Vinject inject 0 PWL({pulse_train(injections_ns, SAMPLE_NS)})",
        f"Vpass pass 0 PWL({pulse_train([time + FB_HOLD_NS for time in injections_ns], SAMPLE_NS)})",
        "Cpsi psi 0 1",
        f"Bpsi 0 psi I={slow:.6e}*exp({slope:.6f}*(v(vctrl)-{slow_v:.6f}))",
        "Csample sample 0 1",
        f"Bsample 0 sample I={SAMPLE_RATE:.3e}*v(inject)*(v(psi)-v(sample))",
        "Chold held 0 1",
        f"Bhold 0 held I={SAMPLE_RATE:.3e}*v(pass)*(v(sample)-v(held))",
        f"Bfb fb_src 0 V={{vdd}}*0.5*(1+tanh((v(psi)-v(held)-{ratio})/0.01))",
    ]


def behavioural_start(band_ends, vdd, ratio, path_ps, error_ps):
    """vctrl at which the behavioural loop's first error is error_ps.

    The error is T_ref - path - N/f, because the injection comes path_ps after the reference
    reaches the PFD and fb N ring periods after the injection.
    """
    fast, slow = band_ends
    fast_below, slow_below = window_below_vdd(vdd)
    slow_v, fast_v = vdd - slow_below, vdd - fast_below
    cycle_s = (T_REF_NS * 1e3 - path_ps - error_ps) * 1e-12
    if cycle_s <= 0:
        raise MeasurementError(f"no ring period gives a first error of {error_ps} ps after a path of {path_ps} ps")
    return slow_v + math.log(ratio / cycle_s / slow) * (fast_v - slow_v) / math.log(fast / slow)


def behavioural_settle(corner, setup, band_ends, reset_ps, path_ps):
    """The substitute's settling run: PFD, pump and filter on transistors around the behavioural ring."""
    name = f"behaviour_n{setup.ratio}"
    wave = corner.folder / f"{name}.txt"
    edges = reference_edges(1.0, COMPARED_CYCLES + 2)
    release = edges[0] + RELEASE_NS
    start = behavioural_start(band_ends, corner.vdd, setup.ratio, path_ps, START_ERROR_PS)
    setup = replace(setup, vctrl=start)
    pump = [(node.removeprefix("xcore."), value) for node, value in pump_operating_point(corner, setup)]
    lines = ["Vsupply vdd 0 {vdd}"]
    lines += reference_source(edges) + driver("drvref", "ref_src", "ref_pfd")
    lines += behavioural_ring(band_ends, corner.vdd, setup.ratio, list(edges + path_ps * 1e-3))
    lines += driver("drvfb", "fb_src", "fb")
    lines += code_sources(setup) + release_sources(0.0, release)
    lines += ["Xpfd ref_pfd fb pfd_rst up up_b dn dn_b vdd 0 pfd",
              "Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              "Xfilter pump_out vctrl vdd 0 loop_filter"]
    lines += initial_conditions([("vdd", corner.vdd), ("vctrl", start), ("pump_out", start), ("psi", 0.0),
                                 ("sample", 0.0), ("held", 0.0)] + pump)
    saved = ["ref_pfd", "fb", "vctrl", "psi"]
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set numdgt=12",
              f"save {' '.join(f'v({node})' for node in saved)}",
              f"tran 0.5p {edges[-1] + SNAPSHOT_AFTER_NS:.4f}n 0 {MAX_STEP_PS}p uic",
              f"wrdata {wave} {' '.join(f'v({node})' for node in saved)}", "rusage all", ".endc"]
    run = simulate(corner, name, "\n".join(lines))
    wave.write_text(without_repeated_times(wave.read_text()))
    data = read_wrdata(wave, saved)

    # judge it as the whole loop is judged, with the ring's own edges from psi
    references = rising(data, "ref_pfd", corner.vdd)
    references = references[references > release * 1e-9][:COMPARED_CYCLES + 1]
    fb = rising(data, "fb", corner.vdd, count=1)
    ring = behavioural_ring_edges(data.time, data["psi"], (edges + path_ps * 1e-3) * 1e-9, setup.ratio)
    half_ring = 0.5 / (setup.ratio * FREF)
    inputs = cycle_inputs(references, fb, ring, data.time, data["vctrl"], count_offset=-half_ring,
                          vctrl_lead_s=VCTRL_LEAD_NS * 1e-9)
    verdict = judge_lock(inputs.errors_ps, inputs.vctrl, inputs.ring_cycles, setup.ratio, trim_reach_ps(reset_ps))
    return Behaviour(inputs.errors_ps, inputs.vctrl, verdict, float(np.mean(inputs.errors_ps[-5:])), start, run)


def behavioural_ring_edges(time, psi, injections_s, ratio):
    """The behavioural ring's rising edges (s).

    Each injection starts a cycle count from psi at that moment, and the ring's edges are psi
    crossing each whole cycle after it, up to the N-th, which is the ring's own edge that the
    next reference replaces. It can come after that reference, when the reference is early.
    """
    time, psi = np.asarray(time, dtype=float), np.asarray(psi, dtype=float)
    if time.size < 2 or time.shape != psi.shape or not (np.diff(psi) >= -1e-9).all():
        raise MeasurementError("psi must be a rising waveform sampled with time")
    injections_s = np.asarray(injections_s, dtype=float)
    inside = injections_s[(injections_s >= time[0]) & (injections_s <= time[-1])]
    if inside.size == 0:
        raise MeasurementError("no injection falls inside the waveform")
    edges = []
    for start in np.interp(inside, time, psi):
        levels = start + np.arange(1, ratio + 1)
        edges += list(np.interp(levels[levels <= psi[-1]], psi, time))
    return np.unique(np.array(edges))


def substitute_verdict(corner, outcome):
    """Count and correction of the substitute's transistor run, against the behavioural run's balance.

    Returns the figures by name and whether both hold: every cycle counts N ring cycles, and vctrl
    moves, and the error with it, towards the balance that the behavioural run settled at.
    """
    setup, data = outcome.setup, outcome.main
    references = compared_references(corner, data, outcome.compared + 1)
    fb = rising(data, "xcore.fb", corner.vdd, count=1)
    ring = rising(data, "xcore.clk", corner.vdd, count=outcome.compared * setup.ratio)
    half_ring = 0.5 / (setup.ratio * FREF)
    inputs = cycle_inputs(references, fb, ring, data.time, data["xcore.vctrl"], count_offset=-half_ring,
                          vctrl_lead_s=VCTRL_LEAD_NS * 1e-9)
    balance = outcome.behaviour.settled_ps
    first, last = inputs.errors_ps[0] - balance, inputs.errors_ps[-1] - balance

    # a faster ring moves the error up, so a positive error needs vctrl to go the way that slows it
    move = inputs.vctrl[-1] - inputs.vctrl[0]
    wanted = -np.sign(first) * np.sign(outcome.slope_ps_per_v)
    count_misses = int(np.count_nonzero(inputs.ring_cycles != setup.ratio))
    right_sign = bool(np.sign(move) == wanted and abs(last) < abs(first))
    figures = {"errors_ps": inputs.errors_ps, "count_misses": count_misses, "vctrl_move_mv": move * 1e3,
               "first_from_balance_ps": first, "last_from_balance_ps": last, "right_sign": int(right_sign)}
    return figures, count_misses == 0 and right_sign


def analyse(corner, outcome):
    """Lock verdict, start figures, dip and static error of the settling run."""
    setup, data = outcome.setup, outcome.main
    vdd = corner.vdd
    references = compared_references(corner, data, outcome.compared + 1)
    fb = rising(data, "xcore.fb", vdd, count=1)
    ring = rising(data, "xcore.clk", vdd, count=outcome.compared * setup.ratio)
    half_ring = 0.5 / (setup.ratio * FREF)
    inputs = cycle_inputs(references, fb, ring, data.time, data["xcore.vctrl"], count_offset=-half_ring,
                          vctrl_lead_s=VCTRL_LEAD_NS * 1e-9)
    verdict = judge_lock(inputs.errors_ps, inputs.vctrl, inputs.ring_cycles, setup.ratio, trim_reach_ps(outcome.reset_ps))

    # start step, each end averaged over a ring period against the ripple
    ring_period = T_REF / setup.ratio
    start = ring_average(data.time, data["xcore.vctrl"], data.time[0] + ring_period / 2, ring_period)
    first = rising(data, "xcore.ref_pfd", vdd, count=1)[0]
    before_first = ring_average(data.time, data["xcore.vctrl"], first - VCTRL_LEAD_NS * 1e-9, ring_period)
    start_step_mv = (before_first - start) * 1e3

    # dips at both reference edges of the last settled cycles
    last = references[-DIP_CYCLES - 1:]
    falling = crossings(data.time, data["xcore.ref_pfd"], vdd / 2, "falling")
    falling = falling[(falling > last[0]) & (falling < last[-1])]
    dip = largest_dip_mv(data.time, data["xcore.vctrl"], np.sort(np.concatenate([last, falling])))

    # static error at the mux: the reference pair's crossing against the ring pair's
    reference_pair = differential_crossings(data.time, data["xcore.ref_p"], data["xcore.ref_n"], "rising")
    ring_pair = differential_crossings(data.time, data["xcore.s4n"], data["xcore.s4p"], "rising")
    errors = []
    for edge in references[-11:-1]:
        near_reference = reference_pair[np.argmin(abs(reference_pair - edge))]
        near_ring = ring_pair[np.argmin(abs(ring_pair - near_reference))]
        errors.append((near_reference - near_ring) * 1e12)
    return verdict, inputs, start_step_mv, dip, float(np.mean(errors))


def output_offsets(corner, outcome):
    """Offset of each compared cycle's injected edge at clk_out (ps), and the cycle-length pattern (ps).

    The injected edge is taken as the first clk_out edge after the reference edge at the PFD,
    which it follows by 51 to 72 ps in the sign-off runs. A run whose first edge comes later
    than half a ring cycle after the reference edge gives no offsets, because its positions
    would be shifted by one. The pattern is taken over the spur's last SPUR_CYCLES reference
    periods, which end before a phase step.
    """
    data, ratio = outcome.main, outcome.setup.ratio
    references = compared_references(corner, data, outcome.compared + 1)
    clock = rising(data, "clk_out", corner.vdd)
    following = clock[np.minimum(np.searchsorted(clock, references), clock.size - 1)] - references
    if np.any(following < 0) or np.any(following > T_REF / ratio / 2):
        raise MeasurementError(f"a clk_out edge follows a reference edge by {following.max() * 1e12:.1f} ps, "
                               f"over half a ring cycle, so the injected edge is not the next one")
    offsets = offsets_per_cycle_ps(clock, references, ratio)
    pattern = cycle_pattern_ps(clock, references[-SPUR_CYCLES - 1:], ratio)
    return offsets, pattern


def step_response(corner, data, share_a, from_ns):
    """The errors from the cycle before the step on, and the loop's g and kappa fitted to them.

    from_ns: the reference source's edge that closes the settled cycles, just before the step.
    """
    references = rising(data, "xcore.ref_pfd", corner.vdd)
    references = references[references > (from_ns - VCTRL_LEAD_NS) * 1e-9][:STEP_AFTER_CYCLES + 2]
    if references.size < STEP_AFTER_CYCLES + 2:
        raise MeasurementError(f"{references.size} reference edges from the step on, expected {STEP_AFTER_CYCLES + 2}")
    errors = paired_errors_ps(references, rising(data, "xcore.fb", corner.vdd, count=1))
    change = np.zeros(errors.size)
    change[1] = STEP_PS
    return errors, fit_loop(errors, change, share_a)


def power_mw(data, vdd, start_s, stop_s):
    window = (data.time >= start_s) & (data.time <= stop_s)
    current = np.trapezoid(data["i(vsupply)"][window], data.time[window]) / (data.time[window][-1] - data.time[window][0])
    return -current * vdd * 1e3


PRESET_STOP_NS = 4.5
PRESET_FIRST_RISE, PRESET_LAST_RISE = 3, 9


def ring_frequencies(corner, points, name="preset", climbing=False):
    """Ring frequency (Hz) at each (band, vctrl below vdd), loaded as in the core, from short runs.

    climbing: a point at least as fast as the one before it stops one of that point's periods after
    the earlier point's last measured edge, as the model's ring runs do.
    """
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}",
             "Vvctrl vctrl_src 0 {vdd-0.38}", "Rvctrl vctrl_src vctrl 1meg", "Cvctrl vctrl vdd {2p*cap_scale}",
             *RING,
             ".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap klu", ".control", "set num_threads=1",
             "let next_stop = 0"]
    half = f"{corner.vdd / 2:.4f}"
    cycles = PRESET_LAST_RISE - PRESET_FIRST_RISE
    guessed = blocks.guessed_stops(points) if climbing else [False] * len(points)

    # A 2 ps step halves these runs' CPU and moves the frequencies by about 0.03 %.
    for index, (band, below) in enumerate(points):
        lines += [f"alter vband0 dc={(band & 1) * corner.vdd}", f"alter vband1 dc={(band >> 1 & 1) * corner.vdd}",
                  f"alter vband2 dc={(band >> 2 & 1) * corner.vdd}", f"alter vvctrl dc={corner.vdd - below:.5f}"]
        if guessed[index]:
            lines += [f"if next_stop > {PRESET_STOP_NS}e-9", f"let next_stop = {PRESET_STOP_NS}e-9", "end",
                      f"tran 1p $&next_stop 0 {MAX_STEP_PS}p"]
        else:
            lines.append(f"tran 1p {PRESET_STOP_NS}n 0 {MAX_STEP_PS}p")
        lines += [f"meas tran first when v(clk)={half} rise={PRESET_FIRST_RISE}",
                  f"meas tran last when v(clk)={half} rise={PRESET_LAST_RISE}",
                  f"let ring_point_{index} = {cycles}/(last-first)",
                  f"print ring_point_{index}", f"let next_stop = last + (last-first)/{cycles}", "destroy all"]
    lines += [".endc"]
    log = simulate(corner, name, "\n".join(lines)).log
    found = {}
    for index, point in enumerate(points):
        match = re.search(rf"(?m)^ring_point_{index}\s*=\s*(\S+)", log)
        if not match:
            raise SimulationError(f"{name}: no frequency for band {point[0]} at vdd-{point[1]} V")
        found[point] = float(match[1])
    return found


def preset(corner):
    """Band and vctrl for each N, from the ring's own frequency at both window ends."""
    # run each window end as one deck that climbs the bands, so every run after the first stops early
    def window_end(below):
        return ring_frequencies(corner, [(band, below) for band in range(8)], name=f"preset_end{below * 1e3:.0f}",
                                climbing=True)

    found = {}
    fast_below, slow_below = window_below_vdd(corner.vdd)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for ends in pool.map(window_end, (fast_below, slow_below)):
            found |= ends
    settings = {}
    for ratio in RATIOS:
        target = ratio * FREF
        fits = []
        for band in range(8):
            fast, slow = found[band, fast_below], found[band, slow_below]
            if slow <= target <= fast:
                share = np.log(target / slow) / np.log(fast / slow)
                vctrl = corner.vdd - slow_below - share * (fast_below - slow_below)
                fits.append((abs(share - 0.5), band, vctrl))
        if not fits:
            raise SimulationError(f"preset: no band reaches {target / 1e9:.2f} GHz at {corner.name}")
        _, band, vctrl = min(fits)
        settings[ratio] = Setup(ratio, band, vctrl)
        print(f"preset_band_n{ratio} = {band}")
        print(f"preset_vctrl_n{ratio} = {vctrl:.4f}")
    return settings, found


def report(corner, ratio, outcome, share_a):
    """Print one ratio's figures; returns whether it reached and held lock."""
    prefix = f"n{ratio}_"
    setup, warm = outcome.setup, outcome.warm
    print(f"{prefix}trim_code = {setup.trim}")
    print(f"{prefix}reset_ps = {outcome.reset_ps:.2f}")
    print(f"{prefix}path_ps = {outcome.path_ps:.3f}")
    print(f"{prefix}start_kick_mv = {outcome.kick_v * 1e3:.3f}")
    for index, error in enumerate(outcome.first_warm.errors_ps):
        print(f"{prefix}warm_e{index:02d}_ps = {error:.3f}")
    print(f"{prefix}warm_drift_mv = {np.mean(np.diff(outcome.first_warm.vctrl)) * 1e3:.4f}")
    print(f"{prefix}realign_shift_mv = {outcome.realign_shift_v * 1e3:.4f}")
    for index, error in enumerate(warm.errors_ps):
        print(f"{prefix}realign_e{index:02d}_ps = {error:.3f}")
    print(f"{prefix}error_slope_ps_per_mv = {outcome.slope_ps_per_v * 1e-3:.3f}")
    for index, (shift, error) in enumerate(outcome.trials):
        print(f"{prefix}trial{index}_shift_mv = {shift * 1e3:.4f}")
        print(f"{prefix}trial{index}_error_ps = {error:.3f}")
    print(f"{prefix}start_shift_mv = {outcome.shift_v * 1e3:.4f}")
    print(f"{prefix}intended_error_ps = {outcome.target_ps:.3f}")
    if outcome.behaviour is not None:
        outcome.usage["behaviour"] = run_usage(outcome.behaviour.run)
    total = 0.0
    for run, usage in outcome.usage.items():
        print(f"{prefix}{run}_cpu_s = {usage.cpu_s:.1f}")
        print(f"{prefix}{run}_points = {usage.points}")
        print(f"{prefix}{run}_iterations = {usage.iterations}")
        total += usage.cpu_s
    print(f"{prefix}cpu_s = {total:.1f}")
    if outcome.behaviour is not None:
        return report_substitute(corner, ratio, outcome)

    # settling run; a run whose edges cannot be paired did not hold lock
    verdict = None
    try:
        verdict, inputs, start_step_mv, dip, mux_error = analyse(corner, outcome)
    except MeasurementError as error:
        print(f"loop: N = {ratio} did not hold lock: {error}")
    else:
        print(f"{prefix}first_error_ps = {inputs.errors_ps[0]:.3f}")
        print(f"{prefix}start_step_mv = {start_step_mv:.4f}")
        if abs(inputs.errors_ps[0] - outcome.target_ps) > FIRST_ERROR_LIMIT_PS:
            print(f"loop: N = {ratio} starts {inputs.errors_ps[0] - outcome.target_ps:+.2f} ps from the intended error")
        if abs(start_step_mv) > START_STEP_LIMIT_MV:
            print(f"loop: N = {ratio} warm start leaves a {start_step_mv:+.3f} mV step on vctrl")
        for index, error in enumerate(inputs.errors_ps):
            print(f"{prefix}e{index:02d}_ps = {error:.3f}")
        print(verdict.report(prefix))
        print(f"{prefix}vctrl_dip_mv = {dip.dip_mv:.3f}")
        print(f"{prefix}mux_error_ps = {mux_error:.3f}")

    # injected edge's offset and the cycle-length pattern at clk_out
    try:
        offsets, pattern = output_offsets(corner, outcome)
    except MeasurementError as error:
        print(f"loop: N = {ratio} gives no offset at the output: {error}")
    else:
        # settle over the lock criterion's cycles
        try:
            settled = settled_offset(offsets[-WINDOW_CYCLES:])
        except MeasurementError as error:
            print(f"loop: N = {ratio} gives no settled offset at the output: {error}")
        else:
            print(f"{prefix}offset_out_ps = {settled.offset_ps:.3f}")
        for index, offset in enumerate(offsets):
            print(f"{prefix}offset_out_e{index:02d}_ps = {offset:.3f}")
        for position, length in enumerate(pattern):
            print(f"{prefix}cycle_p{position:02d}_ps = {length:.3f}")

    # phase step, in the same run after the settled cycles
    if outcome.step_from_ns is None:
        return bool(verdict and verdict.locked)
    try:
        errors, fit = step_response(corner, outcome.main, share_a, outcome.step_from_ns)
    except MeasurementError as error:
        print(f"loop: N = {ratio} gives no step response: {error}")
    else:
        for index, error in enumerate(errors):
            print(f"{prefix}step_e{index:02d}_ps = {error:.3f}")
        print(f"{prefix}g = {fit.g:.4f}")
        print(f"{prefix}kappa = {fit.kappa:.4f}")
        print(f"{prefix}fit_residual_ps = {fit.residual_ps:.3f}")
    return bool(verdict and verdict.locked)


def report_substitute(corner, ratio, outcome):
    """Print the two runs that stand in for a ratio's whole loop; returns whether both hold."""
    prefix = f"n{ratio}_"
    behaviour = outcome.behaviour
    print(f"{prefix}substitute = 1")
    print(f"{prefix}behaviour_start_vctrl = {behaviour.start_vctrl:.5f}")
    for index, error in enumerate(behaviour.errors_ps):
        print(f"{prefix}behaviour_e{index:02d}_ps = {error:.3f}")
    print(behaviour.verdict.report(f"{prefix}behaviour_"))
    print(f"{prefix}behaviour_settled_ps = {behaviour.settled_ps:.3f}")
    try:
        figures, held = substitute_verdict(corner, outcome)
    except MeasurementError as error:
        print(f"loop: N = {ratio} gives no count or correction from its transistor cycles: {error}")
        return False
    for index, error in enumerate(figures.pop("errors_ps")):
        print(f"{prefix}near_lock_e{index:02d}_ps = {error:.3f}")
    for name, value in figures.items():
        print(f"{prefix}near_lock_{name} = {value:.4g}")
    if not behaviour.verdict.locked:
        print(f"loop: N = {ratio}: the behavioural settling run did not lock")
    if not held:
        print(f"loop: N = {ratio}: the transistor cycles miss a count or correct the wrong way")
    return bool(behaviour.verdict.locked and held)


def model_blocks(corner, frequencies):
    """The model's block runs, started beside the loop runs; they reuse the preset's ring frequencies."""
    return blocks.measure(corner, frequencies)


def compare_model(corner, outcome, share_a, block_runs):
    """The loop model's step response at the transistors' band and trim code, against theirs.

    Both sequences are taken less their error at lock: the transistors' less the cycle before the
    step, the model's less its settled error. Without a model, model_error_pct stays unprinted and
    its row fails.
    """
    try:
        errors, _ = step_response(corner, outcome.main, share_a, outcome.step_from_ns)
        transistors = errors[1:] - errors[0]
        values, cost, notes = block_runs.result()
        for run, cpu in cost.runs.items():
            print(f"model_block_{run}_cpu_s = {cpu:.1f}")
        print(f"model_kappa = {values['kappa']:.4f}")
        params = corner.folder / "model_params.txt"
        write_measured(corner, values, notes, params)
        executable = build_model(corner.folder)
        text = run_model(executable, params, corner.folder, f"model_step_n{STEP_RATIO}", scenario="step",
                               ratio=STEP_RATIO, band=outcome.setup.band, trim=outcome.setup.trim)
        settled = parse_figures(text, ["settled_error_ps"])["settled_error_ps"]
        predicted = np.array(step_errors(text, transistors.size)) - settled
        difference = model_error_pct(predicted, transistors, 0, transistors.size - 1)
    except (SimulationError, MeasurementError, ModelError) as error:
        print(f"loop: no model comparison: {error}")
        return
    for index, (ours, theirs) in enumerate(zip(transistors, predicted)):
        print(f"n{STEP_RATIO}_step_transistor_e{index:02d}_ps = {ours:.3f}")
        print(f"n{STEP_RATIO}_step_model_e{index:02d}_ps = {theirs:.3f}")
    print(f"model_error_pct = {difference:.2f}")


def main():
    corner = Corner.from_environment("loop")
    parameters = header_parameters(corner.header.read_text())
    resistance, c1, c2 = filter_elements(corner.netlist.read_text(), parameters)
    share_a = filter_share(resistance, c1, c2, T_REF)
    print(f"filter_share = {share_a:.4f}")
    settings, frequencies = preset(corner)
    nodes = list_nodes(corner, settings[RATIOS[-1]])

    # choose the ratios that run whole at this corner; the others take the two-run substitute
    whole = RATIOS if os.environ.get("LOOP_WHOLE", "") == "all" else WHOLE_RATIOS.get(corner.name, (STEP_RATIO,))
    plans = {ratio: dict(compared=COMPARED_CYCLES, stepped=ratio == STEP_RATIO) if ratio in whole else
             dict(compared=SUBSTITUTE_CYCLES, substitute=True) for ratio in RATIOS}
    for ratio, plan in plans.items():
        print(f"loop: N = {ratio} runs {'whole' if ratio in whole else 'as the two-run substitute'} at {corner.name}",
              file=sys.stderr, flush=True)

    # start the model's block runs beside the loop runs, which take far longer
    blocks_pool = concurrent.futures.ThreadPoolExecutor(1)
    block_runs = blocks_pool.submit(model_blocks, corner, frequencies)
    with concurrent.futures.ThreadPoolExecutor(len(RATIOS)) as pool:
        futures = {ratio: pool.submit(settle, corner, settings[ratio], frequencies, nodes, **plans[ratio])
                   for ratio in RATIOS}
    failed = []
    outcomes = {}
    for ratio, future in futures.items():
        try:
            outcomes[ratio] = future.result()
        except (SimulationError, MeasurementError) as error:
            print(f"loop: N = {ratio} did not run to the end: {error}")
            failed.append(ratio)

    # judge each ratio
    locked = 0
    for ratio, outcome in outcomes.items():
        locked += report(corner, ratio, outcome, share_a)
    print(f"locked_n = {locked}")

    # power and spur of the N = 16 run over its last settled cycles, from the source's own edges
    if 16 in outcomes:
        data = outcomes[16].main
        edges = main_edges()
        start, stop = edges[-1 - SPUR_CYCLES] * 1e-9, edges[-1] * 1e-9
        print(f"power_mw = {power_mw(data, corner.vdd, start, stop):.3f}")
        clock = rising(data, "clk_out", corner.vdd)
        try:
            spur = reference_spur(clock[(clock > start) & (clock <= stop)], FREF)
        except MeasurementError as error:
            print(f"loop: no spur, as the N = 16 output is not locked: {error}")
        else:
            print(f"spur_dbc = {spur.spur_dbc:.2f}")
            # print up to half the ratio, since the sidebands above it mirror those below
            for harmonic, level in enumerate(spur.sidebands_dbc[:spur.ratio // 2], start=1):
                print(f"spur_k{harmonic}_dbc = {level:.2f}")

        # split the spur into the injected edge's sawtooth and the other short cycles
        try:
            _, pattern = output_offsets(corner, outcomes[16])
            _, sawtooth, others = split_spur(pattern, FREF)
        except MeasurementError as error:
            print(f"loop: no split of the spur: {error}")
        else:
            print(f"spur_sawtooth_dbc = {sawtooth.spur_dbc:.2f}")
            print(f"spur_others_dbc = {others.spur_dbc:.2f}")

    # the model against the N = 16 step; without it model_error_pct stays unprinted and its row fails
    if STEP_RATIO in outcomes and outcomes[STEP_RATIO].step_from_ns is not None:
        compare_model(corner, outcomes[STEP_RATIO], share_a, block_runs)
    blocks_pool.shutdown()
    if failed:
        raise SimulationError(f"N = {', '.join(map(str, failed))} did not run to the end")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"loop: {error}")
