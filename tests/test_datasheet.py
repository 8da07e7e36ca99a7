"""Known-answer tests of the datasheet measures and readers"""

import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))
import plot  # noqa: E402
from plot import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MODEL = CASES / "datasheet_model"


def pulse(sign=1.0, v_early=2.5, v_late=2.0, overshoot=3.0, current=0.9):
    """A 100 ns pulse from 10 ns with 1 ns edges, the pad at v_early for its first half and v_late after."""
    time = numpy.arange(0, 140e-9, 20e-12)
    source = 50.0 * numpy.interp(time, [0, 10e-9, 11e-9, 111e-9, 112e-9, 1], [0, 0, 1, 1, 0, 0])
    inside = (time > 11e-9) & (time < 111e-9)
    vpad = numpy.where(inside, numpy.where(time < 61e-9, v_early, v_late), 0.0)
    vpad[numpy.argmin(abs(time - 11.5e-9))] = overshoot
    ipad = current * inside
    return time, sign * vpad, sign * ipad, sign * source


def test_pulse_end_takes_the_late_level():
    v_end, i_end, v_peak = plot.pulse_end(*pulse())
    assert v_end == pytest.approx(2.0, abs=1e-6)
    assert i_end == pytest.approx(0.9, abs=1e-6)
    assert v_peak == pytest.approx(3.0, abs=1e-6)


def test_pulse_end_keeps_the_sign():
    v_end, i_end, v_peak = plot.pulse_end(*pulse(sign=-1.0))
    assert v_end == pytest.approx(-2.0, abs=1e-6)
    assert i_end == pytest.approx(-0.9, abs=1e-6)
    assert v_peak == pytest.approx(-3.0, abs=1e-6)


def test_pulse_end_window_lies_at_80_to_95_percent():
    time, _, ipad, source = pulse()
    ramp = 1e7 * time
    v_end = plot.pulse_end(time, ramp, ipad, source)[0]
    # Edges at 10.5 and 111.5 ns, so the window's middle is 10.5 + 0.875 x 101 ns
    assert v_end == pytest.approx(1e7 * (10.5e-9 + 0.875 * 101e-9), abs=2e-3)


def test_pulse_end_fails_without_one_pulse():
    time, vpad, ipad, source = pulse()
    with pytest.raises(MeasureError):
        plot.pulse_end(time, vpad, ipad, 0 * source)
    with pytest.raises(MeasureError):
        plot.pulse_end(time, vpad, ipad, source + numpy.roll(source, 3000))
    with pytest.raises(MeasureError):
        plot.pulse_end(time[:2500], vpad[:2500], ipad[:2500], source[:2500])


SNAPBACK = [(1.0, 1e-6), (2.0, 1e-5), (2.3, 1e-3), (1.2, 0.03), (1.6, 0.5), (2.0, 1.0), (2.1, 1.1)]


def test_trigger_is_the_top_before_snapback():
    assert plot.trigger_point(SNAPBACK) == (2.3, 1e-3)
    assert plot.trigger_point(list(reversed(SNAPBACK))) == (2.3, 1e-3)
    negative = [(-v, -i) for v, i in SNAPBACK]
    assert plot.trigger_point(negative) == (-2.3, -1e-3)


def test_trigger_picks_the_higher_of_unequal_points_in_both_orders():
    assert plot.trigger_point([(2.0, 1e-4), (2.4, 1e-3), (1.1, 1e-2)]) == (2.4, 1e-3)
    assert plot.trigger_point([(2.4, 1e-4), (2.0, 1e-3), (1.1, 1e-2)]) == (2.4, 1e-4)


def test_no_trigger_without_snapback():
    assert plot.trigger_point([(1.0, 1e-4), (1.1, 1e-2), (1.5, 0.5), (2.0, 1.0)]) is None
    with pytest.raises(MeasureError):
        plot.trigger_point([(1.0, 1e-4)])


def test_voltage_at_current_on_the_latched_branch():
    assert plot.voltage_at_current(SNAPBACK, 1.0) == pytest.approx(2.0)
    assert plot.voltage_at_current(SNAPBACK, 0.75) == pytest.approx(1.8)
    negative = [(-v, -i) for v, i in SNAPBACK]
    assert plot.voltage_at_current(negative, -1.0) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        plot.voltage_at_current(SNAPBACK, 1.5)


