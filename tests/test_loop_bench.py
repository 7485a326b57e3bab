# Tests of the loop bench's trim law, warm start and deck text
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from benches import deck  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.waveform import Waveform  # noqa: E402

RESET_PS = 50.0
FILTER = """* Second-order passive loop filter
.subckt loop_filter in out vdd vss
C1 in vdd {2.2p*cap_scale}
R1 in out {2k*res_scale}
C2 out vdd {0.4p*cap_scale}
Cwin in vss {wire_cap}
Cwout out vss {wire_cap}
.ends
"""
CORNER_PARAMETERS = {"res_scale": 1.2, "cap_scale": 0.8, "wire_cap": 0.15e-15}


# trim law

def test_balance_with_reference_leading():
    # up runs reset + 20 ps, dn runs reset: 0.714 * 70 = 50
    assert loop.error_at_ratio(50 / 70, RESET_PS) == pytest.approx(-20.0)


def test_balance_with_reference_lagging():
    # dn runs reset + 10 ps, up runs reset: 1.2 * 50 = 60
    assert loop.error_at_ratio(1.2, RESET_PS) == pytest.approx(10.0)


def test_balance_at_equal_currents_is_zero():
    assert loop.error_at_ratio(1.0, RESET_PS) == 0


def test_reach_ends_in_order():
    low, high = loop.trim_reach_ps(RESET_PS)
    assert low == pytest.approx(RESET_PS * (1 - 1 / 0.70))
    assert high == pytest.approx(RESET_PS * 0.45)
    assert low < 0 < high


@pytest.mark.parametrize("error", [-20.0, -3.0, 0.0, 4.2, 15.0])
def test_code_inverts_the_balance(error):
    code = loop.code_for_error(error, RESET_PS)
    ratio = loop.TRIM_LOW + code * (loop.TRIM_HIGH - loop.TRIM_LOW) / loop.TRIM_CODES
    step = (loop.TRIM_HIGH - loop.TRIM_LOW) / loop.TRIM_CODES
    assert abs(loop.error_at_ratio(ratio, RESET_PS) - error) <= RESET_PS * step


def test_code_moves_the_right_way():
    assert loop.code_for_error(-5.0, RESET_PS) < loop.code_for_error(0.0, RESET_PS) < loop.code_for_error(5.0, RESET_PS)


def test_code_stops_at_the_ends():
    assert loop.code_for_error(-1000.0, RESET_PS) == 0
    assert loop.code_for_error(1000.0, RESET_PS) == loop.TRIM_CODES


# reference and release sources

def test_reference_step_moves_later_edges_only():
    edges = loop.reference_edges(5.0, 6, step_index=3)
    assert edges[:3] == pytest.approx([5.0, 9.0, 13.0])
    assert edges[3:] == pytest.approx([17.02, 21.02, 25.02])


def test_reference_edges_without_a_step_are_periodic():
    assert np.diff(loop.reference_edges(-1.0, 4)) == pytest.approx([4.0, 4.0, 4.0])


def pwl_points(card):
    words = card[card.index("PWL(") + 4:-1].split()
    return [(float(words[index][:-1]), float(words[index + 1].strip("{}").split("*")[0])) for index in range(0, len(words), 2)]


def test_reference_from_a_snapshot_starts_high():
    # a snapshot 1 ns after a rising edge lies inside the high half
    points = pwl_points(loop.reference_source(loop.reference_edges(-1.0, 3))[0])
    assert points[0] == (0.0, 1.0)
    assert all(time > 0 for time, _ in points[1:])
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1 and after == 0]
    assert falls[0] == pytest.approx(1.0)
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    assert rises == pytest.approx([3.0, 7.0])


def test_reference_from_rest_starts_low():
    points = pwl_points(loop.reference_source([5.0])[0])
    assert points[0] == (0.0, 0.0)
    assert [time for time, level in points if level == 1][0] == pytest.approx(5.0 + loop.EDGE_PS * 1e-3)


def test_times_in_a_source_increase():
    points = pwl_points(loop.reference_source(loop.reference_edges(-1.0, 9, step_index=2))[0])
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def release_cards(release_ns, reset_release_ns):
    cards = {line.split()[0]: line for line in loop.release_sources(release_ns, reset_release_ns) if "PWL(" in line}
    return pwl_points(cards["Vdiv"]), pwl_points(cards["Vrst"])


