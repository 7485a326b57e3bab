#!/usr/bin/env python3
# Block runs for the loop model

import concurrent.futures
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import kappa_runs  # noqa: E402
from benches.deck import (FREF, RING, SimulationError, driver, filter_elements,  # noqa: E402
                          header_parameters, ring_average, simulate, window_below_vdd)
from measure.edges import crossings, differential_crossings  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BANDS = range(8)
TRIM_BITS = range(7)
MODEL_RATIO = 16
PARALLEL_RUNS = 2

# The ring runs come first and hold up the kappa runs, so they take four cores.
RING_DECKS = 4

# Each run stops soon after its last measured edge, at the rate of the slowest crossing at that end.
RING_STOP_NS = {"fast": 2.4, "slow": 3.2}
RING_FIRST_RISE, RING_LAST_RISE = 2, 6

PUMP_WINDOW_NS = (0.8, 1.1)
RESET_PROBE_GAP_NS = 0.1

RIPPLE_V = 0.01
RIPPLE_HZ = 20e6
PUSHING_RIPPLE_START_NS = 3.8
PUSHING_WINDOW_NS = 2.8
PUSHING_FIRST_RISE = 4
PUSHING_CYCLES = 10

BUFFER_STEP_V = 0.01
BUFFER_PERIOD_PS = 250.0
BUFFER_SWING = 0.38
BUFFER_EDGE_PS = 27.0
BUFFER_SETTLE_NS = 0.6
BUFFER_STOP_NS = 2.0

DETECTOR_SPAN_PS = 2.0
DETECTOR_STEPS = 9

DIP_LINE_NS = 0.5
DIP_GRID_PS = 5.0

# hold1, hold0 and the volts below vdd at mid-window, beside the kappa bench's window ends
KAPPA_MID = (0, 1, 0.40 / 0.7)
KAPPA_SPAN_PS = 20.0

# Path offset needs the pairs at the mux as well, so the open-loop runs save them too.
PAIR_NODES = ["xcore.ref_p", "xcore.ref_n", "xcore.s4p", "xcore.s4n"]


@dataclass
class Cost:
    runs: dict = field(default_factory=dict)

    def add(self, name, cpu_s):
        self.runs[name] = self.runs.get(name, 0.0) + cpu_s


def printed(log, name, run):
    """A value that a deck printed as `name = number`; a missing or garbled one fails the run."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise SimulationError(f"{run}: {name} was not printed")
    try:
        value = float(match[1])
    except ValueError:
        raise SimulationError(f"{run}: {name} reads {match[1]!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{run}: {name} is {value}")
    return value


def code_levels(band, vdd):
    return [(band >> bit & 1) * vdd for bit in range(3)]




def guessed_stops(points):
    """For each (band, volts below vdd), whether its run may stop by the point before it.

    A point that is at least as fast as the one before it, a higher band at the same end or the same
    band nearer the fast end, reaches its last measured edge no later than that point did.
    """
    found = []
    for index, (band, below) in enumerate(points):
        if index == 0:
            found.append(False)
            continue
        before_band, before_below = points[index - 1]
        found.append((below == before_below and band > before_band) or (band == before_band and below > before_below))
    return found


def ring_points(corner, points, name):
    """Ring frequency (Hz) at each (band, volts below vdd) with vctrl held by the filter's capacitor."""
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"", "Vsupply vdd 0 {vdd}",
             "Vvctrl vctrl_src 0 {vdd-0.38}", "Rvctrl vctrl_src vctrl 1meg", "Cvctrl vctrl vdd {2p*cap_scale}"]
    lines += RING + [".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap klu", ".control", "set num_threads=1",
                     "let next_stop = 0"]
    half = f"{corner.vdd / 2:.4f}"
    cycles = RING_LAST_RISE - RING_FIRST_RISE
    stops = dict(zip(window_below_vdd(corner.vdd), (RING_STOP_NS["fast"], RING_STOP_NS["slow"])))
    for index, ((band, below), guessed) in enumerate(zip(points, guessed_stops(points))):
        levels = code_levels(band, corner.vdd)
        lines += [f"alter vband{bit} dc={levels[bit]}" for bit in range(3)]
        lines.append(f"alter vvctrl dc={corner.vdd - below:.5f}")

        # Stop a guessed run one period after the previous point's last edge, never past the fixed
        # stop. The steps before the stop do not depend on it, so the frequencies are unchanged.
        if guessed:
            lines += [f"if next_stop > {stops[below]}e-9", f"let next_stop = {stops[below]}e-9", "end",
                      "tran 1p $&next_stop 0 2p"]
        else:
            lines.append(f"tran 1p {stops[below]}n 0 2p")
        lines += [f"meas tran first when v(clk)={half} rise={RING_FIRST_RISE}",
                  f"meas tran last when v(clk)={half} rise={RING_LAST_RISE}",
                  f"let ring_point_{index} = {cycles}/(last-first)",
                  f"print ring_point_{index}", f"let next_stop = last + (last-first)/{cycles}", "destroy all"]
    lines += [".endc"]
    run = simulate(corner, name, "\n".join(lines))
    return {point: printed(run.log, f"ring_point_{index}", name) for index, point in enumerate(points)}, run.cpu_s


