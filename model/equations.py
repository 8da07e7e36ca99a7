"""Pierce oscillator equations"""

import math

import numpy as np

k_B = 1.380649e-23


def node_admittances(omega, g1, c1, g2, c2, g3, c3):
    """Y1 (XIN to ground), Y2 (XOUT to ground) and Y3 (XIN to XOUT)."""
    return g1 + 1j * omega * c1, g2 + 1j * omega * c2, g3 + 1j * omega * c3


def port_determinant(Y1, Y2, Y3, gm):
    """D = Y1 Y2 + Y3 (Y1 + Y2 + gm), the two-node circuit's determinant."""
    return Y1 * Y2 + Y3 * (Y1 + Y2 + gm)


def port_impedance(Y1, Y2, Y3, gm):
    """Zc = (Y1 + Y2 + gm) / D, seen by the motional arm between XIN and XOUT."""
    return (Y1 + Y2 + gm) / port_determinant(Y1, Y2, Y3, gm)


def xin_transimpedance(Y1, Y2, Y3, gm):
    """V1 / Im = Y2 / D, the XIN voltage per unit of motional current."""
    return Y2 / port_determinant(Y1, Y2, Y3, gm)


def negative_resistance(Zc):
    """Rneg = -Re(Zc)."""
    return -np.real(Zc)


def motional_reactance(omega, Lm, Cm):
    """Xm = omega Lm - 1 / (omega Cm)."""
    return omega * Lm - 1.0 / (omega * Cm)


def quality_factor(omega, Lm, Rm):
    """Q = omega Lm / Rm."""
    return omega * Lm / Rm


def load_capacitance(C1, C2, C3):
    """CL = C3 + C1 C2 / (C1 + C2), with C0 inside C3."""
    return C3 + C1 * C2 / (C1 + C2)


def load_frequency(Lm, Cm, CL):
    """fL = 1 / (2 pi sqrt(Lm Cm CL / (Cm + CL)))."""
    return 1.0 / (2 * math.pi * math.sqrt(Lm * Cm * CL / (Cm + CL)))


def oscillation_frequency(Lm, Cm, port, f_guess, iterations=60):
    """f where Xm + Im(Zc(f)) = 0, by the secant method from f_guess.

    port(omega) returns Zc at omega.
    """
    def residual(f):
        omega = 2 * math.pi * f
        return motional_reactance(omega, Lm, Cm) + np.imag(port(omega))

    f0, f1 = f_guess * (1 - 1e-4), f_guess * (1 + 1e-4)
    r0, r1 = residual(f0), residual(f1)
    for _ in range(iterations):
        if r1 == 0:
            return f1
        if r1 == r0:
            break
        f0, f1, r0 = f1, f1 - r1 * (f1 - f0) / (r1 - r0), r1
        r1 = residual(f1)
        if abs(f1 - f0) < 1e-6:
            return f1
    raise ArithmeticError("oscillation frequency did not converge")


def ppm(f, f_nominal):
    """Frequency error in parts per million."""
    return 1e6 * (f / f_nominal - 1)


def envelope_rate(Rneg, Rm, Lm):
    """sigma = (Rneg - Rm) / (2 Lm), the growth rate of the envelope in 1/s."""
    return (Rneg - Rm) / (2 * Lm)


def envelope_time_constant(Rneg, Rm, Lm):
    """tau = 2 Lm / (Rneg - Rm)."""
    return 1.0 / envelope_rate(Rneg, Rm, Lm)


def noise_bandwidth(f0, Q):
    """B = (pi / 2) f0 / Q, the noise bandwidth of a single resonance."""
    return math.pi / 2 * f0 / Q


def noise_amplitude_vpp(S_v, B):
    """Peak-to-peak amplitude of a sine with the power of S_v over B: 2 sqrt(2 S_v B)."""
    return 2 * math.sqrt(2 * S_v * B)


def envelope(vpp_start, vpp_stop, rneg_of_vpp, Rm, Lm, points=400):
    """Time to grow from vpp_start to each amplitude up to vpp_stop.

    dA/dt = A (Rneg(A) - Rm) / (2 Lm), integrated in ln A, so
    t(A) = 2 Lm integral d(ln A) / (Rneg(A) - Rm). Returns (t, A); raises if
    the circuit stops growing on the way.
    """
    if not 0 < vpp_start < vpp_stop:
        raise ValueError("amplitudes must rise from a positive start")
    amplitude = np.geomspace(vpp_start, vpp_stop, points)
    rate = envelope_rate(np.array([rneg_of_vpp(a) for a in amplitude]), Rm, Lm)
    if np.any(rate <= 0):
        stall = amplitude[np.argmax(rate <= 0)]
        raise ArithmeticError(f"the envelope stops growing at {stall:.3g} Vpp")
    step = np.diff(np.log(amplitude))
    time = np.concatenate([[0.0], np.cumsum(step * 0.5 * (1 / rate[1:] + 1 / rate[:-1]))])
    return time, amplitude


def time_at(time, amplitude, vpp):
    """Time at which the envelope reaches vpp."""
    if vpp > amplitude[-1] or vpp < amplitude[0]:
        raise ValueError(f"{vpp} Vpp lies outside the envelope")
    return float(np.interp(np.log(vpp), np.log(amplitude), time))


def carrier_power(Im, Rm):
    """Ps = Im^2 Rm / 2, the power that the motional arm dissipates."""
    return Im ** 2 * Rm / 2


def noise_factor_kT(S_e, Rm):
    """F k T = S_e / (4 Rm), the available noise power density at the arm."""
    return S_e / (4 * Rm)


def leeson(f_m, f0, Q_L, F_kT, Ps, f_c=0.0):
    """L(fm) = (F k T / (2 Ps)) (1 + (f0 / (2 QL fm))^2) (1 + fc / fm), in dBc/Hz."""
    f_m = np.asarray(f_m, dtype=float)
    ratio = (F_kT / (2 * Ps)) * (1 + (f0 / (2 * Q_L * f_m)) ** 2) * (1 + f_c / f_m)
    return 10 * np.log10(ratio)


def loop_gain(s, L0, p_env, p_hold):
    """T(s) = L0 / ((1 + s / p_env) (1 + s / p_hold)), poles in rad/s."""
    return L0 / ((1 + s / p_env) * (1 + s / p_hold))


def crossover(L0, p_env, p_hold):
    """omega_c where |T(j omega)| = 1, by bisection in log omega; None if L0 <= 1."""
    if L0 <= 1:
        return None
    low, high = 1e-6 * min(p_env, p_hold), 1e3 * max(p_env, p_hold) * L0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(1j * middle, L0, p_env, p_hold)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(L0, p_env, p_hold):
    """PM = 180 deg + arg T(j omega_c); 180 deg when the gain never reaches 1."""
    omega_c = crossover(L0, p_env, p_hold)
    if omega_c is None:
        return 180.0
    return 180.0 + math.degrees(np.angle(loop_gain(1j * omega_c, L0, p_env, p_hold)))
