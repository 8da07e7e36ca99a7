"""Cobtrel oscillator model at one corner"""

import json
import math
import os
import sys

import numpy as np

from . import equations as eq
from . import loop
from .crystal import read_board
from .describing import effective_gm, gm_of_amplitude, port_fundamentals
from .detector import balance_amplitude, full_current, regulated_amplitude
from .port import F_NOMINAL, read_noise, read_port, flicker_corner
from .spice import Environment, SimulationError, read_table

# Drive currents of the describing-function runs, in A
DRIVES = (0.2e-3, 0.6e-3, 1.0e-3, 1.4e-3, 1.8e-3)
DRIVE_RAMP = 200e-9
DRIVE_WINDOW = (0.6e-6, 1.2e-6)

# Sequencer: two flops of synchroniser on the flags, then the state and
# output registers, around the settle count of the product code
SYNC_CYCLES = 2
REGISTER_CYCLES = 2
SETTLE_CYCLES = int(os.environ.get("COBTREL_SETTLE_CYCLES", "4096"))

# Start-up that never reaches READY is reported at this horizon
START_HORIZON = 100e-3

PAD_SWEEP_FF = np.arange(0.0, 501.0, 50.0)
OFFSETS = np.geomspace(100.0, 1e6, 41)


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def describing_function(env, port, buffer_branches, omega):
    """Gm of the core at each drive, from runs without the clock buffer."""
    xin_df = port.xin + _negate(buffer_branches[0])
    xout_df = port.xout + _negate(buffer_branches[1])
    across_df = port.across + _negate(buffer_branches[2])
    Y1 = xin_df.g + 1j * omega * xin_df.c
    Y2 = xout_df.g + 1j * omega * xout_df.c
    Y3 = across_df.g + 1j * omega * across_df.c
    vpp, gm, rneg = [], [], []
    for current in DRIVES:
        env.run("model_describing.spice", {"idrive": current, "tstop": DRIVE_WINDOW[1], "tstep": "400p"})
        amplitude, Zc = port_fundamentals(env.folder / "describing.dat", F_NOMINAL, current, *DRIVE_WINDOW)
        progress(f"  drive {current * 1e3:.1f} mA: XIN {amplitude:.3f} Vpp, port {-Zc.real:.1f} Ohm negative")
        vpp.append(amplitude)
        gm.append(effective_gm(Zc, Y1, Y2, Y3))
        rneg.append(-Zc.real)
    return np.array(vpp), np.array(gm), np.array(rneg)


def _negate(branch):
    return type(branch)(-branch.g, -branch.c)