def ring_decks(vdd):
    """Every band at both window ends, split into RING_DECKS decks that each climb one end's bands."""
    points = [(band, below) for band in BANDS for below in window_below_vdd(vdd)]
    return [points[start::RING_DECKS] for start in range(RING_DECKS)]


def ring_frequencies(corner, cost):
    """Frequency of every band at both window ends, in RING_DECKS decks run side by side."""
    parts = ring_decks(corner.vdd)
    with concurrent.futures.ThreadPoolExecutor(RING_DECKS) as pool:
        results = list(pool.map(lambda part: ring_points(corner, part[1], f"ring_{part[0]}"), enumerate(parts)))
    found = {}
    for frequencies, cpu in results:
        found |= frequencies
        cost.add("ring", cpu)
    return found


def operating_point(frequencies, ratio, vdd):
    """Band and vctrl (V) that put a ratio's target nearest mid-window, as the loop bench presets them."""
    target = ratio * FREF
    fits = []
    for band in BANDS:
        fast, slow = (frequencies[band, below] for below in window_below_vdd(vdd))
        if slow <= target <= fast:
            share = math.log(target / slow) / math.log(fast / slow)
            fits.append((abs(share - 0.5), band, share))
    if not fits:
        raise MeasurementError(f"no band reaches {target / 1e9:.2f} GHz within the window")
    _, band, share = min(fits)
    fast_below, slow_below = window_below_vdd(vdd)
    vctrl = vdd - slow_below - share * (fast_below - slow_below)
    return band, vctrl, share


@dataclass(frozen=True)
class Pump:
    icp_dn_a: float
    ratio_base: float
    ratio_bits: tuple
    reset_s: float


def pump_runs(corner, cost):
    """Pump currents at code 0 and for each trim bit alone, and the PFD's reset delay.

    Each current is the average through the forcing source from 0.6 to 0.9 ns after one lone edge
    has latched up or dn, with vctrl forced at mid-window through 1 mOhm. The reset delay is the
    width of the up pulse of a reference edge that follows an fb edge.
    """
    name = "pump"
    lines = ["Vsupply vdd 0 {vdd}",
             ".param tref=0.2n tfb=1u b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0",
             "Vref ref_src 0 pulse(0 {vdd} {tref} 15p 15p 2n 100n)",
             "Vfb fb_src 0 pulse(0 {vdd} {tfb} 15p 15p 2n 100n)",
             "Vrst rst_src 0 pwl(0 {vdd} 0.1n {vdd} 0.115n 0)"]
    lines += driver("drvref", "ref_src", "ref") + driver("drvfb", "fb_src", "fb") + driver("drvrst", "rst_src", "rst")
    for bit in TRIM_BITS:
        lines += [f"Vtrim{bit} trim{bit}_src 0 {{b{bit}*vdd}}", f"Rtrim{bit} trim{bit}_src trim{bit} 1k",
                  f"Ctrim{bit} trim{bit} 0 {{wire_cap}}"]
    lines += ["Vhold0 hold0 0 0", "Vhold1 hold1 0 0",
              "Xpfd ref fb rst up up_b dn dn_b vdd 0 pfd",
              "Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              "Xfilter pump_out vctrl vdd 0 loop_filter",
              "Rforce pump_out force 1m", "Vforce force 0 {vdd-0.40}",
              ".options method=trap", ".control", "set num_threads=1"]
    start, stop = PUMP_WINDOW_NS

    def current(label, up, code):
        bits = [f"alterparam b{bit}={code >> bit & 1}" for bit in TRIM_BITS]
        edges = ["alterparam tref=0.2n", "alterparam tfb=1u"] if up else ["alterparam tref=1u", "alterparam tfb=0.2n"]
        return bits + edges + ["reset", f"tran 1p {stop}n 0 2p",
                               f"meas tran {label} avg i(vforce) from={start}n to={stop}n",
                               f"print {label}", "destroy all"]

    lines += current("i_dn", False, 0) + current("i_up_code0", True, 0)
    for bit in TRIM_BITS:
        lines += current(f"i_up_bit{bit}", True, 1 << bit)
    half = f"{corner.vdd / 2:.4f}"
    lines += ["alterparam tfb=0.2n", f"alterparam tref={0.2 + RESET_PROBE_GAP_NS}n", "reset", "tran 1p 1n 0 2p",
              f"meas tran reset_width trig v(up) val={half} rise=1 targ v(up) val={half} fall=1",
              "print reset_width", ".endc"]
    run = simulate(corner, name, "\n".join(lines))
    cost.add("pump", run.cpu_s)

    # up current leaves the forcing source, down current enters it
    down = printed(run.log, "i_dn", name)
    up_base = -printed(run.log, "i_up_code0", name)
    if not (down > 0 and up_base > 0):
        raise MeasurementError(f"{name}: pump currents of the wrong sign (dn {down:.3g} A, up {up_base:.3g} A)")
    bits = tuple((-printed(run.log, f"i_up_bit{bit}", name) - up_base) / down for bit in TRIM_BITS)
    return Pump(down, up_base / down, bits, printed(run.log, "reset_width", name))


