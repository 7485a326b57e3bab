# Control-voltage dips at clock edges
from typing import NamedTuple

import numpy as np

from .edges import checked_edges, checked_waveform
from .errors import MeasurementError

LEAST_SAMPLES = 5


class DipError(MeasurementError):
    """Inputs that cannot give a dip figure."""


class Dip(NamedTuple):
    dip_mv: float
    edge_s: float


def largest_dip_mv(time_s, vctrl_v, edges_s, before_s=0.5e-9, after_s=0.5e-9):
    """Largest departure of vctrl from its straight line across an edge, in mV, and that edge.

    For each edge the line runs between vctrl at edge - before_s and at
    edge + after_s, and the departure below or above it inside that span
    counts. A pump's ramp or a slow settling then reads close to zero, and
    only a short disturbance on the edge remains. Returns the magnitude.
    """
    time_s, vctrl_v = checked_waveform(time_s, vctrl_v)
    edges_s = checked_edges(edges_s, least=1)
    spans = []
    for name, value in (("before_s", before_s), ("after_s", after_s)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise DipError(f"{name} must be a time in seconds, got {value!r}") from None
        if not (np.isfinite(value) and value > 0):
            raise DipError(f"{name} must be a positive time, got {value!r}")
        spans.append(value)
    before_s, after_s = spans
    if edges_s[0] - before_s < time_s[0] or edges_s[-1] + after_s > time_s[-1]:
        raise DipError("an edge's span falls outside the vctrl waveform")

    # measure each edge against the line across its span
    worst, worst_edge = -1.0, None
    for edge in edges_s:
        start, stop = edge - before_s, edge + after_s
        inside = (time_s > start) & (time_s < stop)
        if np.count_nonzero(inside) < LEAST_SAMPLES:
            raise DipError(
                f"{np.count_nonzero(inside)} samples across the edge at {edge:.6g} s, need {LEAST_SAMPLES}"
            )
        ends = np.interp([start, stop], time_s, vctrl_v)
        line = ends[0] + (ends[1] - ends[0]) * (time_s[inside] - start) / (stop - start)
        departure = float(np.max(np.abs(vctrl_v[inside] - line)))
        if departure > worst:
            worst, worst_edge = departure, float(edge)

    return Dip(dip_mv=worst * 1e3, edge_s=worst_edge)
