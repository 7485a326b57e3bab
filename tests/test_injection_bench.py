# Tests of the injection bench's netlist, deck text and waveform reading
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import injection  # noqa: E402
from benches import deck  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.waveform import Waveform  # noqa: E402

NETLIST = """* cells
.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 $ pull-down
Np y a vdd vdd pmos_lvt
+ l=20n nfin=1
Cy y vss {wire_cap}
.ends
.subckt pair a y vdd vss
X1 a mid vdd vss inverter
X2 mid y vdd vss inverter
.ends
.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cy y vss {wire_cap}
.ends
"""


def delvtrand(line):
    return float(line.split("delvtrand=")[1].split()[0])


# netlist

def test_parse_joins_continuations_and_drops_comments():
    found = injection.parse_subcircuits(NETLIST)
    assert set(found) == {"inverter", "pair"}
    assert found["inverter"].lines[1] == "Np y a vdd vdd pmos_lvt l=20n nfin=1"
    assert found["inverter"].ports == ["a", "y", "vdd", "vss"]


def test_parse_rejects_a_cell_defined_twice_differently():
    with pytest.raises(MeasurementError):
        injection.parse_subcircuits(NETLIST + NETLIST.split("* cells")[1].replace("nfin=4", "nfin=8"))


def test_parse_rejects_an_open_cell():
    with pytest.raises(MeasurementError):
        injection.parse_subcircuits(".subckt inverter a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=4\n")


def test_every_instance_path_gets_its_own_copy_and_draw():
    cells = injection.parse_subcircuits(NETLIST)
    text, names, nodes = injection.uniquified(cells, [("Xa", "pair"), ("Xb", "pair")], injection.Draw(3))
    assert names == {"xa": "pair__xa", "xb": "pair__xb"}
    for path in ("xa_x1", "xa_x2", "xb_x1", "xb_x2"):
        assert f".subckt inverter__{path} a y vdd vss" in text
    assert "X1 a mid vdd vss inverter__xa_x1" in text
    values = [delvtrand(line) for line in text.splitlines() if line.startswith("N")]
    assert len(values) == 8 and len(set(values)) == 8
    assert nodes == ["xa.mid", "xb.mid"]


def test_draw_is_reproducible_and_scaled_by_fins():
    cells = injection.parse_subcircuits(NETLIST)
    first = injection.Draw(11)
    text, _, _ = injection.uniquified(cells, [("Xa", "pair")], first)
    again, _, _ = injection.uniquified(cells, [("Xa", "pair")], injection.Draw(11))
    assert text == again
    expected = np.random.default_rng(11).normal(0.0, 1.0, 4) * injection.SIGMA_ONE_FIN_V / np.sqrt([4, 1, 4, 1])
    assert [first.values[path] for path in ("xa.x1.nn", "xa.x1.np", "xa.x2.nn", "xa.x2.np")] == pytest.approx(expected)


def test_nominal_netlist_has_no_mismatch():
    cells = injection.parse_subcircuits(NETLIST)
    text, _, _ = injection.uniquified(cells, [("Xa", "pair")], injection.Draw(None))
    assert "delvtrand" not in text


def test_unknown_cell_fails():
    cells = injection.parse_subcircuits(NETLIST)
    with pytest.raises(MeasurementError):
        injection.uniquified(cells, [("Xa", "ring")], injection.Draw(1))


# deck text

CORNER = deck.Corner("tt", 0.7, Path("header.spice"), Path("cells.spice"), Path("."))
NAMES = {instance.lower(): f"{cell}__{instance.lower()}" for instance, cell, _ in injection.INSTANCES + [injection.PUMP]}


def test_open_ring_deck_drives_the_ring_copy_at_the_ratio():
    case = injection.Case(16, "slow", 4)
    lines = injection.bench_lines(CORNER, case, 0.25, NAMES, 0.1, None, 0.02, 90.0, inject=False)
    ring = [line for line in lines if line.startswith("Vring_p")][0]
    assert "4.000000e+09" in ring and "0.528550" in ring and "0.171450" in ring
    assert "Rring_p r3p_src r3p 200" in lines
    assert "Vinj_en inj_en_src 0 {0*vdd}" in lines
    assert "Vnsel1 nsel1_src 0 {1*vdd}" in lines
    assert "Vdiv div_src 0 PWL(0.000000n {1*vdd} 1.000000n {1*vdd})" in lines
    assert not any(line.startswith("Xpump") for line in lines)
    assert any(line.startswith("Xmux s4n s4p ref_p ref_n sel sel_b s1p s1n") for line in lines)


