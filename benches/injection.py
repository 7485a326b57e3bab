#!/usr/bin/env python3
# Static error of the injected edge over mismatch seeds

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.deck import (Corner, SimulationError, driver, initial_conditions, parse_snapshot, pwl,  # noqa: E402
                          snapshot_commands, vector, window_below_vdd)
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.static import (bracketed_root, equilibrium_time, idle_corrected_charge, search_codes,  # noqa: E402
                            seed_statistics, worst_case)
from measure.waveform import read_wrdata  # noqa: E402

FREF = 250e6
T_REF_NS = 1e9 / FREF
RATIOS = (12, 16)
NSEL = {12: (0, 0), 14: (1, 0), 16: (0, 1)}

# Window ends, and the band that holds each ratio's frequency at the corner
ENDS = ("fast", "slow")
BANDS = {"tt": {12: 0, 16: 4}, "ss": {12: 1, 16: 6}, "ff": {12: 0, 16: 2}}


def window_vctrl(corner, end):
    """vctrl (V) at a window end, where the pump's ladder holds it at the corner's supply."""
    return corner.vdd - dict(zip(ENDS, window_below_vdd(corner.vdd)))[end]


# Mismatch: sigma of delvtrand for one fin (V), divided by the square root of the fin count
SIGMA_ONE_FIN_V = 0.015
CI_SEEDS = 3
FIRST_SEED = 1
PARALLEL_RUNS = 3

# The divider leaves reset at RELEASE_NS, and its first fb edge follows the ring pair's edge of this
# source cycle (counted from zero), as a long run from rest showed at tt. Every run checks that its fb
# edge comes within a third of a period of that edge.
RELEASE_NS = 0.1
FIRST_WINDOW_CYCLE = {12: 12, 16: 15}

# Snapshot this long before the replaced edge of the ring source, and run this long past the window.
# early is read from DECISION_SETTLE_NS after the window closes, because at ss it moves for 30 ps.
# At ss, with the slow end at 0.326 V below vdd, the window closed 48 to 65 ps after the ring copy's
# quarter period and one run ended before early settled, so the run goes 150 ps past it.
SNAPSHOT_LEAD_NS = 0.12
RUN_AFTER_WINDOW_NS = 0.15
DECISION_SETTLE_NS = 0.045
PATH_RUN_AFTER_NS = 0.13

# Charge runs: the fb offsets about the guess, the first edge and the stop after the later edge
CHARGE_OFFSETS_PS = (-1.0, 1.0)
CHARGE_LEAD_NS = 0.06
CHARGE_AFTER_NS = 0.2
RESET_RELEASE_NS = 0.02

# First guesses: the PFD's reset delay, and the reference source's time after the ring source's edge
# that gives a PFD error of zero
RESET_GUESS_PS = 55.0
REFERENCE_GUESS_NS = -0.002

# delvtrand printed for each seed: the detector converters' input devices and the mux's pairs
EXAMPLE_DEVICES = ("xdet.xref.na1", "xdet.xring.na1", "xmux.nref_p", "xmux.nring_p")

# Source edges and time steps (ps). The warm run cannot take larger steps, because the drivers'
# 200 ohm into the wire load stops the trapezoidal steps at 4 ps.
EDGE_PS = 15.0
MAX_STEP_PS = 2.0
WARM_STEP_PS = 2.0

# Ring pair copy: bench drive through a resistance, and the load that stands in for stage 4 after stage 3
RING_SOURCE_OHMS = 200
STAGE_LOAD_FF = 30

# Secant on the reference edge for the pump's zero net charge
EQUILIBRIUM_TOLERANCE_PS = 0.2
EQUILIBRIUM_REACH_PS = 3.0
EQUILIBRIUM_RUNS = 4

# Runs within this PFD error of a balance give the slope that moves their crossing onto it (ps)
OUTPUT_FIT_PS = 5.0

# A seed's pump counts as unbalanced when it balances only beyond this PFD error, outside the
# select window at 4 GHz (ps)
BALANCE_LIMIT_PS = 60.0

# A step is decided from the converters' skew alone when the skew expected at its equilibrium is larger
DECISION_MARGIN_PS = 2.5

# Trim law of the pump, used only to guess each code's equilibrium
TRIM_LOW, TRIM_HIGH, TRIM_CODES = 0.70, 1.45, 127
TRIM_START = 64
TRIM_BITS = 7

BLOCKS = ("ref_buffer", "mux_stage", "delay_stage", "ring_to_cmos", "divider", "select_logic", "pfd",
          "charge_pump", "sampling_detector")

SAVED = ["ref_src", "ref_p", "ref_n", "s4p", "s4n", "s1p", "s1n", "ref_pfd", "fb", "sel", "det_win", "early",
         "xdet.ref_clk", "xdet.ring_clk"]


class Unbalanced(MeasurementError):
    """A seed whose pump has no zero of charge within the trim's reach, as when a clamp conducts."""


@dataclass(frozen=True)
class Case:
    ratio: int
    end: str
    band: int

    @property
    def name(self):
        return f"n{self.ratio}_{self.end}"

    @property
    def ring_period_ns(self):
        return T_REF_NS / self.ratio