def test_release_schedules():
    div, reset = release_cards(1.0, None)
    assert div[0] == (0.0, 0.0) and div[-1] == (pytest.approx(1.0 + loop.EDGE_PS * 1e-3), 1.0)
    assert {level for _, level in reset} == {1.0}
    div, reset = release_cards(0.0, 0.1)
    assert {level for _, level in div} == {1.0}
    assert reset[0] == (0.0, 1.0) and reset[-1] == (pytest.approx(0.1 + loop.EDGE_PS * 1e-3), 0.0)
    assert {level for _, level in release_cards(0.0, 0.0)[1]} == {0.0}


# waveform files

def test_repeated_times_are_dropped():
    text = "time v(a)\n1e-9 0.1\n2e-9 0.2\n2e-9 0.3\n3e-9 0.4\n"
    assert loop.without_repeated_times(text).splitlines() == ["time v(a)", "1e-9 0.1", "2e-9 0.2", "3e-9 0.4"]


def test_increasing_times_are_kept():
    text = "1 1\n2 2\n3 3\n"
    assert loop.without_repeated_times(text) == text


# snapshot

NODES = ["vdd", "xcore.vctrl", "xcore.pump_out", "xcore.s4p"]


def snapshot_log(values, stop_ns=17.0):
    lines = ["Transient timepoints = 100", f"time[last] = {stop_ns * 1e-9:.12e}"]
    lines += [f"v({node})[last] = {value:.12e}" for node, value in values.items()]
    return "\n".join(lines) + "\n"


def test_snapshot_commands_print_every_node():
    commands = deck.snapshot_commands(NODES)
    assert "print time[last]" in commands
    assert [line for line in commands if line.startswith("print v(")] == [f"print v({node})[last]" for node in NODES]


def test_snapshot_round_trip():
    values = dict(zip(NODES, [0.7, 0.3068, 0.3071, 0.503]))
    assert deck.parse_snapshot(snapshot_log(values), NODES, 17.0) == pytest.approx(values)


def test_snapshot_missing_node_fails():
    values = dict(zip(NODES[:-1], [0.7, 0.3068, 0.3071]))
    with pytest.raises(deck.SimulationError, match="lacks 1"):
        deck.parse_snapshot(snapshot_log(values), NODES, 17.0)


def test_snapshot_at_another_time_fails():
    values = dict(zip(NODES, [0.7, 0.3068, 0.3071, 0.503]))
    with pytest.raises(deck.SimulationError, match="not at"):
        deck.parse_snapshot(snapshot_log(values, 16.5), NODES, 17.0)


def test_snapshot_without_time_fails():
    log = "\n".join(line for line in snapshot_log(dict(zip(NODES, [0.7, 0.3, 0.3, 0.5]))).splitlines() if "time" not in line)
    with pytest.raises(deck.SimulationError):
        deck.parse_snapshot(log, NODES, 17.0)


@pytest.mark.parametrize("garbled", ["nan", "3.0e-01x"])
def test_snapshot_garbled_value_fails(garbled):
    log = snapshot_log(dict(zip(NODES, [0.7, 0.3068, 0.3071, 0.503]))).replace("3.068000000000e-01", garbled)
    with pytest.raises(deck.SimulationError):
        deck.parse_snapshot(log, NODES, 17.0)


def test_node_list_leaves_out_device_nodes():
    log = ("Here are the vectors currently active:\n\n"
           "    band0               : voltage, real, 22 long\n"
           "    n.xcore.xbias.namp_a#di: voltage, real, 22 long\n"
           "    n.xcore.xbias.namp_a#t: voltage, real, 22 long\n"
           "    time                : time, real, 22 long [default scale]\n"
           "    vsupply#branch      : current, real, 22 long\n"
           "    xcore.vctrl         : voltage, real, 22 long\n")
    assert loop.parse_node_list(log) == ["band0", "xcore.vctrl"]


def test_node_list_without_vctrl_fails():
    with pytest.raises(deck.SimulationError):
        loop.parse_node_list("    band0               : voltage, real, 22 long\n")