def test_charge_deck_feeds_each_copy_its_own_error():
    seeded = injection.Seeded(1, "", NAMES, [], injection.Draw(None))
    lines = injection.charge_deck_lines(CORNER, "fast", 5, seeded, [2.0, 4.0])
    assert "Vref0 ref0_src 0 PWL(0.000000n {0*vdd} 0.064000n {0*vdd} 0.079000n {1*vdd})" in lines
    assert "Vfb1 fb1_src 0 PWL(0.000000n {0*vdd} 0.060000n {0*vdd} 0.075000n {1*vdd})" in lines
    assert "Vtrim0 trim0_src 0 {1*vdd}" in lines and "Vtrim1 trim1_src 0 {0*vdd}" in lines
    assert sum(line.startswith("Xpump") for line in lines) == 2


def test_charge_run_timing_keeps_every_edge_after_the_release():
    assert injection.charge_timing([10.0, 12.0]) == pytest.approx((0.072, 0.272))
    assert injection.charge_timing([-30.0, -28.0]) == pytest.approx((0.06, 0.29))


def test_snapshot_needs_every_node():
    log = "time[last] = 1.000000e-09\nv(a)[last] = 0.5\n"
    assert deck.parse_snapshot(log, ["a"], 1.0) == {"a": 0.5}
    with pytest.raises(deck.SimulationError):
        deck.parse_snapshot(log, ["a", "b"], 1.0)
    with pytest.raises(deck.SimulationError):
        deck.parse_snapshot(log, ["a"], 2.0)


# waveform reading

def ramp(time, at, low=0.0, high=0.7, width=10e-12):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def synthetic_run(early=True, window=True):
    time = np.arange(0.0, 320e-12, 0.5e-12)
    vectors = {
        "ref_src": ramp(time, 40e-12),
        "ref_p": ramp(time, 75e-12, 0.26, 0.7), "ref_n": ramp(time, 75e-12, 0.7, 0.26),
        "s4n": ramp(time, 150e-12, 0.26, 0.7), "s4p": ramp(time, 150e-12, 0.7, 0.26),
        "s1p": ramp(time, 180e-12, 0.26, 0.7), "s1n": ramp(time, 180e-12, 0.7, 0.26),
        "ref_pfd": ramp(time, 120e-12), "fb": ramp(time, 190e-12),
        "sel": ramp(time, 70e-12) - (ramp(time, 240e-12) if window else 0.0),
        "det_win": ramp(time, 72e-12) - (ramp(time, 242e-12) if window else 0.0),
        "early": ramp(time, 260e-12) if early else np.zeros(time.size),
        "xdet.ref_clk": ramp(time, 100e-12), "xdet.ring_clk": ramp(time, 170e-12),
    }
    return Waveform(Path("synthetic"), time, vectors)


def test_crossings_of_an_injected_run():
    found = injection.read_crossings(synthetic_run(), 0.7, 1 / 3, 0.15, True)
    assert found.offset_ps == pytest.approx(-75.0, abs=0.01)
    assert found.pfd_error_ps == pytest.approx(-70.0, abs=0.01)
    assert found.skew_ps == pytest.approx(70.0, abs=0.01)
    assert found.output == pytest.approx(180e-12, abs=1e-14)
    assert found.early is True


def test_decision_late_and_no_window_with_injection_off():
    assert injection.read_crossings(synthetic_run(early=False), 0.7, 1 / 3, 0.15, True).early is False
    with pytest.raises(MeasurementError):
        injection.read_crossings(synthetic_run(), 0.7, 1 / 3, 0.15, False)


def test_window_that_never_closes_fails():
    with pytest.raises(MeasurementError):
        injection.read_crossings(synthetic_run(window=False), 0.7, 1 / 3, 0.15, True)


def test_skew_line_from_one_run_falls_one_for_one():
    assert injection.skew_at([(1.0, 2.0)], 1.003) == pytest.approx(-1.0)
    assert injection.skew_at([(1.0, 2.0), (1.004, -2.0)], 1.002) == pytest.approx(0.0)


def test_trim_law_balance():
    assert injection.trim_ratio(0) == pytest.approx(0.70)
    assert injection.trim_ratio(127) == pytest.approx(1.45)
    assert injection.balance_error_ps(1.2, 50.0) == pytest.approx(10.0)
    assert injection.balance_error_ps(0.8, 50.0) == pytest.approx(-12.5)
    assert math.isfinite(injection.balance_error_ps(injection.trim_ratio(64), 55.0))
