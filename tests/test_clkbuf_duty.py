"""Known-answer tests of the clock buffer's duty measure"""

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 40e-9


def clock(time, duty, vdd=1.2, edge=30e-12):
    """CLK_RAW as a square wave of the given duty cycle with linear edges."""
    phase = numpy.mod(time, PERIOD)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip(1 - (phase - duty * PERIOD) / edge, 0, 1)
    return vdd * numpy.where(phase < duty * PERIOD, rise, fall)


def run(duty=0.5, stop=1.18e-6, column="v(clk_raw)", shape=None):
    time = numpy.arange(0, stop, 10e-12)
    columns = {"time": time, column: clock(time, duty) if shape is None else shape(time)}
    found = {}
    for name, value in measure.clkbuf_duty_figures(columns, 1.2):
        found.setdefault(name, []).append(value)
    return found


def test_high_time_over_period():
    found = run(duty=0.42)
    assert found["duty_pct"][0] == pytest.approx(42, abs=0.1)
    assert found["duty_pct"][1] == pytest.approx(42, abs=0.1)


def test_whole_cycles_after_start_only():
    found = run(shape=lambda time: numpy.where(time < 0.76e-6, clock(time, 0.2), clock(time, 0.55)))
    assert min(found["duty_pct"]) == pytest.approx(55, abs=0.1)


def test_extremes_of_a_drifting_duty():
    def drifting(time):
        return numpy.where(time < 0.96e-6, clock(time, 0.47), clock(time, 0.53))
    found = run(shape=drifting)
    assert found["duty_pct"][0] == pytest.approx(47, abs=0.1)
    assert found["duty_pct"][1] == pytest.approx(53, abs=0.1)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="cycles"):
        run(stop=1.0e-6)


def test_missing_clock_fails():
    with pytest.raises(MeasureError, match="clk_raw"):
        run(column="v(clk_out)")


def test_command_prints_figures(tmp_path):
    time = numpy.arange(0, 1.18e-6, 10e-12)
    table = numpy.column_stack([time, 0 * time, 0 * time, clock(time, 0.46)])
    path = tmp_path / "clkbuf_duty.dat"
    numpy.savetxt(path, table, header="time v(xin) v(xout) v(clk_raw)", comments="")
    result = subprocess.run([sys.executable, str(BENCHES / "measure.py"), "clkbuf_duty", str(path)],
                            env={**os.environ, "SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("duty_pct =")]
    assert values == pytest.approx([46, 46], abs=0.1)


def test_command_refuses_garbled_file():
    result = subprocess.run([sys.executable, str(BENCHES / "measure.py"), "clkbuf_duty", str(CASES / "clkbuf_duty_garbled.dat")],
                            env={**os.environ, "SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_command_needs_the_supply():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, str(BENCHES / "measure.py"), "clkbuf_duty", str(CASES / "clkbuf_duty_garbled.dat")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr
