# Tests of the control window against the pump's hold ladder
import re
from pathlib import Path

import pytest

from benches import deck

ROOT = Path(__file__).resolve().parents[1]
LADDER = ("Rtapgen", "Rtap_cs", "Rtap_hs", "Rtap_mid", "Rtap_hf", "Rtap_cf", "Rtap00")


def ladder_kilohms(text):
    """Resistor values (kOhm) of the hold ladder, top first, from the pump's netlist."""
    values = {}
    for name, kilohms in re.findall(r"(?m)^(Rtap\w*) \S+ \S+ \{([0-9.]+)k\*res_scale\}", text):
        values[name] = float(kilohms)
    missing = [name for name in LADDER if name not in values]
    if missing:
        raise ValueError(f"ladder resistors not found: {', '.join(missing)}")
    return [values[name] for name in LADDER]


def tap_shares(text):
    """Share of vdd below vdd at the slow and fast hold taps."""
    resistors = ladder_kilohms(text)
    total = sum(resistors)
    return sum(resistors[:3]) / total, sum(resistors[:5]) / total


def test_window_ends_are_the_ladder_taps():
    slow, fast = tap_shares((ROOT / "circuits" / "charge_pump.sp").read_text())
    assert deck.WINDOW_SHARES[1] == pytest.approx(slow, abs=1e-4)
    assert deck.WINDOW_SHARES[0] == pytest.approx(fast, abs=1e-4)


def test_window_ends_at_the_supply_extremes():
    assert deck.window_below_vdd(0.735)[1] == pytest.approx(0.36, abs=1e-4)
    assert deck.window_below_vdd(0.7)[0] == pytest.approx(0.44, abs=1e-4)
    assert deck.window_below_vdd(0.665) == pytest.approx((0.418, 0.3257), abs=1e-4)


def test_ring_bench_reads_the_same_ends():
    text = (ROOT / "benches" / "ring.sp").read_text()
    assert re.search(r"(?m)^let swing_slow = supply\*0\.36/0\.735$", text)
    assert re.search(r"(?m)^let swing_fast = supply\*0\.44/0\.7$", text)
    assert deck.WINDOW_SHARES == (0.44 / 0.7, 0.36 / 0.735)


def test_swapped_or_missing_ladder_fails():
    text = (ROOT / "circuits" / "charge_pump.sp").read_text()
    swapped = text.replace("{2.248k*res_scale}", "{0.953k*res_scale}").replace("Rtap_mid tap_slow tap_mid {0.953k", "Rtap_mid tap_slow tap_mid {2.248k")
    assert tap_shares(swapped)[0] != pytest.approx(deck.WINDOW_SHARES[1], abs=1e-4)
    with pytest.raises(ValueError, match="Rtap_hs"):
        tap_shares(text.replace("Rtap_hs", "Rgone"))