# netlist

@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """Every .subckt of a netlist by lower-case name; a name defined twice must be defined alike."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends with no .subckt open")
            known = found.get(current.name)
            if known is not None and (known.ports, known.lines) != (current.ports, current.lines):
                raise MeasurementError(f"subcircuit {current.name} is defined twice, differently")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current.name} is not closed")
    return found


def element_nodes(words):
    """Node names of one element line."""
    kind = words[0][0].lower()
    if kind == "n":
        return words[1:5]
    if kind in "rc":
        return words[1:3]
    if kind == "x":
        return [word for word in words[1:-1] if "=" not in word]
    raise MeasurementError(f"element {words[0]} is of a kind the bench does not expand")


def fin_count(words):
    for word in words:
        if word.lower().startswith("nfin="):
            return float(word.split("=", 1)[1])
    raise MeasurementError(f"device {words[0]} has no nfin")


@dataclass
class Draw:
    """delvtrand of every transistor, by instance path, from one seed."""
    seed: object
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        self.rng = None if self.seed is None else np.random.default_rng(self.seed)

    def value(self, path, fins):
        if self.rng is None:
            return 0.0
        value = float(self.rng.normal(0.0, SIGMA_ONE_FIN_V / math.sqrt(fins)))
        self.values[path] = value
        return value


def uniquified(subcircuits, instances, draw):
    """One subcircuit copy per instance path, every transistor with its own delvtrand.

    instances are (instance name, cell) pairs at the top. Returns the copies' text and the
    internal node names that ngspice gives them (path.node), in the order of expansion.
    """
    text, nodes = [], []

    def expand(cell, path):
        if cell not in subcircuits:
            raise MeasurementError(f"subcircuit {cell} is not in the netlist")
        block = subcircuits[cell]
        name = f"{cell}__{path.replace('.', '_')}"
        body = []
        for line in block.lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                child = expand(words[-1].lower(), f"{path}.{words[0].lower()}")
                body.append(" ".join(words[:-1] + [child]))
            elif kind == "n":
                value = draw.value(f"{path}.{words[0].lower()}", fin_count(words))
                body.append(f"{line} delvtrand={value:.6e}" if draw.seed is not None else line)
            else:
                body.append(line)
            for node in element_nodes(words):
                node = node.lower()
                if node not in block.ports and node != "0" and f"{path}.{node}" not in nodes:
                    nodes.append(f"{path}.{node}")
        text.extend([f".subckt {name} {' '.join(block.ports)}", *body, ".ends"])
        return name

    names = {instance.lower(): expand(cell, instance.lower()) for instance, cell in instances}
    return "\n".join(text), names, nodes


# bench around the blocks

INSTANCES = [
    ("Xref", "ref_buffer", "ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd 0"),
    ("Xring", "delay_stage", "r3p r3n s4p s4n vctrl vbn band0 band1 band2 vdd 0"),
    ("Xmux", "mux_stage", "s4n s4p ref_p ref_n sel sel_b s1p s1n vctrl vbn band0 band1 band2 vdd 0"),
    ("Xstage2", "delay_stage", "s1p s1n s2p s2n vctrl vbn band0 band1 band2 vdd 0"),
    ("Xstage3", "delay_stage", "s2p s2n s3p s3n vctrl vbn band0 band1 band2 vdd 0"),
    ("Xclk", "ring_to_cmos", "s4n s4p clk vdd 0"),
    ("Xphase_a", "ring_to_cmos", "s1n s1p ph_a vdd 0"),
    ("Xphase_b", "ring_to_cmos", "s1p s1n ph_b vdd 0"),
    ("Xdiv", "divider", "clk nsel0 nsel1 div_en tc fb vdd 0"),
    ("Xsel", "select_logic", "tc ph_a ph_b inj_en sel sel_b det_win vdd 0"),
    ("Xpfd", "pfd", "ref_pfd fb pfd_rst up up_b dn dn_b vdd 0"),
    ("Xdet", "sampling_detector", "ref_p ref_n s4n s4p det_win early vdd 0"),
]
PUMP = ("Xpump", "charge_pump", "up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0")

# top-level nodes that .ic may set, and nodes that the operating point finds itself
TOP_NODES = ["ref_in", "ref_p", "ref_n", "ref_pfd", "r3p", "r3n", "s4p", "s4n", "sel", "sel_b", "s1p", "s1n",
             "s2p", "s2n", "s3p", "s3n", "clk", "ph_a", "ph_b", "tc", "fb", "up", "up_b", "dn", "dn_b", "det_win",
             "early", "early_b", "div_en", "drvref_a", "drvref_b", "drvdiv_a", "drvdiv_b", "drvrst_a", "drvrst_b",
             "pfd_rst", "band0", "band1", "band2", "nsel0", "nsel1", "inj_en"]
SOLVED = ("xref.vctrl_ref", "xref.vbn_ref")


def step_source(name, change_ns, before, after):
    """A level that changes once at change_ns (None: never) through a driver."""
    if change_ns is None:
        points = [(0.0, before), (1.0, before)]
    else:
        points = [(0.0, before), (change_ns, before), (change_ns + EDGE_PS * 1e-3, after)]
    return [f"V{name} {name}_src 0 PWL({pwl(points)})"]


def code_levels(case, inject):
    levels = {f"band{bit}": (case.band >> bit) & 1 for bit in range(3)}
    return levels | {"nsel0": NSEL[case.ratio][0], "nsel1": NSEL[case.ratio][1], "inj_en": int(inject)}


def trim_levels(code):
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)} | {"hold0": 0, "hold1": 0}


def code_sources(levels):
    """Static codes and enables, each through a source resistance."""
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {{{level}*vdd}}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    return lines


def ring_source(corner, case, phase_deg):
    """The ring pair copy's input: a sine at N x fref between vctrl and vdd, through a resistance per side."""
    low = window_vctrl(corner, case.end)
    middle, swing = (corner.vdd + low) / 2, (corner.vdd - low) / 2
    frequency = case.ratio * FREF
    return [f"Vring_p r3p_src 0 SIN({middle:.6f} {swing:.6f} {frequency:.6e} 0 0 {phase_deg % 360:.6f})",
            f"Vring_n r3n_src 0 SIN({middle:.6f} {-swing:.6f} {frequency:.6e} 0 0 {phase_deg % 360:.6f})",
            f"Rring_p r3p_src r3p {RING_SOURCE_OHMS}", f"Rring_n r3n_src r3n {RING_SOURCE_OHMS}",
            "Cr3p r3p 0 {wire_cap}", "Cr3n r3n 0 {wire_cap}"]