def test_envelope_reads_peak_to_peak():
    time = numpy.arange(0, 4e-6, 0.5e-9)
    amplitude = 0.1 + 0.1e6 * time
    xin = 0.4 + amplitude * numpy.sin(2 * numpy.pi * 25e6 * time)
    xout = 0.4 - amplitude * numpy.sin(2 * numpy.pi * 25e6 * time)
    middle, swing = plot.envelope(time, xin, xout, 1e-6)
    assert middle[0] > 1e-6
    assert len(swing) == pytest.approx(74, abs=1)
    assert swing == pytest.approx(2 * (0.1 + 0.1e6 * middle), abs=0.01)
    with pytest.raises(MeasureError):
        plot.envelope(time, 0 * xin, 0 * xout, 1e-6)


def test_first_reach_interpolates():
    assert plot.first_reach([0, 10, 20], [0.1, 0.5, 0.9], 0.7) == pytest.approx(15)
    assert plot.first_reach([0, 10, 20], [0.1, 0.5, 0.6], 0.7) is None


def test_hold_is_aligned_at_its_amplitude_or_at_the_release():
    tt = plot.read_model(MODEL / "spec" / "model" / "tt" / "model.json")
    shift, how = plot.align_hold(tt, numpy.array([2.02e-6, 2.06e-6]), numpy.array([0.7, 0.69]), 2.9e-6)
    assert shift == pytest.approx(350e-6 - 2.02e-6, rel=1e-9)
    assert "0.70 Vpp" in how
    ss_hot = plot.read_model(MODEL / "spec" / "model" / "ss_hot" / "model.json")
    shift, how = plot.align_hold(ss_hot, numpy.array([2.02e-6, 2.06e-6]), numpy.array([0.7, 0.69]), 2.9e-6)
    assert shift == pytest.approx(420e-6 - 2.9e-6, rel=1e-9)
    assert how == "at the release"
    with pytest.raises(MeasureError):
        plot.align_hold(ss_hot, numpy.array([2.02e-6]), numpy.array([0.7]), None)


def test_model_reader_fails_on_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        plot.read_model(CASES / "datasheet_model_garbled.json")
    with pytest.raises(MeasureError):
        plot.read_model(tmp_path / "none.json")
    text = (MODEL / "spec" / "model" / "tt" / "model.json").read_text()
    broken = tmp_path / "model.json"
    broken.write_text(text.replace('"clamp_ppm": -21.7', '"clamp_ppm": "a lot"'))
    with pytest.raises(MeasureError):
        plot.read_model(broken)
    broken.write_text(text.replace('"dbc_hz": [-85, ', '"dbc_hz": ['))
    with pytest.raises(MeasureError):
        plot.read_model(broken)


def test_figures_reader(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("reading x\nrneg_ohm = 490.7\nduty_pct = 50.5\nduty_pct = 53.4\nxin_op = 3.5e-01 from= 1\n")
    found = plot.read_figures(log)
    assert found["rneg_ohm"] == [490.7]
    assert found["duty_pct"] == [50.5, 53.4]
    assert "xin_op" not in found
    empty = tmp_path / "empty.log"
    empty.write_text("Note: nothing\n")
    with pytest.raises(MeasureError):
        plot.read_figures(empty)
    with pytest.raises(MeasureError):
        plot.read_figures(tmp_path / "missing.log")


def test_run_needs_a_revision(tmp_path):
    with pytest.raises(MeasureError):
        plot.Run(tmp_path)
    assert plot.Run(f"{tmp_path}@abc1234").revision == "abc1234"
    assert plot.Run(MODEL).revision == "test-case"
    with pytest.raises(MeasureError):
        plot.Run(tmp_path / "missing@abc1234")


def test_pulse_command_prints_figures(tmp_path, capsys):
    time, vpad, ipad, source = pulse()
    data = tmp_path / "ds_clampiv.dat"
    table = numpy.column_stack([time, vpad, ipad, source, 1.32 + 0 * time])
    numpy.savetxt(data, table, header="time vpad ipad v(zap_src) vsupply", comments=" ")
    plot.main(["plot.py", "pulse", str(data)])
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["vpad_end_v"]) == pytest.approx(2.0, abs=1e-6)
    assert float(found["vsupply_end_v"]) == pytest.approx(1.32, abs=1e-6)
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "pulse", str(CASES / "garbled_wrdata.dat")])
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "pulse", str(tmp_path / "missing.dat")])


