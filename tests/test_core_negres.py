"""Known-answer tests of the core_negres bench measures"""

import re
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "core_negres.spice"
STAND_IN = ROOT / "tests" / "cases" / "linear_core.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, gm, rout, stand_in=True):
    """Run the bench around the linear stand-in and return its figures."""
    print(f"core_negres with gm = {gm} S, rout = {rout} ohm")
    title, body = BENCH.read_text().split("\n", 1)
    lines = [title, f".param gm={gm} rout={rout}"]
    if stand_in:
        lines.append(STAND_IN.read_text())
    deck = tmp_path / "core_negres.spice"
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return done.returncode, done.stdout + done.stderr, found


def port_resistance(gm, rout, frequency=25e6, rfb=500e3, c1=15.5e-12, c2=15.5e-12, c0=2e-12):
    """Negative real part of the port impedance, from the two-node admittance matrix."""
    jw = 2j * numpy.pi * frequency
    admittance = numpy.array([
        [1 / rfb + jw * (c1 + c0), -1 / rfb - jw * c0],
        [gm - 1 / rfb - jw * c0, 1 / rout + 1 / rfb + jw * (c2 + c0)],
    ])
    z = numpy.linalg.inv(admittance)
    return -(z[0, 0] - z[0, 1] - z[1, 0] + z[1, 1]).real


def test_known_core(tmp_path):
    code, log, found = run_bench(tmp_path, gm=5e-3, rout=4e3)
    assert code == 0, log
    assert found["gm_ms"] == pytest.approx(5.0, rel=1e-3)
    assert found["go_ms"] == pytest.approx(0.25, rel=1e-3)
    assert found["go_pct"] == pytest.approx(5.0, rel=1e-3)
    assert found["rneg_ohm"] == pytest.approx(port_resistance(5e-3, 4e3), rel=1e-3)
    assert 400 < found["rneg_ohm"] < 500


def test_half_gm_and_sign(tmp_path):
    code, log, weak = run_bench(tmp_path, gm=2.5e-3, rout=8e3)
    assert code == 0, log
    assert weak["gm_ms"] == pytest.approx(2.5, rel=1e-3)
    assert weak["go_pct"] == pytest.approx(5.0, rel=1e-3)
    assert weak["rneg_ohm"] == pytest.approx(port_resistance(2.5e-3, 8e3), rel=1e-3)

    # A non-inverting core gives a positive port resistance
    code, log, wrong = run_bench(tmp_path, gm=-5e-3, rout=4e3)
    assert code == 0, log
    assert wrong["gm_ms"] == pytest.approx(-5.0, rel=1e-3)
    assert wrong["rneg_ohm"] < 0
    assert wrong["rneg_ohm"] == pytest.approx(port_resistance(-5e-3, 4e3), rel=1e-3)


def test_missing_core_fails(tmp_path):
    code, log, found = run_bench(tmp_path, gm=5e-3, rout=4e3, stand_in=False)
    assert code != 0 or "rneg_ohm" not in found
