# Lock criterion of a loop run
from dataclasses import dataclass

import numpy as np

from .edges import checked_edges
from .errors import MeasurementError
from .worst import largest_magnitude

WINDOW_CYCLES = 10
ERROR_STEP_LIMIT_PS = 0.5
ERROR_SPREAD_LIMIT_PS = 1.0
VCTRL_STEP_LIMIT_MV = 1.0
VCTRL_LEAD_S = 0.5e-9


class LockError(MeasurementError):
    """Inputs that cannot give a lock verdict."""


@dataclass(frozen=True)
class LockResult:
    locked: bool
    error_step_ps: float
    error_spread_ps: float
    error_mean_ps: float
    vctrl_step_mv: float
    count_misses: int
    worst_count: int
    error_steady: bool
    error_settled: bool
    mean_in_reach: bool
    vctrl_steady: bool
    count_exact: bool

    def figures(self):
        """Figures by name, in the units their names give."""
        return {
            "locked": int(self.locked),
            "lock_error_step_ps": self.error_step_ps,
            "lock_error_spread_ps": self.error_spread_ps,
            "lock_error_mean_ps": self.error_mean_ps,
            "lock_vctrl_step_mv": self.vctrl_step_mv,
            "lock_count_misses": self.count_misses,
            "lock_worst_count": self.worst_count,
        }

    def report(self, prefix=""):
        """One `name = number` line a figure."""
        return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in self.figures().items())


def judge_lock(errors_ps, vctrl, ring_cycles, n, reach_ps):
    """Lock verdict over the last reference cycles of a run.

    errors_ps: PFD timing error a reference cycle (reference edge time minus
    fb edge time, ps). vctrl: control voltage sampled once a reference cycle
    (V). ring_cycles: ring cycles counted in each reference cycle. n: the
    multiplication factor. reach_ps: the trim's lowest and highest offset (ps).
    """
    errors_ps = _series("errors_ps", errors_ps)
    vctrl = _series("vctrl", vctrl)
    ring_cycles = _series("ring_cycles", ring_cycles)
    if not (errors_ps.size == vctrl.size == ring_cycles.size):
        raise LockError(
            f"errors_ps, vctrl and ring_cycles differ in length ({errors_ps.size}, {vctrl.size}, {ring_cycles.size})"
        )
    if errors_ps.size < WINDOW_CYCLES:
        raise LockError(f"{errors_ps.size} reference cycles, need at least {WINDOW_CYCLES} to judge lock")
    if not (ring_cycles == np.round(ring_cycles)).all():
        raise LockError("ring_cycles holds a count that is not a whole number")
    if int(n) != n or n < 2:
        raise LockError(f"n must be a whole number of at least 2, got {n!r}")
    try:
        low, high = (float(value) for value in reach_ps)
    except (TypeError, ValueError):
        raise LockError(f"reach_ps must be a (lowest, highest) pair in ps, got {reach_ps!r}") from None
    if not (np.isfinite([low, high]).all() and low < high):
        raise LockError(f"reach_ps must be a finite (lowest, highest) pair, got {reach_ps!r}")

    # take the last cycles of the run
    errors_ps = errors_ps[-WINDOW_CYCLES:]
    vctrl = vctrl[-WINDOW_CYCLES:]
    counts = ring_cycles[-WINDOW_CYCLES:].astype(int)

    # measure each criterion
    error_step = abs(largest_magnitude(np.diff(errors_ps))[1])
    error_mean = float(np.mean(errors_ps))
    error_spread = abs(largest_magnitude(errors_ps - error_mean)[1])
    vctrl_step = abs(largest_magnitude(np.diff(vctrl))[1]) * 1e3
    count_misses = int(np.count_nonzero(counts != n))
    worst_count = int(n + largest_magnitude(counts - n)[1])

    # judge them
    error_steady = error_step < ERROR_STEP_LIMIT_PS
    error_settled = error_spread <= ERROR_SPREAD_LIMIT_PS
    mean_in_reach = low <= error_mean <= high
    vctrl_steady = vctrl_step < VCTRL_STEP_LIMIT_MV
    count_exact = count_misses == 0
    locked = error_steady and error_settled and mean_in_reach and vctrl_steady and count_exact

    return LockResult(
        locked=locked,
        error_step_ps=error_step,
        error_spread_ps=error_spread,
        error_mean_ps=error_mean,
        vctrl_step_mv=vctrl_step,
        count_misses=count_misses,
        worst_count=worst_count,
        error_steady=error_steady,
        error_settled=error_settled,
        mean_in_reach=mean_in_reach,
        vctrl_steady=vctrl_steady,
        count_exact=count_exact,
    )


@dataclass(frozen=True)
class CycleInputs:
    errors_ps: np.ndarray
    vctrl: np.ndarray
    ring_cycles: np.ndarray


def cycle_inputs(reference_edges, fb_edges, ring_edges, time, vctrl, count_offset=0.0, vctrl_lead_s=VCTRL_LEAD_S):
    """Per reference cycle inputs of judge_lock, from edge times in seconds and the vctrl waveform.

    Each reference edge but the last gives one cycle: its error against the
    nearest fb edge, vctrl `vctrl_lead_s` before the reference edge, and the
    ring edges from this reference edge to the next. Shift the counting window
    by `count_offset` (s) when ring edges land close to the reference edges.
    """
    reference_edges = checked_edges(reference_edges, least=2)
    fb_edges = checked_edges(fb_edges, least=1)
    ring_edges = checked_edges(ring_edges, least=1)
    time = _series("time", time)
    vctrl = _series("vctrl", vctrl)
    if time.shape != vctrl.shape or time.size < 2:
        raise LockError(f"time {time.shape} and vctrl {vctrl.shape} must be 1-D arrays of one length")
    if not (np.diff(time) > 0).all():
        raise LockError("time does not increase strictly, so vctrl cannot be sampled")
    starts = reference_edges[:-1]
    shortest = float(np.min(np.diff(reference_edges)))
    try:
        lead = float(vctrl_lead_s)
    except (TypeError, ValueError):
        raise LockError(f"vctrl_lead_s must be a time in seconds, got {vctrl_lead_s!r}") from None
    if not (np.isfinite(lead) and 0 <= lead < shortest):
        raise LockError(
            f"vctrl_lead_s must lie from 0 to under a reference period ({shortest:.4g} s), got {vctrl_lead_s!r}"
        )
    sample_times = starts - lead
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise LockError("vctrl sample times fall outside the vctrl waveform")

    # pair each reference edge with the nearest fb edge
    index = np.searchsorted(fb_edges, starts)
    after = fb_edges[np.minimum(index, fb_edges.size - 1)]
    before = fb_edges[np.maximum(index - 1, 0)]
    nearest = np.where(np.abs(after - starts) < np.abs(before - starts), after, before)
    errors_ps = (starts - nearest) * 1e12

    # sample vctrl ahead of each reference edge, clear of the dips on the edge
    samples = np.interp(sample_times, time, vctrl)

    # count ring edges in each reference cycle
    windows = reference_edges + count_offset
    counts = np.diff(np.searchsorted(ring_edges, windows, side="left"))

    return CycleInputs(errors_ps=errors_ps, vctrl=samples, ring_cycles=counts)


def _series(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LockError(f"{name} is not a numeric series ({error})") from None
    if values.ndim != 1:
        raise LockError(f"{name} must be a 1-D series, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise LockError(f"{name} holds nan or inf")
    return values