def settle_case(folder, corner, temp, vdd):
    """A small settle run folder: 0.7 Vpp from a kick at 2 us, READY at 2.9 us."""
    run = folder / "spec" / "settle" / corner
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(f"* run at {corner[:2]}, {vdd} V, {temp} C\n.temp {temp}\n.param vdd={vdd}\n")
    run.joinpath("post.log").write_text("xin_vpp_min = 0.64\nxin_vpp_max = 0.76\nduty_pct = 49.5\nduty_pct = 53.0\n")
    run.joinpath("run.log").write_text("Note: done\n")
    time = numpy.arange(0, 5e-6, 1e-9)
    amplitude = 0.35 * (time > 2e-6)
    xin = 0.35 + amplitude * numpy.sin(2 * numpy.pi * 25e6 * time)
    xout = 0.35 - amplitude * numpy.sin(2 * numpy.pi * 25e6 * time)
    ready = vdd * (time > 2.9e-6)
    kick = 7e-3 * ((time >= 2e-6) & (time < 2.001e-6))
    table = numpy.column_stack([time, xin, xout, ready, kick])
    numpy.savetxt(run / "settle.dat", table, header="time v(xin) v(xout) v(ready) kick", comments=" ")


def test_plots_from_the_test_cases(tmp_path):
    settle = tmp_path / "settle"
    settle_case(settle, "tt", 27, 1.2)
    settle_case(settle, "ss_hot", 100, 1.08)
    for command in (["pulling", str(MODEL)], ["phase-noise", str(MODEL)],
                    ["startup", str(MODEL), "--hold", f"{settle}@abc1234"], ["hold", f"{settle}@abc1234"]):
        out = tmp_path / f"{command[0]}.png"
        plot.main(["plot.py", command[0], command[1], str(out)] + command[2:])
        assert 5_000 < out.stat().st_size < 100 * 1024


def test_plots_fail_on_a_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "pulling", f"{tmp_path}@abc1234", str(tmp_path / "out.png")])
    garbled = tmp_path / "model"
    shutil.copytree(MODEL, garbled)
    shutil.copy(CASES / "datasheet_model_garbled.json", garbled / "spec" / "model" / "tt" / "model.json")
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "phase-noise", str(garbled), str(tmp_path / "out.png")])
    settle = tmp_path / "settle"
    settle_case(settle, "tt", 27, 1.2)
    (settle / "spec" / "settle" / "tt" / "settle.dat").write_text("time v(xin)\n0 0.1\nfoo bar\n")
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "hold", f"{settle}@abc1234", str(tmp_path / "out.png")])
    kickless = tmp_path / "kickless"
    settle_case(kickless, "tt", 27, 1.2)
    data = kickless / "spec" / "settle" / "tt" / "settle.dat"
    table = numpy.loadtxt(data, skiprows=1)[:, :4]
    numpy.savetxt(data, table, header="time v(xin) v(xout) v(ready)", comments=" ")
    with pytest.raises(MeasureError, match="no column kick"):
        plot.main(["plot.py", "hold", f"{kickless}@abc1234", str(tmp_path / "out.png")])


def test_dc_points_reader(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dc point: 1E-09 A, pad 1.79805 V, supply 1.33144 V\n"
                   "dc point: 0.000158489 A, pad 3.03526 V, supply 2.25 V\n"
                   "dc point: 0.000398107 A, pad 0.980921 V, supply 0.175 V\n"
                   "dc point: -0.001 A, pad -1.02 V, supply 0.03 V\n")
    points = plot.read_dc_points(log)
    assert points[1] == (3.03526, 0.000158489)
    assert plot.trigger_point(points[:3]) == (3.03526, 0.000158489)
    log.write_text(log.read_text() + "dc point: nan A, pad V\n")
    with pytest.raises(MeasureError):
        plot.read_dc_points(log)
    with pytest.raises(MeasureError):
        plot.read_dc_points(tmp_path / "missing.log")


