"""Cobtrel amplitude loop at one corner"""

import json
import math
import os
import sys

import numpy as np

from . import equations as eq
from .crystal import read_board
from .describing import final_level, gap_gain, port_fundamentals, window_means
from .detector import balance_amplitude, full_current, ramp_lag, read_detector
from .port import F_NOMINAL
from .spice import Environment, SimulationError, read_table

# Detector run: the envelope held, ramped at 13 mV a cycle, then held again
# for 15 cycles, where HOLD settles within 10
DETECTOR = {"vpp_from": 0.3, "vpp_to": 1.3, "tfrom": 0.4e-6, "tramp": 3.0e-6, "tstop": 4.0e-6}
PLATEAU_SETTLED = 0.4e-6

# Describing-function runs around a guessed operating point, as factors of
# its amplitude and current
GRID = ((0.9, 0.85), (1.1, 0.85), (1.0, 1.15))

# First pass, read before the pads' DC has settled, only to find a first
# crossing with the steering curve
LOCATOR_WINDOW = (0.6e-6, 1.2e-6)

# Second settled point along the steering curve at least this fraction of
# the amplitude from the first, so that the secant between them is well
# conditioned
MIN_STEP = 0.03

# Second pass with the pads' DC settled. A lead run from the operating point
# gives a first guess of the settled pad levels; later runs start there
# through .ic and correct the start by their gap, the early level less the
# level that three windows head for. A run counts as settled once the
# correction that its gap calls for is within the tolerance on both pads.
SETTLING = {"lead": 1.68e-6, "run": 1.36e-6, "start": 0.4e-6, "width": 0.32e-6,
            "tolerance": 1e-3, "attempts": 5}

# Gap per volt of start assumed before two runs have measured it: the
# smallest seen, so that a first run is not taken as settled too early
GAIN_FLOOR = 0.1

# Small step of the envelope at the operating point
STEP = {"vpp_step_fraction": 0.03, "tjump": 1.0e-6, "tdwell": 0.6e-6, "tstop": 2.2e-6}

# XIN volts per motional ampere for the first drive guess: 1 / (omega C)
# with C1 = C2 = 16 pF and C0 = 2 pF, refined after the first run
XIN_PER_AMPERE = 318.0

# XIN reaches the detector through a coupling capacitor, so its DC level
# matters only to the core's gate clamp on the same node
XIN_DC = 0.35


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def fit_plane(amplitude, current, rneg):
    """Rneg = r0 + rA (A - A_mean) + rI (I - I_mean), least squares."""
    amplitude, current, rneg = map(np.asarray, (amplitude, current, rneg))
    center = amplitude.mean(), current.mean()
    matrix = np.column_stack([np.ones_like(amplitude), amplitude - center[0], current - center[1]])
    if np.linalg.matrix_rank(matrix) < 3:
        raise SimulationError("describing-function points do not span amplitude and current")
    (r0, rA, rI), *_ = np.linalg.lstsq(matrix, rneg, rcond=None)
    return center, r0, rA, rI


def operating_point(center, r0, rA, rI, steer_at, steer_slope, Rm):
    """A0 where the plane meets Rm along the steering line I = steer_at + steer_slope (A - A_mean)."""
    denominator = rA + rI * steer_slope
    if denominator == 0:
        raise ArithmeticError("no operating point: the envelope and the steering do not cross")
    shift = (Rm - r0 - rI * (steer_at - center[1])) / denominator
    return center[0] + shift, steer_at + steer_slope * shift


def steering_line(vpp, icore, at, width=0.05):
    """ICORE current and its slope at amplitude at, from a parabola through the detector cycles within width."""
    near = np.abs(vpp - at) <= width
    if np.count_nonzero(near) < 4:
        raise SimulationError(f"too few detector cycles near {at:.3f} Vpp")
    curve = np.polyfit(vpp[near] - at, icore[near], 2)
    return float(curve[2]), float(curve[1])


