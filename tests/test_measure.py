"""Known-answer tests of the bench measures"""

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 25e6


def clock(time, frequency, duty, vdd=1.2, delay=0.0):
    """A square wave with 20 ps linear edges."""
    phase = numpy.mod((time - delay) * frequency, 1.0)
    high = numpy.clip((phase * (1 / frequency)) / 20e-12, 0, 1) * (phase < duty)
    low_edge = numpy.clip(1 - (phase - duty) / (20e-12 * frequency), 0, 1) * (phase >= duty)
    return vdd * numpy.maximum(high, low_edge)


def waveforms(amplitude=0.35, frequency=F0 * (1 + 50e-6), duty=0.5, offset=0.02, released=True):
    time = numpy.arange(0, 15e-6, 25e-12)
    xin = 0.5 + offset + amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    xout = 0.5 - amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    clk = clock(time, frequency, duty) * (time > 3e-6) if released else 0 * time
    return {
        "time": time, "v(xin)": xin, "v(xout)": xout, "v(clk_out)": clk,
        "v(ready)": 1.2 * (time > 2.9e-6), "i(vsup)": -300e-6 + 0 * time, "v(xdut.icore)": 0.6 + 0 * time,
        "steer": 20e-6 + 10e-6 * (time > 8e-6), "kick": 7e-3 * ((time >= 2e-6) & (time < 2.001e-6)),
    }


def figures(**options):
    found = {}
    for name, value in measure.hold_figures(waveforms(**options), 1.2):
        found.setdefault(name, []).append(value)
    return found


def test_amplitude_known():
    found = figures(amplitude=0.35)
    assert found["xin_vpp_min"][0] == pytest.approx(0.70, abs=0.002)
    assert found["xin_vpp_max"][0] == pytest.approx(0.70, abs=0.002)


def test_frequency_sign_and_size():
    assert figures(frequency=F0 * (1 + 50e-6))["clk_ppm"][0] == pytest.approx(50, abs=1)
    assert figures(frequency=F0 * (1 - 80e-6))["clk_ppm"][0] == pytest.approx(-80, abs=1)


def test_frequency_is_taken_over_the_last_cycles():
    columns = waveforms(frequency=F0)
    time = columns["time"]
    phase = numpy.where(time < 9e-6, F0 * (1 - 500e-6) * time, F0 * (1 - 500e-6) * 9e-6 + F0 * (1 + 30e-6) * (time - 9e-6))
    columns["v(clk_out)"] = 1.2 * (numpy.mod(phase, 1.0) < 0.5) * (time > 3e-6)
    found = dict(measure.hold_figures(columns, 1.2))
    assert found["clk_ppm"] == pytest.approx(30, abs=2)
    assert found["clk_ppm_release"] == pytest.approx(-500, abs=2)


def test_duty_reads_high_time_not_low_time():
    found = figures(duty=0.40)
    assert min(found["duty_pct"]) == pytest.approx(40, abs=0.2)
    assert max(found["duty_pct"]) == pytest.approx(40, abs=0.2)


def test_offset_sign():
    found = figures(offset=0.02)
    assert found["xdiff_mean_mv_min"][0] == pytest.approx(20, abs=0.5)
    assert figures(offset=-0.03)["xdiff_mean_mv_max"][0] == pytest.approx(-30, abs=0.5)


def test_supply_current_is_positive_microamperes():
    assert figures()["idd_run_ua"][0] == pytest.approx(300, rel=1e-6)


def test_steering_current_in_microamperes():
    found = figures()
    assert found["steer_ua_min"][0] == pytest.approx(20, abs=0.1)
    assert found["steer_ua_max"][0] == pytest.approx(30, abs=0.1)
    assert found["steer_ua"][0] == pytest.approx(30, abs=0.1)


def test_unreleased_clock_prints_no_clock_figure():
    found = figures(released=False)
    assert "clk_ppm" not in found and "duty_pct" not in found


