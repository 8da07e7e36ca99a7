#!/usr/bin/env python3
"""Waveform measures of the crystal benches"""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        try:
            table = numpy.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1] if table.size else 0} columns for {len(header)} names, {table.shape[0]} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_bounds(time, value, start, count):
    """count consecutive cycles of value from start, bounded by its rising crossings of its own mean."""
    window = time >= start
    if numpy.count_nonzero(window) < 2:
        raise MeasureError(f"the run ends before {start:g} s")
    edges = crossings(time[window], value[window], float(numpy.mean(value[window])))
    if len(edges) < count + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} cycles after {start:g} s, {count} wanted")
    return edges[: count + 1]


def kick_time(time, current):
    """Time at which the bench's kick current first passes half its peak."""
    peak = float(numpy.max(numpy.abs(current)))
    if not peak > 0:
        raise MeasureError("no kick current in the run")
    starts = crossings(time, numpy.abs(current), peak / 2)
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} kicks in the run, one expected")
    return float(starts[0])


def held_bounds(time, kick, count, nominal=25e6):
    """count cycles of one nominal period each, from one period after the kick.

    The window is fixed by time alone, so the kick's own cycle never counts
    and no crossing level can move the start. A crossing of the run's mean
    can lie many cycles late while the pads' DC settles after the kick, and
    peak-to-peak and cycle means over a whole period need no crossing.
    """
    if time[0] > kick:
        raise MeasureError(f"the run starts after the kick at {kick:g} s")
    bounds = kick + (1 + numpy.arange(count + 1)) / nominal
    if bounds[-1] > time[-1]:
        raise MeasureError(f"the run ends {1e9 * (bounds[-1] - time[-1]):.1f} ns before the last held cycle")
    return bounds


def peak_to_peak(time, value, bounds):
    """Peak-to-peak of value in each cycle between consecutive bounds."""
    result = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (time >= begin) & (time < end)
        if not numpy.any(inside):
            raise MeasureError(f"no sample between {begin:g} and {end:g} s")
        result.append(float(numpy.ptp(value[inside])))
    return numpy.array(result)


def cycle_means(time, value, bounds):
    """Time average of value over each cycle."""
    return numpy.array([window_mean(time, value, begin, end) for begin, end in zip(bounds[:-1], bounds[1:])])


