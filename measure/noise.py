# Linear noise budget of the MDLL
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 125e6)
PHASE_GRID = 256
DECAY_FLOOR = 1e-9
MOST_CYCLES = 4000


class NoiseError(MeasurementError):
    """Noise input that is missing, garbled or cannot give a budget."""


# Read ngspice noise output

def read_spectrum(path):
    """Frequencies (Hz) and one-sided densities squared from `wrdata FILE onoise_spectrum`.

    ngspice writes the density as its square root (V/sqrt(Hz), or A/sqrt(Hz) through a current
    sensor), so the values are squared here.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file (did the noise analysis run?)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    return parse_spectrum(text, str(path))


def parse_spectrum(text, source="spectrum"):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseError(f"{source}:{number}: expected a frequency and a density, got {line.strip()!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise NoiseError(f"{source}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 3:
        raise NoiseError(f"{source}: {len(rows)} rows, at least 3 needed")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{source}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{source}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{source}: a negative density")
    return frequency, density**2


@dataclass(frozen=True)
class Density:
    """One-sided density white + flicker / f, in the squared unit of the source per Hz."""
    white: float
    flicker: float


def fit_density(frequency, psd, highest=math.inf):
    """White and flicker parts of a one-sided density, fitted on the relative error.

    Only frequencies up to `highest` are fitted, below the roll-off of the circuit's own poles.
    Neither part is allowed below zero, so a spectrum that is flat or that falls as 1/f alone
    gives the other part as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape == psd.shape:
        keep = frequency <= highest
        frequency, psd = frequency[keep], psd[keep]
    if frequency.shape != psd.shape or frequency.size < 3:
        raise NoiseError("a density fit needs at least 3 frequencies with one value each")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("a density to fit is not positive and finite")
    rows = np.column_stack([1 / psd, 1 / (frequency * psd)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)
    if flicker < 0:
        white, flicker = 1 / np.mean(1 / psd), 0.0
    elif white < 0:
        white, flicker = 0.0, 1 / np.mean(1 / (frequency * psd))
    return Density(float(white), float(flicker))


def read_printed(log, name, source="log"):
    """A value that a deck printed as `name = number`."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise NoiseError(f"{source}: {name} was not printed")
    try:
        value = float(match[1])
    except ValueError:
        raise NoiseError(f"{source}: {name} reads {match[1]!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{source}: {name} is {value}")
    return value


# Edge times

def fine_crossings(time, signal, level=0.0, direction="rising"):
    """Crossing times of a level, from a cubic through the four samples around each crossing.

    Kicked and unkicked runs take different time steps, and a straight line between samples
    would put their difference into the impulse sensitivity, so a cubic is used.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 4:
        raise NoiseError("a waveform needs at least 4 samples of time and value")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("waveform time does not rise")
    above = signal >= 0
    if direction == "rising":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise NoiseError(f"direction must be rising or falling, got {direction!r}")
    found = []
    for start in starts:
        low = min(max(start - 1, 0), time.size - 4)
        t = time[low:low + 4]
        v = signal[low:low + 4]
        scale = t[1] - t[0] if t[1] > t[0] else 1.0
        coefficients = np.polyfit((t - time[start]) / scale, v, 3)
        roots = np.roots(coefficients)
        span = (time[start + 1] - time[start]) / scale
        real = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= span + 1e-9]
        if real:
            found.append(time[start] + min(real, key=lambda r: abs(r - span / 2)) * scale)
        else:
            found.append(time[start] - signal[start] * (time[start + 1] - time[start]) / (signal[start + 1] - signal[start]))
    return np.array(found)


# Impulse sensitivity from kicks

@dataclass(frozen=True)
class Sensitivity:
    """Timing shift per injected charge (s/C) at phases of the ring cycle (0 to 1)."""
    phase: np.ndarray
    shift_per_charge: np.ndarray
    settling: float

    def at(self, phase):
        return periodic_interpolation(self.phase, self.shift_per_charge, phase)