def main():
    env = Environment()
    crystal = read_board()
    Lm, Cm, Rm, C0 = crystal["Lm"], crystal["Cm"], crystal["Rm"], crystal["C0"]
    omega = 2 * math.pi * F_NOMINAL
    result = {"corner": os.environ.get("SIGNOFF_CORNER", "")}

    # Small-signal port and negative resistance
    printed = env.run("model_port.spice")
    if not {"xin_dc", "diodes_v_1a"} <= printed.keys():
        raise SimulationError("model_port printed no XIN level or diode voltage")
    small = read_port(env.folder, C0)
    port = small["port"]
    rneg_model = float(eq.negative_resistance(port.impedance(omega)))
    rneg_transistor = small["rneg_transistor"]
    error_pct = 100 * abs(rneg_model - rneg_transistor) / abs(rneg_transistor)
    figure("rneg_model_ohm", rneg_model)
    figure("rneg_transistor_ohm", rneg_transistor)
    figure("rneg_error_pct", error_pct)
    figure("gm_ms", 1e3 * port.gm.real)
    figure("c1_pf", 1e12 * port.xin.c)
    figure("c2_pf", 1e12 * port.xout.c)
    figure("c3_pf", 1e12 * port.across.c)
    result["rneg"] = {"model_ohm": rneg_model, "transistor_ohm": rneg_transistor, "error_pct": error_pct}
    result["parameters"] = {
        "gm_s": port.gm.real, "go_s": small["core"]["go"], "gf_s": small["core"]["gf"],
        "blocks": {name: {"xin_ff": 1e15 * b[0].c, "xout_ff": 1e15 * b[1].c, "across_ff": 1e15 * b[2].c}
                   for name, b in small["blocks"].items()},
    }

    # Describing function of the core
    vpp, gm_large, rneg_df = describing_function(env, port, small["blocks"]["buffer"], omega)
    gm_at = gm_of_amplitude(vpp, gm_large, port.gm)

    def rneg_of_vpp(amplitude):
        return float(eq.negative_resistance(port.impedance(omega, gm=gm_at(amplitude))))

    result["describing"] = {"xin_vpp": list(map(float, vpp)), "rneg_ohm": [rneg_of_vpp(a) for a in vpp],
                            "rneg_without_buffer_ohm": list(map(float, rneg_df))}

    # Detector flags and set point, read off the ramp as the flags see it
    steer = loop.steering(env, printed["xin_dc"])
    detector = steer["detector"]
    full = full_current(detector, loop.DETECTOR["tfrom"])
    set_vpp = balance_amplitude(detector["vpp"], detector["icore"], full)
    figure("amp_ok_vpp", detector["amp_ok_vpp"])
    figure("amp_reg_vpp", detector["amp_reg_vpp"])
    figure("set_vpp", set_vpp)

    # Start-up envelope from noise
    S_xin = read_noise(env.folder / "noise_xin.dat", F_NOMINAL)
    Q = eq.quality_factor(omega, Lm, Rm)
    noise_vpp = eq.noise_amplitude_vpp(S_xin, eq.noise_bandwidth(F_NOMINAL, Q))
    regulated_vpp = regulated_amplitude(detector["amp_ok_vpp"], detector["amp_reg_vpp"])
    figure("noise_uvpp", 1e6 * noise_vpp)
    figure("tau_start_us", 1e6 * eq.envelope_time_constant(rneg_model, Rm, Lm))
    stall_vpp = None
    try:
        time, amplitude = eq.envelope(noise_vpp, regulated_vpp, rneg_of_vpp, Rm, Lm)
        t_amp_ok = eq.time_at(time, amplitude, detector["amp_ok_vpp"])
        t_ready = time[-1] + (SYNC_CYCLES + SETTLE_CYCLES + REGISTER_CYCLES) / F_NOMINAL
    except ArithmeticError as stall:
        # Report a start-up that never completes at the horizon, a bound and not a time
        print(f"READY never rises because {stall}, so startup_ms gives the model's horizon", flush=True)
        stall_vpp = _stall_amplitude(noise_vpp, regulated_vpp, rneg_of_vpp, Rm)
        time, amplitude = eq.envelope(noise_vpp, stall_vpp, rneg_of_vpp, Rm, Lm)
        t_amp_ok = t_ready = START_HORIZON
    figure("t_amp_ok_ms", 1e3 * t_amp_ok)
    figure("startup_ms", 1e3 * min(t_ready, START_HORIZON))
    samples = np.linspace(0, len(time) - 1, 60).astype(int)
    result["startup"] = {"t_us": list(1e6 * time[samples]), "xin_vpp": list(amplitude[samples]),
                         "t_amp_ok_us": 1e6 * t_amp_ok, "t_ready_us": 1e6 * t_ready, "noise_vpp": noise_vpp,
                         "settle_cycles": SETTLE_CYCLES}

    # Frequency pulling by pad capacitance
    # Take the frequency at the held amplitude, where the loop holds Rneg at Rm
    gm_held = steady_gm(port, omega, gm_at(set_vpp), Rm)
    held = port.with_gm(gm_held)

    def frequency_of(candidate):
        return eq.oscillation_frequency(Lm, Cm, candidate.impedance, F_NOMINAL)

    f_port = frequency_of(held)
    sweep = [eq.ppm(frequency_of(held.with_extra(1e-15 * c, 1e-15 * c)), F_NOMINAL) for c in PAD_SWEEP_FF]
    ppm_per_ff = (sweep[2] - sweep[0]) / (PAD_SWEEP_FF[2] - PAD_SWEEP_FF[0])
    clamp_xin, clamp_xout = small["blocks"]["clamp"][0].c, small["blocks"]["clamp"][1].c
    bare = held.with_extra(-clamp_xin, -clamp_xout)
    f_bare = frequency_of(bare)

    def cost_ppm(farads):
        return eq.ppm(frequency_of(bare.with_extra(farads, farads)), F_NOMINAL) - eq.ppm(f_bare, F_NOMINAL)

    clamp_ppm = cost_ppm(1e-15 * small["clamp_ff"])
    diodes_ppm = cost_ppm(1e-15 * small["diodes_ff"])
    figure("f_held_ppm", eq.ppm(f_port, F_NOMINAL))
    figure("ppm_per_ff", ppm_per_ff)
    figure("clamp_ff", small["clamp_ff"])
    figure("clamp_ppm", clamp_ppm)
    figure("diodes_ff", small["diodes_ff"])
    figure("diodes_ppm", diodes_ppm)
    figure("diodes_v_at_1a", printed["diodes_v_1a"])
    result["pulling"] = {"cpad_ff": list(PAD_SWEEP_FF), "ppm": sweep, "ppm_per_ff": ppm_per_ff,
                         "clamp_ff": small["clamp_ff"], "clamp_ppm": clamp_ppm,
                         "diodes_ff": small["diodes_ff"], "diodes_ppm": diodes_ppm,
                         "diodes_v_at_1a": printed["diodes_v_1a"]}

    # Operating point that the product runs at: the loop's settled amplitude
    # and the core's regulated current, or where the start stalls at full
    # current if the loop never takes over
    if stall_vpp is None:
        held = loop.held_point(env, steer, Rm, slopes=False)
        A0, I0 = held["a0_vpp"], held["icore0_a"]
    else:
        A0, I0 = stall_vpp, full
    env.run("model_noise.spice", {"icore_ref": I0})
    figure("pn_amplitude_vpp", A0)
    figure("pn_icore_ua", 1e6 * I0)

    # Phase noise, Leeson's form
    noise = env.folder / "noise_regulated.dat"
    S_e = _port_noise(noise, F_NOMINAL) + 4 * eq.k_B * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))) * Rm
    Im = 0.5 * A0 / abs(port.xin_per_current(omega, gm=steady_gm(port, omega, gm_at(A0), Rm)))
    R_loss = float(np.real(port.impedance(omega, gm=0.0)))
    Q_L = eq.quality_factor(omega, Lm, Rm + R_loss)
    f_c = flicker_corner(noise, F_NOMINAL)
    F_kT = eq.noise_factor_kT(S_e, Rm)
    Ps = eq.carrier_power(Im, Rm)
    curve = eq.leeson(OFFSETS, F_NOMINAL, Q_L, F_kT, Ps, f_c)
    pn_10k = float(eq.leeson(1e4, F_NOMINAL, Q_L, F_kT, Ps, f_c))
    print("phase noise is an estimate from .noise at the regulated current and the settled amplitude, "
          "because ngspice has no periodic noise analysis", flush=True)
    figure("pn_10k_dbc", pn_10k)
    figure("loaded_q", Q_L)
    result["phase_noise"] = {"offset_hz": list(OFFSETS), "dbc_hz": list(map(float, curve)), "at_10k_dbc_hz": pn_10k,
                             "estimate": "from .noise with the core at its regulated current; ngspice has no periodic noise analysis",
                             "loaded_q": Q_L, "flicker_corner_hz": f_c, "carrier_ma": 1e3 * Im,
                             "xin_vpp": A0, "icore_a": I0}

    figure("cpu_s", env.cpu_seconds)
    (env.folder / "model.json").write_text(json.dumps(result, indent=1, default=float))
    progress(f"wrote {env.folder / 'model.json'}")


