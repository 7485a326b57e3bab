#!/usr/bin/env python3
# Injection realignment and vctrl dip bench

import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.waveform import Waveform  # noqa: E402

FREF = 250e6
RATIO = 12
CORE_FILE = ROOT / "circuits" / "mdll_core.sp"
BANDS = range(8)

# hold1, hold0 of each window end, and its tap on the pump's ladder as a share of vdd
ENDS = {"fast": (1, 1, 1 - 7.334 / 11.667), "slow": (1, 0, 1 - 6.0 / 11.667)}

# Reference offsets from the ring's own edge at the PFD (ps), one a reference cycle
OFFSETS_PS = (-15.0, 15.0, -5.0)

# The next fb edge comes this much before N ring periods after an injected edge, which the
# placement of the later reference edges allows for (ps).
INJECTED_OFFSET_PS = -10.0

# The divider leaves reset on this clk rising edge, so fb follows it by the fb gates' delay.
FIRST_FB_EDGE = 12

RELEASE_NS = 0.1
PRESET_NS = 0.9
PROBE_NS = 1.5
PROBE_HIGH_NS = 0.7
PROBE_STOP_NS = 3.4
EDGE_PS = 15.0
MAX_STEP_PS = 2.0
SETTLE_CYCLES = 4
BASELINE_NS = 0.5
DIP_WINDOW_NS = (-0.05, 0.35)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @staticmethod
    def from_environment():
        try:
            return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                          Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]).resolve())
        except KeyError as missing:
            raise SystemExit(f"kappa: {missing} is not set; run this bench through signoff") from None


class SimulationError(RuntimeError):
    """An ngspice run that failed or measured nothing."""


def simulate(corner, name, body):
    """Run one deck in the corner's folder and return its log text."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* cistern-edge {name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{body}\n.end\n")
    print(f"kappa: running {name} at {corner.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|failed!|=\s*failed", line)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'}); see {log}")
    return text


def cpu_seconds(log):
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise SimulationError("a log has no analysis time")
    return float(found[1])


def driver(name, source, output):
    """Two transistor inverters between a bench source and a block input."""
    return [
        f"R{name} {source} {name}_a 200",
        f"N{name}_n1 {name}_b {name}_a 0 0 nmos_rvt l=20n nfin=3",
        f"N{name}_p1 {name}_b {name}_a vdd vdd pmos_rvt l=20n nfin=3",
        f"N{name}_n2 {output} {name}_b 0 0 nmos_rvt l=20n nfin=3",
        f"N{name}_p2 {output} {name}_b vdd vdd pmos_rvt l=20n nfin=3",
        f"C{name}_a {name}_a 0 {{wire_cap}}",
        f"C{name}_b {name}_b 0 {{wire_cap}}",
        f"C{name}_out {output} 0 {{wire_cap}}",
    ]


def pwl(points):
    return " ".join(f"{time:.6f}n {{{level}*vdd}}" for time, level in points)


def reference_source(rising_ns, high_ns):
    """The reference as PWL pulses, each high for its own time."""
    points = [(0.0, 0)]
    for edge, high in zip(rising_ns, high_ns):
        points += [(edge, 0), (edge + EDGE_PS * 1e-3, 1), (edge + high, 1), (edge + high + EDGE_PS * 1e-3, 0)]
    return [f"Vref ref_src 0 PWL({pwl(points)})"]


def code_sources(band, hold):
    """Static codes and enables, each through a source resistance; the PFD is held reset."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (64 >> bit) & 1 for bit in range(7)}
    levels |= {"nsel0": 0, "nsel1": 0, "hold1": hold[0], "hold0": hold[1], "bias_en": 1, "inj_en": 1, "pfd_rst": 1}
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {{{level}*vdd}}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    return lines


def release_source():
    """div_en rises through a driver, so the divider starts early in the run."""
    points = [(0.0, 0), (RELEASE_NS, 0), (RELEASE_NS + EDGE_PS * 1e-3, 1)]
    return [f"Vdiv div_src 0 PWL({pwl(points)})"] + driver("drvdiv", "div_src", "div_en")