def test_shift_moves_the_filter_only():
    snapshot = {"xcore.vctrl": 0.30, "xcore.pump_out": 0.31, "xcore.xfilter.mid": 0.305, "xcore.s4p": 0.5, "xcore.xpump.dummy": 0.31}
    moved = loop.moved_snapshot(snapshot, -0.004)
    assert moved["xcore.vctrl"] == pytest.approx(0.296)
    assert moved["xcore.pump_out"] == pytest.approx(0.306)
    assert moved["xcore.xfilter.mid"] == pytest.approx(0.301)
    assert moved["xcore.s4p"] == 0.5 and moved["xcore.xpump.dummy"] == 0.31


def test_shift_without_vctrl_fails():
    with pytest.raises(deck.SimulationError):
        loop.moved_snapshot({"xcore.pump_out": 0.31}, 0.001)


def test_initial_conditions_hold_every_pair():
    voltages = [(f"xcore.n{index}", 0.001 * index) for index in range(20)]
    cards = deck.initial_conditions(voltages)
    assert len(cards) == 3 and all(card.startswith(".ic ") for card in cards)
    pairs = " ".join(cards).replace(".ic ", "").split()
    assert pairs[5] == "v(xcore.n5)=0.005" and len(pairs) == 20


# vctrl correction

def test_error_slope_sign_and_size():
    # a ring 4 %/V faster at lower vctrl: 1 mV lower moves fb 16 ps earlier over 4 ns
    assert loop.error_slope_ps_per_v(-4.0) == pytest.approx(-16000.0)
    assert loop.error_slope_ps_per_v(-4.0, share=0.75) == pytest.approx(-12000.0)


def test_window_slope_of_known_ends():
    vdd = 0.7
    fast_below, slow_below = deck.window_below_vdd(vdd)
    frequencies = {(4, fast_below): 4.4e9, (4, slow_below): 4.0e9}
    slope = loop.window_slope(frequencies, 4, vdd)
    assert slope == pytest.approx(math.log(1.1) / (slow_below - fast_below))
    assert slope == pytest.approx(math.log(1.1) / -0.0971)
    assert slope < 0


def test_correction_lowers_vctrl_for_a_late_reference():
    # -70 ps wants +80 ps, which a faster ring (lower vctrl) gives
    shift = loop.vctrl_correction(10.0, -70.0, -16000.0)
    assert shift == pytest.approx(-0.005)


def test_correction_with_a_flat_slope_fails():
    with pytest.raises(MeasurementError):
        loop.vctrl_correction(10.0, -70.0, 0.0)
    with pytest.raises(MeasurementError):
        loop.vctrl_correction(10.0, -70.0, float("nan"))


def test_ring_average_removes_the_ripple():
    time = np.linspace(0, 4e-9, 40001)
    period = 250e-12
    vctrl = 0.3 + 0.5e-3 * np.sin(2 * np.pi * time / period + 0.7) + 0.1e-3 * (time > 2e-9)
    assert deck.ring_average(time, vctrl, 1e-9, period) == pytest.approx(0.3, abs=1e-7)
    assert deck.ring_average(time, vctrl, 3e-9, period) == pytest.approx(0.3001, abs=1e-7)


def test_ring_average_outside_the_wave_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        deck.ring_average(time, np.zeros(101), 0.05e-9, 250e-12)


# filter

def test_filter_elements_at_a_corner():
    resistance, c1, c2 = deck.filter_elements(FILTER, CORNER_PARAMETERS)
    assert resistance == pytest.approx(2.4e3)
    assert c1 == pytest.approx(1.76e-12)
    assert c2 == pytest.approx(0.32e-12)


def test_filter_with_an_inner_node():
    text = FILTER.replace("R1 in out {2k*res_scale}", "R1 in mid {1.5k*res_scale}\nR2 mid out {0.5k*res_scale}\nC3 mid vdd {0.1p*cap_scale}")
    resistance, c1, c2 = deck.filter_elements(text, CORNER_PARAMETERS)
    assert resistance == pytest.approx(2.4e3)
    assert c2 == pytest.approx(0.4e-12)


def test_filter_missing_fails():
    with pytest.raises(MeasurementError):
        deck.filter_elements(FILTER.replace("loop_filter", "other_filter"), CORNER_PARAMETERS)