def _stall_amplitude(start, stop, rneg_of_vpp, Rm, points=400):
    """Amplitude a little below the first one where Rneg falls to Rm."""
    amplitude = np.geomspace(start, stop, points)
    rneg = np.array([rneg_of_vpp(a) for a in amplitude])
    if rneg[0] <= Rm:
        raise ArithmeticError("the oscillator does not start: Rneg is below Rm at the noise level")
    return float(amplitude[np.argmax(rneg <= Rm) - 1])


def steady_gm(port, omega, gm_large, Rm, iterations=60):
    """Gm scaled down from gm_large until Rneg equals Rm, as the loop holds it."""
    def rneg(scale):
        return float(eq.negative_resistance(port.impedance(omega, gm=scale * gm_large)))

    if rneg(1.0) <= Rm:
        return gm_large
    low, high = 0.0, 1.0
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if rneg(middle) < Rm else (low, middle)
    return 0.5 * (low + high) * gm_large


def _port_noise(path, frequency):
    """Port noise density in V^2/Hz at frequency, between the points of a log sweep."""
    names, data = read_table(path, 3)
    if not data[0, 0] <= frequency <= data[-1, 0]:
        raise SimulationError(f"{path} does not reach {frequency:g} Hz")
    density = np.exp(np.interp(np.log(frequency), np.log(data[:, 0]), np.log(data[:, 1] ** 2)))
    return float(density)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ArithmeticError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
