"""Butterfly square measurement"""
from pathlib import Path

import numpy as np
import pytest

from una_bated.snm import CurveError, read_curve, read_snm

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def inverter(x, start, stop):
    """Piecewise-linear inverter: VDD below start, 0 above stop, a straight line between."""
    return np.interp(x, [0.0, start, stop, VDD], [VDD, VDD, 0.0, 0.0])


def write_curve(path, forced, response):
    path.write_text("".join(f" {a:.6e}\t {b:.6e}\n" for a, b in zip(forced, response)))
    return path


def butterfly(tmp_path, curve_q, curve_qb):
    """Write both sweeps at 1 mV steps and return their paths."""
    sweep = np.linspace(0.0, VDD, 1801)
    path_q = write_curve(tmp_path / "forced_q.txt", sweep, curve_q(sweep))
    path_qb = write_curve(tmp_path / "forced_qb.txt", sweep, curve_qb(sweep))
    return path_q, path_qb


def test_steep_symmetric_cell_gives_half_vdd(tmp_path):
    step = lambda x: inverter(x, 0.899, 0.901)
    snm, sides = read_snm(*butterfly(tmp_path, step, step), VDD)
    assert snm == pytest.approx(0.9, abs=0.003)
    assert sides[0] == pytest.approx(sides[1], abs=0.001)


def test_finite_gain_cell_matches_hand_result(tmp_path):
    # Gain -3 between 0.6 and 1.2 V: the best square has its corners at (0, 1.2) and (0.6, 1.8)
    ramp = lambda x: inverter(x, 0.6, 1.2)
    snm, sides = read_snm(*butterfly(tmp_path, ramp, ramp), VDD)
    assert snm == pytest.approx(0.6, abs=0.003)
    assert sides == pytest.approx((0.6, 0.6), abs=0.003)


@pytest.mark.parametrize("trip_q, expected_sides", [(0.7, (0.7, 0.9)), (1.1, (0.9, 0.7))])
def test_unequal_lobes_give_the_smaller_in_either_order(tmp_path, trip_q, expected_sides):
    # Steps at q = trip_q and qb = 0.9: lobes are min(trip_q, VDD - 0.9) and min(VDD - trip_q, 0.9)
    curve_q = lambda x: inverter(x, trip_q - 0.001, trip_q + 0.001)
    curve_qb = lambda x: inverter(x, 0.899, 0.901)
    snm, sides = read_snm(*butterfly(tmp_path, curve_q, curve_qb), VDD)
    assert sides == pytest.approx(expected_sides, abs=0.003)
    assert snm == pytest.approx(0.7, abs=0.003)


def test_cell_without_gain_has_no_margin(tmp_path):
    # Curves of slope -0.5 cross once at the centre, so neither lobe opens
    weak = lambda x: 1.35 - 0.5 * x
    snm, sides = read_snm(*butterfly(tmp_path, weak, weak), VDD)
    assert snm <= 0.001
    assert max(sides) <= 0.001


def test_missing_file_raises(tmp_path):
    with pytest.raises(CurveError, match="no such curve file"):
        read_curve(tmp_path / "absent.txt", VDD)


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(CurveError, match="points"):
        read_curve(empty, VDD)


def test_garbled_file_raises():
    with pytest.raises(CurveError, match="not a number"):
        read_curve(CASES / "snm_garbled.txt", VDD)


def test_sweep_short_of_vdd_raises():
    with pytest.raises(CurveError, match="sweep covers"):
        read_curve(CASES / "snm_short_sweep.txt", VDD)
