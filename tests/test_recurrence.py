# Tests of the loop recurrence and its fit
import math

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.lock import judge_lock
from measure.recurrence import (
    RecurrenceError,
    filter_share,
    fit_loop,
    kappa_from_offsets,
    loop_roots,
    model_error_pct,
    simulate_errors,
)

STEP_PS = 20.0
STEP_CYCLE = 4
CYCLES = 14


def step_periods(cycles=CYCLES, at=STEP_CYCLE, step=STEP_PS):
    # a phase step changes the reference period in its own cycle only
    u = np.zeros(cycles)
    u[at] = step
    return u


def fitted(g, kappa, a, **start):
    u = step_periods()
    return fit_loop(simulate_errors(g, kappa, a, u, **start), u, a)


def test_filter_share():
    tau = 1e3 * 2e-12 * 0.5e-12 / 2.5e-12
    expected = 1 - (tau / 4e-9) * (1 - math.exp(-4e-9 / tau))
    assert filter_share(1e3, 2e-12, 0.5e-12, 4e-9) == pytest.approx(expected, rel=1e-12)
    assert filter_share(1e3, 0.5e-12, 2e-12, 4e-9) == pytest.approx(expected, rel=1e-12)
    assert filter_share(2.95e3, 2.2e-12, 0.4e-12, 4e-9) == pytest.approx(0.75, abs=0.01)
    for bad in (0.0, -1e3, math.nan, math.inf, "1k"):
        with pytest.raises(RecurrenceError, match="r_ohm"):
            filter_share(bad, 2e-12, 0.5e-12, 4e-9)


def test_first_errors_after_a_step():
    errors = simulate_errors(0.3, 0.15, 0.75, step_periods())
    np.testing.assert_allclose(errors[:STEP_CYCLE], 0.0)
    assert errors[STEP_CYCLE] == pytest.approx(STEP_PS)
    assert errors[STEP_CYCLE + 1] == pytest.approx(-(0.75 * 0.3 + 0.15) * STEP_PS)


def test_settles_from_a_start():
    errors = simulate_errors(0.25, 0.1, 0.8, np.zeros(80), x_start_ps=-10.0)
    assert errors[0] == pytest.approx(10.0)
    assert abs(errors[-1]) < 1e-6
    shifted = simulate_errors(0.25, 0.1, 0.8, np.zeros(80), c_ps=3.0, x_start_ps=-7.0, settled_ps=8.0)
    assert shifted[-1] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize(
    "g, kappa, a",
    [(0.3, 0.0, 1.0), (0.3, 0.0, 0.74), (0.0, 0.3, 1.0), (0.0, 0.3, 0.74),
     (0.2, 0.15, 0.75), (0.2, -0.3, 0.75), (0.14, -0.9, 1.0), (0.36, 0.7, 0.8)],
)
def test_fit_returns_known_values(g, kappa, a):
    result = fitted(g, kappa, a, c_ps=3.0, x_start_ps=3.0)
    assert result.g == pytest.approx(g, abs=1e-9)
    assert result.kappa == pytest.approx(kappa, abs=1e-9)
    assert result.residual_ps < 1e-9
    assert result.equations == CYCLES - 2


def test_fit_needs_the_true_share():
    assert fitted(0.5, 0.15, 0.74).kappa == pytest.approx(0.15, abs=1e-9)
    u = step_periods()
    taken_whole = fit_loop(simulate_errors(0.5, 0.15, 0.74, u), u, 1.0)
    assert taken_whole.kappa == pytest.approx(0.15 - 0.5 * 0.26, abs=1e-9)


def test_fit_catches_doubled_gain():
    assert fitted(0.28, 0.15, 0.75).g == pytest.approx(0.28, abs=1e-9)
    assert fitted(0.14, 0.15, 0.75).g == pytest.approx(0.14, abs=1e-9)


def test_fit_with_a_static_offset_at_lock():
    u = step_periods()
    errors = simulate_errors(0.3, 0.2, 0.75, u, c_ps=12.0, x_start_ps=12.0 - 8.0 * 1.2, e_start_ps=8.0, settled_ps=8.0)
    assert errors[STEP_CYCLE - 1] == pytest.approx(8.0)
    result = fit_loop(errors, u, 0.75)
    assert result.g == pytest.approx(0.3, abs=1e-9)
    assert result.kappa == pytest.approx(0.2, abs=1e-9)
    assert result.settled_ps == pytest.approx(8.0, abs=1e-6)
    assert "n16_fit_kappa = 0.2" in result.report(prefix="n16_").splitlines()
    with pytest.raises(RecurrenceError, match="too small"):
        fitted(0.0, 0.3, 1.0).settled_ps


