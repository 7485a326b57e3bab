# Tests of the loop bench's trim law and measurements
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from measure.waveform import Waveform  # noqa: E402

RESET_PS = 50.0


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


def test_reference_step_moves_later_edges_only():
    setup = loop.Setup(16, 3, 0.3, first_reference_ns=5.0, step_cycle=3)
    edges = loop.reference_edges(setup, 6)
    assert edges[:3] == pytest.approx([5.0, 9.0, 13.0])
    assert edges[3:] == pytest.approx([17.02, 21.02, 25.02])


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


def test_missing_environment_stops_the_bench(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        loop.Corner.from_environment()


def test_failed_simulation_raises(tmp_path):
    corner = loop.Corner("tt", 0.7, tmp_path / "missing_header.spice", tmp_path / "missing_cells.spice", tmp_path)
    with pytest.raises(loop.SimulationError):
        loop.simulate(corner, "broken", "Vx a 0 1\nRx a 0 1k\n.tran 1p 10p")
