# Worst case over several values
import math

from .errors import MeasurementError


def _items(values):
    # accept a mapping or a sequence indexed from zero
    if hasattr(values, "items"):
        items = list(values.items())
    else:
        items = list(enumerate(values))
    if not items:
        raise MeasurementError("no values to pick a worst case from")

    # reject NaN, because max() and min() then depend on the order
    for key, value in items:
        if not math.isfinite(float(value)):
            raise MeasurementError(f"value {value!r} at {key!r} is not a finite number")
    return [(key, float(value)) for key, value in items]


def _pick(items, rank):
    best_key, best_value = items[0]
    for key, value in items[1:]:
        if rank(value) > rank(best_value):
            best_key, best_value = key, value
    return best_key, best_value


def highest(values):
    """Key and value of the largest value (the first one on a tie)."""
    return _pick(_items(values), lambda value: value)


def lowest(values):
    """Key and value of the smallest value (the first one on a tie)."""
    return _pick(_items(values), lambda value: -value)


def largest_magnitude(values):
    """Key and signed value of the value farthest from zero."""
    return _pick(_items(values), abs)