def window_mean(time, value, begin, end):
    """Time average of value from begin to end, by the trapezoidal rule on the samples."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the run")
    grid = numpy.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid) / (end - begin))


def clock_edges(time, clock, threshold):
    rises = crossings(time, clock, threshold, True)
    falls = crossings(time, clock, threshold, False)
    return rises, falls


def duty_cycles(rises, falls):
    """High time over period, in percent, for every whole cycle that starts on a rising edge."""
    result = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {begin:g} s")
        result.append(100.0 * (inside[0] - begin) / (end - begin))
    return numpy.array(result)


def frequency_error_ppm(rises, nominal):
    """Mean frequency over the rising edges, as parts per million from nominal."""
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges, too few for a frequency")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return (frequency / nominal - 1.0) * 1e6


def say(name, value):
    print(f"{name} = {value:.6g}")


def hold_figures(columns, vdd, nominal=25e6, cycles=300, last=100):
    """Figures of the hold bench, as (name, value) pairs in printing order.

    The amplitude is taken over the cycles held from the first whole cycle
    after the kick, and the clock frequency over the last cycles of the run,
    once the loop has settled.
    """
    time, xin, xout = columns["time"], columns["v(xin)"], columns["v(xout)"]
    if "kick" not in columns:
        raise MeasureError("no kick column in the run")
    figures = []

    # Amplitude over the held cycles
    kick = kick_time(time, columns["kick"])
    bounds = held_bounds(time, kick, cycles, nominal)
    figures.append(("held_after_kick_ns", 1e9 * (bounds[0] - kick)))
    swing = peak_to_peak(time, xin, bounds)
    figures += [("xin_vpp_min", swing.min()), ("xin_vpp_max", swing.max())]
    inside = (time >= bounds[0]) & (time <= bounds[-1])
    figures.append(("xout_min_v", float(xout[inside].min())))
    offsets = 1e3 * cycle_means(time, xin - xout, bounds)
    figures += [("xdiff_mean_mv_min", offsets.min()), ("xdiff_mean_mv_max", offsets.max())]
    figures.append(("icore_v", window_mean(time, columns["v(xdut.icore)"], bounds[-101], bounds[-1])))

    # Current that the loop steers away from the core, per held cycle
    steer = 1e6 * cycle_means(time, columns["steer"], bounds)
    figures += [("steer_ua_min", steer.min()), ("steer_ua_max", steer.max()), ("steer_ua", steer[-100:].mean())]

    # Supply current over the last 100 cycles
    figures.append(("idd_run_ua", -1e6 * window_mean(time, columns["i(vsup)"], bounds[-101], bounds[-1])))

    # Release of the clock
    ready = crossings(time, columns["v(ready)"], vdd / 2)
    rises, falls = clock_edges(time, columns["v(clk_out)"], vdd / 2)
    if len(ready):
        figures.append(("ready_rise_us", 1e6 * ready[0]))
    if len(rises) < 3:
        print(f"note: CLK_OUT gave {len(rises)} rising edges, so no clock figure is printed")
        return figures
    figures.append(("clk_release_us", 1e6 * rises[0]))
    settled = rises[2:]
    if len(settled) < 2 * last + 1:
        raise MeasureError(f"{len(settled)} clock cycles after release, {2 * last + 1} wanted")
    duty = duty_cycles(settled, falls)
    figures.append(("clk_cycles", len(settled) - 1))
    figures.append(("clk_ppm_release", frequency_error_ppm(settled[: last + 1], nominal)))
    figures.append(("clk_ppm", frequency_error_ppm(settled[-last - 1:], nominal)))
    figures += [("duty_pct", duty.min()), ("duty_pct", duty.max())]
    return figures


def settle_time(rises, final_from, tolerance_ppm=100.0, window=25):
    """Time from the first edge until the clock stays within tolerance of its frequency after final_from.

    The frequency is taken over windows of window cycles that step by one
    cycle. The answer is the end of the last window that lies outside the
    tolerance, or zero if none does.
    """
    final = rises[rises >= final_from]
    if len(final) < window + 1 or rises[0] >= final_from:
        raise MeasureError(f"{len(final)} edges after {final_from:g} s, too few for a settled frequency")
    settled = (len(final) - 1) / (final[-1] - final[0])
    starts = numpy.arange(len(rises) - window)
    frequency = window / (rises[starts + window] - rises[starts])
    outside = numpy.nonzero(numpy.abs(frequency / settled - 1.0) * 1e6 > tolerance_ppm)[0]
    if not len(outside):
        return 0.0
    return float(rises[outside[-1] + window] - rises[0])


def settle_figures(columns, vdd, final_cycles=100, tolerance_ppm=100.0):
    """Figures of the hold bench, and how long after release the clock takes to settle."""
    figures = hold_figures(columns, vdd)
    time = columns["time"]
    rises, _ = clock_edges(time, columns["v(clk_out)"], vdd / 2)
    rises = rises[2:]
    if len(rises) < final_cycles + 1:
        raise MeasureError(f"{len(rises)} clock edges after release, {final_cycles + 1} wanted")
    final_from = rises[-final_cycles - 1]
    settle = settle_time(rises, final_from, tolerance_ppm)
    figures.append(("clk_settle_us", 1e6 * settle))
    figures.append(("clk_settle_cycles", round(settle * 25e6)))

    # Drift of the last quarter of the run, which says whether the end is settled
    late = rises[rises >= rises[0] + 0.75 * (rises[-1] - rises[0])]
    period = numpy.diff(late)
    slope = numpy.polyfit(late[:-1], period, 1)[0]
    figures.append(("clk_drift_ppm_per_us", -1e6 * slope / numpy.mean(period) * 1e-6))
    return figures


def duty_figures(columns, vdd, start=0.3e-6, cycles=10, node="v(clk_out)"):
    """Duty cycle extremes of a clock node over the cycles that follow start."""
    if node not in columns:
        raise MeasureError(f"no {node} in the run")
    time = columns["time"]
    rises, falls = clock_edges(time, columns[node], vdd / 2)
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} clock cycles after {start:g} s, {cycles} wanted")
    duty = duty_cycles(rises[: cycles + 1], falls)
    return [("duty_pct", duty.min()), ("duty_pct", duty.max())]


def clock_stop_figures(columns, vdd, falls=8):
    """Shortest CLK_OUT pulse and gap around each EN fall, in percent of the clock period.

    Each fall must find the clock released, READY high. Its case runs from
    that release to the next one, or to the end of the run, and counts every
    CLK_OUT pulse in it, the last one before the stop and any runt after it.
    The phase of a fall is taken from the last rising edge of clk_raw.
    """
    missing = [name for name in ("v(en)", "v(clk_out)", "v(ready)", "v(xdut.clk_raw)", "v(xdut.analog_en)")
               if name not in columns]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run")
    time = columns["time"]
    level = vdd / 2
    en_falls = crossings(time, columns["v(en)"], level, False)
    if len(en_falls) != falls:
        raise MeasureError(f"EN fell {len(en_falls)} times, {falls} expected")
    raw_rises = crossings(time, columns["v(xdut.clk_raw)"], level, True)
    if len(raw_rises) < 3:
        raise MeasureError(f"clk_raw gave {len(raw_rises)} rising edges")
    period = float(numpy.median(numpy.diff(raw_rises)))
    ready_rises = crossings(time, columns["v(ready)"], level, True)
    out_rises, out_falls = clock_edges(time, columns["v(clk_out)"], level)
    analog_falls = crossings(time, columns["v(xdut.analog_en)"], level, False)

    figures, pulses, gaps, margins = [], [], [], []
    for index, fall in enumerate(en_falls):
        released = ready_rises[ready_rises < fall]
        if not len(released) or numpy.interp(fall, time, columns["v(ready)"]) < level:
            raise MeasureError(f"EN fall {index + 1} at {fall:g} s found no clock released")
        begin = released[-1]
        later = ready_rises[ready_rises > fall]
        end = later[0] if len(later) else time[-1]
        rises = out_rises[(out_rises >= begin) & (out_rises < end)]
        if len(rises) < 2:
            raise MeasureError(f"EN fall {index + 1} at {fall:g} s: {len(rises)} CLK_OUT pulses since the release")
        ends = [out_falls[out_falls > rise] for rise in rises]
        widths = numpy.array([(after[0] if len(after) else end) - rise for rise, after in zip(rises, ends)])
        lows = rises[1:] - (rises[:-1] + widths[:-1])
        pulse, gap = 100 * widths.min() / period, 100 * lows.min() / period
        pulses.append(pulse)
        gaps.append(gap)

        # Phase of the fall and the analog enable against the last pulse
        phase = 100 * (fall - raw_rises[raw_rises <= fall][-1]) / period
        off = analog_falls[analog_falls > fall]
        if not len(off) or off[0] >= end:
            raise MeasureError(f"EN fall {index + 1} at {fall:g} s: the analog enable never fell")
        last_pulse_end = rises[-1] + widths[-1]
        margins.append(1e9 * (off[0] - last_pulse_end))
        print(f"EN fall {index + 1} at {1e6 * fall:.4f} us, {phase:.1f}% into the clock period: "
              f"shortest pulse {pulse:.2f}%, gap {gap:.2f}%, analog off {1e9 * (off[0] - fall):.1f} ns "
              f"after EN and {margins[-1]:.1f} ns after the last pulse")

    figures += [("clk_period_ns", 1e9 * period)]
    figures += [("clk_stop_min_pct", min(pulses)), ("clk_stop_min_pct", min(gaps))]
    figures.append(("analog_off_after_clock_ns", min(margins)))
    return figures


RUSAGE = {
    "Total analysis time (seconds)": "analysis_cpu_s",
    "Transient timepoints": "time_points",
    "Transient iterations": "newton_iterations",
}


def rusage_figures(path):
    """CPU time, time points and Newton iterations from ngspice's rusage output."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as stream:
        for line in stream:
            name, _, value = line.partition("=")
            if name.strip() in RUSAGE:
                try:
                    found[RUSAGE[name.strip()]] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
    missing = [figure for figure in RUSAGE.values() if figure not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not found["analysis_cpu_s"] > 0:
        raise MeasureError(f"{path}: analysis time {found['analysis_cpu_s']:g} s")
    return [(figure, found[figure]) for figure in RUSAGE.values()]


def clkbuf_duty_figures(columns, vdd):
    """Duty cycle extremes of CLK_RAW once the buffer's input coupling has
    settled, six of its 0.12 us time constants into the run."""
    return duty_figures(columns, vdd, start=0.76e-6, node="v(clk_raw)")


BENCHES = {"hold": hold_figures, "settle": settle_figures, "duty": duty_figures, "clkbuf_duty": clkbuf_duty_figures,
           "powerdown": clock_stop_figures}

# Files of ngspice's rusage that a bench writes beside its waveforms
RUSAGE_FILES = {"hold": "hold_rusage.txt"}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        raise MeasureError(f"usage: measure.py {'|'.join(BENCHES)} FILE (with SIGNOFF_VDD set)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is not set to a supply voltage")
    print(f"reading {argv[2]}")
    figures = BENCHES[argv[1]](read_wrdata(argv[2]), vdd)
    if argv[1] in RUSAGE_FILES:
        figures += rusage_figures(os.path.join(os.path.dirname(argv[2]), RUSAGE_FILES[argv[1]]))
    for name, value in figures:
        say(name, value)


def run_command(main, label="measure"):
    """Run a command's main on sys.argv; a MeasureError ends it with status 1."""
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"{label} error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main)
