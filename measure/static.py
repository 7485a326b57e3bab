# Static error of the injected edge: charge balance, trim search and seed statistics
import math

import numpy as np

from .errors import MeasurementError

IDLE_WINDOW_S = 50e-12
SETTLE_BEFORE_S = 50e-12


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return value


def idle_corrected_charge(time, current, cycle_s, *edges_s):
    """Net charge (fC) that the pump moves in one reference cycle, from a run around its pulses.

    The current is integrated from shortly before the first PFD edge to the end of the run. Its idle
    level, taken over the run's last 50 ps, stands in for the rest of the cycle, so a leakage of
    10 nA counts as the 40 aC it moves in 4 ns.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 3:
        raise MeasurementError("time and current must be 1-D arrays of one length, at least 3 samples")
    if not (np.isfinite(time).all() and np.isfinite(current).all()):
        raise MeasurementError("time or current holds nan or inf")
    if not edges_s:
        raise MeasurementError("no PFD edges to integrate from")
    start = min(_finite("PFD edge", edge) for edge in edges_s) - SETTLE_BEFORE_S
    stop = time[-1]
    if not (time[0] <= start and stop - IDLE_WINDOW_S > max(edges_s)):
        raise MeasurementError(f"the run from {time[0]:.4g} to {stop:.4g} s does not hold the pulses and an idle tail")
    tail = time >= stop - IDLE_WINDOW_S
    idle = float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    inside = time >= start
    grid = np.concatenate([[start], time[inside]])
    values = np.interp(grid, time, current)
    pulse = float(np.trapezoid(values - idle, grid))
    return (pulse + idle * _finite("cycle", cycle_s)) * 1e15


def equilibrium_time(points):
    """Time of zero charge by the secant through the two points nearest zero.

    points are (time, charge) pairs. Returns the time and the slope (charge per time) used.
    """
    points = [(_finite("time", time), _finite("charge", charge)) for time, charge in points]
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} points, a secant needs two")
    (t0, q0), (t1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if t0 == t1 or q0 == q1:
        raise MeasurementError("the two points nearest zero give no slope")
    slope = (q1 - q0) / (t1 - t0)
    return t0 - q0 / slope, slope


def interpolate_at(points, at):
    """Value at `at` on the straight line through the two (x, y) points whose x lie nearest it."""
    points = [(_finite("x", x), _finite("y", y)) for x, y in points]
    at = _finite("at", at)
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} points, a line needs two")
    (x0, y0), (x1, y1) = sorted(points, key=lambda point: abs(point[0] - at))[:2]
    if x0 == x1:
        return (y0 + y1) / 2
    return y0 + (y1 - y0) * (at - x0) / (x1 - x0)


def search_codes(read_early, start=64, bits=7):
    """Binary trim search from the detector's decision, most significant bit first.

    Each step sets the next bit and keeps it unless the code reads early, so the search ends
    on the highest code that does not read early. Returns the codes read and the code chosen.
    """
    if start != 1 << (bits - 1):
        raise MeasurementError(f"the search starts at code {1 << (bits - 1)}, not {start}")
    code, visited = start, []
    for index in range(bits - 1, -1, -1):
        early = read_early(code)
        if early not in (True, False):
            raise MeasurementError(f"the decision at code {code} is {early!r}, not early or late")
        visited.append((code, early))
        if early:
            code &= ~(1 << index)
        if index:
            code |= 1 << (index - 1)
    return visited, code


def seed_statistics(values):
    """Mean, sample standard deviation and |mean| + 3 sigma of one case's values over seeds."""
    values = np.array([_finite("value", value) for value in values])
    if values.size < 2:
        raise MeasurementError(f"{values.size} seeds, a spread needs two")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst_case(cases):
    """Key and figure of the case with the largest |mean| + 3 sigma; cases maps a key to its values."""
    if not cases:
        raise MeasurementError("no cases to pick a worst case from")
    figures = {key: seed_statistics(values)[2] for key, values in cases.items()}
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def bracketed_root(points):
    """Zero of the straight line between the two neighbouring points whose values change sign, or None.

    points are (x, value) pairs in any order.
    """
    points = sorted((_finite("x", x), _finite("value", value)) for x, value in points)
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} points, a bracket needs two")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == 0:
            return x0
        if y0 * y1 < 0:
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    return points[-1][0] if points[-1][1] == 0 else None
