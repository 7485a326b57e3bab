# Parameter file of the loop model
import math
from pathlib import Path

from .errors import MeasurementError

TEXT_KEYS = ("corner",)
NUMBER_KEYS = (
    ("vdd_v", "fref_hz", "vctrl_fast_v", "vctrl_slow_v", "vctrl_mid_v", "hold_fast_v", "hold_slow_v", "clamp_fast_v",
     "clamp_slow_v")
    + tuple(f"ring_b{band}_{end}_hz" for band in range(8) for end in ("fast", "slow"))
    + ("pushing_pct_per_pct", "buffer_ps_per_mv", "icp_dn_a", "trim_ratio_base")
    + tuple(f"trim_ratio_bit{bit}" for bit in range(7))
    + ("pfd_reset_s", "c1_f", "r_ohm", "c2_f", "kappa", "path_offset_s", "detector_offset_s", "dip_v", "dip_s")
)
KEYS = TEXT_KEYS + NUMBER_KEYS
POSITIVE_KEYS = ("vdd_v", "fref_hz", "icp_dn_a", "trim_ratio_base", "pfd_reset_s", "c1_f", "r_ohm", "c2_f") + tuple(
    key for key in NUMBER_KEYS if key.startswith("ring_b")
)


class ParamsError(MeasurementError):
    """A parameter file that is missing, incomplete or garbled."""


def checked(values):
    """The values by key, every key present, numbers finite and the ones that must be positive positive."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParamsError(f"no value for {', '.join(missing)}")
    unknown = [key for key in values if key not in KEYS]
    if unknown:
        raise ParamsError(f"unknown keys {', '.join(unknown)}")
    result = {}
    for key in TEXT_KEYS:
        text = str(values[key]).strip()
        if not text or " " in text:
            raise ParamsError(f"{key} must be one word, got {values[key]!r}")
        result[key] = text
    for key in NUMBER_KEYS:
        try:
            number = float(values[key])
        except (TypeError, ValueError):
            raise ParamsError(f"{key} is not a number: {values[key]!r}") from None
        if not math.isfinite(number):
            raise ParamsError(f"{key} is {number}")
        if key in POSITIVE_KEYS and number <= 0:
            raise ParamsError(f"{key} must be positive, got {number!r}")
        result[key] = number
    if not result["clamp_fast_v"] < result["vctrl_fast_v"] < result["vctrl_slow_v"] < result["clamp_slow_v"]:
        raise ParamsError("the window ends and clamps are not in the order clamp, fast, slow, clamp")
    if not result["clamp_fast_v"] <= result["hold_fast_v"] < result["vctrl_mid_v"] < result["hold_slow_v"] <= result["clamp_slow_v"]:
        raise ParamsError("the hold levels and clamps are not in the order clamp, fast, mid, slow, clamp")
    return result


def format_params(values, comments):
    """File text: the comment lines, then one `name value` line a key in the interface's order."""
    values = checked(values)
    lines = [f"# {line}" if line else "#" for line in comments]
    for key in KEYS:
        value = values[key]
        lines.append(f"{key} {value}" if key in TEXT_KEYS else f"{key} {value:.9g}")
    return "\n".join(lines) + "\n"


def write_params(path, values, comments):
    Path(path).write_text(format_params(values, comments))


def parse_params(text, source="parameter file"):
    """Values by key from a file's text; every key must be given once."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ParamsError(f"{source}:{number}: expected `name value`, got {line!r}")
        if words[0] in values:
            raise ParamsError(f"{source}:{number}: {words[0]} is given twice")
        values[words[0]] = words[1]
    return checked(values)


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror or error}") from None
    return parse_params(text, str(path))


def header_lines(text):
    """The leading comment lines of a file's text, without their '#'."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("#"):
            break
        lines.append(line[1:].strip())
    return lines
