# Deck helpers shared by the benches

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.errors import MeasurementError

FREF = 250e6
T_REF = 1 / FREF

# Control window as shares of vdd, fast end first
# The pump's hold ladder divides vdd, so the window's ends follow the supply: vdd - 0.44 V at 0.7 V
# and vdd - 0.36 V at 0.735 V.
WINDOW_SHARES = (0.44 / 0.7, 0.36 / 0.735)


def window_below_vdd(vdd):
    """The window's ends in volts below vdd at a supply, fast end first, where the pump's ladder holds them."""
    return tuple(round(share * vdd, 4) for share in WINDOW_SHARES)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @staticmethod
    def from_environment(bench):
        try:
            return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                          Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]).resolve())
        except KeyError as missing:
            raise SystemExit(f"{bench}: {missing} is not set; run this bench through signoff") from None


@dataclass(frozen=True)
class Run:
    name: str
    log: str
    cpu_s: float


class SimulationError(RuntimeError):
    """An ngspice run that failed or measured nothing."""


def simulate(corner, name, body):
    """Run one deck in the corner's folder; returns its log and the CPU time it took."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* cistern-edge {name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{body}\n.end\n")
    print(f"loop: running {name} at {corner.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|failed!|=\s*failed", line)]
    if process.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {process.returncode}'}); see {log}")
    return Run(name, text, usage.ru_utime + usage.ru_stime)


def driver(name, source, output, fins=3):
    """Two transistor inverters between a bench source and a block input."""
    return [
        f"R{name} {source} {name}_a 200",
        f"N{name}_n1 {name}_b {name}_a 0 0 nmos_rvt l=20n nfin=3",
        f"N{name}_p1 {name}_b {name}_a vdd vdd pmos_rvt l=20n nfin=3",
        f"N{name}_n2 {output} {name}_b 0 0 nmos_rvt l=20n nfin={fins}",
        f"N{name}_p2 {output} {name}_b vdd vdd pmos_rvt l=20n nfin={fins}",
        f"C{name}_a {name}_a 0 {{wire_cap}}",
        f"C{name}_b {name}_b 0 {{wire_cap}}",
        f"C{name}_out {output} 0 {{wire_cap}}",
    ]


def pwl(points):
    return " ".join(f"{time:.6f}n {{{level}*vdd}}" for time, level in points)


def vector(name):
    return name if name.startswith("i(") else f"v({name})"


def initial_conditions(voltages):
    """.ic cards for (node, volts) pairs, eight to a card."""
    pairs = [f"v({node})={value:.9g}" for node, value in voltages]
    return [".ic " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]


def snapshot_commands(nodes):
    """Control lines that print the time and every node's voltage at the run's last point."""
    return ["let last = length(time) - 1", "print time[last]"] + [f"print v({node})[last]" for node in nodes]


def parse_snapshot(log, nodes, stop_ns):
    """Node voltages printed by snapshot_commands, checked for every node and for the stop time."""
    end = re.search(r"(?m)^time\[last\]\s*=\s*(\S+)", log)
    if not end:
        raise SimulationError("the snapshot's time was not printed")
    if abs(float(end[1]) * 1e9 - stop_ns) > 1e-3:
        raise SimulationError(f"the snapshot was taken at {float(end[1]) * 1e9:.4f} ns, not at {stop_ns:.4f} ns")
    found = {}
    for match in re.finditer(r"(?m)^v\(([^)\s]+)\)\[last\]\s*=\s*(\S+)\s*$", log):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SimulationError(f"the snapshot of {match[1]} reads {match[2]!r}") from None
    missing = [node for node in nodes if node not in found]
    if missing:
        raise SimulationError(f"the snapshot lacks {len(missing)} nodes, {missing[0]} first")
    if not all(math.isfinite(found[node]) for node in nodes):
        raise SimulationError("the snapshot holds a voltage that is not finite")
    return {node: found[node] for node in nodes}


def ring_average(time, signal, center_s, period_s):
    """Mean of a signal over one period centred on a time, clear of the ring-rate ripple."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    start, stop = center_s - period_s / 2, center_s + period_s / 2
    if not (period_s > 0 and time[0] <= start and stop <= time[-1]):
        raise MeasurementError(f"the average over {start:.4g} to {stop:.4g} s falls outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / period_s)


def header_parameters(text):
    """Numeric .param values of a deck's header, by name."""
    found = {}
    for match in re.finditer(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text):
        found[match[1].lower()] = spice_number(match[2])
    return found


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2.2p, 2k, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohm|[fhvas])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def element_value(expression, parameters):
    """Value of an element written as a number or {number*parameter*...}."""
    factors = expression.strip().strip("{}").split("*")
    value = 1.0
    for factor in factors:
        factor = factor.strip().lower()
        if factor in parameters:
            value *= parameters[factor]
        else:
            value *= spice_number(factor)
    return value


