#!/usr/bin/env python3
"""Cobtrel datasheet curves"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
MODEL_KEYS = {
    "startup": ["t_us", "xin_vpp", "t_amp_ok_us", "t_ready_us", "noise_vpp"],
    "describing": ["xin_vpp", "rneg_ohm"],
    "pulling": ["cpad_ff", "ppm", "ppm_per_ff", "clamp_ff", "clamp_ppm", "diodes_ff", "diodes_ppm"],
    "phase_noise": ["offset_hz", "dbc_hz", "at_10k_dbc_hz"],
    "rneg": ["model_ohm", "transistor_ohm", "error_pct"],
}


def say(name, value):
    print(f"{name} = {value:.6g}")


# Run folders

class Run:
    """A signoff sim output folder, with the revision that made it."""

    def __init__(self, spec):
        path, _, revision = str(spec).partition("@")
        self.path = Path(path)
        if not self.path.is_dir():
            raise MeasureError(f"{self.path}: no such run folder")
        if not revision:
            stamp = self.path / "stamp.txt"
            if not stamp.is_file():
                raise MeasureError(f"{stamp}: no stamp, and no @REVISION given")
            found = re.search(r"^revision\s*=\s*(\S+)", stamp.read_text(), re.M)
            if not found:
                raise MeasureError(f"{stamp}: no revision line")
            revision = found.group(1)
        self.revision = revision

    def label(self):
        return f"{self.path.name} at {self.revision}"

    def points(self, bench):
        """Every run of one bench, as (folder, parameters)."""
        folder = self.path / "spec" / bench
        runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise MeasureError(f"{folder}: no runs of {bench}")
        points = []
        for run in runs:
            parameters = read_parameters(run / "run.sp")
            parameters["corner"] = corner_of(run.name)
            points.append((run, parameters))
        return points


def corner_of(name):
    """Corner of a run folder, named CORNER or CORNER_PARAMETER_VALUE..."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise MeasureError(f"{name}: not a run folder of a known corner")


def read_parameters(path):
    """Corner, temperature and parameters of a run, from the header of its deck."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    text = path.read_text()
    head = re.match(r"\* run at (\S+?),", text)
    if not head:
        raise MeasureError(f"{path}: no '* run at' title line")
    found = {"process": head.group(1)}
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not temp:
        raise MeasureError(f"{path}: no .temp line")
    found["temp"] = float(temp.group(1))

    # Take the last value of each parameter, which signoff writes after the deck's own
    for name, value in re.findall(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def read_figures(*paths):
    """Every 'name = number' line of the given logs, as name -> list of values."""
    found = {}
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: no such log")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    if not found:
        raise MeasureError(f"no 'name = number' line in {', '.join(str(path) for path in paths)}")
    return found


DC_POINT = re.compile(r"^dc point: (\S+) A, pad (\S+) V, supply (\S+) V\s*$")


def read_dc_points(path):
    """(pad voltage, pad current) of every 'dc point' line of a ds_clampdc log."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    points = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("dc point"):
            match = DC_POINT.match(line)
            if not match:
                raise MeasureError(f"{path}: unreadable line {line!r}")
            current, voltage = float(match.group(1)), float(match.group(2))
            if not (math.isfinite(current) and math.isfinite(voltage)):
                raise MeasureError(f"{path}: a value is not finite in {line!r}")
            points.append((voltage, current))
    if len(points) < 4:
        raise MeasureError(f"{path}: {len(points)} dc points")
    return points