def held_on_steering(plane, vpp, icore, Rm, start, iterations=4):
    """Held point where the plane meets Rm along the steering, the line taken again at each estimate."""
    center, r0, rA, rI = plane
    amplitude = start
    for _ in range(iterations):
        current, slope = steering_line(vpp, icore, amplitude)
        amplitude, _ = operating_point(center, r0, rA, rI, current + slope * (center[0] - amplitude), slope, Rm)
    return amplitude, steering_line(vpp, icore, amplitude)[0]


def step_time_constant(time, hold, t_step, t_end):
    """Time for HOLD to cover 63% of its change after a step at t_step."""
    before = hold[(time < t_step) & (time > t_step - 0.2e-6)]
    after_window = (time > t_step) & (time < t_end)
    settled = hold[(time > t_end - 0.1e-6) & (time < t_end)]
    if before.size == 0 or settled.size == 0:
        raise SimulationError("step run too short")
    start, final = before.mean(), settled.mean()
    change = final - start
    if abs(change) < 1e-4:
        raise SimulationError("HOLD did not follow the step")
    progress_ = (hold[after_window] - start) / change
    crossed = np.flatnonzero(progress_ >= 1 - math.exp(-1))
    if crossed.size == 0:
        raise SimulationError("HOLD never reached 63% of its step")
    return float(time[after_window][crossed[0]] - t_step)


def core_share(icore, full):
    """The core's share of the steering tail, in percent."""
    return 100.0 * icore / full


def steering(env, xin_dc=XIN_DC):
    """Steady steering curve, full current, set point and AMP_REG's share from a ramped XIN amplitude.

    HOLD trails the ramp by a fixed amplitude, which the plateau measures,
    so each cycle's HOLD and ICORE belong to its envelope less that lag.
    ICORE follows HOLD at once, so AMP_REG's share needs no correction.
    """
    env.run("loop_detector.spice", {"xin_dc": xin_dc, "vpp_step": 0, "tjump": 1.0, "tdwell": 1e-6,
                                    "tstep": "400p", **DETECTOR})
    detector = read_detector(env.folder / "detector.dat", F_NOMINAL, DETECTOR["tfrom"])
    ramp_end = DETECTOR["tfrom"] + DETECTOR["tramp"]
    lag = ramp_lag(detector["vpp"], detector["hold"], detector["time"], ramp_end, ramp_end + PLATEAU_SETTLED)
    ramp = detector["late"] & (detector["time"] < ramp_end) & (detector["vpp"] > DETECTOR["vpp_from"] + 0.05)
    full = full_current(detector, DETECTOR["tfrom"])
    vpp, icore = detector["vpp"][ramp] - lag, detector["icore"][ramp]
    return {"detector": detector, "vpp": vpp, "icore": icore, "hold": detector["hold"][ramp], "full": full,
            "lag_vpp": lag, "set_vpp": balance_amplitude(vpp, icore, full),
            "amp_reg_share_pct": core_share(detector["amp_reg_icore"], full)}


def _pad_levels(path, count):
    names, data = read_table(path, 3)
    time = data[:, 0]
    return [window_means(time, data[:, column], SETTLING["start"], SETTLING["width"], count) for column in (1, 2)]


