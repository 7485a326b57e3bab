# Tests of the kappa bench's measurements
import math

import numpy as np
import pytest

from benches import kappa as bench
from benches import kappa_runs
from measure.errors import MeasurementError
from measure.kappa import KappaError, KappaSlope, held_dips_mv, kappa_slope, realignment_points, worst_kappa

RATIO = 12
PERIOD = 250e-12
GATES = 25e-12
OFFSETS_PS = np.array([0.0, -20.0, 20.0, -10.0, 10.0])

# the divider loads clk differently at each count, which repeats every frame
FRAME_PATTERN = 1e-12 * np.array([-3.0, 2.0, 1.0, -1.0, 2.0, 2.0, -2.0, 0.0, 1.0, -1.0, 0.5, -1.5])


def ring_edges(kappa, offsets_ps, constant_ps=-6.0, first_s=3e-9, drift=0.0):
    """clk edges, fb edges and injected reference edges of a ring whose next edge carries kappa of the offset."""
    clk, fb, references = [], [], []
    own = first_s
    period = PERIOD
    for offset in offsets_ps:
        clk.append(own)
        fb.append(own + GATES)
        reference = own + GATES + offset * 1e-12
        references.append(reference)

        # restart from the reference edge, with a short first cycle as the injection's own disturbance
        start = reference - GATES + (constant_ps + kappa * offset) * 1e-12
        edges = start + period * np.arange(1, RATIO + 1) + np.cumsum(FRAME_PATTERN)
        edges[0] -= 4e-12
        clk += list(edges[:-1])
        own = edges[-1]
        period *= 1 + drift
    clk.append(own)
    fb.append(own + GATES)
    return np.array(references), np.array(fb), np.array(clk)


def test_known_slope_both_signs():
    for kappa in (-0.24, 0.12, 0.0):
        references, fb, clk = ring_edges(kappa, OFFSETS_PS)
        offsets, following, periods = realignment_points(references, fb, clk, RATIO, 4)
        assert offsets == pytest.approx(OFFSETS_PS, abs=1e-6)
        assert periods == pytest.approx(np.full(OFFSETS_PS.size, periods[0]), abs=1e-6)
        fit = kappa_slope(offsets, following)
        assert fit.kappa == pytest.approx(kappa, abs=1e-6)
        assert fit.standard_error < 1e-6
        assert fit.points == OFFSETS_PS.size


def test_known_slope_under_a_drifting_period():
    # vctrl settling on the hold stretches the period a little every frame
    references, fb, clk = ring_edges(-0.15, OFFSETS_PS, drift=2e-3)
    fit = kappa_slope(*realignment_points(references, fb, clk, RATIO, 4)[:2])
    assert fit.kappa == pytest.approx(-0.15, abs=0.01)


def test_slope_catches_factor_and_sign():
    offsets = np.array([-20.0, -10.0, 0.0, 10.0, 20.0])
    fit = kappa_slope(offsets, 1.5 - 0.2 * offsets)
    assert fit.kappa == pytest.approx(-0.2, abs=1e-9)
    assert fit.intercept_ps == pytest.approx(1.5)
    for wrong in (-0.4, -0.1, 0.2):
        assert abs(fit.kappa - wrong) > 0.05


def test_known_slope_under_a_bend():
    # a large offset of either sign makes the next edge later
    offsets = np.array([10.0, -20.0, 0.0, 20.0, -10.0])
    fit = kappa_slope(offsets, -5.0 + 0.03 * offsets + 0.011 * offsets**2)
    assert fit.kappa == pytest.approx(0.03, abs=1e-9)
    assert fit.curvature == pytest.approx(0.011, abs=1e-9)
    assert fit.steepest(20.0) == pytest.approx(0.03 + 2 * 0.011 * 20.0)
    assert np.polyfit(offsets, -5.0 + 0.03 * offsets + 0.011 * offsets**2, 1)[0] == pytest.approx(0.03, abs=1e-9)


def test_standard_error_matches_a_known_scatter():
    offsets = np.array([-20.0, -10.0, 0.0, 10.0, 20.0, 5.0])
    scatter = np.array([0.3, -0.2, -0.2, 0.4, -0.3, 0.1])
    following = 2.0 + 0.1 * offsets + 0.004 * offsets**2 + scatter
    fit = kappa_slope(offsets, following)
    coefficients, covariance = np.polyfit(offsets, following, 2, cov=True)
    assert fit.kappa == pytest.approx(coefficients[1])
    assert fit.curvature == pytest.approx(coefficients[0])
    assert fit.standard_error == pytest.approx(math.sqrt(covariance[1, 1]), rel=1e-6)
    assert fit.curvature_error == pytest.approx(math.sqrt(covariance[0, 0]), rel=1e-6)
    assert fit.standard_error > 0.005


