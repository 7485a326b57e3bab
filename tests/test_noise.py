# Noise budget math
import importlib
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.errors import MeasurementError
from measure.noise import Density, Loop, NoiseError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
bench = importlib.import_module("noise")

RING_PERIOD = 250e-12
FREQUENCY = np.logspace(4, math.log10(125e6), 200)


def test_flat_density_integrates_to_its_closed_form():
    level = 1e-30
    rms = noise.rms_jitter(FREQUENCY, np.full(FREQUENCY.size, level))
    assert rms == pytest.approx(math.sqrt(2 * level * (125e6 - 10e3)), rel=1e-9)


def test_falling_density_integrates_to_its_closed_form():
    # a random walk, two-sided density c / f^2
    level = 1e-16
    rms = noise.rms_jitter(FREQUENCY, level / FREQUENCY**2)
    assert rms == pytest.approx(math.sqrt(2 * level * (1 / 10e3 - 1 / 125e6)), rel=1e-9)


def test_flicker_integrates_to_a_logarithm():
    level = 1e-25
    assert noise.integrate(FREQUENCY, level / FREQUENCY) == pytest.approx(level * math.log(125e6 / 10e3), rel=1e-9)


def test_band_outside_the_grid_fails():
    with pytest.raises(NoiseError):
        noise.integrate(np.logspace(5, 8, 10), np.ones(10))


def test_phase_noise_of_a_known_density():
    # 1e-30 s^2/Hz at 4 GHz: (2 pi 4e9)^2 1e-30 = 6.317e-10, -91.995 dBc/Hz
    assert noise.phase_noise_dbc(1e-30, 4e9) == pytest.approx(-91.995, abs=1e-3)


def test_density_fit_finds_white_and_flicker():
    frequency = np.logspace(4, 9, 11)
    fitted = noise.fit_density(frequency, 4e-24 + 3e-17 / frequency)
    assert fitted.white == pytest.approx(4e-24, rel=1e-6)
    assert fitted.flicker == pytest.approx(3e-17, rel=1e-6)


def test_density_fit_ignores_the_roll_off_above_its_limit():
    frequency = np.logspace(4, 11, 15)
    psd = (4e-24 + 3e-17 / frequency) / (1 + (frequency / 1e10)**2)
    fitted = noise.fit_density(frequency, psd, highest=1e8)
    assert fitted.white == pytest.approx(4e-24, rel=1e-3)


def test_density_fit_of_a_flat_spectrum_has_no_flicker():
    fitted = noise.fit_density(np.logspace(4, 9, 6), np.full(6, 2e-24))
    assert fitted.white == pytest.approx(2e-24, rel=1e-9)
    assert fitted.flicker == pytest.approx(0, abs=1e-30)


def test_spectrum_is_squared():
    frequency, psd = noise.parse_spectrum("1e4 2e-12\n1e5 1e-12\n1e6 1e-12\n")
    assert frequency.tolist() == [1e4, 1e5, 1e6]
    assert psd[0] == pytest.approx(4e-24)


@pytest.mark.parametrize("text", ["", "1e4 2e-12\n1e5 1e-12\n", "1e4 2e-12\n1e5 nan\n1e6 1e-12\n",
                                  "1e4 2e-12\n1e5 x\n1e6 1e-12\n", "1e4 2e-12 3\n1e5 1e-12\n1e6 1e-12\n",
                                  "1e5 2e-12\n1e4 1e-12\n1e6 1e-12\n"])
def test_garbled_spectrum_fails(text):
    with pytest.raises(NoiseError):
        noise.parse_spectrum(text)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_unprinted_value_fails():
    with pytest.raises(NoiseError):
        noise.read_printed("hold_current = 1e-5\n", "edge_current")
    with pytest.raises(NoiseError):
        noise.read_printed("edge_current = failed\n", "edge_current")


def test_cubic_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 200)
    wave = np.sin(2 * np.pi * 4e9 * time + 0.3)
    rising = noise.fine_crossings(time, wave)
    expected = (np.arange(1, 5) - 0.3 / (2 * np.pi)) / 4e9
    assert rising == pytest.approx(expected[:rising.size], abs=1e-16)
    falling = noise.fine_crossings(time, wave, direction="falling")
    assert falling[0] == pytest.approx((0.5 - 0.3 / (2 * np.pi)) / 4e9, abs=1e-16)


def kicked_edges(shape, charge, count=24):
    """Edges of a ring whose kicks shift it by charge * shape(phase), one kick every three cycles."""
    period = RING_PERIOD
    phases = (np.arange(count) + 0.5) / count
    kicks = 1e-9 + (3 * np.arange(count) + phases) * period
    plain = 1e-9 + np.arange(4 * (3 * count + 2)) * period / 4
    kicked = plain.copy()
    for kick, phase in zip(kicks, phases):
        kicked[plain > kick] += charge * shape(phase)
    own = 1e-9 + np.arange(3 * count + 4) * period
    return plain, kicked, kicks, own, phases


