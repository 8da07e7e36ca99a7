"""Known-answer tests of the bracket and long-run measures"""

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import bracket  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 25e6

# One millivolt a microsecond, in volts a second
MV_PER_US = 1e3


def run(envelope, stop=14e-6, step=100e-12, release=0.5e-6, dc=0.32, dc_drift=0.0):
    """Columns of a run whose XIN swings envelope(t) peak to peak about dc + dc_drift t."""
    time = numpy.arange(0.0, stop, step)
    xin = dc + dc_drift * time + 0.5 * envelope(time) * numpy.sin(2 * numpy.pi * F0 * time)
    return {"time": time, "v(xin)": xin, "v(xdut.aac_rst)": 1.2 * numpy.clip((release + 50e-12 - time) / 100e-12, 0, 1)}


def figures(columns, measure=bracket.bracket_figures):
    return dict(measure(columns))


def test_falling_envelope_inside_the_window():
    print("envelope falling 1 mV/us from 0.88 Vpp")
    found = figures(run(lambda t: 0.88 - MV_PER_US * t))
    assert found["release_us"] == pytest.approx(0.5, abs=0.01)
    assert found["judged_from_us"] == pytest.approx(12.0, abs=0.01)
    assert found["change_mv"] == pytest.approx(-2.0, abs=0.05)
    assert found["ripple_mv"] < 0.05
    assert found["fall_mv"] == pytest.approx(2.0, abs=0.1)
    assert found["rise_mv"] < 0


def test_rising_envelope_inside_the_window():
    print("envelope rising 2 mV/us from 0.62 Vpp")
    found = figures(run(lambda t: 0.62 + 2 * MV_PER_US * t))
    assert found["xin_vpp_start"] == pytest.approx(0.62 + 0.024, abs=2e-4)
    assert found["change_mv"] == pytest.approx(4.0, abs=0.1)
    assert found["rise_mv"] == pytest.approx(4.0, abs=0.15)
    assert found["fall_mv"] < 0


def test_falling_from_above_the_edge_counts_only_below_it():
    print("envelope falling from 0.95 Vpp, still above 0.9 Vpp at the end")
    found = figures(run(lambda t: 0.95 - MV_PER_US * t))
    assert found["change_mv"] == pytest.approx(-2.0, abs=0.05)
    assert found["fall_mv"] == pytest.approx(1e3 * (0.9 - 0.936), abs=0.2)


def test_rising_from_below_the_edge_counts_only_above_it():
    found = figures(run(lambda t: 0.55 + MV_PER_US * t))
    assert found["rise_mv"] == pytest.approx(1e3 * (0.564 - 0.6), abs=0.2)


def test_ripple_is_taken_off_the_change():
    print("a 1 mV cycle-to-cycle wobble on a 2 mV fall")
    cycle = lambda t: numpy.floor(t * F0)  # noqa: E731
    found = figures(run(lambda t: 0.85 - MV_PER_US * t + 1e-3 * (cycle(t) % 2), release=0.48e-6))
    assert found["ripple_mv"] == pytest.approx(0.5, abs=0.05)
    assert found["fall_mv"] == pytest.approx(2.0 - 0.5, abs=0.1)


def test_pads_still_moving_fail():
    with pytest.raises(bracket.MeasureError, match="DC still moves"):
        figures(run(lambda t: 0.8 + 0 * t, dc_drift=1e3 * MV_PER_US * 1e-3))


def test_too_short_a_run_fails():
    with pytest.raises(bracket.MeasureError, match="after aac_rst falls"):
        figures(run(lambda t: 0.8 + 0 * t, stop=12e-6))


def test_loop_never_released_fails():
    columns = run(lambda t: 0.8 + 0 * t)
    columns["v(xdut.aac_rst)"] = 1.2 + 0 * columns["time"]
    with pytest.raises(bracket.MeasureError, match="never fell"):
        figures(columns)


def test_long_run_asymptote():
    print("envelope settling from 0.70 to 0.75 Vpp with a 70 us time constant")
    found = figures(run(lambda t: 0.75 - 0.05 * numpy.exp(-t / 70e-6), stop=300e-6, step=1e-9), bracket.long_figures)
    assert found["settled_vpp"] == pytest.approx(0.75, abs=2e-4)
    assert found["tau_us"] == pytest.approx(70, rel=0.03)
    assert found["settled_error_mvpp"] < 0.5


def test_long_run_falling_to_its_asymptote():
    found = figures(run(lambda t: 0.82 + 0.15 * numpy.exp(-t / 90e-6), stop=300e-6, step=1e-9), bracket.long_figures)
    assert found["settled_vpp"] == pytest.approx(0.82, abs=3e-4)
    assert found["xin_vpp_first"] > found["xin_vpp_last"] > found["settled_vpp"]


def write(path, columns):
    names = list(bracket.COLUMNS)
    numpy.savetxt(path, numpy.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_command_prints_figures(tmp_path):
    path = tmp_path / "bracket.dat"
    write(path, run(lambda t: 0.88 - MV_PER_US * t))
    done = subprocess.run([sys.executable, str(BENCHES / "bracket.py"), "bracket", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["fall_mv"]) == pytest.approx(2.0, abs=0.1)


def test_missing_and_garbled_runs_fail(tmp_path):
    print("missing, garbled and misnamed runs")
    with pytest.raises(bracket.MeasureError, match="no such file"):
        bracket.read_run(tmp_path / "bracket.dat")
    with pytest.raises(bracket.MeasureError, match="unreadable"):
        bracket.read_run(CASES / "bracket_garbled.dat")
    misnamed = tmp_path / "misnamed.dat"
    misnamed.write_text("time v(xin) v(xout)\n0 0.3 0.3\n1e-9 0.3 0.3\n")
    with pytest.raises(bracket.MeasureError, match="columns"):
        bracket.read_run(misnamed)
    done = subprocess.run([sys.executable, str(BENCHES / "bracket.py"), "bracket", str(CASES / "bracket_garbled.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout.replace("reading", "")