def test_duty_extremes_in_both_orders():
    rises = numpy.array([0, 40, 80, 120]) * 1e-9
    early_short = measure.duty_cycles(rises, numpy.array([12, 60, 100]) * 1e-9)
    early_long = measure.duty_cycles(rises, numpy.array([24, 52, 100]) * 1e-9)
    assert (early_short.min(), early_short.max()) == pytest.approx((30, 50))
    assert (early_long.min(), early_long.max()) == pytest.approx((30, 60))


def test_amplitude_extremes_in_both_orders():
    time = numpy.arange(0, 2e-6, 25e-12)
    growing = 0.5 + (0.2 + 0.2 * time / 2e-6) * numpy.sin(2 * numpy.pi * F0 * time)
    shrinking = 0.5 + (0.4 - 0.2 * time / 2e-6) * numpy.sin(2 * numpy.pi * F0 * time)
    for wave, expected in ((growing, (0.42, 0.74)), (shrinking, (0.46, 0.78))):
        bounds = measure.cycle_bounds(time, wave, 0.1e-6, 40)
        swing = measure.peak_to_peak(time, wave, bounds)
        assert (swing.min(), swing.max()) == pytest.approx(expected, abs=0.01)


def test_held_window_starts_after_the_kick():
    found = figures()
    # The window opens exactly one period after the kick
    assert found["held_after_kick_ns"][0] == pytest.approx(1e9 / F0, abs=0.01)


def held_case():
    columns = measure.read_wrdata(str(CASES / "held_window_kick.dat"))
    return columns["time"], columns["v(xin)"], columns["v(xout)"], columns["kick"]


def test_held_window_leaves_out_the_kick_cycle():
    time, xin, xout, kick = held_case()
    start = measure.kick_time(time, kick)
    assert start == pytest.approx(99.5e-9, abs=0.1e-9)
    bounds = measure.held_bounds(time, start, 18)
    swing = measure.peak_to_peak(time, xin, bounds)
    assert bounds[0] == pytest.approx(start + 1 / F0, rel=1e-9)
    assert (swing.min(), swing.max()) == pytest.approx((0.840, 0.840), abs=0.002)


def test_held_window_does_not_move_with_the_crossing_level():
    time, xin, xout, kick = held_case()
    start = measure.kick_time(time, kick)

    # The same XIN, with XOUT drifting up 40 mV half way through the run,
    # which lowers the mean that the crossings are taken at
    drifted = xout + 0.04 * (time > start + 10 / F0)
    readings = {}
    for name, difference in (("as run", xin - xout), ("drifted", xin - drifted)):
        from_kick = measure.peak_to_peak(time, xin, measure.cycle_bounds(time, difference, start, 18))
        held = measure.peak_to_peak(time, xin, measure.held_bounds(time, start, 18))
        readings[name] = (from_kick.max(), held.max())

    # A window started at the kick reads 0.894 or 0.840 Vpp, the held window 0.840 both times
    assert readings["as run"][0] == pytest.approx(0.894, abs=0.002)
    assert readings["drifted"][0] == pytest.approx(0.840, abs=0.002)
    assert readings["as run"][1] == pytest.approx(0.840, abs=0.002)
    assert readings["drifted"][1] == pytest.approx(0.840, abs=0.002)


def test_held_cycles_last_one_period_when_a_crossing_goes_missing():
    time = numpy.arange(0, 1e-6, 25e-12)
    period = 1 / F0
    value = 0.35 * numpy.sin(2 * numpy.pi * F0 * time)
    # A DC step from the crest of cycle 5 to the trough of cycle 6 hides the
    # rising crossing at 6 periods
    value = value + 0.5 * ((time >= 5.25 * period) & (time < 6.75 * period))
    kick = 0.5 * period
    crossed = measure.cycle_bounds(time, value, kick + period, 10)
    held = measure.held_bounds(time, kick, 10)
    assert numpy.diff(crossed).max() == pytest.approx(2 * period, rel=1e-3)
    assert numpy.diff(held) == pytest.approx(numpy.full(10, period), rel=1e-9)
    assert held[0] == pytest.approx(kick + period, rel=1e-9)


def test_held_cycles_must_fit_in_the_run():
    time = numpy.arange(0, 1e-6, 25e-12)
    with pytest.raises(measure.MeasureError):
        measure.held_bounds(time, 0.1e-6, 23)


