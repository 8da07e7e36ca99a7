#!/usr/bin/env python3
"""Settled amplitude of the whole circuit: bracket runs and long runs"""

import math

import numpy

from measure import MeasureError, crossings, cycle_means, peak_to_peak, read_wrdata, run_command

F0 = 25e6

# Settled amplitude's window, in Vpp
LOW_EDGE, HIGH_EDGE = 0.6, 0.9

# A bracket run is judged over its last cycles, which must start at least
# PAD_SETTLE after aac_rst falls, while the pads' DC settles through Rfb,
# and over which XIN's DC may move by PAD_DRIFT_LIMIT at most
JUDGED_CYCLES = 50
PAD_SETTLE = 10e-6
PAD_DRIFT_LIMIT = 1e-3

# A long run's envelope is fitted from this long after aac_rst falls
FIT_FROM = 25e-6

# Fewest samples in a cycle for its peak-to-peak to mean anything
MIN_POINTS = 20

COLUMNS = ("time", "v(xin)", "v(xdut.aac_rst)")


def read_run(path):
    """Time, XIN and aac_rst of a wrdata file written with wr_singlescale and wr_vecnames."""
    columns = read_wrdata(path)
    if tuple(columns) != COLUMNS:
        raise MeasureError(f"{path}: columns {list(columns)}, expected {list(COLUMNS)}")
    return columns


def release_time(time, aac_rst):
    """When aac_rst first falls through half its high level, so the loop takes over."""
    high = float(aac_rst.max())
    if high < 0.5:
        raise MeasureError("aac_rst never rose")
    falls = crossings(time, aac_rst, 0.5 * high, rising=False)
    if not len(falls):
        raise MeasureError("aac_rst never fell")
    return float(falls[0])


def cycles(time, value, start):
    """Middle time, peak-to-peak and time average of value over each whole 25 MHz cycle from start."""
    count = int(math.floor((time[-1] - start) * F0 + 1e-9))
    bounds = start + numpy.arange(count + 1) / F0
    points = numpy.diff(numpy.searchsorted(time, bounds))
    if count < 1 or points.min() < MIN_POINTS:
        raise MeasureError(f"too few points in a cycle after {start:g} s, {MIN_POINTS} wanted in each")
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    return middles, peak_to_peak(time, value, bounds), cycle_means(time, value, bounds)


def bracket_figures(columns):
    """How far the envelope moves over the run's last cycles, beyond its own ripple, toward each edge.

    A straight line through the per-cycle peak-to-peak gives the envelope at
    the window's two ends, and the largest departure from it is the ripple.
    The fall counts from 0.9 Vpp at most and the rise from 0.6 Vpp at least,
    so an envelope that starts outside the window shows nothing until it
    has crossed the edge.
    """
    time = columns["time"]
    release = release_time(time, columns["v(xdut.aac_rst)"])
    start = time[-1] - JUDGED_CYCLES / F0
    if start - release < PAD_SETTLE:
        raise MeasureError(f"the last {JUDGED_CYCLES} cycles start {1e6 * (start - release):.2f} us after aac_rst falls, "
                           f"{1e6 * PAD_SETTLE:g} us wanted")
    middle, swing, mean = cycles(time, columns["v(xin)"], start)
    slope, intercept = numpy.polyfit(middle, swing, 1)
    begin, end = middle[0] - 0.5 / F0, middle[-1] + 0.5 / F0
    vpp_start, vpp_end = intercept + slope * begin, intercept + slope * end
    ripple = float(numpy.abs(swing - (intercept + slope * middle)).max())

    # The pads' DC must have settled, or it moves the envelope itself
    pad_drift = numpy.polyfit(middle, mean, 1)[0] * (end - begin)
    if abs(pad_drift) > PAD_DRIFT_LIMIT:
        raise MeasureError(f"XIN's DC still moves {1e3 * pad_drift:.2f} mV over the judged window")
    return [
        ("release_us", 1e6 * release),
        ("judged_from_us", 1e6 * start),
        ("xin_vpp_start", vpp_start),
        ("xin_vpp_end", vpp_end),
        ("change_mv", 1e3 * (vpp_end - vpp_start)),
        ("ripple_mv", 1e3 * ripple),
        ("pad_drift_mv", 1e3 * pad_drift),
        ("fall_mv", 1e3 * (min(vpp_start, HIGH_EDGE) - vpp_end - ripple)),
        ("rise_mv", 1e3 * (vpp_end - max(vpp_start, LOW_EDGE) - ripple)),
    ]


def settled_fit(middle, swing, taus=numpy.geomspace(5e-6, 2e-3, 400)):
    """A_inf + B exp(-t / tau) through the per-cycle peak-to-peak, tau from a fixed grid.

    Returns the fit at the best tau and the A_inf of a second fit over the
    later half of the cycles, whose difference is the asymptote's error.
    """
    def fit(t, a):
        best = None
        for tau in taus:
            basis = numpy.column_stack([numpy.ones_like(t), numpy.exp(-(t - t[0]) / tau)])
            coefficients, *_ = numpy.linalg.lstsq(basis, a, rcond=None)
            rms = float(numpy.sqrt(numpy.mean((basis @ coefficients - a) ** 2)))
            if best is None or rms < best[0]:
                best = (rms, tau, coefficients)
        return best

    rms, tau, (settled, step) = fit(middle, swing)
    half = len(middle) // 2
    late_settled = fit(middle[half:], swing[half:])[2][0]
    return settled, tau, step, rms, late_settled


def long_figures(columns):
    """Settled amplitude of a long run, from the envelope's fitted asymptote."""
    time = columns["time"]
    start = release_time(time, columns["v(xdut.aac_rst)"]) + FIT_FROM
    middle, swing, mean = cycles(time, columns["v(xin)"], start)
    if len(middle) < 4 * JUDGED_CYCLES:
        raise MeasureError(f"{len(middle)} whole cycles after {1e6 * start:.2f} us, too few for an asymptote")
    settled, tau, step, rms, late_settled = settled_fit(middle, swing)
    span = middle[-1] - middle[0]
    if tau >= 0.999 * 2e-3:
        raise MeasureError("the envelope's time constant runs off the end of the grid")
    return [
        ("fitted_from_us", 1e6 * start),
        ("run_us", 1e6 * (middle[-1] + 0.5 / F0)),
        ("xin_vpp_first", swing[0]),
        ("xin_vpp_last", swing[-1]),
        ("settled_vpp", settled),
        ("settled_error_mvpp", 1e3 * abs(settled - late_settled)),
        ("tau_us", 1e6 * tau),
        ("left_mvpp", 1e3 * step * math.exp(-span / tau)),
        ("fit_rms_mvpp", 1e3 * rms),
    ]


MEASURES = {"bracket": bracket_figures, "long": long_figures}


def main(argv):
    if len(argv) != 3 or argv[1] not in MEASURES:
        raise MeasureError(f"usage: bracket.py {'|'.join(MEASURES)} FILE")
    print(f"reading {argv[2]}")
    for name, value in MEASURES[argv[1]](read_run(argv[2])):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_command(main)
