"""Amplitude detector and steering from the detector run"""

import numpy as np

from .spice import SimulationError, read_table


def cycle_means(time, values, period):
    """Mean of each column over each whole cycle."""
    cycles = int(np.floor(time[-1] / period + 1e-9))
    if cycles < 2:
        raise SimulationError("detector run shorter than two cycles")
    index = np.minimum((time / period).astype(int), cycles - 1)
    counts = np.bincount(index, minlength=cycles)
    if np.any(counts == 0):
        raise SimulationError("a cycle of the detector run holds no point")
    return np.array([np.bincount(index, weights=column, minlength=cycles) / counts for column in values.T]).T


def rising_amplitude(envelope, flag, level):
    """Envelope at the first cycle whose mean flag level passes level."""
    above = np.flatnonzero(flag > level)
    if above.size == 0:
        raise SimulationError("the flag never rose in the detector run")
    return float(envelope[above[0]])


def read_detector(path, frequency, start):
    """Per-cycle envelope, HOLD, AREF and ICORE current, and the flags' amplitudes."""
    names, data = read_table(path, 8)
    means = cycle_means(data[:, 0], data[:, 1:], 1.0 / frequency)
    cycle_time = (np.arange(means.shape[0]) + 0.5) / frequency
    envelope, hold, aref, meter, amp_ok, amp_reg, vdd = means.T
    icore = -meter
    half = 0.5 * float(np.median(vdd))
    late = cycle_time >= start
    return {
        "time": cycle_time,
        "vpp": envelope,
        "hold": hold,
        "aref": aref,
        "icore": icore,
        "late": late,
        "amp_ok_vpp": rising_amplitude(envelope[late], amp_ok[late], half),
        "amp_reg_vpp": rising_amplitude(envelope[late], amp_reg[late], half),
    }


def balance_amplitude(vpp, icore, full):
    """Amplitude at which the steering leaves the core half of its full current."""
    below = np.flatnonzero(icore < 0.5 * full)
    if below.size == 0 or below[0] == 0:
        raise SimulationError("the steering never takes half of the tail")
    k = below[0]
    return float(np.interp(0.5 * full, [icore[k], icore[k - 1]], [vpp[k], vpp[k - 1]]))


def regulated_amplitude(amp_ok_vpp, amp_reg_vpp):
    """Amplitude at which both flags are high, so the sequencer can count."""
    return max(amp_ok_vpp, amp_reg_vpp)
