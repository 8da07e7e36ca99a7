#!/usr/bin/env python3
"""Held window around a kick: writes held_window_kick.dat beside this script"""

from pathlib import Path

import numpy

F0 = 25e6
KICK = 100e-9
CYCLES = 20.5

# The kick's own cycle swings 0.894 Vpp at XIN and every later one 0.840 Vpp.
# XIN - XOUT starts from the middle of its swing at the kick, and the run
# ends on a positive half cycle, so the mean of the run lies just above the
# value at the kick and a window started at the kick counts the kick's cycle.
KICK_AMPLITUDE = 0.447
HELD_AMPLITUDE = 0.420
XIN_DC, XOUT_DC = 0.40, 0.55


def waveforms():
    time = numpy.arange(0.0, KICK + CYCLES / F0 + 0.5e-9, 1e-9)
    after = time >= KICK
    amplitude = numpy.where(time < KICK + 1 / F0, KICK_AMPLITUDE, HELD_AMPLITUDE) * after
    swing = amplitude * numpy.sin(2 * numpy.pi * F0 * (time - KICK))
    xin = XIN_DC + swing
    xout = XOUT_DC - 0.5 * swing
    kick = 7e-3 * ((time >= KICK) & (time < KICK + 1e-9))
    return time, xin, xout, kick


def main():
    path = Path(__file__).resolve().parent / "held_window_kick.dat"
    print(f"writing {path.name}")
    numpy.savetxt(path, numpy.column_stack(waveforms()), fmt="%.6e",
                  header="time v(xin) v(xout) kick", comments=" ")


if __name__ == "__main__":
    main()
