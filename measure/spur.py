# Reference spur from clock edge times
from dataclasses import dataclass

import numpy as np

from .edges import checked_edges
from .errors import MeasurementError
from .worst import highest

# Report a clean clock at this level rather than at minus infinity.
FLOOR_DBC = -300.0
RATIO_TOLERANCE = 0.01


class SpurError(MeasurementError):
    """Edge times that cannot give a reference spur."""


@dataclass(frozen=True)
class Spur:
    spur_dbc: float
    harmonic: int
    sidebands_dbc: np.ndarray
    ratio: int
    periods: int
    frequency_hz: float


def reference_window(edges, reference_hz):
    """The last whole reference periods of rising-edge times.

    Returns the window's ratio * periods + 1 edges, the ratio of the clock to
    the reference and the number of reference periods.
    """
    edges = checked_edges(edges, least=3)
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise SpurError(f"reference frequency must be positive, got {reference_hz!r}")

    # find the whole ratio of clock to reference
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    ratio = frequency / reference_hz
    whole = int(round(ratio))
    if whole < 2 or abs(ratio - whole) > RATIO_TOLERANCE:
        raise SpurError(f"clock at {frequency:.6g} Hz is not locked to a multiple of {reference_hz:.6g} Hz")

    # keep the last whole reference periods
    periods = (edges.size - 1) // whole
    if periods < 2:
        raise SpurError(f"{edges.size} edges hold fewer than 2 reference periods of {whole} cycles")
    return edges[-(periods * whole + 1):], whole, periods


def reference_spur(edges, reference_hz):
    """Largest reference sideband (dBc) from the phase of the rising edges.

    The deviation of each edge from a straight line is taken over a whole
    number of reference periods. A sinusoidal deviation of amplitude dt at
    k * fref gives sidebands of 20 * log10(pi * f_out * dt) dBc at f_out +- k * fref.
    """
    window, ratio, periods = reference_window(edges, reference_hz)
    samples = window[:-1] - window[0]
    count = samples.size

    # fit the line to the mean edge of each reference period
    # Means over whole periods carry no periodic error, so the slope is exact for a periodic error.
    means = samples.reshape(periods, ratio).mean(axis=1)
    index = np.arange(periods) - (periods - 1) / 2
    period = np.sum(index * (means - means.mean())) / np.sum(index * index) / ratio
    deviation = samples - period * np.arange(count)
    deviation -= deviation.mean()

    # read the amplitude at each multiple of fref
    spectrum = np.fft.fft(deviation) / count
    harmonics = np.arange(1, ratio)
    amplitude = 2 * np.abs(spectrum[harmonics * periods])
    # Halve the bin at half the clock rate, where the sequence alternates and has no pair bin.
    amplitude[harmonics * 2 == ratio] /= 2

    # convert to carrier-relative sidebands
    frequency = 1 / period
    floor = 10 ** (FLOOR_DBC / 20)
    sidebands = 20 * np.log10(np.maximum(np.pi * frequency * amplitude, floor))
    worst, level = highest(sidebands)

    return Spur(
        spur_dbc=level,
        harmonic=int(harmonics[worst]),
        sidebands_dbc=sidebands,
        ratio=ratio,
        periods=periods,
        frequency_hz=frequency,
    )


def square_wave_sidebands(edges, reference_hz):
    """Sidebands at f_out - fref and f_out + fref (dBc) of a unit square wave.

    The wave is rebuilt from the rising edges with each falling edge halfway
    between them, and its Fourier integral is taken exactly over the same
    whole reference periods as reference_spur.
    """
    window, ratio, periods = reference_window(edges, reference_hz)
    rising = window - window[0]
    falling = (rising[:-1] + rising[1:]) / 2
    frequency = (rising.size - 1) / rising[-1]
    offset = frequency / ratio

    # integrate +1 from each rising to the next falling edge and -1 back to the next rising edge
    def transform(hertz):
        omega = 2 * np.pi * hertz
        rising_terms = np.exp(-1j * omega * rising)
        falling_terms = np.exp(-1j * omega * falling)
        total = rising_terms[:-1].sum() + rising_terms[1:].sum() - 2 * falling_terms.sum()
        return total / (1j * omega)

    carrier = abs(transform(frequency))
    floor = 10 ** (FLOOR_DBC / 20)
    lower = 20 * np.log10(max(abs(transform(frequency - offset)) / carrier, floor))
    upper = 20 * np.log10(max(abs(transform(frequency + offset)) / carrier, floor))
    return lower, upper
