# Output of the loop model's runs
import math
import re

from .errors import MeasurementError


class ModelRunError(MeasurementError):
    """A model run whose output cannot give a figure."""


def parse_figures(text, names, source="model run"):
    """Numbers printed as `name = value` by a run; each name must be printed once, as a finite number."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if match[1] in found and match[1] in names:
            raise ModelRunError(f"{source}: {match[1]} is printed twice")
        found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ModelRunError(f"{source}: {name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelRunError(f"{source}: {name} reads {found[name]!r}") from None
        if not math.isfinite(value):
            raise ModelRunError(f"{source}: {name} is {value}")
        values[name] = value
    return values


def step_errors(text, cycles=7, source="model step run"):
    """The step scenario's errors step_error_ps_0 .. step_error_ps_<cycles-1> (ps), step cycle first."""
    names = [f"step_error_ps_{k}" for k in range(cycles)]
    values = parse_figures(text, names, source)
    return [values[name] for name in names]


def worst(results):
    """The largest figure of (label, value) pairs and its label; an empty list has no worst."""
    results = list(results)
    if not results:
        raise ModelRunError("no run gave a figure")
    return max(results, key=lambda pair: pair[1])
