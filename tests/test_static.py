# Tests of the static-error measurements
import math

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.static import (bracketed_root, equilibrium_time, idle_corrected_charge, interpolate_at, search_codes,
                            seed_statistics, worst_case)

CYCLE_S = 4e-9


def pulse_current(idle_a, pulse_a, start_s, width_s, stop_s=300e-12, step_s=0.5e-12):
    time = np.arange(0.0, stop_s + step_s / 2, step_s)
    current = np.full(time.size, idle_a)
    current[(time > start_s - step_s / 2) & (time < start_s + width_s - step_s / 2)] += pulse_a
    return time, current


# pump charge

def test_charge_of_a_pulse():
    # 20 uA for 10 ps is 0.2 fC
    time, current = pulse_current(0.0, 20e-6, 100e-12, 10e-12)
    assert idle_corrected_charge(time, current, CYCLE_S, 100e-12, 105e-12) == pytest.approx(0.2, rel=0.02)


def test_charge_keeps_its_sign():
    time, current = pulse_current(0.0, -20e-6, 100e-12, 10e-12)
    assert idle_corrected_charge(time, current, CYCLE_S, 100e-12) == pytest.approx(-0.2, rel=0.02)


def test_idle_current_counts_over_the_whole_cycle():
    # 10 nA idle over 4 ns is 0.04 fC on top of the pulse
    time, current = pulse_current(10e-9, 20e-6, 100e-12, 10e-12)
    assert idle_corrected_charge(time, current, CYCLE_S, 100e-12) == pytest.approx(0.24, rel=0.02)


def test_alternating_ringing_does_not_bias_the_idle_level():
    time, current = pulse_current(0.0, 20e-6, 100e-12, 10e-12)
    current = current + np.where(np.arange(time.size) % 2, 1.3e-6, -1.3e-6)
    assert idle_corrected_charge(time, current, CYCLE_S, 100e-12) == pytest.approx(0.2, abs=0.01)


def test_charge_needs_an_idle_tail():
    time, current = pulse_current(0.0, 20e-6, 100e-12, 10e-12, stop_s=130e-12)
    with pytest.raises(MeasurementError):
        idle_corrected_charge(time, current, CYCLE_S, 100e-12)


def test_charge_rejects_garbled_input():
    time, current = pulse_current(0.0, 20e-6, 100e-12, 10e-12)
    current[5] = math.nan
    with pytest.raises(MeasurementError):
        idle_corrected_charge(time, current, CYCLE_S, 100e-12)
    with pytest.raises(MeasurementError):
        idle_corrected_charge(time, current[:-1], CYCLE_S, 100e-12)
    with pytest.raises(MeasurementError):
        idle_corrected_charge(time, current, CYCLE_S)
    with pytest.raises(MeasurementError):
        idle_corrected_charge(time, current, CYCLE_S, "early")


# equilibrium

def test_secant_finds_the_zero():
    time, slope = equilibrium_time([(0.0, -1.0), (2.0, 1.0), (10.0, 9.0)])
    assert time == pytest.approx(1.0)
    assert slope == pytest.approx(1.0)


def test_secant_with_falling_charge():
    time, slope = equilibrium_time([(4.0, -0.9), (1.0, 0.3)])
    assert time == pytest.approx(1.75)
    assert slope == pytest.approx(-0.4)


def test_secant_needs_two_distinct_points():
    with pytest.raises(MeasurementError):
        equilibrium_time([(1.0, 1.0)])
    with pytest.raises(MeasurementError):
        equilibrium_time([(1.0, 1.0), (1.0, 2.0)])
    with pytest.raises(MeasurementError):
        equilibrium_time([(0.0, "none"), (1.0, 2.0)])


def test_bracket_in_any_order():
    assert bracketed_root([(3.0, 2.0), (1.0, -2.0), (0.0, -5.0)]) == pytest.approx(2.0)
    assert bracketed_root([(0.0, 5.0), (3.0, -1.0), (1.0, 3.0)]) == pytest.approx(2.5)


def test_no_bracket_gives_none():
    assert bracketed_root([(0.0, 1.0), (1.0, 2.0)]) is None


def test_interpolation_between_nearest_points():
    assert interpolate_at([(0.0, 0.0), (1.0, 2.0), (5.0, 100.0)], 0.5) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        interpolate_at([(0.0, 1.0)], 0.5)


# trim search

def test_search_ends_on_the_highest_code_that_reads_late():
    visited, code = search_codes(lambda code: code > 70)
    assert code == 70
    assert visited == [(64, False), (96, True), (80, True), (72, True), (68, False), (70, False), (71, True)]


def test_search_rails():
    assert search_codes(lambda code: True)[1] == 0
    assert search_codes(lambda code: False)[1] == 127


def test_search_rejects_a_decision_that_is_not_one():
    with pytest.raises(MeasurementError):
        search_codes(lambda code: None)
    with pytest.raises(MeasurementError):
        search_codes(lambda code: False, start=32)


# statistics over seeds

def test_three_sigma_known_answer():
    mean, sigma, figure = seed_statistics([1.0, 2.0, 3.0])
    assert (mean, sigma, figure) == pytest.approx((2.0, 1.0, 5.0))


def test_three_sigma_of_a_negative_mean():
    assert seed_statistics([-1.0, -2.0, -3.0])[2] == pytest.approx(5.0)


def test_worst_case_in_both_orders():
    small, large = [0.1, 0.2, 0.3], [-4.0, -5.0, -6.0]
    assert worst_case({"fast": small, "slow": large}) == ("slow", pytest.approx(8.0))
    assert worst_case({"slow": large, "fast": small}) == ("slow", pytest.approx(8.0))


def test_statistics_reject_garbled_input():
    with pytest.raises(MeasurementError):
        seed_statistics([1.0])
    with pytest.raises(MeasurementError):
        seed_statistics([1.0, math.nan, 2.0])
    with pytest.raises(MeasurementError):
        seed_statistics(["1.0 ps", 2.0])
    with pytest.raises(MeasurementError):
        worst_case({})
