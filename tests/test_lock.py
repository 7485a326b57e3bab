# Tests of the lock criterion
import numpy as np
import pytest

from measure.lock import LockError, cycle_inputs, judge_lock

N = 16
REACH = (-14.0, 19.0)
CYCLES = 30


def run(errors, vctrl=None, counts=None):
    if vctrl is None:
        vctrl = np.full(len(errors), 0.32)
    if counts is None:
        counts = np.full(len(errors), N)
    return judge_lock(errors, vctrl, counts, N, REACH)


def test_constant_offset_reads_locked():
    result = run(np.full(CYCLES, 8.0))
    assert result.locked
    assert result.error_mean_ps == pytest.approx(8.0)
    assert result.error_step_ps == 0
    assert result.error_spread_ps == 0
    assert result.vctrl_step_mv == 0
    assert result.count_misses == 0
    assert result.worst_count == N


def test_decaying_error_is_not_locked():
    errors = 20 * 0.75 ** np.arange(12)
    result = run(errors)
    assert not result.locked
    assert not result.error_steady
    # the largest step in the last ten cycles is the first, from n = 2 to 3
    assert result.error_step_ps == pytest.approx(20 * 0.75**2 * 0.25)
    tail = errors[-10:]
    assert result.error_spread_ps == pytest.approx(tail[0] - tail.mean())


def test_decayed_error_reads_locked():
    result = run(20 * 0.75 ** np.arange(41))
    assert result.locked
    assert result.error_step_ps == pytest.approx(20 * 0.75**31 * 0.25)


def test_extra_ring_cycle_is_not_locked():
    counts = np.full(CYCLES, N)
    counts[-4] = N + 1
    result = run(np.full(CYCLES, 8.0), counts=counts)
    assert not result.locked
    assert not result.count_exact
    assert result.error_steady and result.error_settled and result.mean_in_reach and result.vctrl_steady
    assert result.count_misses == 1
    assert result.worst_count == N + 1


def test_slip_before_the_window_is_forgiven():
    counts = np.full(CYCLES, N)
    counts[-11] = N - 1
    assert run(np.full(CYCLES, 8.0), counts=counts).locked


def test_mean_must_lie_in_the_trims_reach():
    # the reach is not symmetric, so a swapped sign shows
    assert run(np.full(CYCLES, 16.0)).locked
    result = run(np.full(CYCLES, -16.0))
    assert not result.locked
    assert not result.mean_in_reach
    assert result.error_steady and result.error_settled
    assert result.error_mean_ps == pytest.approx(-16.0)
    assert not run(np.full(CYCLES, 20.0)).locked
    assert run(np.full(CYCLES, -13.0)).locked


def test_error_step_limit():
    errors = np.full(CYCLES, 8.0)
    errors[-5:] += 0.4
    assert run(errors).locked
    errors[-5:] += 0.2
    result = run(errors)
    assert not result.locked
    assert not result.error_steady
    assert result.error_settled
    assert result.error_step_ps == pytest.approx(0.6)


def test_error_spread_limit():
    ramp = 8.0 + 0.2 * np.arange(CYCLES)
    result = run(ramp)
    assert result.locked
    assert result.error_spread_ps == pytest.approx(0.9)
    result = run(8.0 + 0.3 * np.arange(CYCLES))
    assert not result.locked
    assert result.error_steady
    assert not result.error_settled
    assert result.error_spread_ps == pytest.approx(1.35)


def test_vctrl_step_limit():
    vctrl = np.full(CYCLES, 0.32)
    vctrl[-3:] -= 0.0008
    result = run(np.full(CYCLES, 8.0), vctrl=vctrl)
    assert result.locked
    assert result.vctrl_step_mv == pytest.approx(0.8)
    vctrl[-3:] -= 0.0008
    result = run(np.full(CYCLES, 8.0), vctrl=vctrl)
    assert not result.locked
    assert not result.vctrl_steady
    assert result.vctrl_step_mv == pytest.approx(1.6)


def test_worst_step_in_either_order():
    early = np.full(CYCLES, 8.0)
    early[-8:] += 0.45
    early[-3:] -= 0.2
    late = np.full(CYCLES, 8.0)
    late[-8:] += 0.2
    late[-3:] -= 0.45
    assert run(early).error_step_ps == pytest.approx(0.45)
    assert run(late).error_step_ps == pytest.approx(0.45)


def test_worst_count_in_either_order():
    counts = np.full(CYCLES, N)
    counts[-7], counts[-2] = N - 2, N + 1
    assert run(np.full(CYCLES, 8.0), counts=counts).worst_count == N - 2
    counts[-7], counts[-2] = N + 1, N - 2
    result = run(np.full(CYCLES, 8.0), counts=counts)
    assert result.worst_count == N - 2
    assert result.count_misses == 2


def test_report_lines():
    text = run(np.full(CYCLES, 8.0)).report(prefix="n16_")
    assert "n16_locked = 1" in text.splitlines()
    assert "n16_lock_error_mean_ps = 8" in text.splitlines()


def test_too_few_cycles_is_an_error():
    with pytest.raises(LockError, match="9 reference cycles"):
        run(np.full(9, 8.0))


