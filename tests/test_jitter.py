# Timing walk and noise source sizing
import math

import numpy as np
import pytest

from measure import jitter
from measure.jitter import JitterError

PERIOD = 246e-12


def walk_train(cycles, step_rms, seed, edge_rms=0.0):
    """Edges of a ring whose timing walks by step_rms a cycle, each edge read with its own error."""
    rng = np.random.default_rng(seed)
    steps = PERIOD + step_rms * rng.standard_normal(cycles)
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return edges + edge_rms * rng.standard_normal(edges.size)


def test_walk_of_a_known_train():
    print("timing walk of a train with 1.09 ps a cycle")
    found = jitter.timing_walk(walk_train(4000, 1.09e-12, 1))
    assert found.cycles == 4000
    assert found.period == pytest.approx(PERIOD, rel=1e-3)
    assert found.cycle_rms == pytest.approx(1.09e-12, abs=3 * found.uncertainty)
    assert found.by_lag[1] == pytest.approx(1.09e-12, rel=0.05)
    assert found.by_lag[16] == pytest.approx(1.09e-12, rel=0.15)


def test_uncertainty_matches_the_spread_over_seeds():
    print("standard error against the spread of 40 seeds")
    figures = [jitter.timing_walk(walk_train(1000, 1e-12, seed)) for seed in range(40)]
    spread = np.std([figure.cycle_rms for figure in figures], ddof=1)
    claimed = np.mean([figure.uncertainty for figure in figures])
    assert claimed == pytest.approx(spread, rel=0.35)
    assert np.mean([figure.cycle_rms for figure in figures]) == pytest.approx(1e-12, rel=0.03)


def test_edge_reading_error_fades_with_the_lag():
    # an edge error of e adds 2 e^2 / lag to the variance a cycle
    print("reading error of 0.5 ps on every edge")
    found = jitter.timing_walk(walk_train(4000, 1e-12, 2, edge_rms=0.5e-12), lag=4)
    assert found.cycle_rms == pytest.approx(math.sqrt(1 + 2 * 0.25 / 4) * 1e-12, rel=0.06)
    assert found.by_lag[1] > found.by_lag[16]


def test_noiseless_train_walks_by_its_rounding_alone():
    found = jitter.timing_walk(1e-9 + np.arange(401) * PERIOD)
    assert found.cycle_rms < 1e-18


def test_missed_edge_fails():
    edges = np.delete(walk_train(1000, 1e-12, 3), 500)
    with pytest.raises(JitterError, match="missed"):
        jitter.timing_walk(edges)


def test_short_train_fails():
    with pytest.raises(JitterError):
        jitter.timing_walk(walk_train(50, 1e-12, 4), lag=4, blocks=20)


def test_sampled_noise_has_the_asked_density():
    # charge of a linearly interpolated train over a window of many samples: variance W window / 2
    print("charge variance of sampled white noise")
    density, interval, window = 4e-24, 1e-12, 50
    deviation = float(jitter.sample_deviation(density, interval))
    samples = deviation * jitter.unit_samples(5, 400000, 1)[:, 0]
    ramps = (samples[:-1] + samples[1:]) / 2 * interval
    charges = ramps[: ramps.size // window * window].reshape(-1, window).sum(axis=1)
    assert np.var(charges) == pytest.approx(density * window * interval / 2, rel=0.05)


def test_samples_repeat_with_their_seed():
    assert np.array_equal(jitter.unit_samples(7, 10, 3), jitter.unit_samples(7, 10, 3))
    assert not np.array_equal(jitter.unit_samples(7, 10, 3), jitter.unit_samples(8, 10, 3))


def test_negative_density_fails():
    with pytest.raises(JitterError):
        jitter.sample_deviation(-1e-24, 1e-12)


def state_samples(points, lag=0.125):
    """State angles of a stage whose output lags its input by `lag` cycles, at `points` even phases."""
    phase = np.arange(points) / points
    return np.arctan(np.sin(2 * np.pi * (phase - lag)) / np.sin(2 * np.pi * phase + 1e-12))


def test_half_cycle_table_averages_the_two_halves():
    angles = state_samples(16)
    values = np.arange(16, dtype=float) % 8 + np.where(np.arange(16) < 8, 0.0, 1.0)
    table = jitter.half_cycle_table(angles, values)
    x, y = np.array(table).T
    assert np.all(np.diff(x) > 0)
    assert x[0] < -math.pi / 2 and x[-1] > math.pi / 2
    assert y[0] == y[-2] and y[-1] == y[1]
    assert sorted(y[1:-1]) == pytest.approx(np.arange(8) + 0.5)


def test_half_cycle_table_refuses_unpaired_halves():
    angles = state_samples(16)
    angles[10] = angles[2] + 1.0
    with pytest.raises(JitterError):
        jitter.half_cycle_table(angles, np.ones(16))


def test_turning_state_passes_and_a_reversal_fails():
    phase = np.linspace(0, 1, 400, endpoint=False)
    angles = np.arctan(np.sin(2 * np.pi * (phase - 0.125)) / np.sin(2 * np.pi * phase + 1e-12))
    jitter.check_turning(angles)
    with pytest.raises(JitterError):
        jitter.check_turning(np.concatenate([angles[:200], angles[200:100:-1]]))