def periodic_interpolation(phase, value, at):
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    phase, value = phase[order], np.asarray(value, dtype=float)[order]
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("two samples share a phase")
    extended = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    values = np.concatenate([value[-1:], value, value[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, extended, values)


def kick_shifts(plain, kicked, kicks, charge, period, node_edges, settle=1.0):
    """Impulse sensitivity from one kicked run against the same run without kicks.

    plain, kicked: edge times (s) of the same ring edges in both runs.
    kicks: times (s) of the kicks, one a ring cycle, more than `settle` periods apart.
    node_edges: the kicked node's own rising edges in the plain run, which set each kick's phase.
    Each kick's shift is the mean edge shift from `settle` periods after it up to the next kick,
    less the same before it. settling is the largest change of a kick's shift between the first
    and second half of its window, as a share of the largest shift.
    """
    plain, kicked = np.asarray(plain, dtype=float), np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if charge == 0 or period <= 0:
        raise NoiseError("kick charge and ring period must be nonzero")
    if plain.size != kicked.size or plain.size == 0:
        raise NoiseError(f"{plain.size} edges without kicks against {kicked.size} with them")
    if np.any(np.abs(kicked - plain) > period / 4):
        raise NoiseError("an edge moved by more than a quarter period, so the edges do not pair")
    if kicks.size < 2 or np.any(np.diff(kicks) < (settle + 0.25) * period):
        raise NoiseError(f"kicks must be more than {settle + 0.25:g} ring cycles apart")
    shift = kicked - plain
    bounds = np.concatenate([kicks, [np.inf]])
    halves = []
    before = shift[plain < kicks[0]]
    if before.size == 0:
        raise NoiseError("no edge before the first kick")
    previous = float(np.mean(before[-4:]))
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        stop = bounds[index + 1] if np.isfinite(bounds[index + 1]) else kick + 2 * period
        window = shift[(plain > kick + settle * period) & (plain < stop)]
        if window.size < 2:
            raise NoiseError(f"kick {index} at {kick * 1e9:.4f} ns has {window.size} edges after it")
        level = float(np.mean(window))
        half = window.size // 2
        halves.append(abs(np.mean(window[half:]) - np.mean(window[:half])))
        own = np.asarray(node_edges, dtype=float)
        own = own[own <= kick]
        if own.size == 0:
            raise NoiseError(f"kick {index} comes before the kicked node's first edge")
        phases.append(((kick - own[-1]) / period) % 1.0)
        shifts.append((level - previous) / charge)
        previous = level
    shifts = np.array(shifts)
    largest = float(np.max(np.abs(shifts)) * abs(charge))
    settling = float(max(halves) / largest) if largest > 0 else math.inf
    return Sensitivity(np.array(phases), shifts, settling)


# Cyclostationary combination

@dataclass(frozen=True)
class RingNoise:
    """Ring timing noise: white variance a ring cycle (s^2), and the timing rate's flicker density times f."""
    cycle_variance: float
    flicker_rate: float


def ring_noise(sensitivity, phases, densities, period):
    """Timing noise of one node pair from its sensitivity and its densities through the cycle.

    densities: one Density a phase, the current noise into the node pair (A^2/Hz, one-sided).
    White noise adds in power over the cycle, var = T * mean(h^2 W) / 2. Flicker is one slow
    process that the bias point scales, so its amplitude adds coherently, and the timing rate
    has the one-sided density mean(h sqrt(F))^2 / f.
    """
    if len(phases) != len(densities) or len(phases) < 4:
        raise NoiseError("noise densities need at least 4 phases, one density each")
    grid = (np.arange(PHASE_GRID) + 0.5) / PHASE_GRID
    h = sensitivity.at(grid)
    white = periodic_interpolation(phases, [d.white for d in densities], grid)
    flicker = periodic_interpolation(phases, [d.flicker for d in densities], grid)
    variance = period * float(np.mean(h**2 * white)) / 2
    rate = float(np.mean(h * np.sqrt(np.clip(flicker, 0, None))))**2
    return RingNoise(variance, rate)


def window_charge(frequency, psd, window, flicker=0.0):
    """Variance (C^2) of the charge that a current noise delivers in a window of `window` seconds.

    psd: one-sided density (A^2/Hz) on a rising grid, which is taken as flat beyond its end. The
    flicker part (flicker / f) is left out, because it is slow and counted on its own. A white
    density S gives S window / 2, and a density that rolls off well below 1 / window gives less.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if window <= 0 or frequency.size < 2 or frequency.shape != psd.shape:
        raise NoiseError("a charge window needs a positive length and a density on at least 2 frequencies")
    fast = np.clip(psd - flicker / frequency, 0.0, None)
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 4000)
    density = np.interp(np.log(grid), np.log(frequency), fast)
    weight = window**2 * np.sinc(grid * window)**2
    inside = float(np.trapezoid(density * weight, grid))
    # sin^2 averages 1/2 beyond the grid's end
    tail = fast[-1] / (2 * np.pi**2 * frequency[-1])
    return inside + tail


def edge_noise(charge_variance, flicker, current, window):
    """Timing of one edge from the current noise into its node while it moves.

    The edge is a ramp of `current` (A) over `window` (s) before it crosses, so a noise charge q
    moves it by q / current. Returns the white variance (s^2) from the charge variance of the
    window, and the flicker coefficient of the timing density (s^2), whose one-sided density is
    that over f.
    """
    if current == 0 or window <= 0:
        raise NoiseError("an edge needs a nonzero current and a positive window")
    return charge_variance / current**2, flicker * (window / current)**2


def filter_voltage_noise(r_ohm, c1_f, c2_f, temperature_k):
    """One-sided density (V^2/Hz) of vctrl from the filter resistor, below the ripple pole."""
    return 4 * BOLTZMANN * temperature_k * r_ohm * (c1_f / (c1_f + c2_f))**2


# MDLL transfer

@dataclass(frozen=True)
class Loop:
    ratio: int
    kappa: float
    g: float
    a: float = 1.0


def loop_roots(loop):
    """Roots of z(z - 1) + kappa(z - 1) + g(a z + 1 - a)."""
    return np.roots([1.0, loop.kappa - 1 + loop.g * loop.a, -loop.kappa + loop.g * (1 - loop.a)])


def loop_cycles(loop):
    largest = float(np.max(np.abs(loop_roots(loop))))
    if largest >= 1:
        raise NoiseError(f"the loop is not stable (largest root {largest:.4f}) at g = {loop.g}, kappa = {loop.kappa}")
    cycles = 4 if largest == 0 else int(math.ceil(math.log(DECAY_FLOOR) / math.log(largest))) + 4
    if cycles > MOST_CYCLES:
        raise NoiseError(f"the loop settles too slowly for the budget (largest root {largest:.6f})")
    return cycles


def impulse_response(loop, source, phase=0, cycles=None):
    """Output edge errors (ring rate) after one unit impulse of a source, from cycle 0 on.

    source: "ring" (timing added between edge `phase` and the next), "reference" (the reference
    edge that starts cycle 0), "pump" (a timing error seen by the pump in cycle 0) or "output"
    (edge `phase` alone). The recurrence is the architecture's, with e[k] = ref[k+1] - ref[k] -
    kappa e[k-1] - x[k] - d[k] and x[k+1] = x[k] + g (a e'[k] + (1 - a) e'[k-1]), where e' is
    the error that the pump acts on.
    """
    n = loop.ratio
    if not 0 <= phase < n:
        raise NoiseError(f"phase {phase} is outside the ratio {n}")
    if source not in ("ring", "reference", "pump", "output"):
        raise NoiseError(f"unknown source {source!r}")
    cycles = cycles or loop_cycles(loop)
    out = np.zeros(cycles * n)
    edges = np.arange(n) / n
    error_before = acted_before = 0.0
    x = 0.0

    # start a cycle early, because reference edge 0 also ends cycle -1 at the PFD
    for k in range(-1, cycles):
        reference = 1.0 if source == "reference" and k == 0 else 0.0
        reference_next = 1.0 if source == "reference" and k == -1 else 0.0
        walk = np.zeros(n + 1)
        if source == "ring" and k == 0:
            walk[phase + 1:] = 1.0
        start = reference + loop.kappa * error_before
        if k >= 0:
            out[k * n:(k + 1) * n] = start + edges * x + walk[:n]
        if source == "output" and k == 0:
            out[phase] += 1.0
        error = reference_next - reference - loop.kappa * error_before - x - walk[n]
        acted = error + (1.0 if source == "pump" and k == 0 else 0.0)
        x += loop.g * (loop.a * acted + (1 - loop.a) * acted_before)
        error_before, acted_before = error, acted
    return out


def transfer(response, frequency, period):
    """DTFT of a ring-rate response at the frequencies (Hz), samples `period` (s) apart."""
    frequency = np.asarray(frequency, dtype=float)
    index = np.arange(response.size)
    return np.exp(-2j * np.pi * np.outer(frequency, index) * period) @ response


@dataclass(frozen=True)
class Transfers:
    """Squared transfers from each source to the output edge sequence (per ring sample)."""
    frequency: np.ndarray
    ring_white: np.ndarray
    ring_slow: np.ndarray
    reference: np.ndarray
    pump: np.ndarray


def mdll_transfers(loop, frequency, ring_period, cycles=None):
    """Averaged transfers of the MDLL, a periodically reset ring, to a stationary output density.

    A white ring source adds the phases' responses in power, a slow one adds them in amplitude,
    and a source at the reference rate acts at one phase in N.
    """
    n = loop.ratio
    cycles = cycles or loop_cycles(loop)
    phases = [transfer(impulse_response(loop, "ring", i, cycles), frequency, ring_period) for i in range(n)]
    white = np.mean([np.abs(h)**2 for h in phases], axis=0)
    slow = np.abs(np.mean(phases, axis=0))**2
    reference = np.abs(transfer(impulse_response(loop, "reference", 0, cycles), frequency, ring_period))**2 / n
    pump = np.abs(transfer(impulse_response(loop, "pump", 0, cycles), frequency, ring_period))**2 / n
    return Transfers(np.asarray(frequency, dtype=float), white, slow, reference, pump)


# Integration

def integrate(frequency, density, band=BAND_HZ):
    """Integral of a density over the band, exact for a power law between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("integration needs at least 2 frequencies with one density each")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("frequencies must rise and densities be finite and not negative")
    low, high = band
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:g} to {high:g} Hz is outside the grid")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (b - a)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        level = s0 / f0**slope
        if abs(slope + 1) < 1e-12:
            total += level * math.log(b / a)
        else:
            total += level * (b**(slope + 1) - a**(slope + 1)) / (slope + 1)
    return total


def rms_jitter(frequency, two_sided, band=BAND_HZ):
    """rms timing (s) of a two-sided timing density (s^2/Hz) over the band, both sidebands."""
    return math.sqrt(2 * integrate(frequency, two_sided, band))


def phase_noise_dbc(two_sided, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) of a two-sided timing density."""
    return 10 * np.log10((2 * np.pi * carrier_hz)**2 * np.asarray(two_sided, dtype=float))


# Budget

@dataclass
class Budget:
    """Two-sided timing densities (s^2/Hz) of the output by source, on a frequency grid."""
    frequency: np.ndarray
    carrier_hz: float
    sources: dict = field(default_factory=dict)

    def add(self, name, density):
        density = np.asarray(density, dtype=float)
        if density.shape != self.frequency.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
            raise NoiseError(f"{name}: density does not fit the grid or is negative")
        self.sources[name] = self.sources.get(name, 0) + density

    def total(self):
        if not self.sources:
            raise NoiseError("the budget has no source")
        return sum(self.sources.values())

    def rms(self, name=None):
        return rms_jitter(self.frequency, self.total() if name is None else self.sources[name])


def ring_density(transfers, ring_period, ring):
    """Output timing density (s^2/Hz) of ring timing noise with white and flicker parts."""
    frequency = transfers.frequency
    white = transfers.ring_white * ring.cycle_variance
    slow = transfers.ring_slow * ring_period * ring.flicker_rate / (2 * frequency)
    return (white + slow) * ring_period


def rate_density(transfers, ring_period, rate_white):
    """Output timing density of a white timing rate (one-sided density 1/Hz), such as vctrl noise."""
    return transfers.ring_white * ring_period * rate_white / 2 * ring_period


def reference_density(transfers, ring_period, ratio, variance, flicker, kind):
    """Output timing density of a noise that acts once a reference cycle (kind "reference" or "pump").

    variance: white variance a reference cycle (s^2); flicker: one-sided timing density times f (s^2).
    """
    frequency = transfers.frequency
    squared = transfers.reference if kind == "reference" else transfers.pump
    reference_period = ring_period * ratio
    return squared * (variance + flicker / (2 * frequency) / reference_period) * ring_period


def output_density(frequency, ring_period, variance, flicker):
    """Output timing density of noise added to every output edge alone."""
    frequency = np.asarray(frequency, dtype=float)
    return (variance + flicker / (2 * frequency) / ring_period) * ring_period


def worst(figures):
    """The (name, value) pair with the largest value; fails on an empty or unfinished list."""
    figures = list(figures)
    if not figures:
        raise NoiseError("no figure to pick the worst from")
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise NoiseError(f"{name} has no finite figure")
    return max(figures, key=lambda pair: pair[1])


# Figures file


def write_table(path, budget, comments=()):
    """CSV of the phase noise (dBc/Hz) of each source and the total."""
    names = list(budget.sources)
    lines = [f"# {line}" for line in comments]
    lines.append(",".join(["frequency_hz", *names, "total"]))
    columns = [phase_noise_dbc(budget.sources[name], budget.carrier_hz) for name in names]
    columns.append(phase_noise_dbc(budget.total(), budget.carrier_hz))
    for row, frequency in enumerate(budget.frequency):
        lines.append(",".join([f"{frequency:.6g}", *(f"{column[row]:.3f}" for column in columns)]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Comments, frequency and phase noise by column from a file that write_table wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror or error}") from None
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise NoiseError(f"{path}: no table")
    names = rows[0].split(",")
    if names[0] != "frequency_hz" or names[-1] != "total" or len(names) < 3:
        raise NoiseError(f"{path}: the header is not frequency_hz, the sources and total")
    try:
        values = np.array([[float(word) for word in row.split(",")] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: rows do not match the header or hold a value that is not finite")
    return comments, values[:, 0], {name: values[:, i] for i, name in enumerate(names) if i}
