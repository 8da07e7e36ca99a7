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


def rising_time(time, value, level, start):
    """First time after start at which value rises through level, interpolated between points."""
    after = np.flatnonzero((time[1:] >= start) & (value[:-1] < level) & (value[1:] >= level))
    if after.size == 0:
        raise SimulationError("the flag never rose in the detector run")
    k = after[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def read_detector(path, frequency, start):
    """Per-cycle envelope, HOLD, AREF and ICORE current, and the flags' amplitudes.

    The ICORE current at AMP_REG's rise is the cycle means' current at the
    instant AMP_REG crosses half the supply.
    """
    names, data = read_table(path, 8)
    means = cycle_means(data[:, 0], data[:, 1:], 1.0 / frequency)
    cycle_time = (np.arange(means.shape[0]) + 0.5) / frequency
    envelope, hold, aref, meter, amp_ok, amp_reg, vdd = means.T
    icore = -meter
    half = 0.5 * float(np.median(vdd))
    late = cycle_time >= start
    reg_time = rising_time(data[:, 0], data[:, 6], half, start)
    return {
        "time": cycle_time,
        "vpp": envelope,
        "hold": hold,
        "aref": aref,
        "icore": icore,
        "late": late,
        "amp_ok_vpp": rising_amplitude(envelope[late], amp_ok[late], half),
        "amp_reg_vpp": rising_amplitude(envelope[late], amp_reg[late], half),
        "amp_reg_time": reg_time,
        "amp_reg_icore": float(np.interp(reg_time, cycle_time, icore)),
    }


def ramp_lag(vpp, hold, time, ramp_end, settled_from, fit_width=0.1):
    """Amplitude by which HOLD trails a rising ramp, from a plateau at the ramp's last amplitude.

    HOLD on the plateau, from settled_from on, is its steady level at that
    amplitude. The ramp's HOLD, carried to the same amplitude along a line
    through its last fit_width of amplitude, falls short of it by the lag
    times the detector's gain.
    """
    ramp = time < ramp_end
    plateau = time >= settled_from
    if np.count_nonzero(plateau) < 2:
        raise SimulationError("the detector run holds too few cycles on its plateau")
    top = float(np.median(vpp[plateau]))
    last = ramp & (vpp > top - fit_width) & (vpp < top)
    if np.count_nonzero(last) < 4:
        raise SimulationError("too few ramp cycles below the plateau")
    gain, offset = np.polyfit(vpp[last], hold[last], 1)
    if not gain > 0:
        raise SimulationError("HOLD does not rise with the amplitude")
    return float((hold[plateau].mean() - (offset + gain * top)) / gain)


def balance_amplitude(vpp, icore, full):
    """Amplitude at which the steering leaves the core half of its full current."""
    below = np.flatnonzero(icore < 0.5 * full)
    if below.size == 0 or below[0] == 0:
        raise SimulationError("the steering never takes half of the tail")
    k = below[0]
    return float(np.interp(0.5 * full, [icore[k], icore[k - 1]], [vpp[k], vpp[k - 1]]))


def full_current(detector, before):
    """ICORE current with the envelope held low before the ramp, where the steering takes nothing."""
    early = detector["icore"][detector["time"] < before]
    if early.size < 3:
        raise SimulationError("too few detector cycles before the ramp")
    return float(np.median(early))


def regulated_amplitude(amp_ok_vpp, amp_reg_vpp):
    """Amplitude at which both flags are high, so the sequencer can count."""
    return max(amp_ok_vpp, amp_reg_vpp)
