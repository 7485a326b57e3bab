# Frequency pushing by the supply
import math

import numpy as np

from .edges import checked_edges
from .errors import MeasurementError


class PushingError(MeasurementError):
    """Inputs that cannot give a pushing figure."""


def pushing_from_points(frequency_a, supply_a, frequency_b, supply_b):
    """Pushing in %/% from two (frequency, supply) points, relative to their midpoints.

    Positive when the frequency rises with the supply.
    """
    values = [float(value) for value in (frequency_a, supply_a, frequency_b, supply_b)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PushingError(f"frequencies and supplies must be positive numbers, got {values}")
    frequency_a, supply_a, frequency_b, supply_b = values
    if supply_a == supply_b:
        raise PushingError(f"both points are at the same supply, {supply_a} V")

    relative_frequency = (frequency_b - frequency_a) / ((frequency_a + frequency_b) / 2)
    relative_supply = (supply_b - supply_a) / ((supply_a + supply_b) / 2)
    return relative_frequency / relative_supply


def pushing_from_ripple(edges, supply, ripple_peak, ripple_hz, ripple_phase_degrees=0.0):
    """Pushing in %/% from rising-edge times under a sinusoidal supply ripple.

    The supply is supply + ripple_peak * sin(2 pi ripple_hz t + phase), as a
    SPICE SIN source with that phase writes it. The result is the peak
    deviation of the instantaneous frequency over the peak relative ripple,
    positive when the frequency follows the supply within +-90 degrees.
    """
    edges = checked_edges(edges, least=4)
    for name, value in (("supply", supply), ("ripple_peak", ripple_peak), ("ripple_hz", ripple_hz)):
        if not (math.isfinite(value) and value > 0):
            raise PushingError(f"{name} must be a positive number, got {value!r}")
    if edges[-1] - edges[0] < 1 / ripple_hz:
        raise PushingError(
            f"edges span {edges[-1] - edges[0]:.4g} s, less than one ripple period of {1 / ripple_hz:.4g} s"
        )

    # take the frequency of each cycle at its midpoint
    instants = (edges[:-1] + edges[1:]) / 2
    frequency = 1 / np.diff(edges)

    # fit mean, drift and the ripple's in-phase and quadrature parts
    angle = 2 * np.pi * ripple_hz * instants + np.radians(ripple_phase_degrees)
    centred = instants - instants.mean()
    basis = np.column_stack([np.ones_like(instants), centred, np.sin(angle), np.cos(angle)])
    (mean, _, in_phase, quadrature), *_ = np.linalg.lstsq(basis, frequency, rcond=None)

    # relate the peak deviation to the peak ripple
    deviation = math.hypot(in_phase, quadrature)
    sign = 1.0 if in_phase >= 0 else -1.0
    return sign * (deviation / mean) / (ripple_peak / supply)
