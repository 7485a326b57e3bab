# Tests of the reference spur
import numpy as np
import pytest

from measure.edges import EdgeError
from measure.spur import SpurError, reference_spur, square_wave_sidebands

REFERENCE = 250e6
OUTPUT = 4e9
N = 16
PERIODS = 12
START = 2e-6


def short_period_clock(shortening, periods=PERIODS, extra=0):
    # shorten one period in every N, holding the mean period at 1 / OUTPUT
    lengths = np.full(N * periods + extra, (1 / REFERENCE + shortening) / N)
    lengths[N - 1 :: N] -= shortening
    return START + np.concatenate([[0.0], np.cumsum(lengths)])


def modulated_clock(amplitudes):
    # move the edges sinusoidally at k * fref for each (k, amplitude)
    index = np.arange(N * PERIODS + 1)
    deviation = sum(amplitude * np.sin(2 * np.pi * k * index / N + 0.4) for k, amplitude in amplitudes.items())
    return START + index / OUTPUT + deviation


def expected_short_period_spur(shortening, k=1):
    # The edge error is a sawtooth that rises by shortening / N a cycle and
    # drops by shortening once a reference period. Its Fourier series has an
    # amplitude of shortening / (N sin(pi k / N)) at k * fref.
    error = shortening * np.arange(N) / N
    coefficient = np.sum(error * np.exp(-2j * np.pi * k * np.arange(N) / N)) / N
    amplitude = 2 * abs(coefficient)
    assert amplitude == pytest.approx(shortening / (N * np.sin(np.pi * k / N)))
    return 20 * np.log10(np.pi * OUTPUT * amplitude)


def test_short_period_spur():
    spur = reference_spur(short_period_clock(1e-12), REFERENCE)
    assert spur.spur_dbc == pytest.approx(expected_short_period_spur(1e-12), abs=0.05)
    assert spur.spur_dbc == pytest.approx(-47.90, abs=0.05)
    assert spur.harmonic == 1
    assert spur.ratio == N
    assert spur.periods == PERIODS
    assert spur.frequency_hz == pytest.approx(OUTPUT, rel=1e-9)
    assert spur.sidebands_dbc[1] == pytest.approx(expected_short_period_spur(1e-12, k=2), abs=0.05)

    # at half the clock rate the sequence alternates, with amplitude shortening / (2 N)
    assert spur.sidebands_dbc[N // 2 - 1] == pytest.approx(20 * np.log10(np.pi * OUTPUT * 1e-12 / (2 * N)), abs=0.05)


def test_spur_grows_with_the_error():
    small = reference_spur(short_period_clock(0.5e-12), REFERENCE).spur_dbc
    large = reference_spur(short_period_clock(2e-12), REFERENCE).spur_dbc
    assert large - small == pytest.approx(20 * np.log10(4), abs=0.05)


def test_square_wave_agrees_with_phase():
    for shortening in (0.2e-12, 1e-12, 3e-12):
        edges = short_period_clock(shortening)
        phase = reference_spur(edges, REFERENCE).spur_dbc
        lower, upper = square_wave_sidebands(edges, REFERENCE)
        assert abs(lower - phase) < 1.0
        assert abs(upper - phase) < 1.0


def test_partial_reference_period_is_dropped():
    spur = reference_spur(short_period_clock(1e-12, extra=7), REFERENCE)
    assert spur.periods == PERIODS
    assert spur.spur_dbc == pytest.approx(expected_short_period_spur(1e-12), abs=0.05)


def test_sinusoidal_deviation():
    # 0.5 ps at fref gives 20 log10(pi * 4 GHz * 0.5 ps)
    spur = reference_spur(modulated_clock({1: 0.5e-12}), REFERENCE)
    assert spur.spur_dbc == pytest.approx(20 * np.log10(np.pi * OUTPUT * 0.5e-12), abs=0.01)
    assert spur.harmonic == 1
    lower, upper = square_wave_sidebands(modulated_clock({1: 0.5e-12}), REFERENCE)
    assert lower == pytest.approx(spur.spur_dbc, abs=0.2)
    assert upper == pytest.approx(spur.spur_dbc, abs=0.2)


def test_largest_sideband_in_either_order():
    first = reference_spur(modulated_clock({1: 0.2e-12, 3: 0.6e-12}), REFERENCE)
    assert first.harmonic == 3
    assert first.spur_dbc == pytest.approx(20 * np.log10(np.pi * OUTPUT * 0.6e-12), abs=0.01)
    second = reference_spur(modulated_clock({1: 0.6e-12, 3: 0.2e-12}), REFERENCE)
    assert second.harmonic == 1
    assert second.spur_dbc == pytest.approx(20 * np.log10(np.pi * OUTPUT * 0.6e-12), abs=0.01)
    assert second.sidebands_dbc[2] == pytest.approx(20 * np.log10(np.pi * OUTPUT * 0.2e-12), abs=0.01)


def test_clean_clock():
    edges = START + np.arange(N * PERIODS + 1) / OUTPUT
    assert reference_spur(edges, REFERENCE).spur_dbc < -100
    lower, upper = square_wave_sidebands(edges, REFERENCE)
    assert lower < -100 and upper < -100


def test_unlocked_clock_fails():
    edges = START + np.arange(N * PERIODS + 1) / 3.9e9
    with pytest.raises(SpurError, match="not locked"):
        reference_spur(edges, REFERENCE)


def test_too_short_a_run_fails():
    with pytest.raises(SpurError, match="fewer than 2 reference periods"):
        reference_spur(short_period_clock(1e-12, periods=1, extra=10), REFERENCE)


def test_garbled_edges_fail():
    edges = short_period_clock(1e-12)
    edges[40] = np.nan
    with pytest.raises(EdgeError, match="nan"):
        reference_spur(edges, REFERENCE)
    with pytest.raises(EdgeError, match="increase"):
        square_wave_sidebands(short_period_clock(1e-12)[::-1], REFERENCE)
    with pytest.raises(SpurError, match="reference frequency"):
        reference_spur(short_period_clock(1e-12), 0.0)
