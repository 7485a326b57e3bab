# Loop recurrence, its fit and the model comparison
import cmath
import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

LEAST_EQUATIONS = 3
LEAST_OFFSET_POINTS = 3
LEAST_OFFSET_SPAN_PS = 10.0
SINGULAR_RATIO = 1e-9


class RecurrenceError(MeasurementError):
    """Inputs that cannot give a loop figure."""


@dataclass(frozen=True)
class LoopFit:
    g: float
    kappa: float
    drift_ps: float
    residual_ps: float
    equations: int

    @property
    def settled_ps(self):
        """Error the integrator settles to (ps), drift_ps / g."""
        if abs(self.g) < 1e-3:
            raise RecurrenceError(f"g = {self.g:.3g} is too small to give a settled error")
        return self.drift_ps / self.g

    def figures(self):
        """Figures by name, in the units their names give."""
        return {
            "fit_g": self.g,
            "fit_kappa": self.kappa,
            "fit_drift_ps": self.drift_ps,
            "fit_residual_ps": self.residual_ps,
            "fit_equations": self.equations,
        }

    def report(self, prefix=""):
        """One `name = number` line a figure."""
        return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in self.figures().items())


@dataclass(frozen=True)
class KappaFit:
    kappa: float
    intercept_ps: float
    residual_ps: float
    points: int

    def figures(self):
        """Figures by name, in the units their names give."""
        return {
            "open_loop_kappa": self.kappa,
            "open_loop_intercept_ps": self.intercept_ps,
            "open_loop_residual_ps": self.residual_ps,
            "open_loop_points": self.points,
        }

    def report(self, prefix=""):
        """One `name = number` line a figure."""
        return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in self.figures().items())


@dataclass(frozen=True)
class LoopRoots:
    alternating: float
    slow: float
    complex_pair: bool

    def figures(self):
        """Figures by name."""
        return {
            "alternating_root": self.alternating,
            "slow_root": self.slow,
            "complex_roots": int(self.complex_pair),
        }

    def report(self, prefix=""):
        """One `name = number` line a figure."""
        return "\n".join(f"{prefix}{name} = {value:.6g}" for name, value in self.figures().items())


def filter_share(r_ohm, c1_f, c2_f, t_ref_s):
    """Part a of a pump correction that acts in the next reference cycle.

    tau = R C1 C2 / (C1 + C2) is the time constant from C1 through R into C2
    (count the loads' gates in C2), and a = 1 - (tau / T_ref)(1 - exp(-T_ref / tau)).
    """
    r_ohm, c1_f, c2_f, t_ref_s = (
        _positive(name, value)
        for name, value in (("r_ohm", r_ohm), ("c1_f", c1_f), ("c2_f", c2_f), ("t_ref_s", t_ref_s))
    )
    tau = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    ratio = tau / t_ref_s
    return 1 - ratio * -math.expm1(-1 / ratio)


def simulate_errors(g, kappa, a, u_ps, c_ps=0.0, e_start_ps=0.0, x_start_ps=0.0, settled_ps=0.0):
    """PFD error a reference cycle (ps), one for each entry of u_ps.

    e[k] = c + u[k] - x[k] - kappa e[k-1] and
    x[k+1] = x[k] + g (a (e[k] - s) + (1 - a)(e[k-1] - s)), with e[-1] = e_start_ps,
    x[0] = x_start_ps and s = settled_ps. u_ps is the change of the reference
    period in each cycle, so a phase step appears in its own cycle only. With
    s = 0 this is the recurrence of the architecture's Loop dynamics section.
    A nonzero s moves the error that the loop settles to, as the trim's offset does.
    """
    g, kappa, a = _loop_constants(g, kappa, a)
    u_ps = _series("u_ps", u_ps, least=1)
    c_ps, e_start_ps, x_start_ps, settled_ps = (
        _finite(name, value)
        for name, value in (
            ("c_ps", c_ps),
            ("e_start_ps", e_start_ps),
            ("x_start_ps", x_start_ps),
            ("settled_ps", settled_ps),
        )
    )

    # step the two recurrences
    errors = np.empty_like(u_ps)
    previous, x = e_start_ps, x_start_ps
    for k, u in enumerate(u_ps):
        errors[k] = c_ps + u - x - kappa * previous
        x += g * (a * (errors[k] - settled_ps) + (1 - a) * (previous - settled_ps))
        previous = errors[k]
    return errors


def fit_loop(errors_ps, u_ps, a):
    """Least-squares g and kappa of an error sequence, with a taken as known.

    Fits e[k+1] - e[k] - (u[k+1] - u[k]) = -g (a e[k] + (1 - a) e[k-1])
    - kappa (e[k] - e[k-1]) + drift, which is free of c and x. The drift is
    g times the error the loop settles to, so a static offset at lock does
    not bias g and kappa. The sequence needs a disturbance (a start away from
    lock or a reference step) that excites the loop, or the system is singular.
    """
    errors_ps = _series("errors_ps", errors_ps, least=LEAST_EQUATIONS + 2)
    u_ps = _series("u_ps", u_ps, least=1)
    if u_ps.size != errors_ps.size:
        raise RecurrenceError(f"errors_ps and u_ps differ in length ({errors_ps.size}, {u_ps.size})")
    a = _share(a)

    # build one equation for each k from 1 to n - 2
    now, before, after = errors_ps[1:-1], errors_ps[:-2], errors_ps[2:]
    target = (after - now) - np.diff(u_ps)[1:]
    basis = np.column_stack([-(a * now + (1 - a) * before), -(now - before), np.ones_like(now)])

    # refuse a system without a unique answer
    scale = np.linalg.norm(basis, axis=0)
    if not (scale > 0).all():
        raise RecurrenceError("the error sequence does not move, so g and kappa are singular")
    singular = np.linalg.svd(basis / scale, compute_uv=False)
    if singular[-1] < SINGULAR_RATIO * singular[0]:
        raise RecurrenceError("the error sequence does not excite the loop enough to separate g, kappa and drift")

    (g, kappa, drift), *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = target - basis @ np.array([g, kappa, drift])
    return LoopFit(
        g=float(g),
        kappa=float(kappa),
        drift_ps=float(drift),
        residual_ps=float(np.sqrt(np.mean(residual**2))),
        equations=int(target.size),
    )


