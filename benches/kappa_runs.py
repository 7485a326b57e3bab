# Kappa bench's runs, shared with the model's block runs

import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches.deck import WINDOW_SHARES, SimulationError, driver, pwl
from measure.edges import crossings
from measure.errors import MeasurementError
from measure.kappa import held_dips_mv, kappa_slope, realignment_points
from measure.waveform import Waveform

ROOT = Path(__file__).resolve().parent.parent

RATIO = 12
CORE_FILE = ROOT / "circuits" / "mdll_core.sp"

# hold1, hold0 of each window end, and the window end below vdd as a share of vdd
ENDS = {"fast": (1, 1, WINDOW_SHARES[0]), "slow": (1, 0, WINDOW_SHARES[1])}

# Planned offsets of the injected reference edges from the ring's own edge at the PFD (ps), one a
# reference cycle. Their order is balanced about the middle one, so a steady drift over the run
# does not tilt the slope. A last edge at 0 ps fills the window of the fifth point's next fb edge.
OFFSETS_PS = (10.0, -20.0, 0.0, 20.0, -10.0)
CLOSING_OFFSET_PS = 0.0

# Each reference edge is placed from the one before it, with the next fb edge expected this much
# before N ring periods after it (ps), so a wrong guess moves every later offset alike.
INJECTED_OFFSET_PS = -8.0

# The divider leaves reset on this clk rising edge, so fb follows it by the fb gates' delay.
FIRST_FB_EDGE = 12

RELEASE_NS = 0.1
PRESET_NS = 0.9
PATH_PULSE_NS = (0.45, 0.65)
PROBE_STOPS_NS = (3.0, 4.0)
PROBE_PERIODS = 3
EARLIEST_WINDOW_NS = PRESET_NS + 0.5
SETTLE_CYCLES = 4
EDGE_PS = 15.0
MAX_STEP_PS = 2.0
LEAST_SPREAD_PS = 30.0

# Offsets that land further than this from their plan are placed once more, with the period that the
# measured run itself shows. At a slow band's slow end the ring still lengthens by about 1% after the
# probe, which moves every offset after the first some 55 ps late at N = 12.
PLACEMENT_TOLERANCE_PS = 15.0

# The measured run stops this long after the closing edge reaches the PFD. Nothing after that edge and
# its fb edge is read (the reference pair the model times crosses before ref_pfd), and at tt and ff
# the fb edge came within 16 ps of it, so 50 ps leave room for the fb crossing and the samples past it.
STOP_AFTER_NS = 0.05


@dataclass(frozen=True)
class Run:
    log: str
    cpu_s: float
    points: int


def simulate(corner, name, body):
    """Run one deck in the corner's folder; returns its log, CPU time and time points."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* cistern-edge {name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{body}\n.end\n")
    print(f"kappa: running {name} at {corner.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|failed!|=\s*failed", line)]
    code = os.waitstatus_to_exitcode(status)
    if code or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {code}'}); see {log}")
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", text)
    return Run(text, usage.ru_utime + usage.ru_stime, int(points[1]) if points else 0)


def reference_source(pulses):
    """The reference as PWL pulses, given as (rising edge, high time) in ns."""
    points = [(0.0, 0)]
    for edge, high in pulses:
        points += [(edge, 0), (edge + EDGE_PS * 1e-3, 1), (edge + high, 1), (edge + high + EDGE_PS * 1e-3, 0)]
    return [f"Vref ref_src 0 PWL({pwl(points)})"]


def code_sources(band, hold, inject):
    """Static codes and enables, each through a source resistance; the PFD is held reset."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (64 >> bit) & 1 for bit in range(7)}
    levels |= {"nsel0": 0, "nsel1": 0, "hold1": hold[0], "hold0": hold[1], "bias_en": 1, "inj_en": int(inject), "pfd_rst": 1}
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {{{level}*vdd}}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    return lines


def release_source():
    """div_en rises through a driver, so the divider starts early in the run."""
    points = [(0.0, 0), (RELEASE_NS, 0), (RELEASE_NS + EDGE_PS * 1e-3, 1)]
    return [f"Vdiv div_src 0 PWL({pwl(points)})"] + driver("drvdiv", "div_src", "div_en")


