#!/usr/bin/env python3
# Whole-loop bench on transistors
"""Runs the MDLL core on transistors at one corner, N = 12, 14 and 16 side by side.

Each run starts from a preset band, vctrl and trim code with a phase error, settles, and
takes a 20 ps reference phase step. The N = 16 run also gives the spur and the power.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.lock import cycle_inputs, judge_lock  # noqa: E402
from measure.spur import reference_spur  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

FREF = 250e6
T_REF = 1 / FREF
RATIOS = (12, 14, 16)
NSEL = {12: (0, 0), 14: (1, 0), 16: (0, 1)}

# Control window below vdd, fast end first
WINDOW_BELOW_VDD = (0.44, 0.36)

# Pump trim law: up current = down current * (TRIM_LOW + code * (TRIM_HIGH - TRIM_LOW) / TRIM_CODES)
TRIM_LOW, TRIM_HIGH, TRIM_CODES = 0.70, 1.45, 127

SETTLE_CYCLES = 15
STEP_CYCLES = 4
STEP_PS = 20.0
START_ERROR_PS = 10.0
RELEASE_NS = 1.0
PROBE_AFTER_FB_NS = 0.15
EDGE_PS = 15.0
MAX_STEP_PS = 1.0
SPUR_CYCLES = 8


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
            raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None


@dataclass(frozen=True)
class Setup:
    ratio: int
    band: int
    vctrl: float
    trim: int = 64
    pump_start: tuple = ()
    first_reference_ns: float = 0.0
    step_cycle: int = SETTLE_CYCLES
    cycles: int = SETTLE_CYCLES + STEP_CYCLES


class SimulationError(RuntimeError):
    """An ngspice run that failed or measured nothing."""


def simulate(corner, name, body):
    """Run one deck in the corner's folder and return its log text."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* cistern-edge {name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{body}\n.end\n")
    print(f"loop: running {name} at {corner.name}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN|failed!|=\s*failed", line)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'}); see {log}")
    return text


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


def code_sources(setup):
    """Static codes and enables, each through a source resistance."""
    levels = {f"band{bit}": (setup.band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (setup.trim >> bit) & 1 for bit in range(7)}
    levels |= {"nsel0": NSEL[setup.ratio][0], "nsel1": NSEL[setup.ratio][1], "hold0": 0, "hold1": 0, "bias_en": 1, "inj_en": 1}
    lines = []
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_src 0 {{{level}*vdd}}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    return lines


def release_sources(release_ns):
    """div_en rises and pfd_rst falls together, just after a reference edge, through drivers."""
    lines = []
    for name, node, before, after in (("div", "div_en", 0, 1), ("rst", "pfd_rst", 1, 0)):
        points = [(0.0, before), (release_ns, before), (release_ns + EDGE_PS * 1e-3, after)]
        lines += [f"V{name} {name}_src 0 PWL({pwl(points)})"] + driver(f"drv{name}", f"{name}_src", node)
    return lines


def reference_edges(setup, cycles):
    """Rising-edge times of the reference (ns), with the phase step applied."""
    times = setup.first_reference_ns + T_REF * 1e9 * np.arange(cycles)
    times[setup.step_cycle:] += STEP_PS * 1e-3
    return times


def reference_source(edges_ns):
    """The reference as a PWL square wave, low before its first rising edge."""
    points = [(0.0, 0)]
    half = T_REF * 1e9 / 2
    for edge in edges_ns:
        points += [(edge, 0), (edge + EDGE_PS * 1e-3, 1), (edge + half, 1), (edge + half + EDGE_PS * 1e-3, 0)]
    return [f"Vref ref_src 0 PWL({pwl(points)})"]


CORE = ("Xcore ref_in clk_out early band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
        "nsel0 nsel1 hold0 hold1 bias_en div_en inj_en pfd_rst vdd 0 mdll_core")
SAVED = ["xcore.ref_pfd", "xcore.fb", "xcore.clk", "xcore.vctrl", "xcore.ref_p", "xcore.ref_n", "xcore.s4p", "xcore.s4n",
         "xcore.up", "xcore.dn", "clk_out", "i(vsupply)"]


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
    log = simulate(corner, name, "\n".join(lines))
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(xpump\.[\w.]+)\s*=\s*(\S+)", log)}
    if len(found) < 10:
        raise SimulationError(f"{name}: the operating point printed only {len(found)} pump nodes")
    return found


def loop_deck(corner, setup, stop_ns, reference_ns, wave):
    """The whole core with its bench around it."""
    pump = " ".join(f"v(xcore.{node})={value:.6f}" for node, value in setup.pump_start)
    vectors = " ".join(name if name.startswith("i(") else f"v({name})" for name in SAVED)
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}"]
    lines += reference_source(reference_ns) + driver("drvref", "ref_src", "ref_in")
    lines += code_sources(setup) + release_sources(RELEASE_NS)
    lines += [CORE, "Cload clk_out 0 20f",
              "Nearly_n early_b early 0 0 nmos_rvt l=20n nfin=2", "Nearly_p early_b early vdd vdd pmos_rvt l=20n nfin=2",
              "Cearly early_b 0 {wire_cap}",
              # Start from the preset voltages, not an operating point, which the ring and the servos leave undefined.
              f".ic v(vdd)={corner.vdd:.4f} v(xcore.vctrl)={setup.vctrl:.5f} v(xcore.pump_out)={setup.vctrl:.5f} "
              f"v(xcore.s1p)={corner.vdd:.4f}",
              f".ic {pump}",
              ".options method=trap",
              ".control", "set num_threads=1", "set numdgt=12", f"save {vectors}",
              f"tran 0.5p {stop_ns:.4f}n 0 {MAX_STEP_PS}p uic",
              f"wrdata {wave} {vectors}", "rusage all", ".endc"]
    return "\n".join(lines)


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