def test_garbled_inputs_fail():
    errors = np.full(CYCLES, 8.0)
    with pytest.raises(LockError, match="differ in length"):
        judge_lock(errors, np.full(CYCLES - 1, 0.32), np.full(CYCLES, N), N, REACH)
    broken = errors.copy()
    broken[-2] = np.nan
    with pytest.raises(LockError, match="nan"):
        run(broken)
    with pytest.raises(LockError, match="not a numeric"):
        run(["8 ps"] * CYCLES)
    with pytest.raises(LockError, match="whole number"):
        run(errors, counts=np.full(CYCLES, N + 0.5))
    with pytest.raises(LockError, match="reach"):
        judge_lock(errors, np.full(CYCLES, 0.32), np.full(CYCLES, N), N, (19.0, -14.0))


def test_cycle_inputs_from_edges():
    reference_period = 4e-9
    reference = 1e-9 + np.arange(12) * reference_period
    fb = reference - 8e-12
    # ring edges start 20 ps after each reference edge, and cycle 5 holds one extra
    ring = np.concatenate([edge + 20e-12 + np.arange(N) * reference_period / N for edge in reference])
    ring = np.sort(np.append(ring, reference[5] + 3.9e-9))
    time = np.linspace(0, 50e-9, 5001)
    vctrl = 0.30 + 1e6 * time

    inputs = cycle_inputs(reference, fb, ring, time, vctrl)
    np.testing.assert_allclose(inputs.errors_ps, 8.0, atol=1e-6)
    np.testing.assert_allclose(inputs.vctrl, 0.30 + 1e6 * (reference[:-1] - 0.5e-9), rtol=1e-9)
    expected = np.full(11, N)
    expected[5] = N + 1
    np.testing.assert_array_equal(inputs.ring_cycles, expected)

    # a late fb edge gives a negative error
    late = cycle_inputs(reference, reference + 5e-12, ring, time, vctrl)
    np.testing.assert_allclose(late.errors_ps, -5.0, atol=1e-6)


def test_cycle_inputs_outside_the_waveform_fail():
    reference = np.arange(12) * 4e-9
    time = np.linspace(1e-9, 50e-9, 101)
    with pytest.raises(LockError, match="outside"):
        cycle_inputs(reference, reference, reference, time, np.zeros_like(time))


def dip_train(reference, time, delays):
    # a 3 mV, 150 ps triangular dip at every reference edge and every mid-cycle falling edge
    vctrl = np.full_like(time, 0.32)
    for edge, delay in zip(reference, delays):
        for centre in (edge + delay, edge + 2e-9 + delay):
            vctrl -= 3e-3 * np.clip(1 - np.abs(time - centre) / 75e-12, 0, None)
    return vctrl


def locked_edges(cycles=13, period=4e-9):
    reference = 1e-9 + np.arange(cycles) * period
    ring = np.concatenate([edge + 20e-12 + np.arange(N) * period / N for edge in reference])
    return reference, reference - 8e-12, ring


def test_dip_train_on_a_steady_vctrl_reads_steady():
    reference, fb, ring = locked_edges()
    time = np.arange(0, 54e-9, 1e-12)
    # the dips wander by 60 ps against the edge from cycle to cycle, as the ring's phase does
    vctrl = dip_train(reference, time, delays=np.tile([0.0, 60e-12], reference.size))

    inputs = cycle_inputs(reference, fb, ring, time, vctrl)
    result = judge_lock(inputs.errors_ps, inputs.vctrl, inputs.ring_cycles, N, REACH)
    assert result.vctrl_step_mv < 0.01
    assert result.locked

    on_edge = cycle_inputs(reference, fb, ring, time, vctrl, vctrl_lead_s=0.0)
    result = judge_lock(on_edge.errors_ps, on_edge.vctrl, on_edge.ring_cycles, N, REACH)
    assert result.vctrl_step_mv > 2.0
    assert not result.vctrl_steady
    assert not result.locked


def test_vctrl_sample_before_the_waveform_fails():
    reference, fb, ring = locked_edges()
    time = np.linspace(0.6e-9, 54e-9, 5001)
    vctrl = np.full_like(time, 0.32)
    with pytest.raises(LockError, match="outside"):
        cycle_inputs(reference, fb, ring, time, vctrl)
    assert cycle_inputs(reference, fb, ring, time, vctrl, vctrl_lead_s=0.3e-9).vctrl.size == reference.size - 1
    with pytest.raises(LockError, match="vctrl_lead_s"):
        cycle_inputs(reference, fb, ring, time, vctrl, vctrl_lead_s=4e-9)
    with pytest.raises(LockError, match="vctrl_lead_s"):
        cycle_inputs(reference, fb, ring, time, vctrl, vctrl_lead_s=-1e-12)
    with pytest.raises(LockError, match="vctrl_lead_s"):
        cycle_inputs(reference, fb, ring, time, vctrl, vctrl_lead_s="0.5 ns")


def test_garbled_waveform_fails():
    reference, fb, ring = locked_edges()
    time = np.linspace(0, 54e-9, 5001)
    vctrl = np.full_like(time, 0.32)
    with pytest.raises(LockError, match="one length"):
        cycle_inputs(reference, fb, ring, time, vctrl[:-1])
    with pytest.raises(LockError, match="increase"):
        cycle_inputs(reference, fb, ring, time[::-1], vctrl)
    broken = vctrl.copy()
    broken[100] = np.nan
    with pytest.raises(LockError, match="nan"):
        cycle_inputs(reference, fb, ring, time, broken)
    with pytest.raises(LockError, match="not a numeric"):
        cycle_inputs(reference, fb, ring, time, ["0.32 V"] * time.size)
