# Tests of the bring-up bench's parsing and parameter sets, and of the C driver
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bringup  # noqa: E402
from benches.parameter_figures import settled_error_s  # noqa: E402
from measure.params import read_params  # noqa: E402


def params(base=0.7, bits=tuple(0.01 * 2**j for j in range(7))):
    values = {"trim_ratio_base": base, "pfd_reset_s": 50e-12, "detector_offset_s": 0.5e-12, "path_offset_s": 0.0,
              "fref_hz": 250e6, "icp_dn_a": 40e-6}
    values |= {f"trim_ratio_bit{j}": bit for j, bit in enumerate(bits)}
    for band in range(8):
        values[f"ring_b{band}_slow_hz"] = 2.6e9 * 1.08**band
        values[f"ring_b{band}_fast_hz"] = 3.6e9 * 1.08**band
    return values


PASSED = """bringup_tb: lock: mdll_bringup returned MDLL_OK (success)
lock_cycles = 495
band = 3
trim = 47
polls = 12
recoveries = 0
case_failures = 0
"""


# Case output

def test_case_result_of_a_passing_run():
    assert bringup.case_result(PASSED, "lock") == (0, [])


def test_case_result_lists_the_failures():
    text = ("bringup_tb: FAIL lock: the locked pin is low after the driver saw lock\n"
            "bringup_tb: FAIL lock: EVENTS did not show the lock (0x0)\ncase_failures = 2\n")
    failures, lines = bringup.case_result(text, "lock")
    assert failures == 2
    assert lines[0] == "the locked pin is low after the driver saw lock"


@pytest.mark.parametrize("text", ["", PASSED.replace("case_failures = 0\n", ""), PASSED + "case_failures = 0\n",
                                  "case_failures = 1\n", "case_failures = zero\n"])
def test_case_result_without_one_good_count_fails(text):
    with pytest.raises(bringup.BenchError):
        bringup.case_result(text, "lock")


def test_figure_reads_a_whole_number():
    assert bringup.figure(PASSED, "lock_cycles", "lock") == 495
    assert bringup.figure(PASSED, "trim", "lock") == 47


@pytest.mark.parametrize("text", ["band = 3\n", "lock_cycles = 4x5\n", "lock_cycles = -1\n",
                                  "lock_cycles = 495\nlock_cycles = 495\n", "lock_cycles =\n"])
def test_figure_missing_garbled_or_repeated_fails(text):
    with pytest.raises(bringup.BenchError):
        bringup.figure(text, "lock_cycles", "lock")


def test_lock_time_in_microseconds():
    assert bringup.lock_us(495, {"fref_hz": 250e6}) == pytest.approx(1.98)
    assert bringup.lock_us(599, {"fref_hz": 125e6}) == pytest.approx(4.792)
    with pytest.raises(bringup.BenchError):
        bringup.lock_us(-1, {"fref_hz": 250e6})


def test_summary_of_a_lock():
    detail = bringup.summary("lock", PASSED, {"fref_hz": 250e6})
    assert "495 reference cycles (1.980 us)" in detail
    assert "band 3" in detail and "trim 47" in detail and "12 polls" in detail


# Parameter sets that cannot lock

def balance_margins_s(values):
    """Path offset plus settled error minus detector offset at every code; zero is balance."""
    return [values["path_offset_s"] + settled_error_s(values, code) - values["detector_offset_s"] for code in range(128)]


def test_trim_sets_lie_beyond_reach_on_each_side():
    sets = bringup.unreachable_trim(params())
    early, late = balance_margins_s(sets["early"]), balance_margins_s(sets["late"])
    assert min(early) == pytest.approx(bringup.TRIM_MARGIN_S)
    assert max(late) == pytest.approx(-bringup.TRIM_MARGIN_S)
    assert all(margin > 0 for margin in early)
    assert all(margin < 0 for margin in late)


def test_trim_without_reach_fails():
    with pytest.raises(bringup.BenchError):
        bringup.unreachable_trim(params(bits=(0.0,) * 7))


def test_rings_scaled_past_each_end():
    values = params()
    scaled = bringup.outside_bands(values)
    assert scaled["fast"]["ring_b0_slow_hz"] == pytest.approx(1.01 * 3e9)
    assert scaled["slow"]["ring_b7_fast_hz"] == pytest.approx(0.99 * 4e9)
    factor = scaled["fast"]["ring_b5_fast_hz"] / values["ring_b5_fast_hz"]
    assert factor == pytest.approx(1.01 * 3e9 / 2.6e9)
    assert scaled["slow"]["icp_dn_a"] == values["icp_dn_a"]


def test_every_case_is_listed_once(tmp_path):
    (tmp_path / "params").mkdir()
    sets = {corner: ROOT / "model" / "params" / f"{corner}.txt" for corner in bringup.CORNERS}
    listed = bringup.cases(tmp_path, sets, {corner: read_params(path) for corner, path in sets.items()})
    names = [case[0] for case in listed]
    assert len(names) == len(set(names)) == 18
    locks = {(case[3]["corner"], case[2]["ratio"]) for case in listed if case[2]["case"] == "lock"}
    assert locks == {(corner, ratio) for corner in ("tt", "ss", "ff") for ratio in (12, 14, 16)}
    for name in ("trim_out_of_reach_early", "trim_out_of_reach_late", "range_above_bands", "ref_loss", "registers"):
        assert name in names
    for case in listed:
        assert Path(case[1]).exists()
    assert math.isclose(read_params(tmp_path / "params" / "ring_fast.txt")["ring_b0_slow_hz"], 3.03e9, rel_tol=1e-6)


# The driver on a scripted register block

def test_driver_refusals_and_results(tmp_path):
    compiler = shutil.which("gcc")
    assert compiler, "gcc is needed to build the driver test"
    program = tmp_path / "driver_test"
    build = subprocess.run([compiler, "-std=c11", "-Wall", "-Wextra", "-Werror", f"-I{ROOT / 'sw'}", "-o", str(program),
                            str(ROOT / "tests" / "bringup_driver_test.c"), str(ROOT / "sw" / "mdll.c")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([str(program)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    assert "driver_failures = 0" in done.stdout
    assert "FAIL" not in done.stdout