def preset_phase(corner, setup):
    """Short run up to the first fb edge: the reference's timing, the PFD's reset delay and the trim code.

    One reference edge just after the first fb edge gives the reference path's delays and the
    reset delay (the up pulse). The mux sees the reference pair's crossing later than the PFD
    sees the reference by one path delay, and the ring pair's crossing earlier than fb by another.
    Their difference is the PFD error that puts the injected edge on the ring's own edge.
    """
    name = f"preset_n{setup.ratio}"
    wave = corner.folder / f"{name}.txt"
    vdd = corner.vdd
    probe = RELEASE_NS + 1e9 / FREF + 0.25
    setup = replace(setup, pump_start=tuple(pump_operating_point(corner, setup).items()))

    # place the probe edge after the first fb edge, once more if the guess was early
    for _ in range(2):
        simulate(corner, name, loop_deck(corner, setup, probe + 0.6, [probe], wave))
        data = read_wrdata(wave, SAVED)
        fb = rising(data, "xcore.fb", vdd, count=1)[0]
        if fb * 1e9 < probe - 0.05:
            break
        probe = fb * 1e9 + PROBE_AFTER_FB_NS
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
    pump = replace(setup, trim=code)
    pump = tuple(pump_operating_point(corner, pump).items())

    # put the first reference edge START_ERROR_PS after the first fb edge
    first = fb * 1e9 + START_ERROR_PS * 1e-3 - (reference * 1e9 - probe)
    return replace(setup, first_reference_ns=first, trim=code, pump_start=pump), reset_ps, path_ps


def run_loop(corner, setup, name):
    """One settling run with the phase step; returns its waveforms and log."""
    edges = reference_edges(setup, setup.cycles + 1)
    wave = corner.folder / f"{name}.txt"
    log = simulate(corner, name, loop_deck(corner, setup, edges[-1] + 0.3, edges, wave))
    return read_wrdata(wave, SAVED), log


def analyse(corner, setup, data, reset_ps):
    """Lock verdict before the step, loop gain from the step, and the mux static error in lock."""
    vdd = corner.vdd
    references = rising(data, "xcore.ref_pfd", vdd, count=setup.cycles)
    fb = rising(data, "xcore.fb", vdd, count=setup.cycles)
    ring = rising(data, "xcore.clk", vdd, count=setup.cycles * setup.ratio)
    half_ring = 0.5 / (setup.ratio * FREF)
    inputs = cycle_inputs(references, fb, ring, data.time, data["xcore.vctrl"], count_offset=-half_ring)
    before = setup.step_cycle
    verdict = judge_lock(inputs.errors_ps[:before], inputs.vctrl[:before], inputs.ring_cycles[:before], setup.ratio,
                         trim_reach_ps(reset_ps))

    # loop gain per reference cycle from the step's decay
    settled = inputs.errors_ps[before - 10:before].mean()
    decay = inputs.errors_ps[before:before + STEP_CYCLES] - settled
    gain = float(np.median(1 - decay[1:4] / decay[:3]))

    # static error at the mux: the reference pair's crossing against the ring pair's
    reference_pair = differential_crossings(data.time, data["xcore.ref_p"], data["xcore.ref_n"], "rising")
    ring_pair = differential_crossings(data.time, data["xcore.s4n"], data["xcore.s4p"], "rising")
    errors = []
    for edge in references[before - 10:before]:
        near_reference = reference_pair[np.argmin(abs(reference_pair - edge))]
        near_ring = ring_pair[np.argmin(abs(ring_pair - near_reference))]
        errors.append((near_reference - near_ring) * 1e12)
    return verdict, gain, float(np.mean(errors)), inputs


def power_mw(data, vdd, start_s, stop_s):
    window = (data.time >= start_s) & (data.time <= stop_s)
    current = np.trapezoid(data["i(vsupply)"][window], data.time[window]) / (data.time[window][-1] - data.time[window][0])
    return -current * vdd * 1e3


