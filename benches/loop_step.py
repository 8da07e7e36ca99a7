#!/usr/bin/env python3
"""Step response of the amplitude loop from the loop_step run"""

import math
import sys

import numpy

F0 = 25e6
T_STEP = 80e-6


def envelope(time, xin):
    """Peak-to-peak XIN amplitude of each whole cycle."""
    cycles = int(time[-1] * F0)
    index = (time * F0).astype(int)
    keep = index < cycles
    high = numpy.full(cycles, -numpy.inf)
    low = numpy.full(cycles, numpy.inf)
    numpy.maximum.at(high, index[keep], xin[keep])
    numpy.minimum.at(low, index[keep], xin[keep])
    return (numpy.arange(cycles) + 0.5) / F0, high - low


def step_figures(time, vpp, t_step=T_STEP):
    """Shift, 63% time, overshoot and 2% settling time of the envelope after t_step."""
    before = vpp[(time > t_step - 20e-6) & (time < t_step)]
    after = vpp[time > t_step]
    after_time = time[time > t_step] - t_step
    final = vpp[time > time[-1] - 20e-6].mean()
    start = before.mean()
    shift = final - start
    if before.size == 0 or after.size == 0 or abs(shift) < 1e-4:
        raise ValueError("no step in the envelope")
    fraction = (after - start) / shift
    tau = after_time[numpy.argmax(fraction >= 1 - math.exp(-1))]
    overshoot = max(0.0, (fraction.max() - 1) * 100)
    outside = numpy.flatnonzero(numpy.abs(fraction - 1) > 0.02)
    settle = after_time[outside[-1]] if outside.size else 0.0
    drift = (before[-1] - before[0]) / max(abs(shift), 1e-12)
    return {"vpp_before": start, "step_shift_mvpp": 1e3 * shift, "step_tau_us": 1e6 * tau,
            "step_overshoot_pct": overshoot, "step_settle_us": 1e6 * settle, "drift_before_pct": 100 * drift}


def main(path):
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or data[-1, 0] < 200e-6:
        raise ValueError(f"{path} is not a whole loop_step run")
    time, vpp = envelope(data[:, 0], data[:, 1])
    for name, value in step_figures(time, vpp).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"loop_step failed: {error}", file=sys.stderr)
        sys.exit(1)