def test_filter_garbled_value_fails():
    with pytest.raises(MeasurementError):
        deck.filter_elements(FILTER.replace("2.2p", "2.2q"), CORNER_PARAMETERS)


def test_filter_unknown_parameter_fails():
    with pytest.raises(MeasurementError):
        deck.filter_elements(FILTER, {"res_scale": 1.0})


def test_header_parameters():
    header = "* tt\n.include models\n.option seed=1\n.param vdd=0.7\n.param res_scale=1.2\n.param wire_cap=0.15e-15\n"
    assert deck.header_parameters(header) == pytest.approx({"vdd": 0.7, "res_scale": 1.2, "wire_cap": 0.15e-15})


@pytest.mark.parametrize("text, value", [("2.2p", 2.2e-12), ("2k", 2e3), ("1meg", 1e6), ("0.15e-15", 0.15e-15), ("6", 6.0)])
def test_spice_numbers(text, value):
    assert deck.spice_number(text) == pytest.approx(value)


# edges and figures

def test_paired_errors_take_the_nearest_fb_edge():
    references = np.array([4e-9, 8e-9, 12e-9])
    fb = np.array([3.99e-9, 8.02e-9, 11.0e-9, 12.005e-9])
    assert loop.paired_errors_ps(references, fb) == pytest.approx([10.0, -20.0, -5.0])


def test_paired_errors_without_fb_fail():
    with pytest.raises(MeasurementError):
        loop.paired_errors_ps([4e-9], [])


def test_run_usage():
    run = deck.Run("main", "Transient timepoints = 46512\nTransient iterations = 140233\n", 1234.5)
    assert deck.run_usage(run) == deck.Usage(1234.5, 46512, 140233)


def test_run_usage_missing_fails():
    with pytest.raises(deck.SimulationError):
        deck.run_usage(deck.Run("main", "Total analysis time (seconds) = 3\n", 3.0))


def test_usage_of_several_runs_adds_up():
    runs = [deck.Run("trial0", "Transient timepoints = 10\nTransient iterations = 30\n", 5.0),
            deck.Run("trial1", "Transient timepoints = 12\nTransient iterations = 40\n", 6.5)]
    assert deck.combined_usage(runs) == deck.Usage(11.5, 22, 70)


def test_pulse_widths_of_a_known_wave():
    time = np.linspace(0, 10e-9, 100001)
    wave = Waveform(Path("known"), time, {"p": np.where((time % 2e-9) < 0.3e-9, 0.7, 0.0)})
    widths = loop.pulse_widths(wave, "p", 0.7, 1e-9)
    assert widths == pytest.approx(np.full(widths.size, 0.3e-9), abs=2e-13)
    assert widths.size == 4


def test_power_of_a_known_current():
    time = np.linspace(0, 4e-9, 401)
    wave = Waveform(Path("known"), time, {"i(vsupply)": np.full(time.size, -2e-3)})
    assert loop.power_mw(wave, 0.7, 1e-9, 3e-9) == pytest.approx(1.4)


def test_power_sign_follows_the_supply_current():
    time = np.linspace(0, 4e-9, 401)
    wave = Waveform(Path("known"), time, {"i(vsupply)": np.full(time.size, 2e-3)})
    assert loop.power_mw(wave, 0.7, 1e-9, 3e-9) == pytest.approx(-1.4)



def square_wave(rising_s, half_s, ramp_s=2e-12):
    """Breakpoints of a 0-to-0.7 V square wave whose rising edges cross 0.35 V at the given times."""
    points = [(0.0, 0.0)]
    for edge in rising_s:
        points += [(edge - ramp_s / 2, 0.0), (edge + ramp_s / 2, 0.7), (edge + half_s - ramp_s / 2, 0.7),
                   (edge + half_s + ramp_s / 2, 0.0)]
    return np.array(points).T


