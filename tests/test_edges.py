# Tests of crossings, periods and frequency
import numpy as np
import pytest

from measure.edges import EdgeError, crossings, differential_crossings, mean_frequency, periods

FREQUENCY = 1e9
# Sample at a step that never lands on a crossing.
TIME = np.arange(0, 5.2e-9, 0.7e-12)


def sine(offset=0.0, amplitude=1.0):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * TIME)


def test_rising_crossings_of_a_sine():
    edges = crossings(TIME, sine(0.5, 0.5), 0.5, "rising")
    np.testing.assert_allclose(edges, np.arange(1, 6) / FREQUENCY, rtol=0, atol=1e-15)


def test_falling_crossings_of_a_sine():
    edges = crossings(TIME, sine(0.5, 0.5), 0.5, "falling")
    np.testing.assert_allclose(edges, (np.arange(5) + 0.5) / FREQUENCY, rtol=0, atol=1e-15)


def test_threshold_off_centre():
    # sin crosses 0.5 rising at 1/12 of a period and falling at 5/12
    rising = crossings(TIME, sine(), 0.5, "rising")
    falling = crossings(TIME, sine(), 0.5, "falling")
    np.testing.assert_allclose(rising, (np.arange(6) + 1 / 12) / FREQUENCY, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, (np.arange(5) + 5 / 12) / FREQUENCY, rtol=0, atol=1e-15)


def test_linear_interpolation_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 1.0, 0.4, 0.0])
    assert crossings(time, signal, 0.4, "rising") == pytest.approx([1.25])
    assert crossings(time, signal, 0.8, "falling") == pytest.approx([2 + 1 / 3])


def test_sample_on_the_threshold_counts_once():
    time = np.arange(5.0)
    signal = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(time, signal, 0.5, "rising") == pytest.approx([1.0])
    assert crossings(time, signal, 0.5, "falling") == pytest.approx([3.0])


def test_differential_pair():
    positive = sine(0.55, 0.1)
    negative = sine(0.55, -0.1)
    rising = differential_crossings(TIME, positive, negative, "rising")
    falling = differential_crossings(TIME, positive, negative, "falling")
    np.testing.assert_allclose(rising, np.arange(1, 6) / FREQUENCY, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, (np.arange(5) + 0.5) / FREQUENCY, rtol=0, atol=1e-15)

    # swap the pair, and rising becomes falling
    swapped = differential_crossings(TIME, negative, positive, "rising")
    np.testing.assert_allclose(swapped, falling, rtol=0, atol=1e-18)


def test_too_few_edges_fails():
    assert crossings(TIME, sine(), 0.0, "falling", count=5).size == 5
    with pytest.raises(EdgeError, match="5 falling crossings"):
        crossings(TIME, sine(), 0.0, "falling", count=6)
    with pytest.raises(EdgeError, match="0 rising crossings"):
        crossings(TIME, sine(), 2.0, "rising", count=1)


def test_bad_waveforms_fail():
    with pytest.raises(EdgeError, match="one length"):
        crossings(TIME[:-1], sine(), 0.0)
    with pytest.raises(EdgeError, match="does not increase"):
        crossings(TIME[::-1], sine(), 0.0)
    signal = sine()
    signal[100] = np.nan
    with pytest.raises(EdgeError, match="nan"):
        crossings(TIME, signal, 0.0)
    with pytest.raises(EdgeError, match="direction"):
        crossings(TIME, sine(), 0.0, "up")
    with pytest.raises(EdgeError, match="not numeric"):
        crossings(TIME, ["high"] * TIME.size, 0.0)


def test_periods_and_mean_frequency():
    # ten cycles at 4 GHz, then ten at 2 GHz
    edges = np.concatenate([np.arange(11) * 250e-12, 2.5e-9 + np.arange(1, 11) * 500e-12])
    np.testing.assert_allclose(periods(edges)[:10], 250e-12, rtol=1e-9)
    np.testing.assert_allclose(periods(edges)[10:], 500e-12, rtol=1e-9)
    assert mean_frequency(edges, 10) == pytest.approx(2e9, rel=1e-12)
    assert mean_frequency(edges, 10, first=0) == pytest.approx(4e9, rel=1e-12)
    assert mean_frequency(edges, 20) == pytest.approx(20 / 7.5e-9, rel=1e-12)


def test_mean_frequency_with_too_few_edges_fails():
    edges = np.arange(11) * 250e-12
    with pytest.raises(EdgeError, match="11 edges, need 12"):
        mean_frequency(edges, 11)
    with pytest.raises(EdgeError, match="cannot give"):
        mean_frequency(edges, 5, first=6)
    with pytest.raises(EdgeError, match="do not increase"):
        periods(edges[::-1])