def settled_point(env, drive, reference, memory):
    """XIN amplitude, port impedance, pad starts and run count of a describing point with the pads' DC settled.

    memory carries, from one point to the next, the gap's gain alpha and how
    far the settled start lay from the lead run's guess.
    """
    path = env.folder / "describing.dat"
    base = {"idrive": drive, "icore_ref": reference, "tstep": "400p"}

    # Guess the settled levels from a lead run that starts at the operating point
    env.run("loop_describing.spice", {**base, "tstop": SETTLING["lead"]})
    guess = []
    for levels in _pad_levels(path, 4):
        try:
            guess.append(final_level(levels[1:]))
        except SimulationError:
            guess.append(float(levels[-1]))
    start = list(np.add(guess, memory.get("offset", (0.0, 0.0))))

    # Start near the guess, then correct it by what each run still drifts
    starts, gaps = [], []
    alpha = memory.get("alpha")
    for attempt in range(SETTLING["attempts"]):
        ic = f".ic v(xin)={start[0]:.6f} v(xout)={start[1]:.6f}"
        env.run("loop_describing.spice", {**base, "tstop": SETTLING["run"]}, lines=[ic])
        gap = []
        for levels in _pad_levels(path, 3):
            try:
                gap.append(float(levels[0]) - final_level(levels))
            except SimulationError:
                gap.append(float(levels[0] - levels[-1]))
        starts.append(start)
        gaps.append(gap)
        alpha = gap_gain(starts, gaps) or alpha
        correction = np.divide(gap, alpha or GAIN_FLOOR)
        progress(f"    started at {start[0]:.4f} and {start[1]:.4f} V, {1e3 * gap[0]:+.2f} and {1e3 * gap[1]:+.2f} mV to go")
        if np.max(np.abs(correction)) <= SETTLING["tolerance"]:
            amplitude, Zc = port_fundamentals(path, F_NOMINAL, drive, SETTLING["start"], SETTLING["run"], cosine=True)
            memory["offset"] = tuple(np.subtract(start, guess))
            if alpha:
                memory["alpha"] = alpha
            return amplitude, Zc, start, attempt + 1
        start = list(np.subtract(start, np.divide(gap, alpha or 1.0)))
    raise SimulationError(f"the pads' DC did not settle in {SETTLING['attempts']} runs "
                          f"(ICORE {reference * 1e6:.1f} uA, drive {drive * 1e3:.3f} mA, gaps {gap})")


def on_steering(point, rI, vpp, icore):
    """A describing point's Rneg carried along ICORE to the steering curve at its own amplitude."""
    amplitude, current, rneg = point
    return rneg + rI * (steering_line(vpp, icore, amplitude)[0] - current)


def secant_crossing(first, second, Rm):
    """Amplitude at which Rneg, straight between two (amplitude, Rneg) points, equals Rm."""
    (a1, r1), (a2, r2) = first, second
    if r1 == r2 or a1 == a2:
        raise ArithmeticError("the two settled points do not bracket a slope of Rneg")
    return a1 + (Rm - r1) * (a2 - a1) / (r2 - r1)


def local_slopes(A0, along, curve_slope, point, curve_current, Rm):
    """dR/dA and dR/dI at the held point A0, from Rneg's slope along the steering curve and one point off it.

    Along the curve Rneg is Rm + along (A - A0), and ICORE is
    curve_current(A) with slope curve_slope at A0.
    """
    amplitude, current, rneg = point
    offset = current - curve_current(amplitude)
    if offset == 0:
        raise ArithmeticError("the point off the steering curve lies on it")
    rI = (rneg - Rm - along * (amplitude - A0)) / offset
    return along - rI * curve_slope, rI