def filter_elements(netlist, parameters):
    """R, C1 and C2 of the loop_filter subcircuit at a corner (ohm, F, F).

    C1 is every capacitor on the input (pump) port, C2 every other capacitor, and R the
    resistors in series from input to output. Wire loads are left out.
    """
    block = re.search(r"(?ims)^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", netlist)
    if not block:
        raise MeasurementError("the netlist holds no loop_filter subcircuit")
    ports = block[1].split()
    if len(ports) < 2:
        raise MeasurementError("the loop_filter subcircuit has no input and output ports")
    source = ports[0].lower()
    resistance, c1, c2 = 0.0, 0.0, 0.0
    for line in block[2].splitlines():
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() not in "rc" or "wire_cap" in words[3]:
            continue
        try:
            value = element_value(words[3], parameters)
        except ValueError as error:
            raise MeasurementError(f"loop_filter: {error}") from None
        if words[0][0].lower() == "r":
            resistance += value
        elif source in (words[1].lower(), words[2].lower()):
            c1 += value
        else:
            c2 += value
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise MeasurementError(f"loop_filter: R, C1 or C2 not found (R {resistance:g}, C1 {c1:g}, C2 {c2:g})")
    return resistance, c1, c2


# ring with replica, reference buffer and its converters as loaded in the core
RING = [
    "Vband0 band0 0 0", "Vband1 band1 0 0", "Vband2 band2 0 0", "Vref ref_in 0 0", "Vsel sel 0 0", "Vselb sel_b 0 {vdd}",
    "Vbias bias_en 0 {vdd}",
    "Xbias vctrl vbn band0 band1 band2 bias_en vdd 0 replica_bias",
    "Xref ref_in ref_p ref_n ref_pfd vctrl vbn band0 band1 band2 vdd 0 ref_buffer",
    "Xmux s4n s4p ref_p ref_n sel sel_b s1p s1n vctrl vbn band0 band1 band2 vdd 0 mux_stage",
    "Xstage2 s1p s1n s2p s2n vctrl vbn band0 band1 band2 vdd 0 delay_stage",
    "Xstage3 s2p s2n s3p s3n vctrl vbn band0 band1 band2 vdd 0 delay_stage",
    "Xstage4 s3p s3n s4p s4n vctrl vbn band0 band1 band2 vdd 0 delay_stage",
    "Xclk s4n s4p clk vdd 0 ring_to_cmos", "Xtap1 s1p s1n tap1 vdd 0 ring_to_cmos", "Xtap2 s2p s2n tap2 vdd 0 ring_to_cmos",
    "Xtap4 s4n s4p tap4 vdd 0 ring_to_cmos", "Xtapr ref_p ref_n tapr vdd 0 ring_to_cmos",
    "Ntap_n tapl clk 0 0 nmos_rvt l=20n nfin=4", "Ntap_p tapl clk vdd vdd pmos_rvt l=20n nfin=4", "Ctapl tapl 0 {wire_cap}",
]


@dataclass(frozen=True)
class Usage:
    cpu_s: float
    points: int
    iterations: int


def run_usage(run):
    """CPU time, time points and Newton iterations of a transient run."""
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", run.log)
    iterations = re.search(r"(?m)^\s*Transient iterations\s*=\s*(\d+)", run.log)
    if not (points and iterations):
        raise SimulationError(f"{run.name}: the log holds no rusage figures")
    return Usage(run.cpu_s, int(points[1]), int(iterations[1]))


def combined_usage(runs):
    usages = [run_usage(run) for run in runs]
    return Usage(sum(usage.cpu_s for usage in usages), sum(usage.points for usage in usages),
                 sum(usage.iterations for usage in usages))