def test_sensitivity_of_a_known_sine():
    shape = lambda phase: 2e3 * np.sin(2 * np.pi * phase)  # noqa: E731
    plain, kicked, kicks, own, phases = kicked_edges(shape, 1e-16)
    found = noise.kick_shifts(plain, kicked, kicks, 1e-16, RING_PERIOD, own)
    assert found.phase == pytest.approx(phases, abs=1e-9)
    assert found.shift_per_charge == pytest.approx(shape(phases), rel=1e-6, abs=1e-6)
    assert found.settling < 1e-6


def test_sensitivity_keeps_the_sign_of_a_negative_charge():
    shape = lambda phase: 1e3 * np.cos(2 * np.pi * phase)  # noqa: E731
    plain, kicked, kicks, own, _ = kicked_edges(shape, -1e-16)
    found = noise.kick_shifts(plain, kicked, kicks, -1e-16, RING_PERIOD, own)
    assert found.shift_per_charge[0] == pytest.approx(shape(0.5 / 24), rel=1e-6)


def test_missing_kick_fails():
    shape = lambda phase: np.ones_like(phase)  # noqa: E731
    plain, kicked, kicks, own, _ = kicked_edges(shape, 1e-16)
    # the run stopped before the last kick settled
    keep = plain < kicks[-1] + RING_PERIOD / 2
    with pytest.raises(NoiseError):
        noise.kick_shifts(plain[keep], kicked[keep], kicks, 1e-16, RING_PERIOD, own)
    with pytest.raises(NoiseError):
        noise.kick_shifts(plain[:-1], kicked, kicks, 1e-16, RING_PERIOD, own)


def test_white_ring_noise_of_a_constant_sensitivity():
    sensitivity = noise.Sensitivity(np.linspace(0, 1, 8, endpoint=False), np.full(8, 2e3), 0.0)
    densities = [Density(1e-22, 4e-16)] * 8
    found = noise.ring_noise(sensitivity, np.linspace(0, 1, 8, endpoint=False), densities, RING_PERIOD)
    assert found.cycle_variance == pytest.approx(RING_PERIOD * 4e6 * 1e-22 / 2, rel=1e-9)
    assert found.flicker_rate == pytest.approx(4e6 * 4e-16, rel=1e-9)


def test_flicker_of_a_sine_sensitivity_cancels_over_the_cycle():
    phases = np.linspace(0, 1, 32, endpoint=False)
    sensitivity = noise.Sensitivity(phases, 2e3 * np.sin(2 * np.pi * phases), 0.0)
    found = noise.ring_noise(sensitivity, phases, [Density(1e-22, 4e-16)] * 32, RING_PERIOD)
    assert found.flicker_rate == pytest.approx(0, abs=1e-12)
    # mean of sin^2 is 1/2
    assert found.cycle_variance == pytest.approx(RING_PERIOD * 4e6 * 0.5 * 1e-22 / 2, rel=1e-3)


def test_transfer_of_an_open_ring_at_kappa_zero():
    # At kappa = 0 and g = 0 every reference edge resets the ring, so a reference edge moves the
    # N edges of its own cycle alone and a ring impulse moves the edges after it to the cycle's end.
    loop = Loop(4, 0.0, 0.0)
    assert noise.impulse_response(loop, "reference", cycles=3).tolist() == [1, 1, 1, 1] + [0] * 8
    assert noise.impulse_response(loop, "ring", 1, cycles=3).tolist() == [0, 0, 1, 1] + [0] * 8


def test_kappa_carries_the_error_into_the_next_cycles():
    loop = Loop(2, 0.25, 0.0)
    response = noise.impulse_response(loop, "reference", cycles=4)
    # The late reference edge ends cycle -1 with e = 1, so cycle 0 starts at 1 + kappa, and
    # e[0] = -1.25 starts cycle 1 at -0.3125. The starts sum to 1, so the output follows the edge.
    assert response.tolist() == pytest.approx([1.25, 1.25, -0.3125, -0.3125, 0.078125, 0.078125, -0.01953125, -0.01953125])


def test_loop_gain_moves_the_period():
    loop = Loop(2, 0.0, 0.5)
    response = noise.impulse_response(loop, "ring", 0, cycles=3)
    # cycle 0: edge 1 late by 1, e = -1, x = -0.5 in cycle 1 (edge 1 early by 0.25), e = 0.5
    assert response.tolist() == pytest.approx([0, 1, 0, -0.25, 0, -0.125])