def test_step_written_as_a_phase_fits_wrong():
    u = step_periods()
    errors = simulate_errors(0.36, 0.3, 0.75, u)
    right = fit_loop(errors, u, 0.75)
    assert right.g == pytest.approx(0.36, abs=1e-9)
    assert right.kappa == pytest.approx(0.3, abs=1e-9)
    wrong = fit_loop(errors, np.cumsum(u), 0.75)
    assert abs(wrong.g - 0.36) > 0.5
    assert wrong.residual_ps > 0.5


def test_fit_with_noise():
    u = step_periods(cycles=30)
    errors = simulate_errors(0.25, 0.15, 0.75, u, x_start_ps=-10.0)
    noisy = errors + np.random.default_rng(7).normal(0.0, 0.05, errors.size)
    result = fit_loop(noisy, u, 0.75)
    assert result.g == pytest.approx(0.25, abs=0.03)
    assert result.kappa == pytest.approx(0.15, abs=0.03)
    assert 0.01 < result.residual_ps < 0.2


def test_fit_rejects_bad_input():
    u = step_periods()
    errors = simulate_errors(0.3, 0.15, 0.75, u)
    with pytest.raises(RecurrenceError, match="need at least 5"):
        fit_loop(errors[:4], u[:4], 0.75)
    with pytest.raises(RecurrenceError, match="differ in length"):
        fit_loop(errors, u[:-1], 0.75)
    broken = errors.copy()
    broken[6] = math.nan
    with pytest.raises(RecurrenceError, match="nan"):
        fit_loop(broken, u, 0.75)
    with pytest.raises(RecurrenceError, match="not a numeric"):
        fit_loop(["20 ps"] * CYCLES, u, 0.75)
    with pytest.raises(RecurrenceError, match="a must lie"):
        fit_loop(errors, u, 0.0)
    with pytest.raises(RecurrenceError, match="singular"):
        fit_loop(np.full(CYCLES, 8.0), np.zeros(CYCLES), 0.75)
    with pytest.raises(RecurrenceError, match="excite"):
        fit_loop(0.5 ** np.arange(CYCLES), np.zeros(CYCLES), 1.0)


def test_model_error_catches_doubled_gain():
    u = step_periods()
    transistors = simulate_errors(0.14, 0.15, 0.75, u)
    assert model_error_pct(simulate_errors(0.28, 0.15, 0.75, u), transistors, STEP_CYCLE) > 20
    assert model_error_pct(simulate_errors(0.07, 0.15, 0.75, u), transistors, STEP_CYCLE) > 20
    assert model_error_pct(simulate_errors(0.14, 0.0, 0.75, u), transistors, STEP_CYCLE) > 20
    assert model_error_pct(simulate_errors(0.142, 0.15, 0.75, u), transistors, STEP_CYCLE) < 1
    assert model_error_pct(transistors, transistors, STEP_CYCLE) == 0


def test_model_error_leaves_out_the_step_cycle():
    transistors = np.array([0.0, 20.0, -4.0, 2.0, -1.0, 0.5, -0.2, 0.1])
    model = transistors.copy()
    model[1] = 30.0
    assert model_error_pct(model, transistors, 1) == 0
    model[2] = -5.0
    assert model_error_pct(model, transistors, 1) == pytest.approx(25.0)
    # a difference past the six compared cycles does not count
    model[7] = 3.0
    assert model_error_pct(model, transistors, 1, cycles=5) == pytest.approx(25.0)


def test_model_error_worst_in_either_order():
    transistors = np.array([20.0, -8.0, 4.0, -2.0, 1.0, 0.0, 0.0])
    early = transistors + np.array([0, 2.0, 0.5, 0, 0, 0, 0])
    late = transistors + np.array([0, 0.5, 0, 0, 0, 0, -2.0])
    assert model_error_pct(early, transistors, 0) == pytest.approx(25.0)
    assert model_error_pct(late, transistors, 0) == pytest.approx(25.0)
    # the transistors' largest error is taken by magnitude
    assert model_error_pct(transistors - np.array([0, 0, 0, 0, 0, 0, 1.0]), transistors, 0) == pytest.approx(12.5)


