"""Large-signal describing function of the core"""

import math

import numpy as np

from .spice import SimulationError, read_table


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude c of value = Re(c exp(j omega t)) over whole cycles in [start, stop]."""
    period = 1.0 / frequency
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1:
        raise SimulationError("window shorter than one cycle")
    stop = start + cycles * period
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 * cycles:
        raise SimulationError("too few points in the window")
    t, v = time[inside], value[inside]
    phasor = np.exp(-2j * math.pi * frequency * t)
    product = v * phasor
    area = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t))
    return 2 * area / (t[-1] - t[0])


def port_fundamentals(path, frequency, current, start, stop):
    """XIN amplitude (Vpp) and port impedance at the fundamental of a sine-driven run.

    The drive is current * sin(omega t) into XIN and out of XOUT, which is the
    phasor -j * current.
    """
    names, data = read_table(path, 3)
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:g} s, before {stop:g} s")
    xin = fundamental(time, data[:, 1], frequency, start, stop)
    xout = fundamental(time, data[:, 2], frequency, start, stop)
    return 2 * abs(xin), (xin - xout) / (-1j * current)


def effective_gm(Zc, Y1, Y2, Y3):
    """Gm that gives the port impedance Zc in the two-node circuit.

    From Zc = (S + Gm) / (Y1 Y2 + Y3 (S + Gm)) with S = Y1 + Y2:
    Gm = (S - Zc Y1 Y2 - Zc Y3 S) / (Zc Y3 - 1).
    """
    S = Y1 + Y2
    return (S - Zc * Y1 * Y2 - Zc * Y3 * S) / (Zc * Y3 - 1)


def gm_of_amplitude(vpp_points, gm_points, gm_small):
    """Gm(A), linear between the driven points, gm_small at zero amplitude, flat beyond the last."""
    order = np.argsort(vpp_points)
    vpp = np.concatenate([[0.0], np.asarray(vpp_points)[order]])
    gm = np.concatenate([[gm_small], np.asarray(gm_points)[order]])

    def gm_at(amplitude):
        return np.interp(amplitude, vpp, gm.real) + 1j * np.interp(amplitude, vpp, gm.imag)

    return gm_at