def held_point(env, steer, Rm, slopes=True):
    """Held amplitude and core current from settled describing points on the steering curve.

    With slopes, a third settled point off the curve gives the plane of Rneg
    in amplitude and current for the loop gain.
    """
    vpp, icore = steer["vpp"], steer["icore"]
    path = env.folder / "describing.dat"
    A, I = steer["set_vpp"], steering_line(vpp, icore, steer["set_vpp"])[0]
    scale = XIN_PER_AMPERE

    # Find a first crossing, read before the pads settle
    grid = []
    for amplitude_factor, current_factor in GRID:
        drive = 0.5 * A * amplitude_factor / scale
        reference = I * current_factor
        env.run("loop_describing.spice", {"idrive": drive, "icore_ref": reference,
                                          "tstop": LOCATOR_WINDOW[1], "tstep": "400p"})
        amplitude, Zc = port_fundamentals(path, F_NOMINAL, drive, *LOCATOR_WINDOW, cosine=True)
        scale = 0.5 * amplitude / drive
        progress(f"  ICORE {reference * 1e6:.1f} uA, XIN {amplitude:.3f} Vpp: {-Zc.real:.1f} Ohm negative, pads moving")
        grid.append((amplitude, reference, -Zc.real))
    located = fit_plane(*zip(*grid))
    A, I = held_on_steering(located, vpp, icore, Rm, A)
    progress(f"  first crossing {A:.3f} Vpp at {I * 1e6:.1f} uA")

    memory, points = {}, []

    def settle(target, reference):
        nonlocal scale
        drive = 0.5 * target / scale
        amplitude, Zc, start, attempts = settled_point(env, drive, reference, memory)
        scale = 0.5 * amplitude / drive
        progress(f"  ICORE {reference * 1e6:.1f} uA, XIN {amplitude:.3f} Vpp: {-Zc.real:.1f} Ohm negative, "
                 f"pads settled from {start[0]:.4f} and {start[1]:.4f} V after {attempts + 1} runs")
        points.append((amplitude, reference, -Zc.real))
        return points[-1]

    # Two settled points on the steering curve, the second where the located
    # plane's slope along the curve puts the crossing, and a secant between them
    rI = located[3]
    first = settle(A, I)
    current, curve_slope = steering_line(vpp, icore, first[0])
    slope = located[2] + rI * curve_slope
    if not slope < 0:
        raise ArithmeticError(f"Rneg does not fall along the steering curve ({slope:.1f} Ohm/Vpp)")
    step = (Rm - on_steering(first, rI, vpp, icore)) / slope
    step = math.copysign(max(abs(step), MIN_STEP * first[0]), step)
    second = settle(first[0] + step, steering_line(vpp, icore, first[0] + step)[0])
    line = [(point[0], on_steering(point, rI, vpp, icore)) for point in (first, second)]
    A0 = secant_crossing(*line, Rm)
    I0, curve_slope = steering_line(vpp, icore, A0)
    progress(f"  held point {A0:.3f} Vpp at {I0 * 1e6:.1f} uA")

    # A third point off the curve, at the held amplitude, for the slopes
    plane = None
    if slopes:
        along = (line[1][1] - line[0][1]) / (line[1][0] - line[0][0])
        rA, rI = local_slopes(A0, along, curve_slope, settle(A0, I0 * GRID[2][1]),
                              lambda amplitude: steering_line(vpp, icore, amplitude)[0], Rm)
        plane = ((A0, I0), Rm, rA, rI)
    return {"a0_vpp": A0, "icore0_a": I0, "plane": plane, "located_vpp": A, "points": points, "located": grid}


def hold_pole(env, A0):
    """Hold capacitor's pole from a small step of the envelope at A0."""
    step = STEP["vpp_step_fraction"] * A0
    env.run("loop_detector.spice", {"xin_dc": XIN_DC, "vpp_from": A0, "vpp_to": A0, "tfrom": 0.0, "tramp": 1e-6,
                                    "vpp_step": step, "tjump": STEP["tjump"], "tdwell": STEP["tdwell"],
                                    "tstop": STEP["tstop"], "tstep": "200p"})
    names, data = read_table(env.folder / "detector.dat", 8)
    time, hold = data[:, 0], data[:, 2]
    tau_up = step_time_constant(time, hold, STEP["tjump"], STEP["tjump"] + STEP["tdwell"])
    tau_down = step_time_constant(time, hold, STEP["tjump"] + STEP["tdwell"], STEP["tstop"])
    return 1.0 / max(tau_up, tau_down, 1.0 / F_NOMINAL), tau_up, tau_down