@dataclass(frozen=True)
class Levels:
    mid_v: float
    hold_slow_v: float
    hold_fast_v: float
    clamp_fast_v: float
    clamp_slow_v: float


def hold_levels(corner, cost):
    """The pump's three hold levels and both clamps, from operating points of the pump and filter.

    A clamp is where vctrl stops with up (at the top trim code) or dn held on and the hold open.
    """
    name = "levels"
    static = {"up": 0, "up_b": 1, "dn": 0, "dn_b": 1, "hold0": 1, "hold1": 0} | {f"trim{bit}": 1 for bit in TRIM_BITS}
    lines = ["Vsupply vdd 0 {vdd}"]
    for pin, level in static.items():
        lines += [f"V{pin} {pin}_src 0 {level * corner.vdd:.4f}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 {{wire_cap}}"]
    lines += ["Xpump up up_b dn dn_b trim0 trim1 trim2 trim3 trim4 trim5 trim6 hold0 hold1 pump_out vdd 0 charge_pump",
              "Xfilter pump_out vctrl vdd 0 loop_filter",
              ".control", "set num_threads=1",
              "op", "let level_mid = v(vctrl)", "print level_mid",
              "alter vhold0 dc=0", f"alter vhold1 dc={corner.vdd:.4f}",
              "op", "let level_hold_slow = v(vctrl)", "print level_hold_slow",
              f"alter vhold0 dc={corner.vdd:.4f}",
              "op", "let level_hold_fast = v(vctrl)", "print level_hold_fast",
              "alter vhold0 dc=0", "alter vhold1 dc=0", f"alter vup dc={corner.vdd:.4f}", "alter vup_b dc=0",
              "op", "let level_fast = v(vctrl)", "print level_fast",
              "alter vup dc=0", f"alter vup_b dc={corner.vdd:.4f}", f"alter vdn dc={corner.vdd:.4f}", "alter vdn_b dc=0",
              "op", "let level_slow = v(vctrl)", "print level_slow", ".endc"]
    run = simulate(corner, name, "\n".join(lines))
    cost.add("levels", run.cpu_s)
    levels = Levels(*(printed(run.log, f"level_{which}", name) for which in ("mid", "hold_slow", "hold_fast", "fast", "slow")))
    if not levels.clamp_fast_v <= levels.hold_fast_v < levels.mid_v < levels.hold_slow_v <= levels.clamp_slow_v:
        raise MeasurementError(f"{name}: clamps {levels.clamp_fast_v:.4f} and {levels.clamp_slow_v:.4f} V do not enclose "
                               f"the hold levels {levels.hold_fast_v:.4f}, {levels.mid_v:.4f} and {levels.hold_slow_v:.4f} V")
    return levels


