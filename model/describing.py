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


def port_fundamentals(path, frequency, current, start, stop, cosine=False):
    """XIN amplitude (Vpp) and port impedance at the fundamental of a sine-driven run.

    The drive is current * sin(omega t) into XIN and out of XOUT, which is the
    phasor -j * current, or current * cos(omega t), the phasor current.
    """
    names, data = read_table(path, 3)
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:g} s, before {stop:g} s")
    xin = fundamental(time, data[:, 1], frequency, start, stop)
    xout = fundamental(time, data[:, 2], frequency, start, stop)
    drive = current if cosine else -1j * current
    return 2 * abs(xin), (xin - xout) / drive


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


def window_means(time, value, start, width, count):
    """Time average of value over count successive windows of width from start."""
    means = []
    for k in range(count):
        begin, end = start + k * width, start + (k + 1) * width
        inside = (time >= begin) & (time <= end)
        if time[-1] < end * (1 - 1e-6) or np.count_nonzero(inside) < 20:
            raise SimulationError(f"too few points between {begin:g} and {end:g} s")
        means.append(float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(means)


def final_level(levels, ratio_limit=0.8, floor=1e-6):
    """Level that three equally spaced samples of a geometric decay head for (Aitken's extrapolation).

    Steps below floor count as settled. Steps that shrink by less than
    ratio_limit do not say where the decay ends, so they raise.
    """
    if len(levels) != 3:
        raise ValueError("three levels are needed")
    first, second = levels[1] - levels[0], levels[2] - levels[1]
    if abs(second) <= floor:
        return float(levels[2])
    ratio = second / first if first != 0 else np.inf
    if not abs(ratio) < ratio_limit:
        raise SimulationError(f"the level does not decay (steps {first:.3g} then {second:.3g})")
    return float(levels[2] + second * ratio / (1 - ratio))


def gap_gain(starts, gaps):
    """How much a run's gap grows per volt of its start, from the last two runs, or None.

    A gap is a run's early pad level less the level it heads for. Both pads
    are taken together, and an estimate outside 0.05 to 2 is refused.
    """
    if len(starts) < 2:
        return None
    moved = np.subtract(starts[-1], starts[-2])
    change = np.subtract(gaps[-1], gaps[-2])
    if not np.dot(moved, moved) > 0:
        return None
    alpha = float(np.dot(change, moved) / np.dot(moved, moved))
    return alpha if 0.05 < alpha < 2.0 else None
