"""Crystal and board values from the board deck"""

import re

from .spice import ROOT, SimulationError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


def spice_number(text):
    """Value of a SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def read_board(path=ROOT / "benches/board.spice"):
    """Lm, Cm, Rm and C0 of the board's crystal."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("Lm", "Cm", "Rm", "C0"):
            values[fields[0]] = spice_number(fields[3])
    missing = {"Lm", "Cm", "Rm", "C0"} - values.keys()
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(sorted(missing))}")
    return values
