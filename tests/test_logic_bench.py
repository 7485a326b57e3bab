# Tests of the logic bench's figures and of the loop model against the recurrence
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from benches import parameter_figures  # noqa: E402
from measure.model_run import parse_figures, step_errors  # noqa: E402
from measure.params import read_params  # noqa: E402
from measure.recurrence import filter_share, model_error_pct, simulate_errors  # noqa: E402


def params(base=1.0, reset_s=50e-12, bits=(0.0,) * 7):
    values = {"trim_ratio_base": base, "pfd_reset_s": reset_s, "detector_offset_s": 0.5e-12,
              "vctrl_fast_v": 0.26, "vctrl_slow_v": 0.34, "icp_dn_a": 40e-6, "c1_f": 1e-12, "c2_f": 1.6e-12,
              "fref_hz": 250e6}
    values |= {f"trim_ratio_bit{j}": bit for j, bit in enumerate(bits)}
    for band in range(8):
        values[f"ring_b{band}_slow_hz"] = 3e9
        values[f"ring_b{band}_fast_hz"] = 3e9 * math.exp(0.28)
    return values


def test_settled_error_on_each_side_of_unit_ratio():
    assert parameter_figures.settled_error_s(params(base=1.0), 0) == 0
    assert parameter_figures.settled_error_s(params(base=1.5), 0) == pytest.approx(25e-12)
    assert parameter_figures.settled_error_s(params(base=0.5), 0) == pytest.approx(-50e-12)


def test_trim_bits_add_to_the_ratio():
    values = params(base=0.7, bits=tuple(0.01 * 2**j for j in range(7)))
    assert parameter_figures.trim_ratio(values, 0) == pytest.approx(0.7)
    assert parameter_figures.trim_ratio(values, 5) == pytest.approx(0.75)
    assert parameter_figures.trim_ratio(values, 127) == pytest.approx(1.97)


@pytest.mark.parametrize("code", [-1, 128, 1.5])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(parameter_figures.BenchError):
        parameter_figures.trim_ratio(params(), code)


def test_path_offset_puts_the_balance_at_the_code():
    values = params(base=0.7, reset_s=50e-12, bits=tuple(0.01 * 2**j for j in range(7)))
    offset = parameter_figures.path_offset_for_code(values, 40)
    assert offset + parameter_figures.settled_error_s(values, 40) == pytest.approx(values["detector_offset_s"])
    assert parameter_figures.settled_error_s(values, 40) == pytest.approx(50e-12 * 0.1)


@pytest.mark.parametrize("base, expected", [(0.7, 30), (1.3, 0)])
def test_zero_error_code_in_both_directions(base, expected):
    values = params(base=base, bits=tuple(0.01 * 2**j for j in range(7)))
    code = parameter_figures.zero_error_code(values)
    assert code == expected
    assert abs(parameter_figures.settled_error_s(values, code)) <= min(abs(parameter_figures.settled_error_s(values, c)) for c in range(128))


def test_loop_gain_of_a_known_band():
    assert parameter_figures.loop_gain(params(), 3) == pytest.approx(3.5 * 40e-6 / (2.6e-12 * 250e6))


def test_loop_gain_needs_a_band():
    with pytest.raises(parameter_figures.BenchError):
        parameter_figures.loop_gain(params(), 8)


def test_scaled_ring_moves_only_the_ring():
    values = parameter_figures.scaled_ring(params(), 0.99)
    assert values["ring_b0_slow_hz"] == pytest.approx(0.99 * 3e9)
    assert values["ring_b7_fast_hz"] == pytest.approx(0.99 * 3e9 * math.exp(0.28))
    assert values["icp_dn_a"] == 40e-6
    with pytest.raises(parameter_figures.BenchError):
        parameter_figures.scaled_ring(params(), 0)


def test_case_result_counts_failures():
    passing = "logic_tb: lock: enabled at N = 16\ncase_failures = 0\n"
    assert logic.case_result(passing, "run") == (0, [])
    failing = ("logic_tb: FAIL lock: no lock within 3.00 us of enable\n"
               "logic_tb: FAIL lock: trim code 40, expected 32 within one\ncase_failures = 2\n")
    assert logic.case_result(failing, "run") == (2, ["no lock within 3.00 us of enable",
                                                     "trim code 40, expected 32 within one"])


@pytest.mark.parametrize("text", ["", "case_failures = x\n", "case_failures = 0\ncase_failures = 0\n",
                                  "logic_tb: FAIL lock: no lock\ncase_failures = 0\n"])
def test_case_result_refuses_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.case_result(text, "run")


def test_unknown_outputs_is_read_once():
    assert logic.unknown_outputs("reset checks done\nunknown_outputs = 3\n") == 3
    for text in ("", "unknown_outputs = 1\nunknown_outputs = 1\n", "unknown_outputs = none\n"):
        with pytest.raises(logic.BenchError):
            logic.unknown_outputs(text)


# Loop model against the recurrence

@pytest.fixture(scope="module")
def model_executable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["verilator", "--binary", "-O2", "-Wno-fatal", "-j", "2", "--top-module", "mdll_model",
               "-Mdir", str(folder), "-o", "Vmdll_model", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder / "Vmdll_model"


def step_run(executable, band, trim):
    path = ROOT / "model" / "params" / "tt.txt"
    done = subprocess.run([str(executable), f"+params={path}", "+scenario=step", "+ratio=16", f"+band={band}",
                           f"+trim={trim}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = parse_figures(done.stdout, ["settled_error_ps", "g_estimate", "kappa"])
    errors = [value - figures["settled_error_ps"] for value in step_errors(done.stdout)]
    values = read_params(path)
    share = filter_share(values["r_ohm"], values["c1_f"], values["c2_f"], 1 / values["fref_hz"])
    return errors, figures, share


def test_step_matches_the_recurrence(model_executable):
    errors, figures, share = step_run(model_executable, band=3, trim=127)
    expected = simulate_errors(figures["g_estimate"], figures["kappa"], share, [20, 0, 0, 0, 0, 0, 0])
    print("model", [round(value, 3) for value in errors])
    print("recurrence", [round(value, 3) for value in expected])
    assert errors[0] == pytest.approx(20, abs=0.05)
    assert model_error_pct(errors, expected, 0) < 3


def test_recurrence_with_twice_the_gain_does_not_match(model_executable):
    errors, figures, share = step_run(model_executable, band=3, trim=127)
    wrong = simulate_errors(2 * figures["g_estimate"], figures["kappa"], share, [20, 0, 0, 0, 0, 0, 0])
    assert model_error_pct(errors, wrong, 0) > 20