def settled_figures(steer, held):
    """Settled amplitude, the core's share there, AMP_REG's share and their margin."""
    share = core_share(held["icore0_a"], steer["full"])
    return {"settled_vpp": held["a0_vpp"], "settled_share_pct": share,
            "amp_reg_share_pct": steer["amp_reg_share_pct"],
            "share_margin_pct": steer["amp_reg_share_pct"] - share}


def main(argv):
    if argv[1:] not in ([], ["settled"]):
        raise ValueError("usage: python3 -m model.loop [settled]")
    env = Environment()
    crystal = read_board()
    Lm, Rm = crystal["Lm"], crystal["Rm"]
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", "")}

    steer = steering(env)
    held = held_point(env, steer, Rm, slopes=argv[1:] != ["settled"])
    settled = settled_figures(steer, held)
    figure("set_vpp", steer["set_vpp"])
    figure("detector_lag_mvpp", 1e3 * steer["lag_vpp"])
    for name, value in settled.items():
        figure(name, value)
    result.update({"set_vpp": steer["set_vpp"], "full_current_a": steer["full"], **settled,
                   "a0_vpp": held["a0_vpp"], "icore0_a": held["icore0_a"], "located_vpp": held["located_vpp"],
                   "describing": dict(zip(("xin_vpp", "icore_a", "rneg_ohm"), map(list, zip(*held["points"]))))})
    if argv[1:] == ["settled"]:
        figure("cpu_s", env.cpu_seconds)
        (env.folder / "settled.json").write_text(json.dumps(result, indent=1, default=float))
        progress(f"wrote {env.folder / 'settled.json'}")
        return

    # Gains at the held point
    vpp, icore, hold = steer["vpp"], steer["icore"], steer["hold"]
    A0, I0 = held["a0_vpp"], held["icore0_a"]
    center, r0, rA, rI = held["plane"]
    k_det = steering_line(vpp, hold, A0)[1]
    g_steer = -steering_line(vpp, icore, A0)[1] / k_det
    p_hold, tau_up, tau_down = hold_pole(env, A0)

    # Envelope pole and loop gain
    if rA >= 0:
        raise ArithmeticError(f"the core's negative resistance rises with amplitude ({rA:.1f} Ohm/Vpp)")
    p_env = A0 * (-rA) / (2 * Lm)
    L0 = k_det * g_steer * rI / (-rA)
    omega_c = eq.crossover(L0, p_env, p_hold)
    margin = eq.phase_margin(L0, p_env, p_hold)

    figure("a0_vpp", A0)
    figure("icore0_ua", 1e6 * I0)
    figure("detector_gain", k_det)
    figure("steer_us", 1e6 * g_steer)
    figure("drneg_dicore_ohm_per_ua", 1e-6 * rI)
    figure("drneg_da_ohm_per_vpp", rA)
    figure("envelope_pole_krad", 1e-3 * p_env)
    figure("hold_pole_krad", 1e-3 * p_hold)
    figure("loop_gain_dc", L0)
    if omega_c is not None:
        figure("crossover_krad", 1e-3 * omega_c)
    else:
        print("loop gain stays below one at every frequency", flush=True)
    figure("phase_margin_deg", margin)
    figure("cpu_s", env.cpu_seconds)

    result.update({
        "gains": {"detector_v_per_vpp": k_det, "steer_a_per_v": g_steer, "drneg_dicore_ohm_per_a": rI,
                  "drneg_da_ohm_per_vpp": rA, "loop_gain_dc": L0},
        "poles": {"envelope_rad_s": p_env, "hold_rad_s": p_hold, "hold_tau_up_s": tau_up, "hold_tau_down_s": tau_down},
        "crossover_rad_s": omega_c, "phase_margin_deg": margin,
    })
    (env.folder / "loop.json").write_text(json.dumps(result, indent=1, default=float))
    progress(f"wrote {env.folder / 'loop.json'}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimulationError, ArithmeticError, ValueError, OSError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
