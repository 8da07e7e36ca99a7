"""Crystal port parameters from the block simulations"""

import math
from dataclasses import dataclass

import numpy as np

from . import equations as eq
from .spice import SimulationError, complex_columns, read_table

F_TEST = 1e6
F_NOMINAL = 25e6


@dataclass
class Branch:
    """A conductance and a capacitance at 25 MHz."""
    g: float
    c: float

    @classmethod
    def of(cls, admittance, omega):
        return cls(float(np.real(admittance)), float(np.imag(admittance)) / omega)

    def __add__(self, other):
        return Branch(self.g + other.g, self.c + other.c)


@dataclass
class Port:
    """The two-node circuit: core transconductance and three branches."""
    gm: complex
    xin: Branch
    xout: Branch
    across: Branch

    def admittances(self, omega):
        return eq.node_admittances(omega, self.xin.g, self.xin.c, self.xout.g, self.xout.c,
                                   self.across.g, self.across.c)

    def impedance(self, omega, gm=None):
        Y1, Y2, Y3 = self.admittances(omega)
        return eq.port_impedance(Y1, Y2, Y3, self.gm if gm is None else gm)

    def xin_per_current(self, omega, gm=None):
        Y1, Y2, Y3 = self.admittances(omega)
        return eq.xin_transimpedance(Y1, Y2, Y3, self.gm if gm is None else gm)

    def with_gm(self, gm):
        return Port(gm, self.xin, self.xout, self.across)

    def with_extra(self, c_xin=0.0, c_xout=0.0):
        return Port(self.gm, self.xin + Branch(0.0, c_xin), self.xout + Branch(0.0, c_xout), self.across)


def two_port_from_impedances(z11, z21, z12, z22):
    """Y = Z^-1 of a two-port driven by a current at each port in turn."""
    det = z11 * z22 - z12 * z21
    if det == 0 or not np.isfinite(det):
        raise SimulationError("singular two-port")
    return np.array([[z22, -z12], [-z21, z11]]) / det


def core_small_signal(y):
    """gm, go, gf and gin of the core from its admittance matrix."""
    return {"gm": y[1, 0] - y[0, 1], "go": y[1, 1] + y[0, 1], "gf": -y[0, 1], "gin": y[0, 0] + y[0, 1]}


def pick(frequency, values, f):
    row = np.flatnonzero(np.isclose(frequency, f, rtol=1e-6))
    if row.size != 1:
        raise SimulationError(f"no single point at {f:g} Hz")
    return values[row[0]]


def read_port(folder, C0):
    """Every parameter of the small-signal port from the AC tables of model_port."""
    f_in, xin = complex_columns(folder / "port_xin.dat", 13)
    f_out, xout = complex_columns(folder / "port_xout.dat", 4)
    omega = 2 * math.pi * F_NOMINAL
    hf_in, lf_in = pick(f_in, xin, F_NOMINAL), pick(f_in, xin, F_TEST)
    hf_out, lf_out = pick(f_out, xout, F_NOMINAL), pick(f_out, xout, F_TEST)

    # Transistors: the loaded port with C0, as negres takes it
    rneg_transistor = -float(np.real(hf_in[0] - hf_in[1]))

    # Core with its bias and loop, two-port at 1 MHz and at 25 MHz
    core_lf = core_small_signal(two_port_from_impedances(lf_in[2], lf_in[3], lf_out[0], lf_out[1]))
    core_hf = two_port_from_impedances(hf_in[2], hf_in[3], hf_out[0], hf_out[1])

    # Voltage-driven blocks: a source's current flows into the block as -i
    buffer_hf = -np.array([[hf_in[4], hf_out[2]], [hf_in[5], hf_out[3]]])
    clamp_xin, clamp_xout = -hf_in[6], -hf_in[7]
    pad, board, diodes = -hf_in[8], -hf_in[9], -hf_in[10]
    clamp_06 = hf_in[11] / hf_in[12]

    blocks = {
        "core": (Branch.of(core_hf[0, 0] + core_hf[0, 1], omega), Branch.of(core_hf[1, 1] + core_hf[0, 1], omega),
                 Branch.of(-core_hf[0, 1], omega)),
        "buffer": (Branch.of(buffer_hf[0, 0] + buffer_hf[0, 1], omega), Branch.of(buffer_hf[1, 1] + buffer_hf[0, 1], omega),
                   Branch.of(-buffer_hf[0, 1], omega)),
        "clamp": (Branch.of(clamp_xin, omega), Branch.of(clamp_xout, omega), Branch(0.0, 0.0)),
        "pad": (Branch.of(pad, omega), Branch.of(pad, omega), Branch(0.0, 0.0)),
        "board": (Branch.of(board, omega), Branch.of(board, omega), Branch(0.0, 0.0)),
        "crystal C0": (Branch(0.0, 0.0), Branch(0.0, 0.0), Branch(0.0, C0)),
    }

    # The core's conductances come from 1 MHz, its capacitances from 25 MHz
    core_xin, core_xout, core_across = blocks["core"]
    blocks["core"] = (Branch(float(np.real(core_lf["gin"])), core_xin.c),
                      Branch(float(np.real(core_lf["go"])), core_xout.c),
                      Branch(float(np.real(core_lf["gf"])), core_across.c))
    xin_branch = sum((branches[0] for branches in blocks.values()), Branch(0.0, 0.0))
    xout_branch = sum((branches[1] for branches in blocks.values()), Branch(0.0, 0.0))
    across_branch = sum((branches[2] for branches in blocks.values()), Branch(0.0, 0.0))
    port = Port(complex(float(np.real(core_lf["gm"])), 0.0), xin_branch, xout_branch, across_branch)
    return {
        "port": port,
        "blocks": blocks,
        "rneg_transistor": rneg_transistor,
        "core": {name: float(np.real(value)) for name, value in core_lf.items()},
        "clamp_ff": float(np.imag(clamp_06)) / omega * 1e15,
        "diodes_ff": float(np.imag(diodes)) / omega * 1e15,
    }


def read_noise(path, frequency):
    """Output noise density in V^2/Hz at one frequency of a noise table."""
    names, data = read_table(path)
    if not np.any(np.isclose(data[:, 0], frequency, rtol=1e-6)):
        raise SimulationError(f"{path} has no point at {frequency:g} Hz")
    density = float(data[np.isclose(data[:, 0], frequency, rtol=1e-6)][0, 1])
    if not density > 0:
        raise SimulationError(f"{path}: noise density {density} at {frequency:g} Hz")
    return density ** 2


def flicker_corner(path, f_white):
    """Frequency below which the port's input-referred noise power doubles its level at f_white."""
    names, data = read_table(path, 3)
    frequency, current = data[:, 0], data[:, 2] ** 2
    white = float(np.interp(np.log(f_white), np.log(frequency), current))
    above = frequency[(current >= 2 * white) & (frequency < f_white)]
    return float(above.max()) if above.size else 0.0