def test_output_offsets_of_a_known_wave():
    ratio, short_ps = 16, 4.8
    references = loop.main_edges()[1:] * 1e-9 + 80e-12
    cycle = deck.T_REF / ratio
    lengths = np.tile(np.full(ratio, cycle + short_ps * 1e-12 / ratio), references.size)
    lengths[::ratio] -= short_ps * 1e-12
    clock = references[0] + 53e-12 - lengths[0] + np.concatenate([[0.0], np.cumsum(lengths)])

    # sample both waves on the union of their breakpoints, so the crossings are exact
    waves = {"xcore.ref_pfd": square_wave(references, deck.T_REF / 2), "clk_out": square_wave(clock, cycle / 2)}
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    data = Waveform(Path("known"), time, {name: np.interp(time, *wave) for name, wave in waves.items()})

    corner = deck.Corner("tt", 0.7, Path("h"), Path("n"), Path("."))
    outcome = SimpleNamespace(main=data, setup=loop.Setup(ratio, 4, 0.3), compared=loop.COMPARED_CYCLES)
    offsets, pattern = loop.output_offsets(corner, outcome)
    assert offsets == pytest.approx(np.full(loop.COMPARED_CYCLES, -short_ps), abs=0.01)
    assert pattern.size == ratio
    assert pattern[0] == pytest.approx(-short_ps, abs=0.01)
    assert pattern[1:] == pytest.approx(np.zeros(ratio - 1), abs=0.01)

    # a run shorter than its compared cycles gives no offsets
    with pytest.raises(MeasurementError):
        loop.output_offsets(corner, SimpleNamespace(main=data, setup=loop.Setup(ratio, 4, 0.3), compared=40))


# decks

def bench_deck(tmp_path, **options):
    corner = deck.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    setup = loop.Setup(16, 4, 0.3)
    voltages = [("xcore.vctrl", 0.3), ("xcore.pump_out", 0.3)]
    return loop.loop_deck(corner, setup, 92.0, loop.main_edges(), tmp_path / "w.txt", voltages, 0.0, 0.1, **options)


def test_deck_from_rest_uses_uic(tmp_path):
    text = bench_deck(tmp_path)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 0.5p 92.0000n 0 2.0p uic"]
    assert ".options method=trap klu" in text and "set num_threads=1" in text
    assert ".ic v(xcore.vctrl)=0.3 v(xcore.pump_out)=0.3" in text


def test_deck_from_a_snapshot_holds_nodes_in_its_operating_point(tmp_path):
    text = bench_deck(tmp_path, nodes=NODES, from_rest=False)
    assert [line for line in text.splitlines() if line.startswith("tran ")] == ["tran 0.5p 92.0000n 0 2.0p"]
    saved = " ".join(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"v({node})" in saved for node in NODES)
    assert text.index("wrdata") < text.index("print time[last]") < text.index("rusage all")


def test_compared_and_step_edges():
    assert loop.main_edges().size == loop.COMPARED_CYCLES + 3
    edges = loop.main_edges()
    assert (edges > loop.RESET_RELEASE_NS).sum() == loop.COMPARED_CYCLES + 1
    assert 0 < edges[1] < loop.RESET_RELEASE_NS < edges[2]
    stepped = loop.main_edges(stepped=True)
    assert stepped[:edges.size] == pytest.approx(edges)
    assert stepped.size == edges.size + loop.STEP_AFTER_CYCLES + 1
    assert stepped[edges.size] - edges[-1] == pytest.approx(loop.T_REF_NS + loop.STEP_PS * 1e-3)
    assert np.diff(stepped[edges.size:]) == pytest.approx(np.full(loop.STEP_AFTER_CYCLES, loop.T_REF_NS))


def test_substitute_edges_are_shorter():
    edges = loop.main_edges(loop.SUBSTITUTE_CYCLES)
    assert (edges > loop.RESET_RELEASE_NS).sum() == loop.SUBSTITUTE_CYCLES + 1


# behavioural ring of the two-run substitute

def test_behavioural_start_gives_the_intended_error():
    ends, vdd, ratio = (4.4e9, 3.6e9), 0.7, 16
    vctrl = loop.behavioural_start(ends, vdd, ratio, -4.0, 10.0)
    fast_below, slow_below = deck.window_below_vdd(vdd)
    slow_v, fast_v = vdd - slow_below, vdd - fast_below
    frequency = ends[1] * np.exp(np.log(ends[0] / ends[1]) * (vctrl - slow_v) / (fast_v - slow_v))
    error_ps = loop.T_REF_NS * 1e3 - (-4.0) - ratio / frequency * 1e12
    assert error_ps == pytest.approx(10.0, abs=1e-6)
    assert fast_v < vctrl < slow_v
    assert loop.behavioural_start(ends, vdd, ratio, -4.0, 20.0) < vctrl


