#!/usr/bin/env python3
"""Duty cycle of CLK_RAW in the clock buffer bench"""

import math
import os
import sys

import measure
from measure import MeasureError


def duty_figures(columns, vdd, start=0.76e-6, cycles=10):
    """Lowest and highest CLK_RAW duty cycle over the whole cycles after start.

    The default start lies six time constants of the input coupling
    (0.12 us) into the run, where the duty has settled to within 0.01%.
    """
    if "v(clk_raw)" not in columns:
        raise MeasureError("no v(clk_raw) in the run")
    time = columns["time"]
    rises, falls = measure.clock_edges(time, columns["v(clk_raw)"], vdd / 2)
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} CLK_RAW cycles after {start:g} s, {cycles} wanted")
    duty = measure.duty_cycles(rises, falls)
    print(f"{len(duty)} whole cycles from {1e6 * rises[0]:.4f} us to {1e6 * rises[-1]:.4f} us")
    return [("duty_cycles", len(duty)), ("duty_pct", duty.min()), ("duty_pct", duty.max())]


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: clkbuf_duty.py FILE (with SIGNOFF_VDD set)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is not set to a supply voltage")
    print(f"reading {argv[1]}")
    for name, value in duty_figures(measure.read_wrdata(argv[1]), vdd):
        measure.say(name, value)


if __name__ == "__main__":
    measure.run_command(main, "clkbuf_duty")