def test_pump_noise_acts_through_the_loop_gain_alone():
    loop = Loop(2, 0.0, 0.5)
    assert noise.impulse_response(loop, "pump", cycles=3).tolist() == pytest.approx([0, 0, 0, 0.25, 0, 0.125])


def test_ripple_share_delays_part_of_the_correction():
    # x[1] = 0.5 (0.8) = 0.4, e[1] = -0.4, x[2] = 0.4 + 0.5 (0.8 (-0.4) + 0.2 (1)) = 0.34
    response = noise.impulse_response(Loop(2, 0.0, 0.5, a=0.8), "pump", cycles=3)
    assert response.tolist() == pytest.approx([0, 0, 0, 0.2, 0, 0.17])


def test_unstable_loop_fails():
    with pytest.raises(NoiseError):
        noise.loop_cycles(Loop(16, 0.0, 2.5))


def test_output_noise_passes_unchanged():
    density = noise.output_density(FREQUENCY, RING_PERIOD, 1e-28, 0.0)
    assert noise.rms_jitter(FREQUENCY, density) == pytest.approx(math.sqrt(2 * 1e-28 * RING_PERIOD * (125e6 - 10e3)))


def test_reset_ring_integrates_white_noise_over_part_of_a_cycle():
    # With kappa = g = 0, a white ring walk of variance s a cycle gives edge n the variance n s.
    # Over the whole band to half the ring rate, the average must come back.
    loop = Loop(4, 0.0, 0.0)
    frequency = np.linspace(1e6, 0.5 / RING_PERIOD, 4001)
    transfers = noise.mdll_transfers(loop, frequency, RING_PERIOD, cycles=3)
    density = noise.ring_density(transfers, RING_PERIOD, noise.RingNoise(1e-26, 0.0))
    variance = 2 * noise.integrate(frequency, density, (frequency[0], frequency[-1]))
    assert variance == pytest.approx(1e-26 * np.mean(np.arange(4)), rel=0.02)


@pytest.mark.parametrize("kappa, expected", [(0.0, 77.5), (0.5, 77.5 - 2 * 7.5 * 16 / 3 + (16 / 3)**2)])
def test_ring_transfer_at_low_offsets_with_known_kappa(kappa, expected):
    # Without loop gain a walk step at phase i moves the 15 - i later edges of its cycle by 1, and
    # kappa then carries -N kappa / (1 + kappa) into the later cycles. The average over the 16
    # phases of the squared sums is the low-offset transfer.
    transfers = noise.mdll_transfers(Loop(16, kappa, 0.0), np.array([1.0]), RING_PERIOD, cycles=80)
    assert transfers.ring_white[0] == pytest.approx(expected, rel=1e-6)


def test_reference_noise_follows_at_low_offsets():
    frequency = np.array([1e4, 1e5])
    transfers = noise.mdll_transfers(Loop(16, 0.1, 0.25), frequency, RING_PERIOD)
    assert transfers.reference / 16 == pytest.approx([1, 1], rel=1e-2)


@pytest.mark.parametrize("figures, expected", [
    ([("tt", 1.2), ("ss", 1.5)], ("ss", 1.5)),
    ([("ss", 1.5), ("tt", 1.2)], ("ss", 1.5)),
])
def test_worst_picks_the_largest_in_either_order(figures, expected):
    assert noise.worst(figures) == expected


def test_worst_of_nothing_or_of_a_missing_figure_fails():
    with pytest.raises(NoiseError):
        noise.worst([])
    with pytest.raises(NoiseError):
        noise.worst([("tt", 1.0), ("ss", float("nan"))])


def test_edge_noise_of_a_known_ramp():
    variance, flicker = noise.edge_noise(2e-35, 1e-16, 1e-4, 10e-12)
    assert variance == pytest.approx(2e-35 / 1e-8)
    assert flicker == pytest.approx(1e-16 * (10e-12 / 1e-4)**2)


def test_window_charge_of_white_noise():
    frequency = np.logspace(4, 11, 50)
    assert noise.window_charge(frequency, np.full(50, 4e-24), 10e-12) == pytest.approx(4e-24 * 10e-12 / 2, rel=1e-3)


def test_window_charge_of_slow_noise_is_its_variance_times_the_window_squared():
    # one pole at 100 MHz: variance pi/2 S f_c, nearly constant over a 10 ps window
    frequency = np.logspace(4, 12, 400)
    level, corner = 4e-24, 1e8
    charge = noise.window_charge(frequency, level / (1 + (frequency / corner)**2), 10e-12)
    assert charge == pytest.approx(math.pi / 2 * level * corner * (10e-12)**2, rel=0.02)


def test_window_charge_leaves_flicker_out():
    frequency = np.logspace(4, 11, 50)
    psd = 4e-24 + 1e-15 / frequency
    assert noise.window_charge(frequency, psd, 10e-12, 1e-15) == pytest.approx(2e-35, rel=1e-3)


