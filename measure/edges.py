# Threshold crossings, periods and frequency
import numpy as np

from .errors import MeasurementError


class EdgeError(MeasurementError):
    """Fewer edges than asked for, or a waveform that cannot give edges."""


DIRECTIONS = ("rising", "falling")


def checked_waveform(time, signal):
    """Time and signal as float arrays of one length, time strictly increasing."""
    time = _array("time", time)
    signal = _array("signal", signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise EdgeError(f"time {time.shape} and signal {signal.shape} must be 1-D arrays of one length")
    if time.size < 2:
        raise EdgeError(f"{time.size} samples, need at least 2")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise EdgeError("time or signal holds nan or inf")
    if not (np.diff(time) > 0).all():
        raise EdgeError("time does not increase strictly")
    return time, signal


def checked_edges(edges, least=2):
    """Edge times as a float array, strictly increasing, with at least `least` edges."""
    edges = _array("edge times", edges)
    if edges.ndim != 1:
        raise EdgeError(f"edge times must be a 1-D array, got shape {edges.shape}")
    if edges.size < least:
        raise EdgeError(f"{edges.size} edges, need at least {least}")
    if not np.isfinite(edges).all():
        raise EdgeError("edge times hold nan or inf")
    if not (np.diff(edges) > 0).all():
        raise EdgeError("edge times do not increase strictly")
    return edges


def crossings(time, signal, threshold, direction="rising", count=None):
    """Times where the signal crosses the threshold, interpolated linearly between samples.

    A sample exactly on the threshold counts as above it. With `count`, fewer
    crossings than that raise EdgeError.
    """
    time, signal = checked_waveform(time, signal)
    if direction not in DIRECTIONS:
        raise EdgeError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    # find the sample pairs that straddle the threshold
    above = signal >= threshold
    if direction == "rising":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate inside each pair
    before = signal[starts]
    after = signal[starts + 1]
    fraction = (threshold - before) / (after - before)
    edges = time[starts] + fraction * (time[starts + 1] - time[starts])

    if count is not None and edges.size < count:
        raise EdgeError(f"{edges.size} {direction} crossings of {threshold:g}, expected at least {count}")
    return edges


def differential_crossings(time, positive, negative, direction="rising", count=None):
    """Times where positive - negative crosses zero."""
    time, positive = checked_waveform(time, positive)
    time, negative = checked_waveform(time, negative)
    return crossings(time, positive - negative, 0.0, direction, count)


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(checked_edges(edges))


def mean_frequency(edges, cycles, first=None):
    """Mean frequency over `cycles` whole periods.

    The periods start at edge index `first`, or end at the last edge when
    `first` is None.
    """
    if int(cycles) != cycles or cycles < 1:
        raise EdgeError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    edges = checked_edges(edges, least=1)

    # pick the window of cycles + 1 edges
    if edges.size < cycles + 1:
        raise EdgeError(f"{edges.size} edges, need {cycles + 1} for {cycles} cycles")
    if first is None:
        first = edges.size - (cycles + 1)
    if first < 0 or first + cycles >= edges.size:
        raise EdgeError(f"{edges.size} edges cannot give {cycles} cycles from edge {first}")

    return cycles / (edges[first + cycles] - edges[first])


def _array(name, values):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EdgeError(f"{name}: not numeric ({error})") from None
