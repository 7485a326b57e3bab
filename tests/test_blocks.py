# Tests of the block runs' measurements
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402
from benches.deck import Corner, Run, window_below_vdd  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.waveform import Waveform  # noqa: E402

FAST, SLOW = window_below_vdd(0.7)


def ring_table(pairs):
    table = {}
    for band in blocks.BANDS:
        fast, slow = pairs.get(band, (1e9, 0.9e9))
        table[band, FAST], table[band, SLOW] = fast, slow
    return table


def test_operating_point_picks_the_band_nearest_mid_window():
    # 4 GHz lies at the slow end of band 3 and mid-window in band 4
    table = ring_table({3: (4.8e9, 4.0e9), 4: (4.4e9 * 1.1, 4.4e9 / 1.1)})
    band, vctrl, share = blocks.operating_point(table, 16, 0.7)
    assert band == 4
    assert share == pytest.approx(math.log(4.0 / 4.0) / math.log(1.21) + math.log(1.1 * 4.0 / 4.4) / math.log(1.21))
    assert vctrl == pytest.approx(0.7 - SLOW - share * (FAST - SLOW))
    assert 0.7 - FAST < vctrl < 0.7 - SLOW


def test_operating_point_without_a_band_fails():
    with pytest.raises(MeasurementError, match="no band reaches 4.00 GHz"):
        blocks.operating_point(ring_table({}), 16, 0.7)


def test_printed_values():
    log = "ring_point_0 = 4.5e9\nring_point_1 = nan\nring_point_2 = fast\n"
    assert blocks.printed(log, "ring_point_0", "ring") == 4.5e9
    for name, message in (("ring_point_1", "nan"), ("ring_point_2", "reads 'fast'"), ("ring_point_3", "not printed")):
        with pytest.raises(blocks.SimulationError, match=message):
            blocks.printed(log, name, "ring")


def pushing_times(period_nominal, period_crest, cycles=10, start=3.8e-9, crest=16.3e-9):
    return {"nominal_first": 1.0e-9, "nominal_last": 1.0e-9 + cycles * period_nominal,
            "crest_first": crest - cycles * period_crest / 2, "crest_last": crest + cycles * period_crest / 2}


def test_pushing_known_answer():
    # 0.1 %/% at 0.7 V: 10 mV is 1.4286 %, so the crest runs 0.14286 % faster
    times = pushing_times(250e-12, 250e-12 / (1 + 0.1 * 1.0 / 70))
    assert blocks.pushing_from_times(times, 10, 3.8e-9, 0.7) == pytest.approx(0.1, rel=1e-2)
    slower = pushing_times(250e-12, 250e-12 * (1 + 0.1 * 1.0 / 70))
    assert blocks.pushing_from_times(slower, 10, 3.8e-9, 0.7) == pytest.approx(-0.1, rel=1e-2)


def test_pushing_refuses_cycles_inside_the_ripple():
    times = pushing_times(250e-12, 250e-12, cycles=20)
    with pytest.raises(MeasurementError, match="out of order"):
        blocks.pushing_from_times(times, 20, 3.8e-9 - 0.5e-9 * 4, 0.7)


def test_detector_threshold():
    skews = np.linspace(-2, 2, 9)
    assert blocks.threshold_from_decisions(skews, [1, 1, 1, 1, 1, 1, 0, 0, 0]) == pytest.approx(-0.75e-12)
    assert blocks.threshold_from_decisions(skews, [1, 1, 0, 0, 0, 0, 0, 0, 0]) == pytest.approx(1.25e-12)
    for bad in ([0, 0, 0, 1, 1, 1, 1, 1, 1], [1, 1, 0, 1, 0, 0, 0, 0, 0], [1] * 9, [1, 0]):
        with pytest.raises(MeasurementError, match="change once"):
            blocks.threshold_from_decisions(skews, bad)


def test_idle_dip_area_and_depth():
    # a 1 mV triangle 100 ps wide at its base on a 0.05 mV ring ripple and a slow drift
    period = 250e-12
    time = np.arange(0, 3e-9, 1e-12)
    edge = 1.5e-9
    triangle = np.clip(1 - abs(time - edge - 50e-12) / 50e-12, 0, None) * 1e-3
    vctrl = 0.3 + 0.05e-3 * np.sin(2 * np.pi * time / period) + 0.2 * time - triangle
    wave = Waveform(Path("synthetic"), time, {"xcore.vctrl": vctrl})
    depth, duration = blocks.idle_dip(wave, edge, period)
    assert depth * duration == pytest.approx(1e-3 * 50e-12, rel=0.05)
    assert 0.15e-3 < depth < 0.3e-3
    bump = Waveform(Path("synthetic"), time, {"xcore.vctrl": 0.3 + triangle})
    assert blocks.idle_dip(bump, edge, period) == (0.0, 0.0)
    with pytest.raises(MeasurementError):
        blocks.idle_dip(Waveform(Path("short"), time[:50], {"xcore.vctrl": vctrl[:50]}), edge, period)


def test_guessed_stops_follow_only_a_slower_point():
    climbing = [(0, FAST), (2, FAST), (4, FAST), (6, FAST)]
    assert blocks.guessed_stops(climbing) == [False, True, True, True]
    assert blocks.guessed_stops(climbing[::-1]) == [False, False, False, False]
    assert blocks.guessed_stops([(3, SLOW), (3, FAST)]) == [False, True]
    assert blocks.guessed_stops([(3, FAST), (3, SLOW)]) == [False, False]
    assert blocks.guessed_stops([(2, SLOW), (3, FAST)]) == [False, False]
    assert blocks.guessed_stops([]) == []


def test_every_ring_deck_climbs_one_end():
    decks = blocks.ring_decks(0.7)
    assert sorted(point for deck in decks for point in deck) == sorted(
        (band, below) for band in blocks.BANDS for below in (FAST, SLOW))
    for deck in decks:
        assert blocks.guessed_stops(deck) == [False] + [True] * (len(deck) - 1)


def test_ring_deck_stops_by_the_point_before(monkeypatch, tmp_path):
    decks = []

    def fake_simulate(corner, name, body):
        decks.append(body)
        log = "\n".join(f"ring_point_{index} = {4e9 + index * 1e8}" for index in range(3))
        return Run(name, log, 1.5)

    monkeypatch.setattr(blocks, "simulate", fake_simulate)
    corner = Corner("tt", 0.7, tmp_path / "header", tmp_path / "netlist", tmp_path)
    found, cpu = blocks.ring_points(corner, [(0, SLOW), (1, SLOW), (0, FAST)], "ring_test")
    assert found == {(0, SLOW): 4e9, (1, SLOW): 4.1e9, (0, FAST): 4.2e9} and cpu == 1.5
    runs = [line for line in decks[0].splitlines() if line.startswith("tran ")]
    fixed = f"tran 1p {blocks.RING_STOP_NS['slow']}n 0 2p"
    assert runs == [fixed, "tran 1p $&next_stop 0 2p", f"tran 1p {blocks.RING_STOP_NS['fast']}n 0 2p"]

    # the guessed stop never runs past the fixed one
    lines = decks[0].splitlines()
    guessed = lines.index("tran 1p $&next_stop 0 2p")
    assert lines[guessed - 3:guessed] == [f"if next_stop > {blocks.RING_STOP_NS['slow']}e-9",
                                          f"let next_stop = {blocks.RING_STOP_NS['slow']}e-9", "end"]
    assert lines.count(f"let next_stop = last + (last-first)/{blocks.RING_LAST_RISE - blocks.RING_FIRST_RISE}") == 3