def test_model_error_rejects_bad_input():
    sequence = np.array([20.0, -8.0, 4.0, -2.0, 1.0, 0.5, 0.2])
    with pytest.raises(RecurrenceError, match="cannot give 6 cycles"):
        model_error_pct(sequence, sequence, 1)
    with pytest.raises(RecurrenceError, match="differ in length"):
        model_error_pct(sequence, sequence[:-1], 0)
    with pytest.raises(RecurrenceError, match="step_index"):
        model_error_pct(sequence, sequence, 0.5)
    with pytest.raises(RecurrenceError, match="step_index"):
        model_error_pct(sequence, sequence, "0")
    with pytest.raises(RecurrenceError, match="cycles"):
        model_error_pct(sequence, sequence, 0, cycles=0)
    assert model_error_pct(sequence, sequence, 0.0) == 0
    with pytest.raises(RecurrenceError, match="zero in every"):
        model_error_pct(sequence, np.array([20.0, 0, 0, 0, 0, 0, 0]), 0)
    with pytest.raises(RecurrenceError, match="nan"):
        model_error_pct(sequence, np.append(sequence[:-1], math.nan), 0)


def test_open_loop_kappa_slope():
    offsets = np.linspace(-20.0, 20.0, 9)
    result = kappa_from_offsets(offsets, 3.0 - 0.5 * offsets)
    assert result.kappa == pytest.approx(-0.5, abs=1e-12)
    assert result.intercept_ps == pytest.approx(3.0)
    assert result.residual_ps < 1e-9
    assert result.points == 9
    assert kappa_from_offsets(offsets[::-1], 3.0 + 0.15 * offsets[::-1]).kappa == pytest.approx(0.15)


def test_open_loop_kappa_rejects_bad_input():
    with pytest.raises(RecurrenceError, match="need at least 3"):
        kappa_from_offsets([-20.0, 20.0], [0.0, 1.0])
    with pytest.raises(RecurrenceError, match="span"):
        kappa_from_offsets([-4.0, 0.0, 4.0], [0.0, 1.0, 2.0])
    with pytest.raises(RecurrenceError, match="differ in length"):
        kappa_from_offsets([-20.0, 0.0, 20.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(RecurrenceError, match="nan"):
        kappa_from_offsets([-20.0, 0.0, 20.0], [0.0, math.nan, 2.0])


def test_roots():
    roots = loop_roots(0.5, 0.15)
    assert roots.alternating == pytest.approx(-0.25)
    assert roots.slow == pytest.approx(0.6)
    assert not roots.complex_pair
    assert loop_roots(0.14, 0.15).slow == pytest.approx(0.88, abs=0.001)
    assert loop_roots(0.25, 0.0).slow == pytest.approx(0.75)
    weak = loop_roots(0.14, -0.9)
    assert weak.complex_pair
    assert weak.slow == pytest.approx(math.sqrt(0.9))


def test_weak_injection_misses_lock_in_25_cycles():
    errors = simulate_errors(0.14, -0.9, 1.0, np.zeros(25), x_start_ps=-10.0)
    assert errors[0] == pytest.approx(10.0)
    result = judge_lock(errors, np.full(25, 0.32), np.full(25, 16), 16, (-14.0, 19.0))
    assert not result.locked
    assert not result.error_steady
    healthy = simulate_errors(0.25, 0.15, 0.75, np.zeros(25), x_start_ps=-10.0)
    assert judge_lock(healthy, np.full(25, 0.32), np.full(25, 16), 16, (-14.0, 19.0)).locked


def test_simulate_rejects_bad_input():
    with pytest.raises(RecurrenceError, match="kappa"):
        simulate_errors(0.2, math.nan, 0.75, np.zeros(5))
    with pytest.raises(RecurrenceError, match="a must lie"):
        simulate_errors(0.2, 0.1, 1.5, np.zeros(5))
    with pytest.raises(RecurrenceError, match="u_ps"):
        simulate_errors(0.2, 0.1, 0.75, [])
    with pytest.raises(MeasurementError, match="not a numeric"):
        simulate_errors(0.2, 0.1, 0.75, ["a", "b"])