def slope(kappa):
    return KappaSlope(kappa, 0.01, 0.0, 0.001, 0.0, 0.1, 5)


def test_worst_kappa_in_either_order():
    small, large = slope(0.08), slope(-0.21)
    assert worst_kappa({(0, "fast"): small, (6, "slow"): large}) == ((6, "slow"), large)
    assert worst_kappa({(6, "slow"): large, (0, "fast"): small}) == ((6, "slow"), large)
    assert worst_kappa({(1, "slow"): slope(-0.2), (2, "fast"): slope(0.21)})[0] == (2, "fast")
    assert worst_kappa({(2, "fast"): slope(0.21), (1, "slow"): slope(-0.2)})[0] == (2, "fast")
    with pytest.raises(MeasurementError):
        worst_kappa({})
    with pytest.raises(MeasurementError, match="finite"):
        worst_kappa({(0, "fast"): slope(math.nan)})


def test_dip_train_on_sloped_baseline():
    time = np.arange(0, 30e-9, 1e-12)
    edges = 2e-9 + np.arange(6) * 4.5e-9
    depths_mv = np.array([0.3, 0.8, 0.2, 1.1, 0.5, 0.6])

    # hold's slow pull, ring-rate ripple and a short dip after each edge
    vctrl = 0.26 + 0.2e6 * time + 0.1e-3 * np.sin(2 * np.pi * time / PERIOD)
    for edge, depth in zip(edges, depths_mv):
        phase = np.clip((time - edge - 80e-12) / 200e-12, -0.5, 0.5)
        vctrl -= depth * 1e-3 * 0.5 * (1 + np.cos(2 * np.pi * phase))
    found = held_dips_mv(time, vctrl, edges, PERIOD)
    assert found == pytest.approx(depths_mv, abs=0.12)
    assert np.argmax(found) == 3


def test_no_dip_on_a_settling_hold():
    time = np.arange(0, 12e-9, 1e-12)
    vctrl = 0.34 - 1e-3 * np.exp(-time / 5e-9)
    assert np.max(np.abs(held_dips_mv(time, vctrl, [3e-9, 7e-9], PERIOD))) < 0.02