def pump_operating_point(corner, band, hold):
    """Node voltages of the pump at rest with its output left where its hold puts it."""
    name = f"pump_op_b{band}_{hold[0]}{hold[1]}"
    lines = ["Vsupply vdd 0 {vdd}", "Vup up 0 0", "Vup_b up_b 0 {vdd}", "Vdn dn 0 0", "Vdn_b dn_b 0 {vdd}",
             f"Vhold1 hold1 0 {{{hold[0]}*vdd}}", f"Vhold0 hold0 0 {{{hold[1]}*vdd}}", "Rout pump_out 0 1e12"]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{(64 >> bit) & 1}*vdd}}" for bit in range(7)]
    lines += ["Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              ".control", "set num_threads=1", "op", "print all", ".endc"]
    log = simulate(corner, name, "\n".join(lines)).log
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xpump\.[\w.]+|pump_out)\s*=\s*(\S+)", log)}
    if "pump_out" not in found or len(found) < 10:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} pump nodes")
    return found


def replica_operating_point(corner, band, level):
    """Node voltages of the replica bias with vctrl at the level, so the ring starts at once."""
    name = f"replica_op_b{band}_{level * 1e3:.0f}"
    lines = ["Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {level:.6f}", "Ven en 0 {vdd}"]
    lines += [f"Vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += ["Xbias vctrl vbn band0 band1 band2 en vdd 0 replica_bias", ".control", "set num_threads=1", "op", "print all", ".endc"]
    log = simulate(corner, name, "\n".join(lines)).log
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xbias\.[\w.]+|vbn)\s*=\s*(\S+)", log)}
    if "vbn" not in found or len(found) < 5:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} replica nodes")
    return found


CORE = ("Xcore ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
        "nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd 0 mdll_core")
SAVED = ["xcore.ref_pfd", "xcore.fb", "xcore.clk", "xcore.vctrl", "ref_in", "xcore.xref.ref_clk"]


def core_deck(corner, band, hold, start, pulses, stop_ns, wave, inject):
    """The whole core with its bench around it, vctrl preset to the hold's own level and the pump and replica
    from their own operating points."""
    level = start["pump_out"]
    vectors = " ".join(f"v({name})" for name in SAVED)
    nodes = {node: value for node, value in start.items() if node != "pump_out"} | {"xref.vbn_ref": start["vbn"]}
    nodes = " ".join(f"v(xcore.{node})={value:.6f}" for node, value in nodes.items())
    lines = [f".include \"{CORE_FILE}\"", "Vsupply vdd 0 {vdd}"]
    lines += reference_source(pulses) + driver("drvref", "ref_src", "ref_in")
    lines += code_sources(band, hold, inject) + release_source()
    lines += [CORE, "Cload clk_out 0 20f",
              "Nearly_n early_b early 0 0 nmos_rvt l=20n nfin=2", "Nearly_p early_b early vdd vdd pmos_rvt l=20n nfin=2",
              "Cearly early_b 0 {wire_cap}",
              # Hold vctrl on the hold's level while the ring and the replica start, which would otherwise kick it
              # by several mV, then let go well before the first window.
              f"Vpreset preset 0 {level:.6f}",
              f"Vpreset_on preset_on 0 PWL(0 1 {PRESET_NS}n 1 {PRESET_NS + 0.01}n 0)",
              "Spreset xcore.vctrl preset preset_on 0 preset_switch",
              ".model preset_switch sw vt=0.5 vh=0 ron=10 roff=1e14",
              f".ic v(vdd)={corner.vdd:.4f} v(xcore.vctrl)={level:.6f} v(xcore.pump_out)={level:.6f} "
              f"v(xcore.xref.vctrl_ref)={level:.6f} v(xcore.s1p)={corner.vdd:.4f}",
              f".ic {nodes}",
              ".options method=trap klu",
              ".control", "set num_threads=1", "set numdgt=12", f"save {vectors}",
              f"tran 0.5p {stop_ns:.4f}n 0 {MAX_STEP_PS}p uic",
              f"wrdata {wave} {vectors}", "rusage all", ".endc"]
    return "\n".join(lines)