def test_filter_noise_of_known_values():
    # 4kTR at 300 K and 500 ohm is 8.28e-18 V^2/Hz, and C1 / (C1 + C2) = 1 / 2.6
    assert noise.filter_voltage_noise(500, 1e-12, 1.6e-12, 300) == pytest.approx(8.283e-18 / 2.6**2, rel=1e-3)


def test_table_round_trip(tmp_path):
    budget = noise.Budget(FREQUENCY, 4e9)
    budget.add("ring", np.full(FREQUENCY.size, 1e-30))
    budget.add("pump", np.full(FREQUENCY.size, 1e-31))
    noise.write_table(tmp_path / "noise.csv", budget, ["tt"])
    comments, frequency, columns = noise.read_table(tmp_path / "noise.csv")
    assert comments == ["tt"]
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert columns["total"][0] == pytest.approx(10 * math.log10((2 * math.pi * 4e9)**2 * 1.1e-30), abs=1e-3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("frequency_hz,ring,total\n1e4,-100,-99\n1e5,x,-99\n1e6,-100,-99\n")
    with pytest.raises(NoiseError):
        noise.read_table(path)
    with pytest.raises(NoiseError):
        noise.read_table(tmp_path / "absent.csv")


def test_ring_transfer_agrees_with_a_seeded_walk_of_the_recurrence():
    # Run the recurrence on a seeded white walk and read the band's power from its spectrum.
    ratio, kappa, g, a = 16, -0.05, 0.18, 0.92
    rng = np.random.default_rng(7)
    cycles = 6000
    steps = rng.standard_normal((cycles, ratio))
    edges = np.zeros((cycles, ratio))
    error_before = acted_before = x = 0.0
    for k in range(cycles):
        walk = np.concatenate([[0.0], np.cumsum(steps[k])])
        edges[k] = kappa * error_before + np.arange(ratio) / ratio * x + walk[:ratio]
        error = -kappa * error_before - x - walk[ratio]
        x += g * (a * error + (1 - a) * acted_before)
        error_before = acted_before = error
    sequence = edges.ravel()
    length = 2**12
    window = np.hanning(length)
    power = np.zeros(length // 2 + 1)
    for start in range(0, sequence.size - length + 1, length):
        segment = sequence[start:start + length]
        power += np.abs(np.fft.rfft((segment - segment.mean()) * window))**2
    power /= (sequence.size // length) * np.sum(window**2) / RING_PERIOD
    frequency = np.fft.rfftfreq(length, RING_PERIOD)
    band = (frequency >= 2e6) & (frequency <= 125e6)
    walked = math.sqrt(2 * np.sum(power[band]) * frequency[1])

    grid = np.logspace(math.log10(2e6), math.log10(125e6), 100)
    transfers = noise.mdll_transfers(Loop(ratio, kappa, g, a), grid, RING_PERIOD)
    linear = noise.rms_jitter(grid, noise.ring_density(transfers, RING_PERIOD, noise.RingNoise(1.0, 0.0)), (2e6, 125e6))
    assert walked == pytest.approx(linear, rel=0.1)


def test_kicks_fall_on_every_phase_of_their_set_once():
    period = 246e-12
    edge = 1.4e-9
    times = bench.kick_times(edge, period)
    assert times.size == bench.DIFFERENTIAL_KICKS + bench.COMMON_KICKS
    assert np.all(np.diff(times) > (bench.SETTLE_PERIODS + 0.25) * period)
    assert times[0] >= bench.FIRST_KICK_NS * 1e-9
    for kicks, count in ((times[:bench.DIFFERENTIAL_KICKS], bench.DIFFERENTIAL_KICKS),
                         (times[bench.DIFFERENTIAL_KICKS:], bench.COMMON_KICKS)):
        steps = (kicks - edge) / period * count
        assert steps == pytest.approx(np.round(steps), abs=1e-6)
        assert sorted(np.round(steps).astype(int) % count) == list(range(count))


def test_edge_window_of_a_straight_ramp():
    # a ramp from 0 to 0.7 V over 20 ps starting at 0.35 ns crosses at 10 ps, its window
    time = np.linspace(0, 1e-9, 2001)
    ramp = np.clip((time - 0.35e-9) / 20e-12, 0, 1) * 0.7
    found = bench.edge_points(time, ramp[:, None], ["node"], 0.7, 0.3e-9)
    instant, window = found["node"]
    assert instant == pytest.approx(0.36e-9, abs=1e-15)
    assert window == pytest.approx(10e-12, rel=1e-6)


def test_edge_without_a_crossing_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError, match="no edge"):
        bench.edge_points(time, np.zeros((101, 1)), ["node"], 0.7, 0.3e-9)