def model_error_pct(model_errors_ps, transistor_errors_ps, step_index, cycles=6):
    """Largest model-to-transistor error difference after a step, in % of the transistors' largest error.

    Compares the `cycles` cycles after the step cycle, and leaves the step
    cycle out, because it equals the step in both by construction. Give both
    sequences from the same reference, for example each less its error at lock.
    """
    model = _series("model_errors_ps", model_errors_ps, least=1)
    transistor = _series("transistor_errors_ps", transistor_errors_ps, least=1)
    if model.size != transistor.size:
        raise RecurrenceError(
            f"model_errors_ps and transistor_errors_ps differ in length ({model.size}, {transistor.size})"
        )
    step_index = _whole("step_index", step_index, least=0)
    cycles = _whole("cycles", cycles, least=1)
    if step_index + cycles >= model.size:
        raise RecurrenceError(
            f"{model.size} cycles cannot give {cycles} cycles after the step at index {step_index}"
        )

    # compare the cycles after the step cycle
    window = slice(step_index + 1, step_index + 1 + cycles)
    largest = float(np.max(np.abs(transistor[window])))
    if largest == 0:
        raise RecurrenceError("the transistors' error is zero in every compared cycle")
    difference = float(np.max(np.abs(model[window] - transistor[window])))
    return 100 * difference / largest


def kappa_from_offsets(offsets_ps, next_edge_ps):
    """Open-loop kappa: slope of the next fb edge, taken from the reference edge, against the offset.

    offsets_ps: the reference edge's offset from the ring's own edge (ps).
    next_edge_ps: the ring's next fb edge less the reference edge (ps).
    A full realignment gives 0, and none at all gives -1.
    """
    offsets_ps = _series("offsets_ps", offsets_ps, least=LEAST_OFFSET_POINTS)
    next_edge_ps = _series("next_edge_ps", next_edge_ps, least=LEAST_OFFSET_POINTS)
    if offsets_ps.size != next_edge_ps.size:
        raise RecurrenceError(
            f"offsets_ps and next_edge_ps differ in length ({offsets_ps.size}, {next_edge_ps.size})"
        )
    span = float(offsets_ps.max() - offsets_ps.min())
    if span < LEAST_OFFSET_SPAN_PS:
        raise RecurrenceError(f"offsets span {span:.3g} ps, need at least {LEAST_OFFSET_SPAN_PS:g} ps")

    # fit a straight line
    basis = np.column_stack([offsets_ps, np.ones_like(offsets_ps)])
    (slope, intercept), *_ = np.linalg.lstsq(basis, next_edge_ps, rcond=None)
    residual = next_edge_ps - basis @ np.array([slope, intercept])
    return KappaFit(
        kappa=float(slope),
        intercept_ps=float(intercept),
        residual_ps=float(np.sqrt(np.mean(residual**2))),
        points=int(offsets_ps.size),
    )


def loop_roots(g, kappa):
    """Modes of the loop with a = 1, the roots of z^2 + (kappa - 1 + g) z - kappa.

    Real roots give the lower one as `alternating` and the higher as `slow`.
    A complex pair decays by its modulus a cycle, which both fields then hold.
    """
    g, kappa, _ = _loop_constants(g, kappa, 1.0)
    linear = kappa - 1 + g
    root = cmath.sqrt(linear**2 + 4 * kappa)
    low, high = (-linear - root) / 2, (-linear + root) / 2
    if root.imag != 0:
        return LoopRoots(alternating=abs(low), slow=abs(high), complex_pair=True)
    return LoopRoots(alternating=low.real, slow=high.real, complex_pair=False)


def _series(name, values, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecurrenceError(f"{name} is not a numeric series ({error})") from None
    if values.ndim != 1:
        raise RecurrenceError(f"{name} must be a 1-D series, got shape {values.shape}")
    if values.size < least:
        raise RecurrenceError(f"{name} holds {values.size} values, need at least {least}")
    if not np.isfinite(values).all():
        raise RecurrenceError(f"{name} holds nan or inf")
    return values


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RecurrenceError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise RecurrenceError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise RecurrenceError(f"{name} must be positive, got {value!r}")
    return value


def _share(a):
    a = _finite("a", a)
    if not 0 < a <= 1:
        raise RecurrenceError(f"a must lie in (0, 1], got {a!r}")
    return a


def _loop_constants(g, kappa, a):
    return _finite("g", g), _finite("kappa", kappa), _share(a)


def _whole(name, value, least):
    try:
        whole = not isinstance(value, (bool, str)) and int(value) == value and value >= least
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise RecurrenceError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)