def bench_lines(corner, case, vbn, names, reference_ns, release_ns, reset_release_ns, phase_deg, inject=True):
    """Sources, loads and the blocks' instances of a run of the open ring."""
    vctrl = window_vctrl(corner, case.end)
    points = [(0.0, 0)] if reference_ns is None else [(0.0, 0), (reference_ns, 0), (reference_ns + EDGE_PS * 1e-3, 1)]
    lines = ["Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.6f}", f"Vvbn vbn 0 {vbn:.6f}",
             f"Vref ref_src 0 PWL({pwl(points)})"]
    lines += driver("drvref", "ref_src", "ref_in")
    lines += code_sources(code_levels(case, inject))
    lines += step_source("div", release_ns, 1 if release_ns is None else 0, 1) + driver("drvdiv", "div_src", "div_en")
    lines += step_source("rst", reset_release_ns, 1, 0) + driver("drvrst", "rst_src", "pfd_rst")
    lines += ring_source(corner, case, phase_deg)
    for instance, _, ports in INSTANCES:
        lines.append(f"{instance} {ports} {names[instance.lower()]}")
    lines += [f"Cs3p s3p 0 {STAGE_LOAD_FF}f", f"Cs3n s3n 0 {STAGE_LOAD_FF}f",
              "Nearly_n early_b early 0 0 nmos_rvt l=20n nfin=2", "Nearly_p early_b early vdd vdd pmos_rvt l=20n nfin=2",
              "Cearly early_b 0 {wire_cap}"]
    return lines


def deck_text(corner, title, subcircuit_text, lines, ics, control):
    return "\n".join([f"* cistern-edge {title}", f".include \"{corner.header}\"", subcircuit_text, *lines, *ics,
                      ".options method=trap klu", ".control", "set num_threads=1", "set numdgt=12", *control, ".endc",
                      ".end", ""])


# runs

@dataclass
class Usage:
    cpu_s: float = 0.0
    runs: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)

    def add(self, cpu_s):
        with self.lock:
            self.cpu_s += cpu_s
            self.runs += 1


USAGE = Usage()


def simulate(corner, name, text):
    """Run one deck in the corner's folder; returns its log."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    USAGE.add(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|failed!|=\s*failed", line)]
    code = os.waitstatus_to_exitcode(status)
    if code or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {code}'}); see {log}")
    return text


def replica_vbn(corner, case):
    """vbn that the replica bias gives with vctrl at the window end, from its operating point."""
    name = f"replica_{case.name}"
    vctrl = window_vctrl(corner, case.end)
    lines = [f".include \"{corner.netlist}\"", "Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.6f}", "Ven en 0 {vdd}"]
    lines += [f"Vband{bit} band{bit} 0 {{{(case.band >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += ["Xbias vctrl vbn band0 band1 band2 en vdd 0 replica_bias"]
    log = simulate(corner, name, deck_text(corner, name, "", lines, [], ["op", "print v(vbn)"]))
    match = re.search(r"(?m)^v\(vbn\)\s*=\s*(\S+)", log)
    if not match:
        raise SimulationError(f"{name}: the operating point printed no vbn")
    return float(match[1])


def source_edge_ns(case, cycle, phase_deg):
    """Time at which the ring source's positive side crosses its middle downward in a cycle, which the copy
    turns into a rising s4n - s4p, the ring pair's edge at the mux."""
    period = case.ring_period_ns
    first = (-phase_deg / 360.0) % 1.0 * period
    return first + (cycle + 0.5) * period


@dataclass
class Warm:
    snapshot: dict
    phase_deg: float
    replaced_ns: float