def pump_operating_point(corner, band, hold, level=None):
    """Node voltages of the pump at rest, with its output at the given level or, without one, where its hold
    switch puts it."""
    name = f"pump_op_b{band}_{hold[0]}{hold[1]}"
    output = f"Vout pump_out 0 {level:.6f}" if level is not None else "Rout pump_out 0 1e12"
    lines = ["Vsupply vdd 0 {vdd}", "Vup up 0 0", "Vup_b up_b 0 {vdd}", "Vdn dn 0 0", "Vdn_b dn_b 0 {vdd}",
             f"Vhold1 hold1 0 {{{hold[0]}*vdd}}", f"Vhold0 hold0 0 {{{hold[1]}*vdd}}", output]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{(64 >> bit) & 1}*vdd}}" for bit in range(7)]
    lines += ["Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              ".control", "set num_threads=1", "op", "print all", ".endc"]
    log = simulate(corner, name, "\n".join(lines))
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xpump\.[\w.]+)\s*=\s*(\S+)", log)}
    if len(found) < 10:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} pump nodes")
    return found


def replica_operating_point(corner, band, level):
    """Node voltages of the replica bias with vctrl at the level, so the ring starts at once."""
    name = f"replica_op_b{band}_{level * 1e3:.0f}"
    lines = ["Vsupply vdd 0 {vdd}", f"Vvctrl vctrl 0 {level:.6f}", "Ven en 0 {vdd}"]
    lines += [f"Vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(3)]
    lines += ["Xbias vctrl vbn band0 band1 band2 en vdd 0 replica_bias", ".control", "set num_threads=1", "op", "print all", ".endc"]
    log = simulate(corner, name, "\n".join(lines))
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xbias\.[\w.]+|vbn)\s*=\s*(\S+)", log)}
    if "vbn" not in found or len(found) < 5:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} replica nodes")
    return found


CORE = ("Xcore ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
        "nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd 0 mdll_core")
SAVED = ["xcore.ref_pfd", "xcore.fb", "xcore.clk", "xcore.vctrl", "ref_in", "xcore.xref.ref_clk"]


def core_deck(corner, band, hold, level, start, rising_ns, high_ns, stop_ns, wave):
    """The whole core with its bench around it, vctrl preset to the level and the pump and replica from their own
    operating points."""
    vectors = " ".join(f"v({name})" for name in SAVED)
    start = start | {"xref.vbn_ref": start["vbn"]}
    start = " ".join(f"v(xcore.{node})={value:.6f}" for node, value in start.items())
    lines = [f".include \"{CORE_FILE}\"", "Vsupply vdd 0 {vdd}"]
    lines += reference_source(rising_ns, high_ns) + driver("drvref", "ref_src", "ref_in")
    lines += code_sources(band, hold) + release_source()
    lines += [CORE, "Cload clk_out 0 20f",
              "Nearly_n early_b early 0 0 nmos_rvt l=20n nfin=2", "Nearly_p early_b early vdd vdd pmos_rvt l=20n nfin=2",
              "Cearly early_b 0 {wire_cap}",
              # Hold vctrl on the level while the ring and the replica start, which would otherwise kick it by
              # several mV, then let go well before the first measured edge.
              f"Vpreset preset 0 {level:.6f}",
              f"Vpreset_on preset_on 0 PWL(0 1 {PRESET_NS}n 1 {PRESET_NS + 0.01}n 0)",
              "Spreset xcore.vctrl preset preset_on 0 preset_switch",
              ".model preset_switch sw vt=0.5 vh=0 ron=10 roff=1e14",
              f".ic v(vdd)={corner.vdd:.4f} v(xcore.vctrl)={level:.6f} v(xcore.pump_out)={level:.6f} "
              f"v(xcore.xref.vctrl_ref)={level:.6f} v(xcore.s1p)={corner.vdd:.4f}",
              f".ic {start}",
              ".options method=trap klu",
              ".control", "set num_threads=1", "set numdgt=12", f"save {vectors}",
              f"tran 0.5p {stop_ns:.4f}n 0 {MAX_STEP_PS}p uic",
              f"wrdata {wave} {vectors}", "rusage all", ".endc"]
    return "\n".join(lines)


def read_wave(path):
    """wrdata columns as a Waveform; a repeated last time point, which ngspice writes at the stop time, is dropped."""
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


