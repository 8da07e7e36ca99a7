"""Known-answer tests of the loop model's settling, lag and held-point steps"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.describing import final_level, gap_gain, window_means  # noqa: E402
from model.detector import full_current, ramp_lag, read_detector, rising_time  # noqa: E402
from model.loop import (core_share, fit_plane, held_on_steering, local_slopes, on_steering,  # noqa: E402
                        secant_crossing, settled_figures, steering_line)
from model.spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Settling of the pads' DC
def test_final_level_of_a_geometric_decay():
    print("levels halving their distance to 0.286 V")
    for sign in (1, -1):
        levels = [0.286 + sign * 0.04 * 0.5 ** k for k in range(3)]
        assert final_level(levels) == pytest.approx(0.286, abs=1e-9)


def test_final_level_of_settled_levels_is_the_last():
    assert final_level([0.3, 0.3 + 2e-7, 0.3 + 3e-7]) == pytest.approx(0.3 + 3e-7)


def test_final_level_refuses_levels_that_do_not_decay():
    with pytest.raises(SimulationError):
        final_level([0.30, 0.31, 0.32])
    with pytest.raises(SimulationError):
        final_level([0.30, 0.31, 0.33])


def test_gap_gain_of_a_linear_gap():
    print("gap = 0.3 (start - settled) on both pads")
    settled = numpy.array([0.2862, 0.2790])
    starts = [settled + 0.02, settled + [0.006, 0.004]]
    gaps = [0.3 * (numpy.asarray(start) - settled) for start in starts]
    alpha = gap_gain(starts, gaps)
    assert alpha == pytest.approx(0.3, rel=1e-9)
    assert starts[-1] - gaps[-1] / alpha == pytest.approx(settled, abs=1e-12)


def test_gap_gain_needs_two_sensible_runs():
    assert gap_gain([[0.3, 0.3]], [[1e-3, -1e-3]]) is None
    assert gap_gain([[0.3, 0.3], [0.3, 0.3]], [[1e-3, 0.0], [2e-3, 0.0]]) is None
    assert gap_gain([[0.30, 0.30], [0.31, 0.31]], [[1e-3, 1e-3], [-2e-3, -2e-3]]) is None


def test_window_means_of_a_sine_on_a_ramp():
    time = numpy.arange(0, 2e-6, 0.4e-9)
    value = 0.3 + 1e3 * time + 0.2 * numpy.sin(2 * math.pi * 25e6 * time)
    means = window_means(time, value, 0.4e-6, 0.4e-6, 3)
    assert means == pytest.approx(0.3 + 1e3 * numpy.array([0.6e-6, 1.0e-6, 1.4e-6]), abs=2e-5)
    with pytest.raises(SimulationError):
        window_means(time, value, 0.4e-6, 0.4e-6, 4)


# Detector ramp
def test_ramp_lag_from_the_plateau():
    print("HOLD trails a ramp to 1.1 Vpp by 30 mVpp, with a gain of 0.32")
    time = (numpy.arange(85) + 0.5) * 40e-9
    vpp = numpy.clip(0.3 + (time - 0.4e-6) / 2.4e-6 * 0.8, 0.3, 1.1)
    ramp = time < 2.8e-6
    hold = 0.2 + 0.32 * numpy.where(ramp, vpp - 0.030, vpp)
    assert ramp_lag(vpp, hold, time, 2.8e-6, 3.2e-6) == pytest.approx(0.030, abs=1e-6)
    assert ramp_lag(vpp, 0.2 + 0.32 * vpp, time, 2.8e-6, 3.2e-6) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(SimulationError):
        ramp_lag(vpp, 0 * vpp, time, 2.8e-6, 3.2e-6)
    with pytest.raises(SimulationError):
        ramp_lag(vpp, hold, time, 2.8e-6, 4e-6)


def test_rising_time_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    flag = numpy.array([1.2, 0.0, 0.3, 0.9, 1.2])
    assert rising_time(time, flag, 0.6, 0.5) == pytest.approx(2.5)
    with pytest.raises(SimulationError):
        rising_time(time, 0 * flag, 0.6, 0.5)


def test_full_current_before_the_ramp():
    detector = {"time": numpy.arange(20) * 40e-9, "icore": numpy.r_[numpy.full(10, 47e-6), numpy.linspace(40e-6, 5e-6, 10)]}
    assert full_current(detector, 0.4e-6) == pytest.approx(47e-6)
    with pytest.raises(SimulationError):
        full_current(detector, 0.05e-6)


def test_garbled_detector_table_fails():
    with pytest.raises(SimulationError):
        read_detector(CASES / "model_garbled.dat", 25e6, 0.4e-6)


# Held point
def test_held_point_on_a_straight_steering_line():
    print("plane Rneg = 50 + 2 Ohm/uA (I - 25 uA) - 100 Ohm/Vpp (A - 0.7)")
    vpp = numpy.linspace(0.4, 1.0, 61)
    icore = 40e-6 - 60e-6 * (vpp - 0.4)
    plane = fit_plane([0.65, 0.75, 0.7], [20e-6, 20e-6, 30e-6],
                      [50 + 2e6 * (I - 25e-6) - 100 * (A - 0.7) for A, I in [(0.65, 20e-6), (0.75, 20e-6), (0.7, 30e-6)]])
    amplitude, current = held_on_steering(plane, vpp, icore, 50.0, 0.6)
    # 2e6 (40e-6 - 60e-6 (A - 0.4) - 25e-6) - 100 (A - 0.7) = 0
    expected = (2e6 * 15e-6 + 2e6 * 60e-6 * 0.4 + 70) / (2e6 * 60e-6 + 100)
    assert amplitude == pytest.approx(expected, abs=1e-6)
    assert current == pytest.approx(40e-6 - 60e-6 * (expected - 0.4), abs=1e-10)


def test_held_point_follows_a_curved_steering():
    vpp = numpy.linspace(0.4, 1.0, 241)
    icore = 40e-6 * numpy.exp(-2.5 * (vpp - 0.4))
    points = [(0.65, 20e-6), (0.75, 20e-6), (0.7, 30e-6)]
    plane = fit_plane(*zip(*points), [50 + 2e6 * (I - 25e-6) - 100 * (A - 0.7) for A, I in points])
    amplitude, _ = held_on_steering(plane, vpp, icore, 50.0, 0.5)
    grid = numpy.linspace(0.4, 1.0, 600001)
    residual = 2e6 * (40e-6 * numpy.exp(-2.5 * (grid - 0.4)) - 25e-6) - 100 * (grid - 0.7)
    assert amplitude == pytest.approx(grid[numpy.argmin(abs(residual))], abs=2e-4)
    assert abs(amplitude - 0.6) > 0.02


def test_secant_crossing_between_and_beyond_two_points():
    print("Rneg 60 ohm at 0.70 Vpp and 40 ohm at 0.75 Vpp, crossing 50 ohm")
    assert secant_crossing((0.70, 60.0), (0.75, 40.0), 50.0) == pytest.approx(0.725)
    assert secant_crossing((0.75, 40.0), (0.70, 60.0), 50.0) == pytest.approx(0.725)
    assert secant_crossing((0.70, 60.0), (0.75, 56.0), 50.0) == pytest.approx(0.825)
    with pytest.raises(ArithmeticError):
        secant_crossing((0.70, 60.0), (0.75, 60.0), 50.0)


def test_on_steering_moves_a_point_to_the_curve():
    print("a point 1 uA above the steering curve with 2 ohm/uA")
    vpp = numpy.linspace(0.4, 1.0, 61)
    icore = 40e-6 - 60e-6 * (vpp - 0.4)
    on_curve = 40e-6 - 60e-6 * 0.3
    assert on_steering((0.7, on_curve + 1e-6, 55.0), 2e6, vpp, icore) == pytest.approx(53.0, abs=1e-6)
    assert on_steering((0.7, on_curve - 1e-6, 55.0), 2e6, vpp, icore) == pytest.approx(57.0, abs=1e-6)


def test_local_slopes_of_a_known_plane():
    print("plane dR/dA = -100 ohm/Vpp, dR/dI = 2 ohm/uA, steering -60 uA/Vpp")
    def curve(amplitude):
        return 40e-6 - 60e-6 * (amplitude - 0.4)

    def rneg(amplitude, current):
        return 50 - 100 * (amplitude - 0.72) + 2e6 * (current - curve(0.72))

    along = -100 + 2e6 * -60e-6
    point = (0.718, 1.15 * curve(0.72), rneg(0.718, 1.15 * curve(0.72)))
    rA, rI = local_slopes(0.72, along, -60e-6, point, curve, 50.0)
    assert rA == pytest.approx(-100, rel=1e-9)
    assert rI == pytest.approx(2e6, rel=1e-9)
    with pytest.raises(ArithmeticError):
        local_slopes(0.72, along, -60e-6, (0.72, curve(0.72), 50.0), curve, 50.0)


def test_steering_line_needs_cycles_near_the_point():
    vpp = numpy.linspace(0.4, 1.0, 7)
    with pytest.raises(SimulationError):
        steering_line(vpp, 1e-6 * vpp, 0.72)


def test_share_margin_in_both_orders():
    print("AMP_REG at 66% of the tail, settled at 52% and at 71%")
    steer = {"full": 47e-6, "amp_reg_share_pct": 66.0}
    below = settled_figures(steer, {"a0_vpp": 0.72, "icore0_a": 0.52 * 47e-6})
    assert below["settled_share_pct"] == pytest.approx(52.0)
    assert below["share_margin_pct"] == pytest.approx(14.0)
    above = settled_figures(steer, {"a0_vpp": 0.58, "icore0_a": 0.71 * 47e-6})
    assert above["share_margin_pct"] == pytest.approx(-5.0)
    assert core_share(10e-6, 40e-6) == pytest.approx(25.0)