def test_missing_or_garbled_input_fails():
    references, fb, clk = ring_edges(0.1, OFFSETS_PS)

    # too few or misshapen points
    with pytest.raises(MeasurementError, match="need at least 3"):
        kappa_slope([-20.0, 20.0], [0.0, 1.0])
    with pytest.raises(MeasurementError, match="need at least 4"):
        kappa_slope([-20.0, 0.0, 20.0], [0.0, 1.0, 0.5])
    with pytest.raises(MeasurementError, match="nan"):
        kappa_slope([-20.0, 0.0, 20.0], [0.0, math.nan, 1.0])
    with pytest.raises(MeasurementError, match="differ in length"):
        kappa_slope([-20.0, 0.0, 20.0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError, match="not numeric"):
        realignment_points(["a", "b"], fb, clk, RATIO, 4)

    # a ring that stopped in an empty window
    stopped = clk[(clk < fb[1]) | (clk > fb[1] + 2 * PERIOD)]
    with pytest.raises(KappaError, match="skipped or stopped"):
        realignment_points(references, fb, stopped, RATIO, 4)

    # no fb edge after the last reference edge
    with pytest.raises(KappaError, match="no fb edge"):
        realignment_points(references, fb[:-1], clk, RATIO, 4)

    # a reference edge paired with an fb edge a window away
    with pytest.raises(KappaError, match="half a ring period"):
        realignment_points(references + 1.2 * PERIOD, fb, clk, RATIO, 4)

    # a dip whose baseline runs off the waveform
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(KappaError, match="outside"):
        held_dips_mv(time, np.full(time.size, 0.3), [1.8e-9], PERIOD)
    with pytest.raises(KappaError, match="positive time"):
        held_dips_mv(time, np.full(time.size, 0.3), [1e-9], 0.0)
    with pytest.raises(MeasurementError):
        held_dips_mv(time, np.full(time.size - 1, 0.3), [1e-9], PERIOD)


def test_placed_edges_keep_the_spread():
    found = kappa_runs.Probe(first_fb_ns=2.7, period_ns=0.25, path_ns=0.08, run=None)
    edges = kappa_runs.placed_edges(found)
    assert edges.size == len(kappa_runs.OFFSETS_PS) + 1
    assert edges[0] == pytest.approx(2.7 + kappa_runs.OFFSETS_PS[0] * 1e-3 - 0.08)
    steps = np.diff(edges) - (RATIO * 0.25 + kappa_runs.INJECTED_OFFSET_PS * 1e-3)
    assert steps * 1e3 == pytest.approx(np.array(kappa_runs.OFFSETS_PS[1:] + (kappa_runs.CLOSING_OFFSET_PS,)), abs=1e-9)
    assert np.ptp(kappa_runs.OFFSETS_PS) >= 40.0 and len(kappa_runs.OFFSETS_PS) >= 5


def test_window_before_the_preset_lets_go_fails():
    with pytest.raises(kappa_runs.SimulationError, match="still preset"):
        kappa_runs.placed_edges(kappa_runs.Probe(first_fb_ns=1.2, period_ns=0.25, path_ns=0.08, run=None))


def test_measured_run_stops_just_past_the_closing_edge():
    found = kappa_runs.Probe(first_fb_ns=2.7, period_ns=0.25, path_ns=0.08, run=None)
    edges = kappa_runs.placed_edges(found)

    # closing edge at the PFD: 2.7 ns, then five cycles of N periods less the guessed 8 ps
    closing = 2.7 + 5 * (RATIO * 0.25 - 0.008)
    assert edges[-1] + 0.08 == pytest.approx(closing, abs=1e-9)
    assert kappa_runs.measured_stop_ns(found, edges) == pytest.approx(closing + 0.05, abs=1e-9)


def test_measured_run_without_its_last_fb_edge_fails(tmp_path, monkeypatch):
    found = kappa_runs.Probe(first_fb_ns=2.7, period_ns=0.25, path_ns=0.08, run=None)
    at_pfd = kappa_runs.placed_edges(found) + found.path_ns
    stop = kappa_runs.measured_stop_ns(found, at_pfd - found.path_ns)
    time = np.arange(0.0, stop, 1e-3) * 1e-9

    def pulses(edges_ns):
        return np.where(np.any([(time >= edge * 1e-9) & (time < (edge + 0.02) * 1e-9) for edge in edges_ns], axis=0),
                        0.7, 0.0)

    # fb stops one edge short, as if the run ended before it
    signals = {"xcore.ref_pfd": pulses(at_pfd), "xcore.fb": pulses(at_pfd[:-1]), "ref_in": pulses(at_pfd - 0.05)}

    def simulate(corner, name, body):
        columns = [np.column_stack([time, signals.get(node, np.zeros_like(time))]) for node in kappa_runs.SAVED]
        np.savetxt(tmp_path / f"{name}.txt", np.hstack(columns))
        return kappa_runs.Run("", 0.0, 0)

    monkeypatch.setattr(kappa_runs, "simulate", simulate)
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 0.7, "name": "tt", "header": tmp_path / "h",
                                 "netlist": tmp_path / "n"})()
    with pytest.raises(kappa_runs.SimulationError, match="6 reference and 5 fb edges"):
        kappa_runs.realign(corner, 0, "fast", {"pump_out": 0.3, "vbn": 0.4}, found)


def test_wave_reader_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        kappa_runs.read_wave(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-12 oops 1e-12 0.3\n")
    with pytest.raises(MeasurementError):
        kappa_runs.read_wave(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.3\n")
    with pytest.raises(MeasurementError, match="does not hold"):
        kappa_runs.read_wave(short)


def test_bands_default_to_the_bounding_pair():
    assert bench.chosen_bands("") == (0, 7)
    assert bench.chosen_bands("all") == tuple(range(8))
    assert bench.chosen_bands("7,0,3") == (7, 0, 3)


@pytest.mark.parametrize("text", ["8", "0,x", "-1", ","])
def test_bands_outside_the_plan_are_refused(text):
    with pytest.raises(bench.SimulationError):
        bench.chosen_bands(text)


# placement of the measured run's edges

def test_placement_miss_is_the_largest_distance_from_the_plan():
    planned = list(kappa_runs.OFFSETS_PS)
    assert kappa_runs.placement_miss_ps(planned) == 0.0
    late = [planned[0] + 3.0] + [offset + 55.0 for offset in planned[1:]]
    assert kappa_runs.placement_miss_ps(late) == pytest.approx(55.0)
    early = [offset - 20.0 if index == 2 else offset for index, offset in enumerate(planned)]
    assert kappa_runs.placement_miss_ps(early) == pytest.approx(20.0)


def test_placement_miss_with_a_missing_offset_fails():
    with pytest.raises(MeasurementError, match="4 offsets where 5"):
        kappa_runs.placement_miss_ps(list(kappa_runs.OFFSETS_PS)[:4])
