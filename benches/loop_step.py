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


def step_figures(time, vpp, t_step=T_STEP, t_from=20e-6, taus=numpy.geomspace(2e-6, 2e-3, 600)):
    """Shift, time constant, overshoot and 2% settling of the envelope's step at t_step.

    The run starts from a kick that is not exactly the held amplitude, so the
    envelope is fitted from t_from on as c0 + c1 exp(-(t - t_from)/tau) plus
    S (1 - exp(-(t - t_step)/tau)) after the step, one tau for both since one
    loop sets them, searched over a fixed grid.
    """
    keep = time >= t_from
    t, a = time[keep], vpp[keep]
    after = t >= t_step
    if after.sum() < 10 or (~after).sum() < 10:
        raise ValueError("the run does not cover both sides of the step")
    best = None
    for tau in taus:
        basis = numpy.column_stack([numpy.ones_like(t), numpy.exp(-(t - t_from) / tau),
                                    after * (1 - numpy.exp(-numpy.clip(t - t_step, 0, None) / tau))])
        coefficients, *_ = numpy.linalg.lstsq(basis, a, rcond=None)
        residual = float(numpy.sqrt(numpy.mean((basis @ coefficients - a) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    residual, tau, (c0, c1, shift) = best
    if abs(shift) < 1e-4:
        raise ValueError("no step in the envelope")
    baseline = c0 + c1 * numpy.exp(-(t - t_from) / tau)
    fraction = (a[after] - baseline[after]) / shift
    overshoot = max(0.0, (fraction.max() - 1) * 100)
    settle = 1e6 * tau * math.log(50)
    return {"vpp_before": float(baseline[~after][-1]), "step_shift_mvpp": 1e3 * shift, "step_tau_us": 1e6 * tau,
            "step_overshoot_pct": overshoot, "step_settle_us": settle, "fit_rms_mvpp": 1e3 * residual}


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
