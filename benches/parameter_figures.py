# Trim and loop figures of a parameter set

import math

from measure.errors import MeasurementError


class BenchError(MeasurementError):
    """A case or a build whose output cannot give a result."""


def trim_ratio(params, code):
    """Up/down current ratio at a trim code."""
    if not 0 <= code <= 127 or int(code) != code:
        raise BenchError(f"trim code must be a whole number from 0 to 127, got {code!r}")
    return params["trim_ratio_base"] + sum(params[f"trim_ratio_bit{j}"] for j in range(7) if int(code) >> j & 1)


def settled_error_s(params, code):
    """PFD error (reference minus fb) that the pump settles to at a trim code.

    Both pump currents flow for the reset delay. Above a ratio of one the down pulse must be
    longer, so fb leads by t_rst (r - 1), and below it the up pulse must be, by t_rst (1 - r) / r.
    """
    ratio = trim_ratio(params, code)
    if ratio <= 0:
        raise BenchError(f"trim ratio at code {code} is {ratio}, not positive")
    reset = params["pfd_reset_s"]
    return reset * (ratio - 1) if ratio >= 1 else reset * (ratio - 1) / ratio


def path_offset_for_code(params, code):
    """path_offset_s that puts the detector's balance at a trim code."""
    return params["detector_offset_s"] - settled_error_s(params, code)


def zero_error_code(params):
    """Trim code whose settled PFD error lies nearest zero, so fb sits on the reference edge."""
    return min(range(128), key=lambda code: abs(settled_error_s(params, code)))


def trim_reach_s(params):
    """Settled PFD errors at codes 0 and 127."""
    return settled_error_s(params, 0), settled_error_s(params, 127)


def loop_gain(params, band):
    """g of a band a reference cycle, down current, C1 + C2."""
    if band not in range(8):
        raise BenchError(f"band must be 0 to 7, got {band!r}")
    kvco = math.log(params[f"ring_b{band}_fast_hz"] / params[f"ring_b{band}_slow_hz"]) / (
        params["vctrl_slow_v"] - params["vctrl_fast_v"])
    return kvco * params["icp_dn_a"] / ((params["c1_f"] + params["c2_f"]) * params["fref_hz"])


def scaled_ring(params, factor):
    """The parameter set with every ring frequency times factor."""
    if not factor > 0:
        raise BenchError(f"ring scale must be positive, got {factor!r}")
    scaled = dict(params)
    for band in range(8):
        for end in ("fast", "slow"):
            scaled[f"ring_b{band}_{end}_hz"] = params[f"ring_b{band}_{end}_hz"] * factor
    return scaled