def ring_frequencies(corner, points, name="preset"):
    """Ring frequency (Hz) at each (band, vctrl below vdd), loaded as in the core, from short runs."""
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}",
             "Vvctrl vctrl_src 0 {vdd-0.38}", "Rvctrl vctrl_src vctrl 1meg", "Cvctrl vctrl vdd {2p*cap_scale}",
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
             ".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap", ".control", "set num_threads=1"]
    half = f"{corner.vdd / 2:.4f}"
    for index, (band, below) in enumerate(points):
        lines += [f"alter vband0 dc={(band & 1) * corner.vdd}", f"alter vband1 dc={(band >> 1 & 1) * corner.vdd}",
                  f"alter vband2 dc={(band >> 2 & 1) * corner.vdd}", f"alter vvctrl dc={corner.vdd - below:.5f}",
                  "tran 0.5p 4.5n 0 1p",
                  f"meas tran first when v(clk)={half} rise=3",
                  f"meas tran last when v(clk)={half} rise=9",
                  f"let ring_point_{index} = 6/(last-first)",
                  f"print ring_point_{index}", "destroy all"]
    lines += [".endc"]
    log = simulate(corner, name, "\n".join(lines))
    found = {}
    for index, point in enumerate(points):
        match = re.search(rf"(?m)^ring_point_{index}\s*=\s*(\S+)", log)
        if not match:
            raise SimulationError(f"{name}: no frequency for band {point[0]} at vdd-{point[1]} V")
        found[point] = float(match[1])
    return found


def preset(corner):
    """Band and vctrl for each N, from the ring's own frequency at both window ends."""
    def band_ends(band):
        return ring_frequencies(corner, [(band, below) for below in WINDOW_BELOW_VDD], name=f"preset_band{band}")

    found = {}
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        for ends in pool.map(band_ends, range(8)):
            found |= ends
    settings = {}
    for ratio in RATIOS:
        target = ratio * FREF
        fits = []
        for band in range(8):
            fast, slow = found[band, WINDOW_BELOW_VDD[0]], found[band, WINDOW_BELOW_VDD[1]]
            if slow <= target <= fast:
                share = np.log(target / slow) / np.log(fast / slow)
                vctrl = corner.vdd - WINDOW_BELOW_VDD[1] - share * (WINDOW_BELOW_VDD[0] - WINDOW_BELOW_VDD[1])
                fits.append((abs(share - 0.5), band, vctrl))
        if not fits:
            raise SimulationError(f"preset: no band reaches {target / 1e9:.2f} GHz at {corner.name}")
        _, band, vctrl = min(fits)
        settings[ratio] = Setup(ratio, band, vctrl)
        print(f"preset_band_n{ratio} = {band}")
        print(f"preset_vctrl_n{ratio} = {vctrl:.4f}")
    return settings


def settle(corner, setup):
    """Preset the phase and the trim, then run the loop."""
    setup, reset_ps, path_ps = preset_phase(corner, setup)
    data, log = run_loop(corner, setup, f"loop_n{setup.ratio}")
    return setup, reset_ps, path_ps, data, log


def main():
    corner = Corner.from_environment()
    settings = preset(corner)

    with concurrent.futures.ThreadPoolExecutor(len(RATIOS)) as pool:
        runs = dict(zip(RATIOS, pool.map(lambda ratio: settle(corner, settings[ratio]), RATIOS)))

    # judge each ratio; a run whose edges cannot be paired did not hold lock
    locked = 0
    for ratio, (setup, reset_ps, path_ps, data, log) in runs.items():
        print(f"n{ratio}_trim_code = {setup.trim}")
        print(f"n{ratio}_reset_ps = {reset_ps:.2f}")
        print(f"n{ratio}_path_ps = {path_ps:.3f}")
        cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
        if cpu:
            print(f"n{ratio}_analysis_s = {float(cpu[1]):.1f}")
        try:
            verdict, gain, mux_error, _ = analyse(corner, setup, data, reset_ps)
        except MeasurementError as error:
            print(f"loop: N = {ratio} did not hold lock: {error}")
            continue
        print(verdict.report(f"n{ratio}_"))
        print(f"n{ratio}_loop_gain = {gain:.4f}")
        print(f"n{ratio}_mux_error_ps = {mux_error:.3f}")
        locked += verdict.locked

    # power of the N = 16 run over the reference cycles before the step, from the source's own edges
    setup, _, _, data, _ = runs[16]
    edges_ns = reference_edges(setup, setup.cycles + 1)
    start, stop = edges_ns[setup.step_cycle - SPUR_CYCLES] * 1e-9, edges_ns[setup.step_cycle] * 1e-9
    print(f"power_mw = {power_mw(data, corner.vdd, start, stop):.3f}")
    print(f"locked_n = {locked}")

    # spur of the same cycles, which needs the output locked to a multiple of the reference
    edges = rising(data, "clk_out", corner.vdd)
    try:
        spur = reference_spur(edges[(edges > start) & (edges <= stop)], FREF)
    except MeasurementError as error:
        print(f"loop: no spur, as the N = 16 output is not locked: {error}")
    else:
        print(f"spur_dbc = {spur.spur_dbc:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        sys.exit(f"loop: {error}")