def read_wave(path):
    """wrdata columns as a Waveform; rows whose time does not increase, as at the stop time, are dropped."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * len(SAVED):
        raise MeasurementError(f"{path}: {table.shape} does not hold {len(SAVED)} vectors")
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    if not keep[1:].all() and np.flatnonzero(~keep)[0] < len(keep) - 2:
        raise MeasurementError(f"{path}: time does not increase before the last sample")
    table = table[keep]
    return Waveform(Path(path), table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(SAVED)})


def rising(wave, node, vdd):
    return crossings(wave.time, wave[node], vdd / 2, "rising")


@dataclass(frozen=True)
class Probe:
    first_fb_ns: float
    period_ns: float
    path_ns: float
    run: Run


def probe(corner, band, end, start):
    """The held run with injection off: the ring's period, the first fb edge and the reference path's delay.

    It is the same deck as the measured run up to that run's first reference edge, and fb carries the ring's own
    edge whether the window injects or not, so its figures hold for that run.
    """
    hold = ENDS[end][:2]
    name = f"probe_b{band}_{end}"
    wave_path = corner.folder / f"{name}.txt"
    pulse = [(PATH_PULSE_NS[0], PATH_PULSE_NS[1] - PATH_PULSE_NS[0])]

    # run longer only where the ring is too slow to give the cycles below, as at the slow end at ss
    cpu_s, points = 0.0, 0
    for stop in PROBE_STOPS_NS:
        run = simulate(corner, name, core_deck(corner, band, hold, start, pulse, stop, wave_path, False))
        cpu_s, points = cpu_s + run.cpu_s, points + run.points
        wave = read_wave(wave_path)
        clk = rising(wave, "xcore.clk", corner.vdd)
        if clk.size >= 2 * PROBE_PERIODS + 2:
            break
    else:
        raise SimulationError(f"{name}: only {clk.size} ring cycles by {PROBE_STOPS_NS[-1]} ns")
    run = Run(run.log, cpu_s, points)

    # Take the ring period a few cycles ahead of the probe's end, because it still lengthens while the hold's
    # level and the replica's vbn settle over the first few ns.
    last = (clk[-1] - clk[-1 - PROBE_PERIODS]) / PROBE_PERIODS
    before = (clk[-1 - PROBE_PERIODS] - clk[-1 - 2 * PROBE_PERIODS]) / PROBE_PERIODS
    period = 2 * last - before

    # delays of the pulse to the PFD, and of the fb gates' copy
    reference = rising(wave, "xcore.ref_pfd", corner.vdd)
    converted = rising(wave, "xcore.xref.ref_clk", corner.vdd)
    if reference.size == 0 or converted.size == 0:
        raise SimulationError(f"{name}: the pulse did not reach ref_pfd")
    gates = reference[0] - converted[0]

    # first fb edge, read if the probe reached it
    fb = rising(wave, "xcore.fb", corner.vdd)
    fb = fb[fb > PRESET_NS * 1e-9]
    if fb.size:
        first_fb = fb[0]
    else:
        first_fb = clk[-1] + (FIRST_FB_EDGE - (clk.size - 1)) * last + gates
    return Probe(first_fb * 1e9, period * 1e9, reference[0] * 1e9 - PATH_PULSE_NS[0], run)


def placed_edges(found):
    """Rising edges of the reference source (ns) for the planned offsets and the closing edge."""
    if found.first_fb_ns - found.period_ns / 2 < EARLIEST_WINDOW_NS:
        raise SimulationError(f"the first window opens at {found.first_fb_ns - found.period_ns / 2:.3f} ns, "
                              f"before {EARLIEST_WINDOW_NS} ns, while vctrl is still preset")
    at_pfd, own = [], found.first_fb_ns
    for offset in (*OFFSETS_PS, CLOSING_OFFSET_PS):
        at_pfd.append(own + offset * 1e-3)
        own = at_pfd[-1] + RATIO * found.period_ns + INJECTED_OFFSET_PS * 1e-3
    return np.array(at_pfd) - found.path_ns


def measured_stop_ns(found, edges):
    """Stop time of the measured run (ns), just past the closing edge at the PFD."""
    return float(edges[-1] + found.path_ns + STOP_AFTER_NS)


@dataclass(frozen=True)
class Realignment:
    kappa: object
    offsets_ps: tuple
    next_ps: tuple
    injected_dips_mv: tuple
    idle_dips_mv: tuple
    held_mv: float
    run: Run


def placement_miss_ps(offsets_ps):
    """Largest distance (ps) of the offsets that a run gave from the planned ones."""
    if len(offsets_ps) != len(OFFSETS_PS):
        raise MeasurementError(f"{len(offsets_ps)} offsets where {len(OFFSETS_PS)} were planned")
    return float(np.max(np.abs(np.asarray(offsets_ps, dtype=float) - np.asarray(OFFSETS_PS))))


def realign(corner, band, end, start, found, placed_again=False):
    """Held vctrl with injection on: reference edges at the planned offsets, kappa from the next fb edges, and the
    dips at the injected edges and at the reference's falling edges between windows."""
    hold = ENDS[end][:2]
    name = f"kappa_b{band}_{end}"
    wave_path = corner.folder / f"{name}.txt"
    cycle = RATIO * found.period_ns
    edges = placed_edges(found)
    pulses = [(PATH_PULSE_NS[0], PATH_PULSE_NS[1] - PATH_PULSE_NS[0])] + [(edge, cycle / 2) for edge in edges]
    stop = measured_stop_ns(found, edges)
    run = simulate(corner, name, core_deck(corner, band, hold, start, pulses, stop, wave_path, True))
    wave = read_wave(wave_path)

    # injected edges and their fb edges
    reference = rising(wave, "xcore.ref_pfd", corner.vdd)
    reference = reference[reference > PRESET_NS * 1e-9]
    fb = rising(wave, "xcore.fb", corner.vdd)
    clk = rising(wave, "xcore.clk", corner.vdd)
    if reference.size != edges.size or fb.size != edges.size:
        raise SimulationError(f"{name}: {reference.size} reference and {fb.size} fb edges, not {edges.size} of each")
    if abs(fb[0] * 1e9 - found.first_fb_ns) > found.period_ns / 8:
        raise SimulationError(f"{name}: the first fb edge came at {fb[0] * 1e9:.3f} ns, "
                              f"not at {found.first_fb_ns:.3f} ns as the probe predicted")
    offsets, following, periods = realignment_points(reference[:len(OFFSETS_PS)], fb, clk, RATIO, SETTLE_CYCLES)
    # place the edges once more from the run's own period when they missed the plan
    missed = placement_miss_ps(offsets)
    if missed > PLACEMENT_TOLERANCE_PS and not placed_again:
        period_ns = float(np.mean(periods)) * 1e-3
        print(f"kappa: band {band}, {end} end: offsets up to {missed:.1f} ps from the plan, placed again with a "
              f"period of {period_ns * 1e3:.2f} ps in place of {found.period_ns * 1e3:.2f}", file=sys.stderr, flush=True)
        again = realign(corner, band, end, start, replace(found, period_ns=period_ns), placed_again=True)
        return replace(again, run=Run(again.run.log, again.run.cpu_s + run.cpu_s, again.run.points + run.points))
    if np.ptp(offsets) < LEAST_SPREAD_PS:
        raise MeasurementError(f"{name}: the offsets spread over only {np.ptp(offsets):.1f} ps")
    fit = kappa_slope(offsets, following)

    # dips once vctrl sits on the hold
    source = rising(wave, "ref_in", corner.vdd)
    injected = source[source > PRESET_NS * 1e-9][:len(OFFSETS_PS)]
    falling = crossings(wave.time, wave["ref_in"], corner.vdd / 2, "falling")
    idle = falling[falling > injected[0]][:len(OFFSETS_PS)]
    period = float(np.mean(periods)) * 1e-12
    injected_dips = held_dips_mv(wave.time, wave["xcore.vctrl"], injected, period)
    idle_dips = held_dips_mv(wave.time, wave["xcore.vctrl"], idle, period)

    # hold level against the window end
    quiet = (wave.time > injected[0] + 1e-9) & (wave.time < injected[-1])
    held = float(np.mean(wave["xcore.vctrl"][quiet]))
    return Realignment(fit, tuple(offsets), tuple(following), tuple(injected_dips), tuple(idle_dips),
                       (held - corner.vdd * (1 - ENDS[end][2])) * 1e3, run)