def warm_start(corner, case, seeded, vbn):
    """Nominal bench from rest up to shortly before the first replaced edge, ending in a snapshot.

    The reference stays low and the PFD reset, so only the divider's count, the select latch
    and the ring copy's running state are carried into the measured runs.
    """
    name = f"warm_{case.name}"
    vctrl = window_vctrl(corner, case.end)
    stop = source_edge_ns(case, FIRST_WINDOW_CYCLE[case.ratio], 0.0) - SNAPSHOT_LEAD_NS
    lines = bench_lines(corner, case, vbn, seeded.names, None, RELEASE_NS, None, 0.0)
    ics = initial_conditions([("vdd", corner.vdd), ("xref.vctrl_ref", vctrl), ("xref.vbn_ref", vbn),
                              ("s1p", corner.vdd), ("s4p", corner.vdd)])
    nodes = TOP_NODES + seeded.nodes
    control = [f"tran 0.5p {stop:.5f}n 0 {WARM_STEP_PS}p uic"]
    control += snapshot_commands(nodes) + ["rusage all"]
    log = simulate(corner, name, deck_text(corner, name, seeded.text, lines, ics, control))
    snapshot = parse_snapshot(log, nodes, stop)
    phase = (360.0 * case.ratio * FREF * stop * 1e-9) % 360.0
    return Warm(snapshot, phase, SNAPSHOT_LEAD_NS)


@dataclass(frozen=True)
class Crossings:
    """Edge times (s) of one run of the open ring, in the run's own time."""
    reference_source: float
    reference_pair: float
    ring_pair: float
    output: float
    reference_pfd: float
    fb: float
    skew_ps: float
    early: object

    @property
    def pfd_error_ps(self):
        return (self.reference_pfd - self.fb) * 1e12

    @property
    def offset_ps(self):
        return (self.reference_pair - self.ring_pair) * 1e12


