# Crossing and wire-load runs
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sweeps  # noqa: E402


def test_margin_of_a_max_row_is_positive_when_met():
    assert sweeps.margin({"max": 3.0}, 2.5) == pytest.approx(0.5)
    assert sweeps.margin({"max": 3.0}, 3.5) == pytest.approx(-0.5)


def test_margin_of_a_min_row_is_positive_when_met():
    assert sweeps.margin({"min": 4.0}, 4.6) == pytest.approx(0.6)
    assert sweeps.margin({"min": 4.0}, 3.4) == pytest.approx(-0.6)


def test_row_without_a_bound_has_no_margin():
    assert sweeps.margin({"stretch": True}, 1.0) is None


def test_figures_come_from_the_bench_log_alone(tmp_path):
    out = tmp_path / "model"
    run = out / "spec" / "model" / "ss_temp_0.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("lock_time_us = 3.6677\nrj_ps = 2.5\n")
    (run / "lock_n16_c0.log").write_text("lock_time_us = 2.000\n")
    (tmp_path / "model.status").write_text("1\n")
    (tmp_path / "model.log").write_text("")
    status, figures, values, _ = sweeps.simulate("model", "ss", (("temp", "0"),), out, reuse=True)
    assert status == 1
    assert figures == {"lock_time_us": "3.6677", "rj_ps": "2.5"}
    assert values == {}


def test_garbled_baseline_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value\nrange_low,tt,not-a-number\n")
    with pytest.raises(ValueError):
        sweeps.baseline_values(table)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.baseline_values(tmp_path / "values.csv")


def test_every_crossing_names_a_sign_off_corner():
    corners = {"tt", "ss", "ff"}
    assert {case.corner for case in sweeps.CROSSINGS} <= corners
    assert len({case.name for case in sweeps.CROSSINGS}) == len(sweeps.CROSSINGS)