def pushing(corner, band, vctrl, cost):
    """Ring pushing (%/%) under a 10 mV, 20 MHz supply ripple with the replica active.

    vctrl is held by the filter's capacitor to vdd and fed from a level that rides on vdd, as the
    loop filter holds it. The ring runs at the nominal supply until the ripple starts, which gives
    its own frequency, and again around the ripple's first crest, a quarter period later. The
    crest's frequency then carries the lag of the replica and of the reference buffer's filters,
    which settle within that quarter period.
    """
    name = "pushing"
    below = corner.vdd - vctrl
    levels = code_levels(band, corner.vdd)
    delay_ns = PUSHING_RIPPLE_START_NS
    crest_ns = delay_ns + 0.25e9 / RIPPLE_HZ
    lines = [f".include \"{ROOT / 'circuits' / 'mdll_core.sp'}\"",
             "Vsupply vdd_dc 0 {vdd}", f"Vripple vdd vdd_dc sin(0 {RIPPLE_V} {RIPPLE_HZ:.6g} {delay_ns}n 0 0)",
             f"Vvctrl vctrl_src vdd {-below:.5f}", "Rvctrl vctrl_src vctrl {1meg*res_scale}", "Cvctrl vctrl vdd {2p*cap_scale}"]
    lines += [line for line in RING if not line.startswith("Vband")]
    lines += [f"Vband{bit} band{bit} 0 {levels[bit]}" for bit in range(3)]
    lines += [".ic v(s1p)={vdd} v(s1n)={vdd-0.38}", ".options method=trap klu", ".control", "set num_threads=1"]
    half = f"{corner.vdd / 2:.4f}"
    window_start = crest_ns - PUSHING_WINDOW_NS / 2
    lines += [f"tran 1p {crest_ns + PUSHING_WINDOW_NS / 2 + 0.4:.3f}n 0 2p",
              f"meas tran nominal_first when v(clk)={half} rise={PUSHING_FIRST_RISE}",
              f"meas tran nominal_last when v(clk)={half} rise={PUSHING_FIRST_RISE + PUSHING_CYCLES}",
              f"meas tran crest_first when v(clk)={half} rise=1 td={window_start:.3f}n",
              f"meas tran crest_last when v(clk)={half} rise={1 + PUSHING_CYCLES} td={window_start:.3f}n"]
    lines += [f"print {label}" for label in ("nominal_first", "nominal_last", "crest_first", "crest_last")] + [".endc"]
    run = simulate(corner, name, "\n".join(lines))
    cost.add("pushing", run.cpu_s)
    times = {label: printed(run.log, label, name) for label in ("nominal_first", "nominal_last", "crest_first", "crest_last")}
    return pushing_from_times(times, PUSHING_CYCLES, delay_ns * 1e-9, corner.vdd)