def test_kick_must_be_found_once():
    time = numpy.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick_time(time, 0 * time)
    twice = 7e-3 * (((time >= 100e-9) & (time < 102e-9)) | ((time >= 500e-9) & (time < 502e-9)))
    with pytest.raises(measure.MeasureError):
        measure.kick_time(time, twice)


def test_hold_without_kick_column_fails():
    columns = waveforms()
    del columns["kick"]
    with pytest.raises(measure.MeasureError):
        measure.hold_figures(columns, 1.2)


def test_rusage_known():
    found = dict(measure.rusage_figures(str(CASES / "hold_rusage.txt")))
    assert found == {"analysis_cpu_s": 1186.41, "time_points": 318164, "newton_iterations": 922567}


def test_rusage_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.rusage_figures(str(tmp_path / "absent.txt"))
    with pytest.raises(measure.MeasureError):
        measure.rusage_figures(str(CASES / "hold_rusage_garbled.txt"))
    partial = tmp_path / "partial.txt"
    partial.write_text("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(measure.MeasureError):
        measure.rusage_figures(str(partial))


STOP_STEP = 25e-12


def stop_waveforms(cases, runt=None, wide=None, end=3e-6):
    """Clock stops around EN falls: cases holds (release, EN fall) pairs.

    The gate passes whole clk_raw pulses from the release until two periods
    after EN falls, and the analog enable falls 150 ns after EN. runt cuts
    the pulse that starts at that time to 12 ns; wide stretches it to 26 ns.
    """
    time = numpy.arange(0, end, STOP_STEP)
    raw = clock(time, F0, 0.5)
    gate = numpy.zeros_like(time, dtype=bool)
    ready = numpy.zeros_like(time)
    en = numpy.full_like(time, 1.2)
    analog = numpy.full_like(time, 1.2)
    for release, fall in cases:
        close = fall + 2 / F0
        open_at = (numpy.ceil(release * F0 - 0.75) + 0.75) / F0
        close_at = (numpy.ceil(close * F0 - 0.75) + 0.75) / F0
        gate |= (time >= open_at) & (time < close_at)
        ready += 1.2 * ((time >= release) & (time < close))
        en = numpy.where((time >= fall) & (time < fall + 300e-9), 0.0, en)
        analog = numpy.where((time >= fall + 150e-9) & (time < fall + 300e-9), 0.0, analog)
    out = raw * gate
    for start, width in ((runt, 12e-9), (wide, 26e-9)):
        if start is not None:
            pulse = (time >= start) & (time < start + 1 / F0)
            out = numpy.where(pulse, 1.2 * ((time >= start) & (time < start + width)), out)
    return {"time": time, "v(en)": en, "v(clk_out)": out, "v(ready)": ready,
            "v(xdut.clk_raw)": raw, "v(xdut.analog_en)": analog}


STOP_CASES = [(0.5e-6, 1.0137e-6), (2.0e-6, 2.5213e-6)]


def stop_figures(columns, falls=2):
    found = {}
    for name, value in measure.clock_stop_figures(columns, 1.2, falls=falls):
        found.setdefault(name, []).append(value)
    return found


def test_clock_stop_known():
    found = stop_figures(stop_waveforms(STOP_CASES))
    assert found["clk_period_ns"][0] == pytest.approx(40, abs=0.01)
    assert found["clk_stop_min_pct"] == pytest.approx([50, 50], abs=0.2)
    # The second EN fall, at 2521.3 ns, lets the pulse from 2600 to 2620 ns
    # through, and the analog goes off at 2671.3 ns; the first leaves 63.7 ns
    assert found["analog_off_after_clock_ns"][0] == pytest.approx(51.3, abs=0.1)


def test_clock_stop_finds_a_runt_in_either_case():
    for runt in (1.08e-6, 2.56e-6):
        found = stop_figures(stop_waveforms(STOP_CASES, runt=runt))
        assert found["clk_stop_min_pct"][0] == pytest.approx(30, abs=0.2)
        assert found["clk_stop_min_pct"][1] == pytest.approx(50, abs=0.2)


def test_clock_stop_tells_a_short_gap_from_a_runt():
    found = stop_figures(stop_waveforms(STOP_CASES, wide=0.80e-6))
    assert found["clk_stop_min_pct"][0] == pytest.approx(50, abs=0.2)
    assert found["clk_stop_min_pct"][1] == pytest.approx(35, abs=0.2)


def test_clock_stop_fails_without_a_release():
    with pytest.raises(measure.MeasureError):
        stop_figures(stop_waveforms([(0.5e-6, 1.0137e-6), (2.6e-6, 2.5213e-6)]))


def test_clock_stop_fails_on_a_missing_fall_or_column():
    with pytest.raises(measure.MeasureError):
        stop_figures(stop_waveforms(STOP_CASES), falls=3)
    columns = stop_waveforms(STOP_CASES)
    del columns["v(xdut.analog_en)"]
    with pytest.raises(measure.MeasureError):
        stop_figures(columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.dat"))


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(CASES / "garbled_wrdata.dat"))


def test_short_run_fails():
    short = {name: value[:4000] for name, value in waveforms().items()}
    with pytest.raises(measure.MeasureError):
        measure.hold_figures(short, 1.2)


def test_command_fails_without_supply(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, str(Path(measure.__file__)), "hold", str(CASES / "garbled_wrdata.dat")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def chirped_edges(settle_at, early_ppm, final_ppm=20.0, end=40e-6):
    """Rising edges of a clock at early_ppm until settle_at, then at final_ppm."""
    edges, now = [0.0], 0.0
    while now < end:
        error = early_ppm if now < settle_at else final_ppm
        now += 1 / (F0 * (1 + error * 1e-6))
        edges.append(now)
    return numpy.array(edges)


def test_settle_time_known():
    rises = chirped_edges(10e-6, -400)
    settle = measure.settle_time(rises, rises[-101])
    # Six early cycles of 420 ppm put a 25-cycle window 101 ppm out, so the
    # last window outside ends 19 cycles after the step
    assert settle == pytest.approx(10e-6 + 19 / F0, abs=1.5 / F0)


def test_settle_time_sign_of_error_does_not_matter():
    low = measure.settle_time(chirped_edges(6e-6, -400, final_ppm=0), 30e-6)
    high = measure.settle_time(chirped_edges(6e-6, 400, final_ppm=0), 30e-6)
    # Seven early cycles of 400 ppm put a window 112 ppm out, six only 96
    assert low == pytest.approx(high, abs=1.1 / F0)
    assert low == pytest.approx(6e-6 + 18 / F0, abs=1.5 / F0)


def test_settle_time_within_tolerance_is_zero():
    assert measure.settle_time(chirped_edges(10e-6, 60), 30e-6) == 0.0


def test_settle_time_needs_a_final_window():
    rises = chirped_edges(10e-6, -400, end=12e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(rises, 12e-6)


def test_held_window_opens_one_period_after_the_kick_during_a_dc_step():
    time = numpy.arange(0, 2e-6, 25e-12)
    period = 1 / F0
    kick = 100e-9
    after = time >= kick
    # XIN - XOUT swings 0.7 V about a DC step of 1 V that decays over 400 ns,
    # so its first six cycles never cross the run's mean
    step = 1.0 * numpy.exp(-(time - kick) / 400e-9) * after
    value = 0.35 * numpy.sin(2 * numpy.pi * F0 * (time - kick)) * after + step
    crossed = measure.cycle_bounds(time, value, kick + period, 1)
    held = measure.held_bounds(time, kick, 10)
    assert crossed[0] > kick + 5 * period
    assert held[0] == pytest.approx(kick + period, rel=1e-9)
    swing = measure.peak_to_peak(time, value, held)
    # The sine's 0.7 V plus about half of the step's 86 mV fall over the cycle
    assert swing[0] == pytest.approx(0.743, abs=0.005)


def test_held_window_needs_the_kick_inside_the_run():
    time = numpy.arange(1e-6, 2e-6, 25e-12)
    with pytest.raises(measure.MeasureError):
        measure.held_bounds(time, 0.5e-6, 10)
