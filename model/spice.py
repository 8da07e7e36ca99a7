"""Running the model's decks in ngspice and reading their results."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"is not a valid .* line|measure .* failed", re.I | re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


class Environment:
    """The corner's header and netlist, as signoff hands them to a command bench."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.cpu_seconds = 0.0
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    def run(self, deck, parameters=None, minutes=10, lines=()):
        """Run benches/DECK in the corner's folder, with extra LINES after its parameters; return the printed values."""
        source = ROOT / "benches" / deck
        text = source.read_text().splitlines()
        title, body = text[0], text[1:]
        parameters = parameters or {}
        head = [title,
                f".include {self.header}",
                f".include {self.netlist}",
                f".include {ROOT / 'spice/xo_clamp.spice'}",
                f".include {STDCELLS}"]
        head += [f".param {name}={value}" for name, value in parameters.items()]
        head += list(lines)
        name = Path(deck).stem
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(head + body + [".end", ""]))
        log = self.folder / f"{name}.log"
        print(f"running {deck}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=60 * minutes)
        except subprocess.TimeoutExpired as expired:
            raise SimulationError(f"{deck} ran over {minutes} minutes") from expired
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = done.stdout + done.stderr
        log.write_text(output)
        check_log(output, deck, done.returncode)
        return {match[1]: float(match[2]) for match in PRINTED.finditer(done.stdout)}


def check_log(text, deck, returncode=0):
    """Fail on a non-zero exit or any error line of ngspice."""
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {returncode}")
    found = ERROR.search(text)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()}")


def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: garbled table")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return names, data


def complex_columns(path, count):
    """Frequency and COUNT complex vectors of an AC wrdata file."""
    names, data = read_table(path, 1 + 2 * count)
    frequency = data[:, 0]
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, values
