# Timing walk of a free-running oscillator
import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

LAGS = (1, 2, 4, 8, 16)


class JitterError(MeasurementError):
    """An edge train or a noise table that cannot give a jitter figure."""


def sample_deviation(density, interval):
    """Standard deviation of samples `interval` apart whose linear interpolation has the one-sided density.

    A train of samples of variance s^2 joined by straight lines has the one-sided density
    2 s^2 interval well below 1 / interval, so s^2 = density / (2 interval).
    """
    density = np.asarray(density, dtype=float)
    if interval <= 0 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("a noise source needs a positive sample interval and a finite density of at least zero")
    return np.sqrt(density / (2 * interval))


def unit_samples(seed, count, columns):
    """Independent unit normal samples from one seed, `count` rows of `columns`."""
    if count < 2 or columns < 1:
        raise JitterError("a noise file needs at least 2 samples and one column")
    return np.random.default_rng(seed).standard_normal((count, columns))


@dataclass(frozen=True)
class Walk:
    """Timing walk of an edge train, one edge a cycle.

    cycle_rms: square root of the timing variance added a cycle, from the lag's accumulated error (s)
    uncertainty: its standard error, from the spread between blocks of the run (s)
    by_lag: the same figure at each lag of LAGS that the run can give (s)
    """
    lag: int
    cycles: int
    period: float
    period_rms: float
    cycle_rms: float
    uncertainty: float
    by_lag: dict


def lag_variance(edges, period, lag):
    """Mean square of the error that accumulates over `lag` cycles, divided by `lag` (s^2), window by window."""
    growth = edges[lag:] - edges[:-lag] - lag * period
    return growth**2 / lag


def timing_walk(edges, lag=4, blocks=20):
    """Timing variance added a cycle, from the error that accumulates over `lag` cycles.

    The mean period is taken over the whole train. The windows overlap, so the standard error comes
    from the figure of each of `blocks` equal parts of the train rather than from the window count.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise JitterError("edge times must be finite and rising")
    cycles = edges.size - 1
    if lag < 1 or blocks < 4 or cycles < blocks * lag * 4:
        raise JitterError(f"{cycles} cycles cannot give {blocks} blocks of a {lag}-cycle walk")
    periods = np.diff(edges)
    middle = float(np.median(periods))
    if np.any(np.abs(periods / middle - 1) > 0.25):
        raise JitterError("a period is more than 25 % from the median, so an edge was missed or doubled")

    # mean period over the train
    period = (edges[-1] - edges[0]) / cycles

    # figure of the whole train and of each block
    squares = lag_variance(edges, period, lag)
    variance = float(np.mean(squares))
    parts = [float(np.mean(part)) for part in np.array_split(squares, blocks)]
    error = float(np.std(parts, ddof=1) / math.sqrt(blocks))
    rms = math.sqrt(variance)
    spread = error / (2 * rms) if rms > 0 else math.sqrt(error)

    by_lag = {step: math.sqrt(float(np.mean(lag_variance(edges, period, step)))) for step in LAGS if step * 4 <= cycles}
    return Walk(lag, cycles, period, float(np.std(periods)), rms, spread, by_lag)


def half_cycle_table(angles, values):
    """Points (angle, value) of a periodic table over -pi/2 to pi/2, from samples spread evenly over one cycle.

    angles: the state angle atan(output / input) of a differential stage at each sample, which turns
    once through pi every half cycle. A sample and the one half a cycle later see the same state with
    the sides swapped, so their angles and values are averaged. The table repeats one point at each
    end, so it is continuous where the angle wraps.
    """
    angles = np.asarray(angles, dtype=float)
    values = np.asarray(values, dtype=float)
    if angles.shape != values.shape or angles.ndim != 1 or angles.size < 8 or angles.size % 2:
        raise JitterError("a half-cycle table needs an even number of at least 8 samples, one value each")
    half = angles.size // 2

    # pair samples half a cycle apart, on the doubled angle
    turns = np.exp(2j * angles)
    paired = np.angle(turns[:half] + turns[half:]) / 2
    spread = np.abs(np.angle(turns[:half] / turns[half:])) / 2
    if np.any(spread > math.pi / 8):
        raise JitterError(f"samples half a cycle apart differ in angle by up to {np.max(spread):.3f} rad")
    mean = (values[:half] + values[half:]) / 2

    # the angle must turn one way through the half cycle
    steps = np.angle(np.exp(2j * (np.roll(paired, -1) - paired))) / 2
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise JitterError("the stage's state angle does not turn one way through the cycle")

    order = np.argsort(paired)
    angle, value = paired[order], mean[order]
    angle = np.concatenate([[angle[-1] - math.pi], angle, [angle[0] + math.pi]])
    value = np.concatenate([[value[-1]], value, [value[0]]])
    return list(zip(angle.tolist(), value.tolist()))


def check_turning(angles, turns=1.0):
    """Fails unless state angles (modulo pi) taken through `turns` cycles turn one way, by pi each half cycle."""
    doubled = np.unwrap(2 * np.asarray(angles, dtype=float))
    if doubled.size < 8 or not np.all(np.isfinite(doubled)):
        raise JitterError("a state angle needs at least 8 finite samples")
    steps = np.diff(doubled)
    sign = np.sign(doubled[-1] - doubled[0])
    if np.any(steps * sign < -1e-3):
        raise JitterError("the stage's state angle turns back within the cycle")
    total = abs(doubled[-1] - doubled[0]) / (4 * math.pi)
    if abs(total - turns) > 0.1 * turns:
        raise JitterError(f"the stage's state angle turns {total:.2f} times, not {turns:g}")