def pushing_from_times(times, cycles, ripple_start_s, vdd, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """Pushing (%/%) from the first and last edge of `cycles` ring periods before the ripple and at its crest."""
    if not times["nominal_first"] < times["nominal_last"] < ripple_start_s < times["crest_first"] < times["crest_last"]:
        raise MeasurementError("the edge times of the pushing run are out of order, or the nominal cycles run into the ripple")

    # ripple averaged over the crest's cycles
    omega = 2 * math.pi * ripple_hz
    first, last = times["crest_first"] - ripple_start_s, times["crest_last"] - ripple_start_s
    ripple = ripple_v * (math.cos(omega * first) - math.cos(omega * last)) / (omega * (last - first))
    nominal = cycles / (times["nominal_last"] - times["nominal_first"])
    crest = cycles / (times["crest_last"] - times["crest_first"])
    return 100 * (crest / nominal - 1) / (100 * ripple / vdd)


def buffer_sensitivity(corner, cost):
    """Output buffer delay change (ps/mV) with its supply, from ring-level inputs at 4 GHz into 20 fF.

    The inputs come through 1 kOhm, the output of a ring stage, and their levels ride on the
    supply as the ring's do.
    """
    name = "buffer"
    period = BUFFER_PERIOD_PS
    edge = BUFFER_EDGE_PS
    high = period / 2 - edge
    lines = ["Vsupply vdd 0 {vdd}",
             f"Vin_p in_p_src 0 pulse({{vdd-{BUFFER_SWING}}} {{vdd}} 100p {edge}p {edge}p {high}p {period}p)",
             f"Vin_n in_n_src 0 pulse({{vdd}} {{vdd-{BUFFER_SWING}}} 100p {edge}p {edge}p {high}p {period}p)",
             "Rin_p in_p_src in_p 1k", "Rin_n in_n_src in_n 1k", "Cin_p in_p 0 0.5f", "Cin_n in_n 0 0.5f",
             "Xbuf in_p in_n clk_out vdd 0 output_buffer", "Cclk_out clk_out 0 20f",
             ".options method=trap", ".control", "set num_threads=1"]
    supplies = {"low": corner.vdd - BUFFER_STEP_V, "high": corner.vdd + BUFFER_STEP_V}
    for label, supply in supplies.items():
        lines += [f"alterparam vdd={supply:.5f}", "reset", f"tran 0.5p {BUFFER_STOP_NS}n 0 1p",
                  f"wrdata {corner.folder / f'{name}_{label}.txt'} v(in_p) v(in_n) v(clk_out)", "destroy all"]
    lines += [".endc"]
    run = simulate(corner, name, "\n".join(lines))
    cost.add("buffer", run.cpu_s)

    # mean delay from each input crossing to the output's next crossing of half its supply
    delays = {}
    for label, supply in supplies.items():
        wave = read_wrdata(corner.folder / f"{name}_{label}.txt", ["in_p", "in_n", "clk_out"])
        inputs = differential_crossings(wave.time, wave["in_p"], wave["in_n"], "rising")
        outputs = np.sort(np.concatenate([crossings(wave.time, wave["clk_out"], supply / 2, direction)
                                          for direction in ("rising", "falling")]))
        inputs = inputs[(inputs > BUFFER_SETTLE_NS * 1e-9) & (inputs < outputs[-1])]
        if inputs.size < 3:
            raise MeasurementError(f"{name}: {inputs.size} input edges after the start at {label} supply")
        delays[label] = float(np.mean([outputs[outputs > edge][0] - edge for edge in inputs]))
    return (delays["high"] - delays["low"]) * 1e12 / ((supplies["high"] - supplies["low"]) * 1e3)


def detector_offset(corner, cost):
    """Detector threshold (s): the skew at which early changes, from a sweep of short runs.

    Equal ring-level pairs race into the detector through 1 kOhm, the reference pair leading by
    the skew, and early is read after the window closes. The threshold is taken halfway between
    the last skew that reads late and the first that reads early.
    """
    name = "detector"
    skews = np.linspace(-DETECTOR_SPAN_PS, DETECTOR_SPAN_PS, DETECTOR_STEPS)
    lines = ["Vsupply vdd 0 {vdd}", ".param skew=0",
             "Vring_p ring_p_src 0 pulse({vdd-0.38} {vdd} 100p 27p 27p 98p 250p)",
             "Vring_n ring_n_src 0 pulse({vdd} {vdd-0.38} 100p 27p 27p 98p 250p)",
             "Vref_p ref_p_src 0 pulse({vdd-0.38} {vdd} {100p-skew*1p} 27p 27p 98p 250p)",
             "Vref_n ref_n_src 0 pulse({vdd} {vdd-0.38} {100p-skew*1p} 27p 27p 98p 250p)"]
    for pin in ("ring_p", "ring_n", "ref_p", "ref_n"):
        lines += [f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 0.5f"]
    lines += ["Vwin win_src 0 pulse(0 {vdd} 515p 15p 15p 125p 1n)"] + driver("drvwin", "win_src", "det_win")
    lines += ["Xdet ref_p ref_n ring_p ring_n det_win early vdd 0 sampling_detector",
              "Nearly_n early_b early 0 0 nmos_lvt l=20n nfin=1", "Nearly_p early_b early vdd vdd pmos_lvt l=20n nfin=1",
              "Cearly early_b 0 {wire_cap}", ".options method=trap", ".control", "set num_threads=1"]
    for index, skew in enumerate(skews):
        lines += [f"alterparam skew={skew:.4f}", "reset", "tran 0.5p 1n 0 1p",
                  f"meas tran early_{index} find v(early) at=0.95n", f"print early_{index}", "destroy all"]
    lines += [".endc"]
    run = simulate(corner, name, "\n".join(lines))
    cost.add("detector", run.cpu_s)
    decisions = [printed(run.log, f"early_{index}", name) > corner.vdd / 2 for index in range(len(skews))]
    return threshold_from_decisions(skews, decisions)


def threshold_from_decisions(skews_ps, decisions):
    """Detector threshold (s) from early read at increasing skews, the reference's lead over the ring (ps).

    The ring leads by the negative of the skew, so early reads 1 at the low end and must change
    exactly once.
    """
    decisions = np.asarray(decisions, dtype=bool)
    changes = np.flatnonzero(np.diff(decisions.astype(int)) != 0)
    if len(skews_ps) != decisions.size or changes.size != 1 or not decisions[0] or decisions[-1]:
        raise MeasurementError(f"early does not change once from 1 to 0 over the sweep ({decisions.astype(int)})")
    return -float(skews_ps[changes[0]] + skews_ps[changes[0] + 1]) / 2 * 1e-12


@dataclass(frozen=True)
class Realignment:
    kappa: float
    end: str
    errors_ps: tuple
    next_ps: tuple
    dip_v: float
    dip_s: float
    path_offset_s: float


def idle_dip(wave, edge_s, period_s):
    """Depth (V) of vctrl's dip at one idle reference edge and its duration (s), the dip's area over its depth.

    vctrl is averaged over one ring period to take out the ring-rate ripple, which keeps the
    dip's area, and compared with its straight line across the edge, so the hold's slow
    settling is no dip.
    """
    inside = (wave.time >= edge_s - DIP_LINE_NS * 1e-9 - period_s) & (wave.time <= edge_s + DIP_LINE_NS * 1e-9 + period_s)
    if np.count_nonzero(inside) < 20:
        raise MeasurementError(f"too few vctrl samples around the edge at {edge_s * 1e9:.3f} ns")
    grid = np.arange(edge_s - DIP_LINE_NS * 1e-9, edge_s + DIP_LINE_NS * 1e-9, DIP_GRID_PS * 1e-12)
    averaged = np.array([ring_average(wave.time, wave["xcore.vctrl"], point, period_s) for point in grid])
    line = averaged[0] + (averaged[-1] - averaged[0]) * (grid - grid[0]) / (grid[-1] - grid[0])
    below = np.clip(line - averaged, 0.0, None)
    depth = float(below.max())
    if depth <= 0:
        return 0.0, 0.0
    return depth, float(np.trapezoid(below, grid) / depth)


def realignment(corner, band, end, cost):
    """kappa, the idle dip and the path offset from the kappa bench's probe and open-loop runs.

    The runs hold vctrl at mid-window, nearest the loop's own point, since the preset puts the
    target of N = 16 nearest mid-window.

    The path offset is the reference pair's crossing less ref_pfd's edge, less the ring pair's
    crossing before an fb edge less that fb edge: the error at the mux when the PFD reads zero.
    """
    hold = kappa_runs.ENDS[end][:2]
    pump = kappa_runs.pump_operating_point(corner, band, hold)
    start = pump | kappa_runs.replica_operating_point(corner, band, pump["pump_out"])
    found = kappa_runs.probe(corner, band, end, start)
    result = kappa_runs.realign(corner, band, end, start, found)
    cost.add("kappa", found.run.cpu_s + result.run.cpu_s)

    # the idle dip at the first falling reference edge between windows, on the hold
    wave = kappa_runs.read_wave(corner.folder / f"kappa_b{band}_{end}.txt")
    source = crossings(wave.time, wave["ref_in"], corner.vdd / 2, "rising")
    source = source[source > kappa_runs.PRESET_NS * 1e-9]
    falling = crossings(wave.time, wave["ref_in"], corner.vdd / 2, "falling")
    falling = falling[falling > source[0]] if source.size else falling[:0]
    if falling.size == 0:
        raise MeasurementError(f"kappa_b{band}_{end}: no idle reference edge")
    dip_v, dip_s = idle_dip(wave, falling[0], found.period_ns * 1e-9)

    # path offset from the open-loop run's reference and fb edges
    references = crossings(wave.time, wave["xcore.ref_pfd"], corner.vdd / 2, "rising")
    pairs = differential_crossings(wave.time, wave["xcore.ref_p"], wave["xcore.ref_n"], "rising")
    fb = crossings(wave.time, wave["xcore.fb"], corner.vdd / 2, "rising")
    ring = differential_crossings(wave.time, wave["xcore.s4n"], wave["xcore.s4p"], "rising")
    reference_delays = [pairs[pairs > edge - 0.2e-9][0] - edge for edge in references if (pairs > edge - 0.2e-9).any()]
    ring_delays = [ring[ring < edge][-1] - edge for edge in fb if (ring < edge).any()]
    if not (reference_delays and ring_delays):
        raise MeasurementError(f"kappa_b{band}_{end}: no reference pair or ring pair crossing to time the path")
    path = float(np.median(reference_delays) - np.median(ring_delays))
    return Realignment(result.kappa.kappa, end, result.offsets_ps, result.next_ps, dip_v, dip_s, path)


def filter_values(corner):
    parameters = header_parameters(corner.header.read_text())
    return filter_elements(corner.netlist.read_text(), parameters)


def measure(corner, frequencies=None):
    """Every block run of the model at the corner; returns the parameter values by key and the cost.

    frequencies: the ring's frequencies by (band, volts below vdd) when a bench has them already.
    """
    cost = Cost()

    # run the kappa bench's own decks with the pairs saved, a mid-window hold and no placement shift
    kappa_runs.SAVED = list(dict.fromkeys(kappa_runs.SAVED + PAIR_NODES))
    kappa_runs.ENDS.setdefault("mid", KAPPA_MID)
    if frequencies is None:
        print(f"blocks: ring frequencies at {corner.name}", file=sys.stderr, flush=True)
        frequencies = ring_frequencies(corner, cost)
    band, vctrl, _ = operating_point(frequencies, MODEL_RATIO, corner.vdd)
    end = "mid"

    # open-loop realignment beside the short runs, two runs at a time
    print(f"blocks: kappa in band {band} at mid-window, pump, levels, pushing, buffer and detector at {corner.name}",
          file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        realigned = pool.submit(realignment, corner, band, end, cost)
        pump = pump_runs(corner, cost)
        levels = hold_levels(corner, cost)
        push = pushing(corner, band, vctrl, cost)
        buffer = buffer_sensitivity(corner, cost)
        threshold = detector_offset(corner, cost)
        realigned = realigned.result()
    resistance, c1, c2 = filter_values(corner)

    fast_below, slow_below = window_below_vdd(corner.vdd)
    values = {"corner": corner.name, "vdd_v": corner.vdd, "fref_hz": FREF,
              "vctrl_fast_v": corner.vdd - fast_below, "vctrl_slow_v": corner.vdd - slow_below,
              "vctrl_mid_v": levels.mid_v, "hold_fast_v": levels.hold_fast_v, "hold_slow_v": levels.hold_slow_v,
              "clamp_fast_v": levels.clamp_fast_v, "clamp_slow_v": levels.clamp_slow_v}
    for k in BANDS:
        values[f"ring_b{k}_fast_hz"] = frequencies[k, fast_below]
        values[f"ring_b{k}_slow_hz"] = frequencies[k, slow_below]
    values |= {"pushing_pct_per_pct": push, "buffer_ps_per_mv": buffer, "icp_dn_a": pump.icp_dn_a,
               "trim_ratio_base": pump.ratio_base}
    values |= {f"trim_ratio_bit{j}": pump.ratio_bits[j] for j in TRIM_BITS}
    values |= {"pfd_reset_s": pump.reset_s, "c1_f": c1, "r_ohm": resistance, "c2_f": c2, "kappa": realigned.kappa,
               "path_offset_s": realigned.path_offset_s, "detector_offset_s": threshold,
               "dip_v": realigned.dip_v, "dip_s": realigned.dip_s}
    widest = max(abs(error) for error in realigned.errors_ps)
    if widest > KAPPA_SPAN_PS:
        print(f"blocks: a kappa offset lies {widest:.1f} ps from the ring's own edge, beyond {KAPPA_SPAN_PS:g} ps",
              file=sys.stderr, flush=True)
    notes = {"kappa_band": band, "kappa_end": end, "model_vctrl_v": vctrl, "kappa_offset_max_ps": widest,
             "kappa_points": ", ".join(f"{e:+.1f} ps -> {n:+.1f} ps" for e, n in zip(realigned.errors_ps, realigned.next_ps))}
    return values, cost, notes