def dips_mv(wave, edges_s, period_s):
    """vctrl's drop at each edge (mV), below the trough of the ring-rate ripple over the ring cycle that ends
    0.5 ns before the edge, so the ripple itself is no dip."""
    found = []
    for edge in edges_s:
        cycle = (wave.time >= edge - BASELINE_NS * 1e-9 - period_s) & (wave.time <= edge - BASELINE_NS * 1e-9)
        if not cycle.any():
            raise MeasurementError(f"no vctrl samples before the edge at {edge * 1e9:.3f} ns")
        before = wave["xcore.vctrl"][cycle].min()
        near = (wave.time >= edge + DIP_WINDOW_NS[0] * 1e-9) & (wave.time <= edge + DIP_WINDOW_NS[1] * 1e-9)
        if not near.any():
            raise MeasurementError(f"no vctrl samples near the edge at {edge * 1e9:.3f} ns")
        found.append((before - wave["xcore.vctrl"][near].min()) * 1e3)
    return found


@dataclass(frozen=True)
class Probe:
    first_fb_ns: float
    period_ns: float
    path_ns: float
    dips_mv: tuple
    cpu_s: float


def probe(corner, band, end):
    """Idle pump: the ring's period, the reference path's delays and the dips at a reference pulse that the mux does
    not take. The first fb edge is predicted from the clk edges, which saves the run up to it."""
    level = ENDS[end][2] * corner.vdd
    start = pump_operating_point(corner, band, (0, 0), level) | replica_operating_point(corner, band, level)
    name = f"probe_b{band}_{end}"
    wave_path = corner.folder / f"{name}.txt"
    log = simulate(corner, name, core_deck(corner, band, (0, 0), level, start, [PROBE_NS], [PROBE_HIGH_NS], PROBE_STOP_NS,
                                           wave_path))
    wave = read_wave(wave_path)
    clk = rising(wave, "xcore.clk", corner.vdd)
    steady = clk[SETTLE_CYCLES:]
    if steady.size < 3:
        raise SimulationError(f"{name}: only {clk.size} ring cycles by {PROBE_STOP_NS} ns")
    period = (steady[-1] - steady[0]) / (steady.size - 1)

    # delays of the probe edge to the PFD, and of the fb gates' copy
    reference = rising(wave, "xcore.ref_pfd", corner.vdd)
    reference = reference[reference > PROBE_NS * 1e-9]
    converted = rising(wave, "xcore.xref.ref_clk", corner.vdd)
    converted = converted[converted > PROBE_NS * 1e-9]
    source = rising(wave, "ref_in", corner.vdd)
    source = source[source > PROBE_NS * 1e-9]
    if reference.size == 0 or converted.size == 0 or source.size == 0:
        raise SimulationError(f"{name}: the probe edge did not reach ref_pfd")
    gates = reference[0] - converted[0]
    first_fb = steady[-1] + (FIRST_FB_EDGE - (clk.size - 1)) * period + gates

    falling = crossings(wave.time, wave["ref_in"], corner.vdd / 2, "falling")
    dips = dips_mv(wave, [source[0], falling[falling > source[0]][0]], period)
    return Probe(first_fb * 1e9, period * 1e9, (reference[0] - PROBE_NS * 1e-9) * 1e9, tuple(dips), cpu_seconds(log))


@dataclass(frozen=True)
class Realignment:
    kappa: float
    errors_ps: tuple
    next_ps: tuple
    dips_mv: tuple
    cpu_s: float