def test_corner_of_a_run_folder():
    assert plot.corner_of("ss_hot") == "ss_hot"
    assert plot.corner_of("tt_icore_2e-05_temp_0.0") == "tt"
    assert plot.corner_of("ff_cold_vdd_1.32_zap_xout_1.0") == "ff_cold"
    with pytest.raises(MeasureError):
        plot.corner_of("nokit_hot")


def pulse_case(folder, bench, runs):
    """Run folders of a pulse bench, each with its deck header and post.log."""
    for name, parameters, figures in runs:
        run = folder / "spec" / bench / name
        run.mkdir(parents=True)
        lines = ["* run at tt, 1.32 V, 27 C", ".temp 27"] + [f".param {key}={value}" for key, value in parameters.items()]
        run.joinpath("run.sp").write_text("\n".join(lines) + "\n")
        run.joinpath("post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def clamp_cases(tmp_path):
    iv = [(0.6, 1e-9), (2.0, 3e-6), (2.1, 1e-4), (1.16, 0.02), (1.6, 0.5), (2.2, 1.1)]
    clamp, diodes, static = tmp_path / "clampiv", tmp_path / "diodeiv", tmp_path / "clampdc"
    runs = []
    for powered in (1, 0):
        for sign in (1, -1):
            for index, (voltage, current) in enumerate(iv):
                runs.append((f"tt_powered_{powered}_vzap_{sign * (index + 1)}", {"powered": powered, "vzap": sign * (index + 1)},
                             {"vpad_end_v": sign * voltage, "ipad_end_a": sign * current, "vpad_peak_v": sign * voltage}))
    pulse_case(clamp, "ds_clampiv", runs)
    pulse_case(diodes, "ds_diodeiv", [(f"tt_pairs_6_vzap_{sign * (index + 1)}", {"pairs": 6, "vzap": sign * (index + 1)},
                                       {"vpad_end_v": sign * (1 + 3 * current), "ipad_end_a": sign * current, "vpad_peak_v": sign * 4.0})
                                      for sign in (1, -1) for index, current in enumerate([1e-3, 0.2, 0.6, 1.1])])
    for powered in (1, 0):
        run = static / "spec" / "ds_clampdc" / f"tt_powered_{powered}"
        run.mkdir(parents=True)
        run.joinpath("run.sp").write_text(f"* run at tt, 1.32 V, 27 C\n.temp 27\n.param powered={powered}\n")
        run.joinpath("run.log").write_text("".join(f"dc point: {sign * current} A, pad {sign * voltage} V, supply 1.3 V\n"
                                                   for sign in (1, -1) for voltage, current in iv[:5]))
    return [f"{clamp}@abc1234", f"{diodes}@abc1234", f"{static}@abc1234"]


def test_clamp_plot_prints_trigger_and_one_ampere(tmp_path, capsys):
    out = tmp_path / "clamp.png"
    plot.main(["plot.py", "clamp"] + clamp_cases(tmp_path) + [str(out)])
    text = capsys.readouterr().out
    assert "running, pulse, positive: trigger at 2.100 V, 0.100 mA" in text
    assert "running, pulse, negative: -2.100 V at -1 A" in text
    assert "unpowered, DC, positive: trigger at 2.100 V" in text
    assert "6 kit diode pairs, running, pulse, positive: 4.000 V at +1 A" in text
    assert 5_000 < out.stat().st_size < 100 * 1024


def test_clamp_plot_fails_on_a_garbled_log(tmp_path):
    runs = clamp_cases(tmp_path)
    post = next((tmp_path / "clampiv" / "spec" / "ds_clampiv").glob("*")) / "post.log"
    post.write_text("vpad_end_v = oops\n")
    with pytest.raises(MeasureError):
        plot.main(["plot.py", "clamp"] + runs + [str(tmp_path / "clamp.png")])