def figure(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    values = figures[name]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{where}: {name} is not finite")
    return values


def read_model(path):
    """model.json of the model bench, with every key that the plots use."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(model, dict) or "corner" not in model:
        raise MeasureError(f"{path}: no corner")
    for part, keys in MODEL_KEYS.items():
        if not isinstance(model.get(part), dict):
            raise MeasureError(f"{path}: no part {part}")
        for key in keys:
            value = model[part].get(key)
            values = value if isinstance(value, list) else [value]
            if not values or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
                raise MeasureError(f"{path}: {part}.{key} is missing or not a finite number")
        arrays = [key for key in keys if isinstance(model[part][key], list)]
        if len({len(model[part][key]) for key in arrays}) > 1:
            raise MeasureError(f"{path}: the arrays of {part} differ in length")
    return model


# Measures

def pulse_end(time, vpad, ipad, source, begin=0.80, end=0.95):
    """Pad voltage and current averaged over 80 to 95% of the pulse, and the pad's extreme.

    The pulse is bounded by the 50% crossings of its source voltage, in
    whichever polarity it has.
    """
    if len(time) < 3:
        raise MeasureError("too few samples for a pulse")
    peak = source[numpy.argmax(numpy.abs(source))]
    if abs(peak) <= 0:
        raise MeasureError("the source never pulses")
    sign = 1.0 if peak > 0 else -1.0
    level = sign * source
    rises = measure.crossings(time, level, 0.5 * abs(peak), True)
    falls = measure.crossings(time, level, 0.5 * abs(peak), False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling source edges, one pulse wanted")
    width = falls[0] - rises[0]
    start, stop = rises[0] + begin * width, rises[0] + end * width
    v_end = measure.window_mean(time, vpad, start, stop)
    i_end = measure.window_mean(time, ipad, start, stop)
    inside = (time >= rises[0] - 0.02 * width) & (time <= falls[0] + 0.02 * width)
    v_peak = float(sign * numpy.max(sign * vpad[inside]))
    return v_end, i_end, v_peak


def trigger_point(points, drop=0.2):
    """(v, i) at the highest pad voltage before the I-V first snaps back, or None.

    points are (v, i) pairs of one polarity. Snapback is a fall of the pad
    voltage's magnitude by more than drop as the current's magnitude grows.
    """
    if len(points) < 2:
        raise MeasureError(f"{len(points)} points, too few for a trigger point")
    ordered = sorted(points, key=lambda point: abs(point[1]))
    best = ordered[0]
    for point in ordered[1:]:
        if abs(point[0]) < abs(best[0]) - drop:
            return best
        if abs(point[0]) > abs(best[0]):
            best = point
    return None


def voltage_at_current(points, current):
    """Pad voltage at a current on the high-current branch, by linear interpolation."""
    ordered = sorted(points, key=lambda point: abs(point[1]))
    trigger = trigger_point(ordered)
    if trigger is not None:
        ordered = ordered[ordered.index(trigger) + 1:]
    magnitudes = numpy.array([abs(point[1]) for point in ordered])
    if len(ordered) < 2 or not magnitudes[0] <= abs(current) <= magnitudes[-1]:
        raise MeasureError(f"{abs(current):g} A lies outside the swept currents")
    voltages = numpy.array([point[0] for point in ordered])
    return float(numpy.interp(abs(current), magnitudes, voltages))


def envelope(time, xin, xout, start):
    """Cycle mid-times and XIN peak-to-peak of every whole cycle of XIN - XOUT after start."""
    window = time >= start
    difference = xin[window] - xout[window]
    edges = measure.crossings(time[window], difference, float(numpy.mean(difference)))
    if len(edges) < 3:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} cycles after {start:g} s")
    swing = measure.peak_to_peak(time, xin, edges)
    return 0.5 * (edges[:-1] + edges[1:]), swing


def first_reach(time, value, level):
    """Interpolated first time at which value reaches level from below, or None."""
    above = numpy.nonzero(numpy.asarray(value) >= level)[0]
    if not len(above):
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def align_hold(model, hold_time, hold_vpp, hold_ready):
    """Shift that puts the hold run on the model's time axis, and how it was chosen.

    The hold run's first cycle is placed where the model's envelope first
    reaches that cycle's amplitude; where the model never does, the hold
    run's release is placed on the model's.
    """
    startup = model["startup"]
    model_time = numpy.array(startup["t_us"]) * 1e-6
    reach = first_reach(model_time, numpy.array(startup["xin_vpp"]), hold_vpp[0])
    if reach is not None:
        return reach - hold_time[0], f"at {hold_vpp[0]:.2f} Vpp"
    if hold_ready is None:
        raise MeasureError("the model never reaches the hold run's amplitude, and the hold run has no release")
    return startup["t_ready_us"] * 1e-6 - hold_ready, "at the release"


# Commands

def pulse_command(args):
    print(f"reading {args.file}")
    columns = measure.read_wrdata(args.file)
    for name in ("vpad", "ipad", "v(zap_src)", "vsupply"):
        if name not in columns:
            raise MeasureError(f"{args.file}: no column {name}")
    time = columns["time"]
    v_end, i_end, v_peak = pulse_end(time, columns["vpad"], columns["ipad"], columns["v(zap_src)"])
    supply = pulse_end(time, columns["vsupply"], columns["ipad"], columns["v(zap_src)"])[0]
    say("vpad_end_v", v_end)
    say("ipad_end_a", i_end)
    say("vpad_peak_v", v_peak)
    say("vsupply_end_v", supply)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, fig, path, note):
    fig.text(0.005, 0.005, note, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise MeasureError(f"{path}: {size} bytes, over 100 kB")


def negres_command(args):
    run = Run(args.run)
    rows = []
    for folder, parameters in run.points("ds_negres"):
        figures = read_figures(folder / "run.log")
        rows.append((parameters["temp"], figure(figures, "idd_core_ua", folder)[0], figure(figures, "rneg_ohm", folder)[0],
                     figure(figures, "icore_ua", folder)[0], parameters["corner"]))
    corners = {row[4] for row in rows}
    print(f"{len(rows)} runs at {', '.join(sorted(corners))}")

    plt = pyplot()
    fig, axis = plt.subplots(figsize=(5.2, 3.4))
    for temp in sorted({row[0] for row in rows}):
        chosen = sorted((row for row in rows if row[0] == temp), key=lambda row: row[1])
        axis.plot([row[1] for row in chosen], [row[2] for row in chosen], "o-", ms=3, label=f"{temp:g} C")
        for row in chosen:
            if abs(row[3] - 50) < 0.5:
                say(f"rneg_ohm_{temp:g}c_50ua", row[2])
    axis.axhline(250, color="tab:red", lw=0.8, ls="--", label="row 1 limit, 250 ohm")
    axis.set_xlabel("core current (uA), ICORE x 8")
    axis.set_ylabel("negative resistance (ohm)")
    axis.legend(loc="lower right")
    save(plt, fig, args.out, f"ds_negres, extracted core, {', '.join(sorted(corners))}, run {run.label()}")


def hold_corners(run):
    """Per corner: temperature, figures and the settle waveform of the long hold run."""
    found = {}
    for folder, parameters in run.points("settle"):
        logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").is_file() else [])
        figures = read_figures(*logs)
        if parameters["corner"] in found:
            raise MeasureError(f"{folder}: a second settle run at {parameters['corner']}")
        found[parameters["corner"]] = (parameters, figures, folder)
    return found


def hold_waveform(folder):
    """Columns of a settle run and the time of its crystal kick."""
    print(f"reading {folder / 'settle.dat'}")
    columns = measure.read_wrdata(folder / "settle.dat")
    for name in ("v(xin)", "v(xout)", "v(ready)", "kick"):
        if name not in columns:
            raise MeasureError(f"{folder / 'settle.dat'}: no column {name}")
    return columns, measure.kick_time(columns["time"], columns["kick"])


def hold_command(args):
    run = Run(args.run)
    corners = hold_corners(run)
    plt = pyplot()
    fig, (left, middle, right) = plt.subplots(1, 3, figsize=(7.5, 2.9))
    for corner in [name for name in CORNERS if name in corners]:
        parameters, figures, folder = corners[corner]
        temp = parameters["temp"] + {"ss": -4, "ff": 4}.get(corner[:2], 0)
        vpp = (figure(figures, "xin_vpp_min", folder)[0], figure(figures, "xin_vpp_max", folder)[0])
        duty = figure(figures, "duty_pct", folder)
        duty = (min(duty), max(duty))
        colour = COLOURS.get(corner, "0.5")
        middle.plot([temp, temp], vpp, "-", color=colour, lw=3)
        right.plot([temp, temp], duty, "-", color=colour, lw=3)
        print(f"{corner}: XIN {vpp[0]:.3f} to {vpp[1]:.3f} Vpp, duty {duty[0]:.1f} to {duty[1]:.1f}%")

        columns, kick = hold_waveform(folder)
        time, swing = envelope(columns["time"], columns["v(xin)"], columns["v(xout)"], kick)
        step = max(1, len(time) // 400)
        left.plot(1e6 * time[::step], swing[::step], color=colour, lw=0.8, label=f"{corner}, {parameters.get('vdd', float('nan')):g} V")
    for axis, low, high in ((left, 0.5, 1.0), (middle, 0.5, 1.0), (right, 45, 55)):
        axis.axhline(low, color="tab:red", lw=0.8, ls="--")
        axis.axhline(high, color="tab:red", lw=0.8, ls="--")
    left.set_xlabel("time (us)")
    left.set_ylabel("XIN (Vpp)")
    left.legend(fontsize=6, loc="lower right")
    middle.set_xlabel("temperature (C)")
    middle.set_ylabel("XIN over 300 cycles (Vpp)")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("CLK_OUT duty cycle (%)")
    for axis in (middle, right):
        axis.set_xticks([0, 27, 100])
        axis.set_xlim(-10, 110)
    save(plt, fig, args.out, f"settle, whole circuit, every leaf extracted, run {run.label()}")


def clamp_points(run, bench):
    rows = []
    for folder, parameters in run.points(bench):
        figures = read_figures(folder / "post.log")
        rows.append((parameters, figure(figures, "vpad_end_v", folder)[0], figure(figures, "ipad_end_a", folder)[0],
                     figure(figures, "vpad_peak_v", folder)[0]))
    return rows


def clamp_command(args):
    clamp, diodes, static = Run(args.clamp), Run(args.diodes), Run(args.dc)
    clamp_rows = clamp_points(clamp, "ds_clampiv")
    diode_rows = [row for row in clamp_points(diodes, "ds_diodeiv") if row[0].get("pairs") == args.pairs]
    if not diode_rows:
        raise MeasureError(f"no ds_diodeiv run with {args.pairs:g} pairs")
    dc_rows = [(parameters, read_dc_points(folder / "run.log")) for folder, parameters in static.points("ds_clampdc")]
    corners = sorted({row[0]["corner"] for row in clamp_rows + diode_rows + dc_rows})

    plt = pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    cases = [("running", [row for row in clamp_rows if row[0].get("powered") == 1], "tab:blue", "o-"),
             ("unpowered", [row for row in clamp_rows if row[0].get("powered") == 0], "tab:green", "x--"),
             (f"{args.pairs:g} kit diode pairs, running", diode_rows, "tab:gray", "s-")]
    for name, rows, colour, style in cases:
        if not rows:
            raise MeasureError(f"no pulse runs for the {name} case")
        for sign in (1, -1):
            points = sorted(((row[1], row[2]) for row in rows if sign * row[2] > 0), key=lambda point: abs(point[1]))
            if len(points) < 2:
                raise MeasureError(f"{name}: fewer than two pulse points of sign {sign:+d}")
            left.plot([point[0] for point in points], [point[1] for point in points], style, ms=3, lw=0.9, color=colour,
                      mfc="none", label=f"{name}, pulse" if sign > 0 else None)
            right.semilogy([point[0] for point in points], [abs(point[1]) for point in points], style, ms=3, lw=0.9,
                           color=colour, mfc="none")
            polarity = "positive" if sign > 0 else "negative"
            trigger = trigger_point(points)
            print(f"{name}, pulse, {polarity}: " + (f"trigger at {trigger[0]:.3f} V, {1e3 * trigger[1]:.3f} mA"
                                                    if trigger else "no snapback in the swept range"))
            print(f"{name}, pulse, {polarity}: {voltage_at_current(points, sign * 1.0):.3f} V at {sign:+d} A")
    for parameters, points in dc_rows:
        name = "running" if parameters.get("powered") == 1 else "unpowered"
        colour = "tab:blue" if name == "running" else "tab:green"
        for sign in (1, -1):
            chosen = sorted((point for point in points if sign * point[1] > 0), key=lambda point: abs(point[1]))
            right.semilogy([point[0] for point in chosen], [abs(point[1]) for point in chosen], ":", lw=1.2, color=colour,
                           label=f"{name}, DC" if sign > 0 else None)
            trigger = trigger_point(chosen)
            polarity = "positive" if sign > 0 else "negative"
            if trigger:
                right.plot(trigger[0], abs(trigger[1]), "*", ms=9, color=colour)
                print(f"{name}, DC, {polarity}: trigger at {trigger[0]:.3f} V, {1e3 * trigger[1]:.3f} mA")
            else:
                print(f"{name}, DC, {polarity}: no snapback in the swept range")
    for axis in (left, right):
        axis.axvline(3.2, color="tab:green", lw=0.8, ls=":", label="(n + 1) x 0.8 V, n = 3" if axis is right else None)
        axis.axvline(3.6, color="tab:red", lw=0.8, ls="--", label="row 6 limit, 3.6 V" if axis is left else None)
        axis.axvline(-3.6, color="tab:red", lw=0.8, ls="--")
        axis.set_xlabel("pad voltage to the macro's VSS (V)")
    left.set_ylabel("pad current at 80 to 95% of the pulse (A)")
    right.set_ylabel("pad current magnitude (A)")
    right.set_ylim(1e-9, 2)
    left.legend(fontsize=6, loc="upper left")
    right.legend(fontsize=6, loc="lower left")
    save(plt, fig, args.out, f"runs {clamp.label()}, {diodes.label()}, {static.label()}, {', '.join(corners)}, "
         "extracted clamp leaf with the SCR model")


def model_runs(spec):
    run = Run(spec)
    files = sorted((run.path / "spec" / "model").glob("*/model.json"))
    if not files:
        raise MeasureError(f"{run.path / 'spec' / 'model'}: no model.json")
    models = {}
    for path in files:
        model = read_model(path)
        if model["corner"] in models:
            raise MeasureError(f"{path}: a second model.json for {model['corner']}")
        models[model["corner"]] = model
    return run, models


def startup_command(args):
    run, models = model_runs(args.model)
    hold = Run(args.hold) if args.hold else None
    holds = hold_corners(hold) if hold else {}
    plt = pyplot()
    if holds:
        fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    else:
        fig, left = plt.subplots(figsize=(5.2, 3.2))
    notes = []
    span = None
    for corner in [name for name in CORNERS if name in models]:
        startup = models[corner]["startup"]
        colour = COLOURS[corner]
        time = numpy.array(startup["t_us"])
        left.semilogy(time * 1e-3, startup["xin_vpp"], color=colour, lw=0.9, label=corner)
        left.plot(startup["t_ready_us"] * 1e-3, numpy.interp(startup["t_ready_us"], time, startup["xin_vpp"]), "v", color=colour, ms=4)
        print(f"{corner}: READY at {startup['t_ready_us']:.1f} us by the model")
        if corner not in holds:
            continue

        # Place the hold run on the model's time axis, then show both from its kick
        parameters, figures, folder = holds[corner]
        columns, kick = hold_waveform(folder)
        hold_time, hold_vpp = envelope(columns["time"], columns["v(xin)"], columns["v(xout)"], kick)
        ready = measure.crossings(columns["time"], columns["v(ready)"], parameters["vdd"] / 2)
        shift, how = align_hold(models[corner], hold_time, hold_vpp, ready[0] if len(ready) else None)
        notes.append(f"{corner} {how}")
        origin = 1e6 * (kick + shift)
        right.plot(time - origin, startup["xin_vpp"], color=colour, lw=0.9)
        right.plot(1e6 * (hold_time + shift) - origin, hold_vpp, color=colour, lw=0.9, ls="--")
        span = 1e6 * (hold_time[-1] - kick)
        if len(ready):
            right.axvline(1e6 * (ready[0] - kick), color=colour, lw=0.6, ls=":")
    left.set_xlabel("time from EN (ms)")
    left.set_ylabel("XIN (Vpp)")
    left.legend(fontsize=6, loc="lower right")
    note = f"model run {run.label()}"
    if holds:
        if span is not None:
            right.set_xlim(-20, span)
        right.set_xlabel("time from the hold run's kick (us)")
        right.set_ylabel("XIN (Vpp), model solid, hold dashed")
        note += f", hold run {hold.label()} aligned {'; '.join(notes) if notes else 'nowhere (no common corner)'}"
    save(plt, fig, args.out, note)


def pulling_command(args):
    run, models = model_runs(args.model)
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(5.2, 3.4))
    for corner in [name for name in CORNERS if name in models]:
        pulling = models[corner]["pulling"]
        colour = COLOURS[corner]
        # Draw the shift from the unloaded pad, since the marks are costs
        shift = [value - pulling["ppm"][0] for value in pulling["ppm"]]
        axis.plot(pulling["cpad_ff"], shift, color=colour, lw=0.9,
                  label=f"{corner}, {pulling['ppm_per_ff']:.3g} ppm/fF, {pulling['ppm'][0]:+.1f} ppm unloaded")
        axis.plot(pulling["clamp_ff"], pulling["clamp_ppm"], "o", color=colour, ms=5)
        axis.plot(pulling["diodes_ff"], pulling["diodes_ppm"], "s", color=colour, ms=5, mfc="none")
    axis.plot([], [], "o", color="0.3", label="SCR clamp")
    axis.plot([], [], "s", color="0.3", mfc="none", label="kit dual diodes")
    axis.set_xlabel("added capacitance per pad (fF)")
    axis.set_ylabel("frequency shift (ppm)")
    axis.legend(fontsize=6)
    save(plt, fig, args.out, f"model run {run.label()}")


def phase_noise_command(args):
    run, models = model_runs(args.model)
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(5.2, 3.4))
    for corner in [name for name in CORNERS if name in models]:
        noise = models[corner]["phase_noise"]
        axis.semilogx(noise["offset_hz"], noise["dbc_hz"], color=COLOURS[corner], lw=0.9,
                      label=f"{corner}, {noise['at_10k_dbc_hz']:.1f} dBc/Hz at 10 kHz")
    axis.axhline(-140, color="tab:red", lw=0.8, ls="--", label="stretch row, -140 dBc/Hz at 10 kHz")
    axis.axvline(1e4, color="0.5", lw=0.6, ls=":")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise estimate (dBc/Hz)")
    axis.set_title("estimate from .noise at the operating point", fontsize=8)
    axis.legend(fontsize=6)
    save(plt, fig, args.out, f"model run {run.label()}")


def main(argv):
    parser = argparse.ArgumentParser(description="Cobtrel datasheet curves")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = "run folder of signoff sim, with stamp.txt or given as FOLDER@REVISION"

    command = commands.add_parser("pulse", help="print the pulse-end figures of one pulse run")
    command.add_argument("file")
    command.set_defaults(func=pulse_command)

    command = commands.add_parser("negres", help="negative resistance against core current")
    command.add_argument("run", help=runs)
    command.add_argument("out")
    command.set_defaults(func=negres_command)

    command = commands.add_parser("hold", help="XIN amplitude and duty cycle of the long hold runs")
    command.add_argument("run", help=runs)
    command.add_argument("out")
    command.set_defaults(func=hold_command)

    command = commands.add_parser("clamp", help="pulse I-V of the clamp and the kit diodes")
    command.add_argument("clamp", help=runs)
    command.add_argument("diodes", help=runs)
    command.add_argument("dc", help=runs)
    command.add_argument("out")
    command.add_argument("--pairs", type=float, default=6)
    command.set_defaults(func=clamp_command)

    command = commands.add_parser("startup", help="start-up envelope of the model with the hold run")
    command.add_argument("model", help=runs)
    command.add_argument("out")
    command.add_argument("--hold", help=runs)
    command.set_defaults(func=startup_command)

    for name, func in (("pulling", pulling_command), ("phase-noise", phase_noise_command)):
        command = commands.add_parser(name)
        command.add_argument("model", help=runs)
        command.add_argument("out")
        command.set_defaults(func=func)

    args = parser.parse_args(argv[1:])
    args.func(args)


if __name__ == "__main__":
    measure.run_command(main, "datasheet")
