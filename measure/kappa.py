# Open-loop realignment and held-vctrl dips
import math
from dataclasses import dataclass

import numpy as np

from .edges import checked_edges, checked_waveform
from .errors import MeasurementError
from .recurrence import RecurrenceError, kappa_from_offsets
from .worst import largest_magnitude

LEAST_QUIET_EDGES = 4
LEAST_POINTS = 4


class KappaError(MeasurementError):
    """Edges or waveforms that cannot give a kappa or a dip."""


@dataclass(frozen=True)
class KappaSlope:
    kappa: float
    standard_error: float
    curvature: float
    curvature_error: float
    intercept_ps: float
    residual_ps: float
    points: int

    def steepest(self, reach_ps):
        """Largest |slope| of the fitted curve over offsets within +/- reach_ps."""
        return abs(self.kappa) + 2 * abs(self.curvature) * reach_ps


def kappa_slope(offsets_ps, next_edge_ps):
    """Least-squares kappa, the slope at zero offset, with its standard error.

    The next edge is fitted as a + kappa x + c x^2, because the ring's realignment bends: a large
    offset of either sign makes the next edge later. For offsets symmetric about zero kappa is
    also the slope of the straight line through them, and c does not tilt it. The standard
    errors come from the residual over n - 3 degrees of freedom, so four points are the least.
    """
    try:
        kappa_from_offsets(offsets_ps, next_edge_ps)
    except RecurrenceError as error:
        raise KappaError(str(error)) from None
    offsets = np.asarray(offsets_ps, dtype=float)
    following = np.asarray(next_edge_ps, dtype=float)
    if offsets.size < LEAST_POINTS:
        raise KappaError(f"{offsets.size} points, need at least {LEAST_POINTS} for a slope, a bend and their errors")

    # fit the bent line
    basis = np.column_stack([offsets, offsets**2, np.ones_like(offsets)])
    (slope, bend, intercept), *_ = np.linalg.lstsq(basis, following, rcond=None)
    residual = following - basis @ np.array([slope, bend, intercept])
    variance = float(np.sum(residual**2)) / (offsets.size - 3)
    try:
        covariance = variance * np.linalg.inv(basis.T @ basis)
    except np.linalg.LinAlgError:
        raise KappaError("the offsets do not separate a slope from a bend") from None
    return KappaSlope(float(slope), math.sqrt(covariance[0, 0]), float(bend), math.sqrt(covariance[1, 1]),
                      float(intercept), float(np.sqrt(np.mean(residual**2))), int(offsets.size))


def worst_kappa(slopes):
    """Key and slope of the largest |kappa| in a mapping of KappaSlope."""
    if not slopes:
        raise KappaError("no kappa to pick the worst from")
    key, _ = largest_magnitude({key: slope.kappa for key, slope in slopes.items()})
    return key, slopes[key]


def realignment_points(references_s, fb_s, clk_s, ratio, settle_cycles):
    """Offset and next-edge pairs (ps) of injected reference edges, from one run's edges.

    references_s are the injected reference edges at the PFD, fb_s the fb edges and clk_s the
    ring's clk edges. Each reference edge is paired with the fb edge of its own window, which
    carries the ring's own edge because fb comes from the ring before the mux, and with the next
    fb edge. The ring period that the next edge is taken against is the slope of a line through
    the clk edges from settle_cycles after the injection up to the next window, where the
    injection's own disturbance has passed. The divider loads clk differently at each count, so
    the line's period differs from the mean over N cycles by a constant, which moves the
    intercept and not the slope.
    """
    references = checked_edges(references_s, least=1)
    fb = checked_edges(fb_s, least=2)
    clk = checked_edges(clk_s, least=2)
    if int(ratio) != ratio or ratio < 2 or int(settle_cycles) != settle_cycles or settle_cycles < 1:
        raise KappaError(f"ratio {ratio!r} and settle_cycles {settle_cycles!r} must be whole and positive")

    offsets, following, periods = [], [], []
    for edge in references:
        # own window and the next
        own = fb[np.argmin(abs(fb - edge))]
        later = fb[fb > own]
        if later.size == 0:
            raise KappaError(f"no fb edge after the reference edge at {edge * 1e9:.4f} ns")
        after = later[0]
        span = clk[(clk > own) & (clk < after)]
        if span.size != ratio:
            raise KappaError(f"{span.size} clk edges between the fb edges at {own * 1e9:.4f} and {after * 1e9:.4f} ns, "
                             f"not N = {ratio}, so the ring skipped or stopped")

        # quiet cycles, short of the next window's own edge
        quiet = span[settle_cycles:-1]
        if quiet.size < LEAST_QUIET_EDGES:
            raise KappaError(f"{quiet.size} quiet clk edges after the reference edge at {edge * 1e9:.4f} ns")
        index = np.arange(quiet.size)
        period = float(np.polyfit(index, quiet, 1)[0])
        if abs(own - edge) > period / 2:
            raise KappaError(f"the reference edge at {edge * 1e9:.4f} ns is {(edge - own) * 1e12:+.1f} ps from its own "
                             f"fb edge, more than half a ring period")
        offsets.append((edge - own) * 1e12)
        following.append((after - edge - ratio * period) * 1e12)
        periods.append(period * 1e12)
    return np.array(offsets), np.array(following), np.array(periods)


def held_dips_mv(time_s, vctrl_v, edges_s, period_s, before_s=0.5e-9, after_s=0.7e-9, window_s=(-0.05e-9, 0.35e-9)):
    """Depth of vctrl below a straight line across each edge (mV), one value an edge.

    The line joins vctrl averaged over one ring period at edge - before_s and at edge + after_s,
    so the ring-rate ripple does not tilt it, and the depth is the line less vctrl's lowest
    sample inside the window around the edge. A settling or a hold's slow pull then reads near
    zero. A rise reads as a negative depth.
    """
    time_s, vctrl_v = checked_waveform(time_s, vctrl_v)
    edges = checked_edges(edges_s, least=1)
    values = []
    for name, value in (("period_s", period_s), ("before_s", before_s), ("after_s", after_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise KappaError(f"{name} must be a positive time, got {value!r}")
        values.append(float(value))
    period_s, before_s, after_s = values

    depths = []
    for edge in edges:
        # baseline ends, clear of the ripple
        ends = []
        for centre in (edge - before_s, edge + after_s):
            start, stop = centre - period_s / 2, centre + period_s / 2
            if start < time_s[0] or stop > time_s[-1]:
                raise KappaError(f"the baseline at {centre * 1e9:.4f} ns falls outside the waveform")
            inside = (time_s > start) & (time_s < stop)
            grid = np.concatenate([[start], time_s[inside], [stop]])
            ends.append(float(np.trapezoid(np.interp(grid, time_s, vctrl_v), grid) / period_s))

        # lowest point under the line
        near = (time_s >= edge + window_s[0]) & (time_s <= edge + window_s[1])
        if np.count_nonzero(near) < 3:
            raise KappaError(f"{np.count_nonzero(near)} vctrl samples near the edge at {edge * 1e9:.4f} ns")
        start = edge - before_s
        line = ends[0] + (ends[1] - ends[0]) * (time_s[near] - start) / (before_s + after_s)
        depths.append(float(np.max(line - vctrl_v[near])) * 1e3)
    return np.array(depths)