def test_behavioural_ring_edges_restart_at_each_injection():
    frequency, ratio = 4e9, 4
    time = np.linspace(0, 3e-9, 30001)
    psi = frequency * time
    injections = np.array([0.1e-9, 1.05e-9, 1.95e-9])
    edges = loop.behavioural_ring_edges(time, psi, injections, ratio)
    first = injections[0] + np.arange(1, ratio + 1) / frequency
    assert edges[:ratio] == pytest.approx(first, abs=1e-14)

    # the early second injection leaves the ring's own 4th edge after it, then restarts the count
    assert edges[ratio] == pytest.approx(injections[1] + 1 / frequency, abs=1e-14)
    assert np.count_nonzero((edges > injections[1]) & (edges < injections[2])) == ratio


def test_behavioural_ring_edges_refuse_a_falling_psi():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        loop.behavioural_ring_edges(time, -time * 1e9, [0.1e-9], 4)
    with pytest.raises(MeasurementError):
        loop.behavioural_ring_edges(time, time * 1e9, [5e-9], 4)


def test_pulse_train_is_unscaled():
    text = loop.pulse_train([1.0, 5.0], 0.005)
    assert "vdd" not in text
    assert "1.000000n {1}" in text and "1.005000n {1}" in text


# environment and failures

def test_missing_environment_stops_the_bench(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        deck.Corner.from_environment("loop")


def test_failed_simulation_raises(tmp_path):
    corner = deck.Corner("tt", 0.7, tmp_path / "missing_header.spice", tmp_path / "missing_cells.spice", tmp_path)
    with pytest.raises(deck.SimulationError):
        deck.simulate(corner, "broken", "Vx a 0 1\nRx a 0 1k\n.tran 1p 10p")



# preset ring runs

def test_preset_climbs_each_window_end(monkeypatch, tmp_path):
    decks = {}

    def fake_simulate(corner, name, body):
        decks[name] = body
        fast = "dc=0.26000" in body
        log = "\n".join(f"ring_point_{band} = {(3.2e9 if fast else 2.6e9) + band * 0.2e9}" for band in range(8))
        return deck.Run(name, log, 2.0)

    monkeypatch.setattr(loop, "simulate", fake_simulate)
    corner = deck.Corner("tt", 0.7, tmp_path / "header", tmp_path / "netlist", tmp_path)
    settings, found = loop.preset(corner)
    assert sorted(decks) == ["preset_end343", "preset_end440"]
    assert found[0, 0.44] == 3.2e9 and found[7, 0.3429] == pytest.approx(4.0e9)
    assert [settings[ratio].band for ratio in (12, 14, 16)] == [1, 3, 6]

    # only the first run of a deck takes the fixed stop, and a guessed stop never runs past it
    for body in decks.values():
        runs = [line for line in body.splitlines() if line.startswith("tran ")]
        assert runs == ["tran 1p 4.5n 0 2.0p"] + ["tran 1p $&next_stop 0 2.0p"] * 7
        assert body.count("if next_stop > 4.5e-9\nlet next_stop = 4.5e-9\nend\ntran") == 7


def test_ring_frequencies_keep_the_fixed_stop_unless_climbing(monkeypatch, tmp_path):
    bodies = []
    monkeypatch.setattr(loop, "simulate", lambda corner, name, body: bodies.append(body) or deck.Run(
        name, "ring_point_0 = 4e9\nring_point_1 = 4.1e9\n", 1.0))
    corner = deck.Corner("tt", 0.7, tmp_path / "header", tmp_path / "netlist", tmp_path)
    assert loop.ring_frequencies(corner, [(3, 0.36), (3, 0.44)]) == {(3, 0.36): 4e9, (3, 0.44): 4.1e9}
    assert [line for line in bodies[0].splitlines() if line.startswith("tran ")] == ["tran 1p 4.5n 0 2.0p"] * 2
    with pytest.raises(loop.SimulationError, match="no frequency for band 4"):
        monkeypatch.setattr(loop, "simulate", lambda corner, name, body: deck.Run(name, "ring_point_0 = 4e9\n", 1.0))
        loop.ring_frequencies(corner, [(3, 0.36), (4, 0.36)], climbing=True)
