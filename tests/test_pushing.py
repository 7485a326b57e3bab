# Tests of frequency pushing
import numpy as np
import pytest

from measure.pushing import PushingError, pushing_from_points, pushing_from_ripple

FREQUENCY = 4e9
SUPPLY = 0.7
RIPPLE = 0.01
RIPPLE_HZ = 20e6


def rippled_clock(pushing, lag_degrees=0.0, drift=0.0, periods=2):
    # build a clock whose frequency follows the supply ripple with a lag
    relative = pushing * RIPPLE / SUPPLY
    omega = 2 * np.pi * RIPPLE_HZ
    lag = np.radians(lag_degrees)

    def cycles(time):
        wander = -relative * (np.cos(omega * time - lag) - np.cos(-lag)) / omega
        return FREQUENCY * (time + wander + drift * time**2 / 2)

    def frequency(time):
        return FREQUENCY * (1 + relative * np.sin(omega * time - lag) + drift * time)

    count = np.arange(int(periods * FREQUENCY / RIPPLE_HZ) + 1)
    time = count / FREQUENCY
    for _ in range(6):
        time -= (cycles(time) - count) / frequency(time)
    return time


def test_two_points():
    high = FREQUENCY * 1.0008
    expected = ((high - FREQUENCY) / ((high + FREQUENCY) / 2)) / ((0.707 - 0.7) / 0.7035)
    assert pushing_from_points(FREQUENCY, 0.7, high, 0.707) == pytest.approx(expected, rel=1e-12)
    assert pushing_from_points(high, 0.707, FREQUENCY, 0.7) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.0804, abs=0.0005)


def test_two_points_falling_frequency_is_negative():
    low = FREQUENCY * 0.999
    assert pushing_from_points(FREQUENCY, 0.7, low, 0.707) < 0
    assert pushing_from_points(low, 0.707, FREQUENCY, 0.7) == pytest.approx(
        pushing_from_points(FREQUENCY, 0.7, low, 0.707), rel=1e-12
    )


def test_two_points_bad_inputs_fail():
    with pytest.raises(PushingError, match="same supply"):
        pushing_from_points(4e9, 0.7, 4.1e9, 0.7)
    with pytest.raises(PushingError, match="positive"):
        pushing_from_points(4e9, 0.7, float("nan"), 0.707)
    with pytest.raises(PushingError, match="positive"):
        pushing_from_points(4e9, 0.7, -4e9, 0.707)


def test_ripple():
    edges = rippled_clock(0.08)
    assert pushing_from_ripple(edges, SUPPLY, RIPPLE, RIPPLE_HZ) == pytest.approx(0.08, rel=1e-3)


def test_ripple_negative_pushing():
    edges = rippled_clock(-0.05)
    assert pushing_from_ripple(edges, SUPPLY, RIPPLE, RIPPLE_HZ) == pytest.approx(-0.05, rel=1e-3)


def test_ripple_phase_of_the_source():
    # the same edges read against a supply half a cycle away
    edges = rippled_clock(0.08)
    assert pushing_from_ripple(edges, SUPPLY, RIPPLE, RIPPLE_HZ, ripple_phase_degrees=180) == pytest.approx(
        -0.08, rel=1e-3
    )


def test_ripple_with_lag_and_drift():
    # the deviation is relative to the mean frequency, which the drift raises
    edges = rippled_clock(0.08, lag_degrees=30, drift=2e4, periods=3)
    expected = 0.08 / (1 + 2e4 * (edges[0] + edges[-1]) / 2)
    assert pushing_from_ripple(edges, SUPPLY, RIPPLE, RIPPLE_HZ) == pytest.approx(expected, rel=1e-4)


def test_ripple_bad_inputs_fail():
    edges = rippled_clock(0.08)
    with pytest.raises(PushingError, match="less than one ripple period"):
        pushing_from_ripple(edges[:100], SUPPLY, RIPPLE, RIPPLE_HZ)
    with pytest.raises(PushingError, match="ripple_peak"):
        pushing_from_ripple(edges, SUPPLY, 0.0, RIPPLE_HZ)
    with pytest.raises(PushingError, match="supply"):
        pushing_from_ripple(edges, float("nan"), RIPPLE, RIPPLE_HZ)
