# Tests of the vctrl dip at clock edges
import math

import numpy as np
import pytest

from measure.dip import DipError, largest_dip_mv
from measure.errors import MeasurementError

PERIOD = 4e-9
EDGES = 1e-9 + np.arange(6) * PERIOD
TIME = np.arange(0, 26e-9, 1e-12)


def dip(depth_v, centre, width=150e-12):
    # a raised-cosine dip, wholly inside the edge's span
    phase = np.clip((TIME - centre) / width, -0.5, 0.5)
    return -depth_v * 0.5 * (1 + np.cos(2 * np.pi * phase))


def test_known_dip():
    vctrl = 0.32 + 2e6 * TIME + dip(2e-3, EDGES[2] + 30e-12)
    result = largest_dip_mv(TIME, vctrl, EDGES)
    assert result.dip_mv == pytest.approx(2.0, rel=0.02)
    assert result.edge_s == EDGES[2]
    depth, edge = result
    assert (depth, edge) == (result.dip_mv, result.edge_s)


def test_pump_ramp_reads_near_zero():
    # a pump's slow correction and the filter's settling are no dip
    settling = 5e-3 * np.exp(-TIME / 100e-9)
    vctrl = 0.30 + 1e6 * TIME + settling
    assert largest_dip_mv(TIME, vctrl, EDGES).dip_mv < 0.01


def test_worst_dip_in_either_order():
    shallow, deep = dip(1e-3, EDGES[1]), dip(2.5e-3, EDGES[4])
    first = largest_dip_mv(TIME, 0.32 + shallow + deep, EDGES)
    assert first.dip_mv == pytest.approx(2.5, rel=0.02)
    assert first.edge_s == EDGES[4]
    swapped = dip(2.5e-3, EDGES[1]) + dip(1e-3, EDGES[4])
    second = largest_dip_mv(TIME, 0.32 + swapped, EDGES)
    assert second.dip_mv == pytest.approx(2.5, rel=0.02)
    assert second.edge_s == EDGES[1]


def test_bump_counts_by_magnitude():
    vctrl = 0.32 + dip(1e-3, EDGES[1]) - dip(1.5e-3, EDGES[3])
    result = largest_dip_mv(TIME, vctrl, EDGES)
    assert result.dip_mv == pytest.approx(1.5, rel=0.02)
    assert result.edge_s == EDGES[3]


def test_span_is_a_parameter():
    # a dip 300 ps after the edge lies outside a 0.2 ns span
    vctrl = 0.32 + dip(2e-3, EDGES[2] + 300e-12, width=100e-12)
    assert largest_dip_mv(TIME, vctrl, EDGES).dip_mv == pytest.approx(2.0, rel=0.02)
    assert largest_dip_mv(TIME, vctrl, EDGES, before_s=0.2e-9, after_s=0.2e-9).dip_mv < 1e-9


def test_bad_inputs_fail():
    vctrl = np.full_like(TIME, 0.32)
    with pytest.raises(DipError, match="outside"):
        largest_dip_mv(TIME, vctrl, [0.3e-9])
    with pytest.raises(DipError, match="outside"):
        largest_dip_mv(TIME, vctrl, [25.8e-9])
    with pytest.raises(DipError, match="before_s"):
        largest_dip_mv(TIME, vctrl, EDGES, before_s=0.0)
    with pytest.raises(DipError, match="after_s"):
        largest_dip_mv(TIME, vctrl, EDGES, after_s="0.5 ns")
    with pytest.raises(DipError, match="samples"):
        coarse = np.arange(0, 26e-9, 0.25e-9)
        largest_dip_mv(coarse, np.full_like(coarse, 0.32), EDGES)
    with pytest.raises(MeasurementError, match="0 edges"):
        largest_dip_mv(TIME, vctrl, [])
    with pytest.raises(MeasurementError, match="one length"):
        largest_dip_mv(TIME, vctrl[:-1], EDGES)
    broken = vctrl.copy()
    broken[5000] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        largest_dip_mv(TIME, broken, EDGES)
    with pytest.raises(MeasurementError, match="not numeric"):
        largest_dip_mv(TIME, ["0.32"] * (TIME.size - 1) + ["high"], EDGES)
    with pytest.raises(MeasurementError, match="do not increase"):
        largest_dip_mv(TIME, vctrl, EDGES[::-1])