def read_crossings(data, vdd, period_ns, replaced_ns, inject):
    """Crossings of the replaced edge's cycle, and the detector's decision when injecting."""
    time, half = data.time, vdd / 2
    period = period_ns * 1e-9
    replaced = replaced_ns * 1e-9

    def one(name, edges, around, reach):
        near = edges[np.abs(edges - around) < reach]
        if near.size != 1:
            raise MeasurementError(f"{near.size} {name} edges within {reach * 1e12:.0f} ps of {around * 1e9:.4f} ns")
        return float(near[0])

    ring_pair = one("ring pair", differential_crossings(time, data["s4n"], data["s4p"], "rising"), replaced, period / 3)
    source = one("reference source", crossings(time, data["ref_src"], half, "rising"), ring_pair, period)
    reference_pair = one("reference pair", differential_crossings(time, data["ref_p"], data["ref_n"], "rising"),
                         source + 35e-12, period / 3)
    output = one("mux output", differential_crossings(time, data["s1p"], data["s1n"], "rising"),
                 (ring_pair + reference_pair) / 2 + 20e-12, period / 3)
    reference_pfd = one("ref_pfd", crossings(time, data["ref_pfd"], half, "rising"), reference_pair + 40e-12, period / 2)
    fb = one("fb", crossings(time, data["fb"], half, "rising"), ring_pair + 40e-12, period / 2)

    # The converters' skew only lets far steps be decided without a run, so a detector whose
    # converters give no rising edge near their pair's leaves it undefined and every step is run.
    try:
        converted = [one(f"detector {side}", crossings(time, data[f"xdet.{side}_clk"], half, "rising"), around,
                         period / 3) for side, around in (("ref", reference_pair), ("ring", ring_pair))]
        skew = (converted[1] - converted[0]) * 1e12
    except MeasurementError:
        skew = math.nan
    windows = crossings(time, data["sel"], half, "rising")
    if not inject:
        if windows.size:
            raise MeasurementError(f"sel rose at {windows[0] * 1e9:.4f} ns with injection off")
        return Crossings(source, reference_pair, ring_pair, output, reference_pfd, fb, skew, None)

    # read the decision once the window has closed
    closed = crossings(time, data["det_win"], half, "falling")
    closed = closed[closed > ring_pair]
    if windows.size != 1 or closed.size == 0:
        raise MeasurementError("the select window did not open and close once within the run")
    after = time > closed[0] + DECISION_SETTLE_NS * 1e-9
    if after.sum() < 2:
        raise MeasurementError("the run ends before the decision settles")
    level = float(np.mean(data["early"][after]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasurementError(f"early sits at {level:.3f} V after the window")
    return Crossings(source, reference_pair, ring_pair, output, reference_pfd, fb, skew, level > half)


def open_ring_run(corner, case, seeded, warm, vbn, reference_ns, inject, tag):
    """One reference edge from the warm snapshot with the seed's mismatch; returns its crossings."""
    name = f"{tag}_{case.name}_s{seeded.seed}"
    wave = corner.folder / f"{name}.txt"
    lines = bench_lines(corner, case, vbn, seeded.names, reference_ns, None, RESET_RELEASE_NS, warm.phase_deg, inject)
    voltages = dict(warm.snapshot)
    voltages["inj_en"] = int(inject) * corner.vdd
    held = [(node, value) for node, value in voltages.items() if node not in SOLVED]
    # A late reference makes the mux output, and with it the window's closing phase, late too.
    if inject:
        stop = max(warm.replaced_ns, reference_ns) + case.ring_period_ns / 4 + RUN_AFTER_WINDOW_NS
    else:
        stop = max(warm.replaced_ns, reference_ns) + PATH_RUN_AFTER_NS
    control = ["save " + " ".join(vector(node) for node in SAVED),
               f"tran 0.5p {stop:.5f}n 0 {MAX_STEP_PS}p",
               f"wrdata {wave} {' '.join(vector(node) for node in SAVED)}", "rusage all"]
    simulate(corner, name, deck_text(corner, name, seeded.text, lines, initial_conditions(held), control))
    return read_crossings(read_wrdata(wave, SAVED), corner.vdd, case.ring_period_ns, warm.replaced_ns, inject)


# pump charge

def charge_deck_lines(corner, end, code, seeded, errors_ps):
    """Copies of the seed's PFD and pump at one code, each fed a reference and an fb edge apart by one error.

    Every copy has its own drivers and its own vctrl source, so the copies see one another only through vdd.
    """
    vctrl = window_vctrl(corner, end)
    edge = charge_timing(errors_ps)[0]
    lines = ["Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {vctrl:.6f}"]
    lines += code_sources(trim_levels(code))
    lines += step_source("rst", RESET_RELEASE_NS, 1, 0) + driver("drvrst", "rst_src", "pfd_rst")
    for index, error in enumerate(errors_ps):
        fb = edge - error * 1e-3
        lines += [f"Vref{index} ref{index}_src 0 PWL({pwl([(0.0, 0), (edge, 0), (edge + EDGE_PS * 1e-3, 1)])})",
                  f"Vfb{index} fb{index}_src 0 PWL({pwl([(0.0, 0), (fb, 0), (fb + EDGE_PS * 1e-3, 1)])})"]
        lines += driver(f"drvref{index}", f"ref{index}_src", f"ref_pfd{index}", fins=4)
        lines += driver(f"drvfb{index}", f"fb{index}_src", f"fb{index}", fins=4)
        lines += [f"Xpfd{index} ref_pfd{index} fb{index} pfd_rst up{index} up_b{index} dn{index} dn_b{index} vdd 0 "
                  f"{seeded.names['xpfd']}",
                  f"Xpump{index} up{index} up_b{index} dn{index} dn_b{index} trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
                  f"hold0 hold1 out{index} vdd 0 {seeded.names['xpump']}",
                  f"Vcharge{index} out{index} vctrl 0"]
    return lines


def charge_timing(errors_ps):
    """Reference edge time and stop time (ns) of a charge run, so every fb edge comes after the PFD's
    release and every pulse ends well before the idle tail."""
    edge = CHARGE_LEAD_NS + max(0.0, max(errors_ps)) * 1e-3
    return edge, edge + max(0.0, -min(errors_ps)) * 1e-3 + CHARGE_AFTER_NS


@dataclass(frozen=True)
class Charge:
    pfd_error_ps: float
    charge_fc: float
    reset_ps: float
    idle_ua: float


def charge_run(corner, end, code, seeded, errors_ps):
    """Net pump charge a reference cycle at each PFD error, from one run of the copies."""
    name = f"charge_{end}_s{seeded.seed}_c{code}_{np.mean(errors_ps) * 10:+.0f}"
    wave = corner.folder / f"{name}.txt"
    names = []
    for index in range(len(errors_ps)):
        names += [f"ref_pfd{index}", f"fb{index}", f"up{index}", f"i(vcharge{index})"]
    lines = charge_deck_lines(corner, end, code, seeded, errors_ps)
    control = ["save " + " ".join(vector(node) for node in names),
               f"tran 0.5p {charge_timing(errors_ps)[1]:.5f}n 0 {MAX_STEP_PS}p",
               f"wrdata {wave} {' '.join(vector(node) for node in names)}", "rusage all"]
    simulate(corner, name, deck_text(corner, name, seeded.text, lines, [], control))
    data = read_wrdata(wave, names)
    half = corner.vdd / 2
    found = []
    for index in range(len(errors_ps)):
        reference = crossings(data.time, data[f"ref_pfd{index}"], half, "rising")
        fb = crossings(data.time, data[f"fb{index}"], half, "rising")
        up_rise = crossings(data.time, data[f"up{index}"], half, "rising")
        up_fall = crossings(data.time, data[f"up{index}"], half, "falling")
        if reference.size != 1 or fb.size != 1 or up_rise.size != 1 or up_fall.size != 1:
            raise MeasurementError(f"{name}: copy {index} has {reference.size} reference, {fb.size} fb and "
                                   f"{up_rise.size}/{up_fall.size} up edges, expected one each")
        charge = idle_corrected_charge(data.time, data[f"i(vcharge{index})"], T_REF_NS * 1e-9, reference[0], fb[0])
        reset = (up_fall[0] - up_rise[0] - max(0.0, fb[0] - reference[0])) * 1e12
        tail = data.time >= data.time[-1] - 50e-12
        idle = np.trapezoid(data[f"i(vcharge{index})"][tail], data.time[tail]) / np.ptp(data.time[tail])
        found.append(Charge((reference[0] - fb[0]) * 1e12, charge, reset, idle * 1e6))
    return found


# trim search

@dataclass
class Seeded:
    seed: object
    text: str
    names: dict
    nodes: list
    draw: Draw


def seeded_netlist(subcircuits, seed):
    draw = Draw(seed)
    text, names, nodes = uniquified(subcircuits, [(instance, cell) for instance, cell, _ in INSTANCES + [PUMP]], draw)
    return Seeded(seed, text, names, [node for node in nodes if not node.startswith("xpump.")], draw)


def trim_ratio(code):
    return TRIM_LOW + (TRIM_HIGH - TRIM_LOW) * code / TRIM_CODES


def balance_error_ps(ratio, reset_ps):
    """PFD error (reference minus fb) at which the pump's charge balances for an up/down ratio."""
    return reset_ps * (ratio - 1) if ratio >= 1 else reset_ps * (1 - 1 / ratio)


class PumpBalance:
    """Equilibrium PFD error of each code for one seed and window end, each found once."""

    def __init__(self, corner, end, seeded):
        self.corner, self.end, self.seeded = corner, end, seeded
        self.found, self.locks, self.lock = {}, {}, threading.Lock()
        self.reset_ps, self.deviation_ps = RESET_GUESS_PS, 0.0

    def predict(self, code):
        """The trim law's balance, moved by the last code's measured departure from it."""
        with self.lock:
            return balance_error_ps(trim_ratio(code), self.reset_ps) + self.deviation_ps

    def __call__(self, code):
        with self.lock:
            key_lock = self.locks.setdefault(code, threading.Lock())
            if "unbalanced" in self.found:
                raise self.found["unbalanced"]
        with key_lock:
            if code not in self.found:
                try:
                    self.found[code] = self.solve(code)
                except Unbalanced as error:
                    self.found["unbalanced"] = error
                    raise
            return self.found[code]

    def solve(self, code):
        guess, points = self.predict(code), []
        for _ in range(EQUILIBRIUM_RUNS):
            charges = charge_run(self.corner, self.end, code, self.seeded, [guess + offset for offset in CHARGE_OFFSETS_PS])
            points += [(charge.pfd_error_ps, charge.charge_fc) for charge in charges]
            root = bracketed_root(points)
            if root is None:
                root, _ = equilibrium_time(points)
            if abs(root) > BALANCE_LIMIT_PS:
                idle = ", ".join(f"{charge.idle_ua:+.3f}" for charge in charges)
                law = balance_error_ps(trim_ratio(code), self.reset_ps)
                raise Unbalanced(f"the pump at code {code} ({self.end} end, seed {self.seeded.seed}) balances only at "
                                 f"{root:+.1f} ps against the trim law's {law:+.1f} ps, with an idle output current "
                                 f"of {idle} uA")

            # The charge bends where the longer pulse changes from dn to up (zero error), so a root
            # found across that bend from its points is only the next guess.
            near = min(abs(error - root) for error, _ in points)
            same_side = all((error >= 0) == (root >= 0) for error, _ in points[-2:])
            if near <= EQUILIBRIUM_REACH_PS and (same_side or bracketed_root(points) is not None):
                break
            guess = root
        else:
            raise MeasurementError(f"no zero of the pump's charge at code {code} ({self.end} end, seed {self.seeded.seed}) "
                                   f"within {EQUILIBRIUM_RUNS} runs: {points}")
        with self.lock:
            self.reset_ps = float(np.mean([charge.reset_ps for charge in charges]))
            self.deviation_ps = root - balance_error_ps(trim_ratio(code), self.reset_ps)
        return root


@dataclass
class Step:
    code: int
    balance_ps: float
    crossings: object
    static_error_ps: float
    simulated: bool
    reference_ns: float


@dataclass
class Outcome:
    case: Case
    seed: int
    visited: list
    code: object
    steps: dict
    unbalanced: str


def skew_at(runs, reference_ns):
    """Converters' skew (ps) expected at a reference edge time, from a line through the runs so far.

    With one run, or runs too close together for a slope, the skew falls one for one as the
    reference moves later.
    """
    times = np.array([time for time, _ in runs])
    skews = np.array([skew for _, skew in runs])
    slope = -1e3
    if times.size >= 2 and np.ptp(times) * 1e3 >= 1.0:
        slope = float(np.polyfit(times, skews, 1)[0])
    nearest = int(np.argmin(np.abs(times - reference_ns)))
    return skews[nearest] + slope * (reference_ns - times[nearest])


def trim_case(corner, case, seeded, warm, vbn, balance):
    """The detector-driven search of one case and seed, each step at its code's equilibrium.

    A step whose expected converter skew at its own balance lies beyond the margin is decided from the
    skew without a run of the open ring. The first code, every code near the detector's switching point and the chosen code
    are run, and the first and the chosen code are run once more with sel held on the ring pair.
    """
    errors, skews, steps = [], [], {}

    def reference_for(error_ps):
        """Reference edge time for a PFD error, on a line through the injected runs so far."""
        if not errors:
            return warm.replaced_ns + REFERENCE_GUESS_NS + error_ps * 1e-3
        times = np.array([time for time, _ in errors])
        measured = np.array([error for _, error in errors])
        slope = 1e3
        if times.size >= 2 and np.ptp(times) * 1e3 >= 1.0:
            slope = float(np.polyfit(times, measured, 1)[0])
        nearest = int(np.argmin(np.abs(measured - error_ps)))
        return times[nearest] + (error_ps - measured[nearest]) / slope

    def injected(reference_ns, tag):
        found = open_ring_run(corner, case, seeded, warm, vbn, reference_ns, True, tag)
        errors.append((reference_ns, found.pfd_error_ps))
        if math.isfinite(found.skew_ps):
            skews.append((reference_ns, found.skew_ps))
        return found

    def run(code):
        balance_ps = balance(code)
        reference_ns = reference_for(balance_ps)
        for attempt in range(EQUILIBRIUM_RUNS):
            found = injected(reference_ns, f"c{code}_{attempt}")
            miss_ps = balance_ps - found.pfd_error_ps
            if abs(miss_ps) <= EQUILIBRIUM_TOLERANCE_PS:
                break
            reference_ns = reference_for(balance_ps)
        else:
            raise MeasurementError(f"{case.name}, seed {seeded.seed}: the PFD error stays {miss_ps:+.2f} ps from "
                                   f"code {code}'s equilibrium")
        if abs(found.skew_ps) > DECISION_MARGIN_PS and found.early != (found.skew_ps < 0):
            raise MeasurementError(f"{case.name}, seed {seeded.seed}, code {code}: the detector reads "
                                   f"{'early' if found.early else 'late'} at a skew of {found.skew_ps:+.2f} ps, so its "
                                   f"skew cannot stand in for its decision")
        steps[code] = Step(code, balance_ps, found, math.nan, True, reference_ns)
        print(f"injection: {case.name} seed {seeded.seed} code {code}: balance {balance_ps:+.2f} ps at the PFD, "
              f"offset {found.offset_ps:+.2f} ps at the mux, skew {found.skew_ps:+.2f} ps, "
              f"{'early' if found.early else 'late'}", file=sys.stderr, flush=True)
        return found.early

    def read(code):
        if code != TRIM_START and skews:
            balance_ps = balance(code)
            expected = skew_at(skews, reference_for(balance_ps))
            if abs(expected) > DECISION_MARGIN_PS:
                steps.setdefault(code, Step(code, balance_ps, None, math.nan, False, math.nan))
                print(f"injection: {case.name} seed {seeded.seed} code {code}: balance {balance_ps:+.2f} ps at the PFD, "
                      f"expected skew {expected:+.2f} ps, {'early' if expected < 0 else 'late'} without a run",
                      file=sys.stderr, flush=True)
                return bool(expected < 0)
        return run(code)

    try:
        visited, code = search_codes(read, TRIM_START, TRIM_BITS)
        if code not in steps or not steps[code].simulated:
            run(code)
    except Unbalanced as error:
        print(f"injection: {case.name} seed {seeded.seed}: {error}", file=sys.stderr, flush=True)
        return Outcome(case, seeded.seed, [], None, steps, str(error))

    # hold sel on the ring pair with the reference at the same time, for the mux's own crossing
    # The injected crossing is then moved along the runs' line by the run's small miss of the
    # balance, which the tolerance allows.
    outputs = [(step.crossings.pfd_error_ps, step.crossings.output * 1e12) for step in steps.values() if step.simulated]
    for kept in sorted({TRIM_START, code}):
        step = steps[kept]
        own = open_ring_run(corner, case, seeded, warm, vbn, step.reference_ns, False, f"own{kept}")
        near = [(error, output) for error, output in outputs if abs(error - step.balance_ps) <= OUTPUT_FIT_PS]
        slope = 0.0
        if len(near) >= 2 and np.ptp([error for error, _ in near]) >= 0.5:
            slope = float(np.polyfit(*zip(*near), 1)[0])
        miss_ps = step.balance_ps - step.crossings.pfd_error_ps
        step.static_error_ps = (step.crossings.output - own.output) * 1e12 + slope * miss_ps
        print(f"injection: {case.name} seed {seeded.seed} code {kept}: static error {step.static_error_ps:+.2f} ps",
              file=sys.stderr, flush=True)
    return Outcome(case, seeded.seed, visited, code, steps, "")


# Priority below the whole-loop runs, which set the sign-off run's length
BENCH_NICENESS = 10


def main():
    corner = Corner.from_environment("injection")

    # yield the cores to the whole-loop runs, which set the sign-off run's length
    os.nice(BENCH_NICENESS)
    seeds = int(os.environ.get("INJECTION_SEEDS", CI_SEEDS))
    if seeds < 2:
        raise SystemExit("injection: a spread over seeds needs INJECTION_SEEDS of 2 or more")
    runs_at_once = min(PARALLEL_RUNS, int(os.environ.get("INJECTION_PARALLEL_RUNS", PARALLEL_RUNS)))
    if corner.name not in BANDS:
        raise SystemExit(f"injection: no band is set for corner {corner.name}")
    subcircuits = parse_subcircuits(corner.netlist.read_text())
    missing = [block for block in BLOCKS if block not in subcircuits]
    if missing:
        raise SimulationError(f"the netlist lacks {', '.join(missing)}")
    cases = [Case(ratio, end, BANDS[corner.name][ratio]) for ratio in RATIOS for end in ENDS]

    # draw the mismatch of every seed
    nominal = seeded_netlist(subcircuits, None)
    drawn = {seed: seeded_netlist(subcircuits, seed) for seed in range(FIRST_SEED, FIRST_SEED + seeds)}
    for seed, seeded in drawn.items():
        values = seeded.draw.values
        shown = ", ".join(f"{path} {values[path] * 1e3:+.2f}" for path in EXAMPLE_DEVICES)
        print(f"injection: seed {seed}: {len(values)} transistors, delvtrand (mV) {shown}", file=sys.stderr)

    # warm every case from rest
    with concurrent.futures.ThreadPoolExecutor(runs_at_once) as pool:
        vbn = dict(zip(cases, pool.map(lambda case: replica_vbn(corner, case), cases)))
        warm = dict(zip(cases, pool.map(lambda case: warm_start(corner, case, nominal, vbn[case]), cases)))
    print(f"injection: warm runs done, {USAGE.cpu_s:.0f} CPU s so far", file=sys.stderr, flush=True)

    # search every case and seed
    balances = {(end, seed): PumpBalance(corner, end, drawn[seed]) for end in ENDS for seed in drawn}
    jobs = [(case, seed) for case in cases for seed in drawn]
    with concurrent.futures.ThreadPoolExecutor(runs_at_once) as pool:
        futures = {pool.submit(trim_case, corner, case, drawn[seed], warm[case], vbn[case], balances[case.end, seed]):
                   (case, seed) for case, seed in jobs}
        try:
            outcomes = {futures[future]: future.result() for future in concurrent.futures.as_completed(futures)}
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    # figures of each case
    trimmed, untrimmed, rails, unbalanced = {}, {}, 0, 0
    for case in cases:
        results = [outcomes[case, seed] for seed in drawn]
        balanced = [result for result in results if not result.unbalanced]
        unbalanced += len(results) - len(balanced)
        trimmed[case.name] = [result.steps[result.code].static_error_ps for result in balanced]
        untrimmed[case.name] = [result.steps[TRIM_START].static_error_ps for result in balanced]
        rails += sum(result.code in (0, TRIM_CODES) for result in balanced)
        for result in balanced:
            path = " ".join(f"{code}{'e' if early else 'l'}{'' if result.steps[code].simulated else '*'}"
                            for code, early in result.visited)
            print(f"injection: {case.name} seed {result.seed}: reads {path}, code {result.code}", file=sys.stderr)
            print(f"code_{case.name}_s{result.seed} = {result.code}")
            print(f"static_{case.name}_s{result.seed}_ps = {result.steps[result.code].static_error_ps:.3f}")
            print(f"untrimmed_{case.name}_s{result.seed}_ps = {result.steps[TRIM_START].static_error_ps:.3f}")
        if len(balanced) < 2:
            continue
        for label, values in (("static", trimmed[case.name]), ("untrimmed", untrimmed[case.name])):
            mean, sigma, figure = seed_statistics(values)
            print(f"{label}_{case.name}_mean_ps = {mean:.3f}")
            print(f"{label}_{case.name}_sigma_ps = {sigma:.3f}")
            print(f"{label}_{case.name}_3sigma_ps = {figure:.3f}")
    decided = [outcome.steps[code].simulated for outcome in outcomes.values() for code, _ in outcome.visited]
    print(f"seeds = {len(drawn)}")
    print(f"unbalanced = {unbalanced}")
    print(f"trim_on_rail = {rails}")

    # A seed without a balance leaves its case's spread unknown, so the rows' figures are given only
    # when every seed balanced, and the figures over the balanced seeds go under their own names.
    counted = {name: values for name, values in trimmed.items() if len(values) >= 2}
    if counted:
        worst_trimmed = worst_case(counted)
        worst_untrimmed = worst_case({name: untrimmed[name] for name in counted})
        print(f"injection: worst after trim {worst_trimmed[0]}, before trim {worst_untrimmed[0]}", file=sys.stderr)
        print(f"trimmed_balanced_3sigma_ps = {worst_trimmed[1]:.3f}")
        print(f"untrimmed_balanced_3sigma_ps = {worst_untrimmed[1]:.3f}")
    if unbalanced:
        print(f"injection: {unbalanced} seed and case pairs have no pump balance, so trimmed_3sigma_ps and "
              f"untrimmed_3sigma_ps are not given", file=sys.stderr)
    else:
        print(f"trimmed_3sigma_ps = {worst_trimmed[1]:.3f}")
        print(f"untrimmed_3sigma_ps = {worst_untrimmed[1]:.3f}")
    print(f"decisions_run = {sum(decided)}")
    print(f"decisions_from_skew = {len(decided) - sum(decided)}")
    print(f"runs = {USAGE.runs}")
    print(f"cpu_s = {USAGE.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"injection: {error}")
