"""Cobtrel amplitude loop at one corner"""

import json
import math
import os
import sys

import numpy as np

from . import equations as eq
from .crystal import read_board
from .describing import port_fundamentals
from .detector import balance_amplitude, read_detector
from .port import F_NOMINAL
from .spice import Environment, SimulationError, read_table

DETECTOR = {"vpp_from": 0.3, "vpp_to": 1.1, "tfrom": 0.4e-6, "tramp": 2.4e-6, "tstop": 2.8e-6}
DRIVE_WINDOW = (0.6e-6, 1.2e-6)

# Describing-function runs around a guessed operating point, as factors of
# its amplitude and current, taken twice: around the set point, then around
# the first estimate of the held point
GRID = ((0.9, 0.85), (1.1, 0.85), (1.0, 1.15))
PASSES = 2

# Small step of the envelope at the operating point
STEP = {"vpp_step_fraction": 0.03, "tjump": 1.0e-6, "tdwell": 0.6e-6, "tstop": 2.2e-6}

# XIN volts per motional ampere for the first drive guess: 1 / (omega C)
# with C1 = C2 = 16 pF and C0 = 2 pF, refined after the first run
XIN_PER_AMPERE = 318.0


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


def main():
    env = Environment()
    crystal = read_board()
    Lm, Rm = crystal["Lm"], crystal["Rm"]
    result = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
    # XIN reaches the detector through a coupling capacitor, so its DC level
    # matters only to the core's gate clamp on the same node
    xin_dc = 0.35

    # Detector and steering against the XIN amplitude
    env.run("loop_detector.spice", {"xin_dc": xin_dc, "vpp_step": 0, "tjump": 1.0, "tdwell": 1e-6,
                                    "tstep": "400p", **DETECTOR})
    detector = read_detector(env.folder / "detector.dat", F_NOMINAL, DETECTOR["tfrom"])
    late = detector["late"] & (detector["vpp"] > DETECTOR["vpp_from"] + 0.05)
    vpp, hold, icore = detector["vpp"][late], detector["hold"][late], detector["icore"][late]
    full = float(np.median(detector["icore"][detector["time"] < DETECTOR["tfrom"]]))
    set_vpp = balance_amplitude(vpp, icore, full)

    def slope(y, at, width=0.05):
        near = np.abs(vpp - at) <= width
        if np.count_nonzero(near) < 3:
            raise SimulationError("too few detector cycles near the operating amplitude")
        return float(np.polyfit(vpp[near], y[near], 1)[0])

    # Core's negative resistance around the set point, then around the held point
    steer_slope = slope(icore, set_vpp)
    A0, I0 = set_vpp, float(np.interp(set_vpp, vpp, icore))
    amplitudes, currents, rnegs = [], [], []
    scale = XIN_PER_AMPERE
    for _ in range(PASSES):
        grid = []
        for amplitude_factor, current_factor in GRID:
            drive = 0.5 * A0 * amplitude_factor / scale
            reference = I0 * current_factor
            env.run("loop_describing.spice", {"idrive": drive, "icore_ref": reference,
                                              "tstop": DRIVE_WINDOW[1], "tstep": "400p"})
            amplitude, Zc = port_fundamentals(env.folder / "describing.dat", F_NOMINAL, drive, *DRIVE_WINDOW)
            scale = 0.5 * amplitude / drive
            progress(f"  ICORE {reference * 1e6:.1f} uA, XIN {amplitude:.3f} Vpp: {-Zc.real:.1f} Ohm negative")
            grid.append((amplitude, reference, -Zc.real))
        amplitudes += [point[0] for point in grid]
        currents += [point[1] for point in grid]
        rnegs += [point[2] for point in grid]
        center, r0, rA, rI = fit_plane(*zip(*grid))

        # Operating point where the steering meets the envelope's balance
        A0, I0 = operating_point(center, r0, rA, rI, float(np.interp(center[0], vpp, icore)), steer_slope, Rm)
        steer_slope = slope(icore, A0)
        progress(f"  held point {A0:.3f} Vpp at {I0 * 1e6:.1f} uA")
    k_det = slope(hold, A0)
    g_steer = -slope(icore, A0) / k_det

    # Hold capacitor's pole from a small step of the envelope at A0
    step = STEP["vpp_step_fraction"] * A0
    env.run("loop_detector.spice", {"xin_dc": xin_dc, "vpp_from": A0, "vpp_to": A0, "tfrom": 0.0, "tramp": 1e-6,
                                    "vpp_step": step, "tjump": STEP["tjump"], "tdwell": STEP["tdwell"],
                                    "tstop": STEP["tstop"], "tstep": "200p"})
    names_time, raw = _raw_hold(env.folder / "detector.dat")
    tau_up = step_time_constant(raw[:, 0], raw[:, 1], STEP["tjump"], STEP["tjump"] + STEP["tdwell"])
    tau_down = step_time_constant(raw[:, 0], raw[:, 1], STEP["tjump"] + STEP["tdwell"], STEP["tstop"])
    tau_hold = max(tau_up, tau_down, 1.0 / F_NOMINAL)
    p_hold = 1.0 / tau_hold

    # Envelope pole and loop gain
    if rA >= 0:
        raise ArithmeticError(f"the core's negative resistance rises with amplitude ({rA:.1f} Ohm/Vpp)")
    p_env = A0 * (-rA) / (2 * Lm)
    L0 = k_det * g_steer * rI / (-rA)
    omega_c = eq.crossover(L0, p_env, p_hold)
    margin = eq.phase_margin(L0, p_env, p_hold)

    figure("set_vpp", set_vpp)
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

    result.update({
        "set_vpp": set_vpp, "a0_vpp": A0, "icore0_a": I0,
        "gains": {"detector_v_per_vpp": k_det, "steer_a_per_v": g_steer, "drneg_dicore_ohm_per_a": rI,
                  "drneg_da_ohm_per_vpp": rA, "loop_gain_dc": L0},
        "poles": {"envelope_rad_s": p_env, "hold_rad_s": p_hold, "hold_tau_up_s": tau_up, "hold_tau_down_s": tau_down},
        "crossover_rad_s": omega_c, "phase_margin_deg": margin,
        "describing": {"xin_vpp": amplitudes, "icore_a": currents, "rneg_ohm": rnegs},
    })
    (env.folder / "loop.json").write_text(json.dumps(result, indent=1, default=float))
    progress(f"wrote {env.folder / 'loop.json'}")


def _raw_hold(path):
    names, data = read_table(path, 8)
    return names, data[:, [0, 2]]


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ArithmeticError, ValueError, OSError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