def realign(corner, band, end, found):
    """Held vctrl: reference edges at the chosen offsets, and kappa from the next fb edges."""
    hold1, hold0, share = ENDS[end]
    level = share * corner.vdd
    start = pump_operating_point(corner, band, (hold1, hold0), level) | replica_operating_point(corner, band, level)
    name = f"kappa_b{band}_{end}"
    wave_path = corner.folder / f"{name}.txt"
    cycle = RATIO * found.period_ns
    offsets = np.array(OFFSETS_PS) * 1e-3

    # start at the first fb edge that comes well after the probe pulse, which a fast ring reaches first
    first = found.first_fb_ns
    while first - found.path_ns + offsets[0] < PROBE_NS + PROBE_HIGH_NS + BASELINE_NS:
        first += cycle
    fb = first + np.concatenate(([0], np.cumsum(offsets[:-1] + cycle + INJECTED_OFFSET_PS * 1e-3)))
    rising_ns = fb + offsets - found.path_ns
    stop = rising_ns[-1] + cycle + found.path_ns + 0.15
    log = simulate(corner, name, core_deck(corner, band, (hold1, hold0), level, start, [PROBE_NS, *rising_ns],
                                           [PROBE_HIGH_NS] + [cycle / 2] * len(rising_ns), stop, wave_path))
    wave = read_wave(wave_path)
    reference = rising(wave, "xcore.ref_pfd", corner.vdd)
    reference = reference[reference > rising_ns[0] * 1e-9]
    fb_edges = rising(wave, "xcore.fb", corner.vdd)
    if reference.size < len(OFFSETS_PS) or fb_edges.size < len(OFFSETS_PS) + 1:
        raise SimulationError(f"{name}: {reference.size} reference and {fb_edges.size} fb edges")

    if abs(fb_edges[0] * 1e9 - found.first_fb_ns) > found.period_ns / 8:
        raise SimulationError(f"{name}: the first fb edge came at {fb_edges[0] * 1e9:.3f} ns, "
                              f"not at {found.first_fb_ns:.3f} ns as the probe predicted")

    # pair each reference edge with the fb edges before and after it
    # vctrl settles by about 1 mV on the hold after the preset lets go, so each next fb edge is taken
    # against N of the ring periods that follow the injection once its own disturbance has passed.
    clk = rising(wave, "xcore.clk", corner.vdd)
    errors, following = [], []
    for edge in reference[:len(OFFSETS_PS)]:
        own = fb_edges[np.argmin(abs(fb_edges - edge))]
        after = fb_edges[fb_edges > own + cycle * 0.5e-9]
        if after.size == 0:
            raise SimulationError(f"{name}: no fb edge after the reference edge at {edge * 1e9:.3f} ns")
        steady = clk[(clk > edge + SETTLE_CYCLES * found.period_ns * 1e-9) & (clk < after[0])]
        if steady.size < 4:
            raise SimulationError(f"{name}: too few ring cycles after the reference edge at {edge * 1e9:.3f} ns")
        period = (steady[-1] - steady[0]) / (steady.size - 1)
        errors.append((edge - own) * 1e12)
        following.append((after[0] - edge - RATIO * period) * 1e12)
    if np.ptp(errors) < 10:
        raise MeasurementError(f"{name}: the offsets spread over only {np.ptp(errors):.1f} ps")
    kappa = np.polyfit(errors, following, 1)[0]
    source = rising(wave, "ref_in", corner.vdd)
    source = source[source > rising_ns[0] * 1e-9 - 0.1e-9]
    falling = crossings(wave.time, wave["ref_in"], corner.vdd / 2, "falling")
    falling = falling[falling > source[0]]
    dips = dips_mv(wave, [*source[:len(OFFSETS_PS)], *falling[:len(OFFSETS_PS) - 1]], found.period_ns * 1e-9)
    return Realignment(float(kappa), tuple(errors), tuple(following), tuple(dips), cpu_seconds(log))


def measure_band(corner, band):
    results = {}
    for end in ENDS:
        found = probe(corner, band, end)
        results[end] = (found, realign(corner, band, end, found))
        print(f"kappa: band {band}, {end} end done", file=sys.stderr, flush=True)
    return results


def main():
    corner = Corner.from_environment()
    runs_at_once = int(os.environ.get("KAPPA_PARALLEL_RUNS", len(BANDS)))
    with concurrent.futures.ThreadPoolExecutor(runs_at_once) as pool:
        runs = dict(zip(BANDS, pool.map(lambda band: measure_band(corner, band), BANDS)))

    # kappa of every band and window end, with the points it was fitted to
    worst, idle_dips, injected_dips, cpu = 0.0, [], [], 0.0
    for band, results in runs.items():
        for end, (found, result) in results.items():
            points = ", ".join(f"{error:+.1f} ps -> {after:+.1f} ps" for error, after in zip(result.errors_ps, result.next_ps))
            print(f"kappa: band {band}, {end} end: period {found.period_ns * 1e3:.2f} ps, "
                  f"offset -> next fb less N periods: {points}",
                  file=sys.stderr)
            print(f"kappa_b{band}_{end} = {result.kappa:.4f}")
            worst = max(worst, abs(result.kappa))
            idle_dips += found.dips_mv
            injected_dips += result.dips_mv
            cpu += found.cpu_s + result.cpu_s
    print(f"kappa_max_abs = {worst:.4f}")

    # dips at the idle pulse and at the held runs' edges, the injected ones among them
    print(f"vctrl_dip_idle_mv = {max(idle_dips):.4f}")
    print(f"vctrl_dip_injected_mv = {max(injected_dips):.4f}")
    print(f"vctrl_dip_mv = {max(idle_dips + injected_dips):.4f}")
    print(f"analysis_elapsed_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"kappa: {error}")
