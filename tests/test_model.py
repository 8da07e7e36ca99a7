"""Known-answer tests of the oscillator model"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import equations as eq  # noqa: E402
from model.crystal import read_board, spice_number  # noqa: E402
from model.describing import effective_gm, fundamental, port_fundamentals  # noqa: E402
from model.detector import balance_amplitude, regulated_amplitude, rising_amplitude  # noqa: E402
from model.loop import fit_plane, operating_point, step_time_constant  # noqa: E402
from model.port import Branch, Port, read_port, two_port_from_impedances  # noqa: E402
from model.spice import SimulationError, check_log, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * math.pi * 25e6
Lm, Cm, Rm = 8.110e-3, 5e-15, 50.0


def lossless(gm, c1=16e-12, c2=16e-12, c3=2e-12):
    return Port(gm, Branch(0.0, c1), Branch(0.0, c2), Branch(0.0, c3))


# Negative resistance
def test_two_node_formula_against_hand_case():
    # gm C1 C2 / ((gm C3)^2 + omega^2 (C1 C2 + C3 (C1 + C2))^2), by hand 487.3 Ohm
    print("two-node formula, 5 mS, 16 pF, 16 pF, 2 pF")
    rneg = eq.negative_resistance(lossless(5e-3).impedance(OMEGA))
    assert rneg == pytest.approx(487.3, abs=0.5)


def test_negative_resistance_sign_and_zero():
    assert eq.negative_resistance(lossless(0.0).impedance(OMEGA)) == pytest.approx(0.0, abs=1e-9)
    assert eq.negative_resistance(lossless(-5e-3).impedance(OMEGA)) < -400


def test_xin_per_motional_current_is_the_capacitive_divider():
    # Without gm, V1 / Im = C2 / (j omega (C1 C2 + C3 (C1 + C2))), 318.3 Ohm
    assert abs(lossless(0.0).xin_per_current(OMEGA)) == pytest.approx(318.3, abs=0.2)


def test_effective_gm_inverts_the_formula():
    port = lossless(4e-3 - 0.5e-3j)
    Y1, Y2, Y3 = port.admittances(OMEGA)
    assert effective_gm(port.impedance(OMEGA), Y1, Y2, Y3) == pytest.approx(4e-3 - 0.5e-3j, rel=1e-9)


def test_two_port_recovers_gm_and_feedback():
    # Core: gm = 5 mS, go = 0.3 mS, Rfb = 200 kOhm, gate open
    y = numpy.array([[5e-6, -5e-6], [5e-3 - 5e-6, 0.3e-3 + 5e-6]])
    z = numpy.linalg.inv(y)
    back = two_port_from_impedances(z[0, 0], z[1, 0], z[0, 1], z[1, 1])
    assert back == pytest.approx(y, rel=1e-9)


# Start-up envelope
def test_envelope_time_constant():
    # tau = 2 Lm / (Rneg - Rm) = 40.55 us for 450 Ohm against 50 Ohm
    print("envelope at a constant 450 Ohm")
    assert eq.envelope_time_constant(450.0, Rm, Lm) == pytest.approx(40.55e-6, rel=1e-3)
    time, amplitude = eq.envelope(1e-3, 1e-3 * math.e ** 3, lambda a: 450.0, Rm, Lm)
    assert time[-1] == pytest.approx(3 * 40.55e-6, rel=1e-3)
    assert eq.time_at(time, amplitude, 1e-3 * math.e) == pytest.approx(40.55e-6, rel=1e-3)


def test_envelope_stalls_where_rneg_meets_rm():
    with pytest.raises(ArithmeticError):
        eq.envelope(0.01, 1.0, lambda a: 450.0 - 500.0 * a, Rm, Lm)


def test_noise_amplitude_of_a_white_density():
    # 1e-18 V^2/Hz over 1 kHz: 31.6 nV rms, 89.4 nVpp
    assert eq.noise_amplitude_vpp(1e-18, 1e3) == pytest.approx(89.44e-9, rel=1e-3)
    assert eq.noise_bandwidth(25e6, 25000) == pytest.approx(1570.8, rel=1e-4)


# Phase noise
def test_leeson_slope_and_floor():
    print("Leeson at Q 25000, floor -167 dBc/Hz")
    low = eq.leeson([1.0, 10.0], 25e6, 25000, 4e-21, 1e-4)
    assert low[0] - low[1] == pytest.approx(20.0, abs=0.05)
    floor = 10 * math.log10(4e-21 / 2e-4)
    assert float(eq.leeson(1e7, 25e6, 25000, 4e-21, 1e-4)) == pytest.approx(floor, abs=0.01)
    assert float(eq.leeson(1e7, 25e6, 25000, 8e-21, 1e-4)) == pytest.approx(floor + 3.01, abs=0.01)


# Loop stability
def test_phase_margin_of_two_equal_poles():
    # |T| = L0 / (1 + (w/p)^2) = 1 at w = p sqrt(L0 - 1), phase -2 atan(sqrt(L0 - 1))
    assert eq.phase_margin(4.0, 1e3, 1e3) == pytest.approx(60.0, abs=0.01)
    assert eq.phase_margin(2.0, 1e3, 1e3) == pytest.approx(90.0, abs=0.01)
    assert eq.crossover(4.0, 1e3, 1e3) == pytest.approx(1e3 * math.sqrt(3), rel=1e-6)


def test_phase_margin_of_split_poles_in_both_orders():
    first = eq.phase_margin(100.0, 1e3, 1e5)
    assert first == eq.phase_margin(100.0, 1e5, 1e3)
    assert 45 < first < 90
    assert eq.phase_margin(0.5, 1e3, 1e5) == 180.0


def test_operating_point_of_a_known_plane():
    # R = 60 - 100 (A - 0.7) + 2e6 (I - 25e-6), I = 25e-6 - 80e-6 (A - 0.7): R = 50 at A = 0.7 + 10/260
    center, r0, rA, rI = fit_plane([0.6, 0.8, 0.6, 0.8], [20e-6, 20e-6, 30e-6, 30e-6],
                                   [60 + 10 - 10, 60 - 10 - 10, 60 + 10 + 10, 60 - 10 + 10])
    assert (r0, rA, rI) == pytest.approx((60.0, -100.0, 2e6), rel=1e-9)
    A0, I0 = operating_point(center, r0, rA, rI, 25e-6, -80e-6, 50.0)
    assert A0 == pytest.approx(0.7 + 10 / 260, rel=1e-9)
    assert I0 == pytest.approx(25e-6 - 80e-6 * 10 / 260, rel=1e-9)


def test_hold_step_time_constant():
    time = numpy.arange(0, 2e-6, 1e-9)
    hold = 0.5 + 0.01 * (1 - numpy.exp(-(time - 1e-6) / 50e-9)) * (time > 1e-6)
    assert step_time_constant(time, hold, 1e-6, 2e-6) == pytest.approx(50e-9, abs=2e-9)


# Pulling
def test_pulling_sensitivity_against_hand_value():
    # df/f = -Cm / (2 (C0 + CL)^2) dCL, dCL = dC / 2 with a fF at each pad: -0.0125 ppm/fF
    print("pulling of 100 fF at each pad")
    port = lossless(0.0)
    f0 = eq.oscillation_frequency(Lm, Cm, port.impedance, 25e6)
    f1 = eq.oscillation_frequency(Lm, Cm, port.with_extra(100e-15, 100e-15).impedance, 25e6)
    assert (eq.ppm(f1, 25e6) - eq.ppm(f0, 25e6)) / 100 == pytest.approx(-0.0125, rel=0.01)
    assert f0 == pytest.approx(eq.load_frequency(Lm, Cm, eq.load_capacitance(16e-12, 16e-12, 2e-12)), rel=1e-9)


# Detector
def test_flags_and_balance():
    vpp = numpy.linspace(0.3, 1.1, 81)
    flag = 1.2 * (vpp > 0.605)
    assert rising_amplitude(vpp, flag, 0.6) == pytest.approx(0.61, abs=1e-9)
    icore = 50e-6 - 60e-6 * numpy.clip(vpp - 0.4, 0, None)
    assert balance_amplitude(vpp, icore, 50e-6) == pytest.approx(0.4 + 25 / 60, abs=1e-3)
    assert regulated_amplitude(0.6, 0.7) == 0.7
    assert regulated_amplitude(0.7, 0.6) == 0.7
    with pytest.raises(SimulationError):
        rising_amplitude(vpp, 0 * vpp, 0.6)


# Results of a simulation
def test_fundamental_of_a_known_sine():
    time = numpy.arange(0, 1e-6, 100e-12)
    value = 0.3 * numpy.cos(OMEGA * time + 0.5) + 0.2
    c = fundamental(time, value, 25e6, 0.2e-6, 1e-6)
    assert abs(c) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(c) == pytest.approx(0.5, abs=1e-3)


def test_missing_result_fails(tmp_path):
    print("missing and garbled simulation results")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "describing.dat")
    with pytest.raises(SimulationError):
        read_port(tmp_path, 2e-12)
    with pytest.raises(SimulationError):
        port_fundamentals(tmp_path / "describing.dat", 25e6, 1e-3, 0.6e-6, 1.2e-6)


def test_garbled_result_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "model_garbled.dat")


def test_short_run_fails(tmp_path):
    time = numpy.arange(0, 0.8e-6, 400e-12)
    table = numpy.column_stack([time, 0.35 + 0.1 * numpy.sin(OMEGA * time), 0.35 - 0.1 * numpy.sin(OMEGA * time)])
    path = tmp_path / "describing.dat"
    numpy.savetxt(path, table, header="time v(xin) v(xout)", comments="")
    with pytest.raises(SimulationError):
        port_fundamentals(path, 25e6, 1e-3, 0.6e-6, 1.2e-6)


def test_simulator_errors_fail():
    with pytest.raises(SimulationError):
        check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-06", "model_describing.spice")
    with pytest.raises(SimulationError):
        check_log("Error: no such vector onoise_spectrum", "model_port.spice")
    with pytest.raises(SimulationError):
        check_log("", "model_port.spice", returncode=1)
    check_log("Note: Dynamic gmin stepping completed", "model_port.spice")


def test_board_values():
    board = read_board()
    assert (board["Lm"], board["Cm"], board["Rm"], board["C0"]) == pytest.approx((8.110e-3, 5e-15, 50.0, 2e-12))
    assert spice_number("25meg") == 25e6
    with pytest.raises(SimulationError):
        read_board(CASES / "model_board_no_rm.spice")


# Step response run outside CI
def test_step_figures_of_a_first_order_response():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop_step

    print("step of 15 mVpp with a 75 us time constant after a drifting start")
    time = numpy.arange(0, 240e-6, 40e-9)
    drift = -0.01 * numpy.exp(-time / 75e-6)
    vpp = 0.73 + drift + 0.015 * (1 - numpy.exp(-(time - 80e-6) / 75e-6)) * (time > 80e-6)
    found = loop_step.step_figures(time, vpp)
    assert found["step_shift_mvpp"] == pytest.approx(15.0, rel=0.02)
    assert found["step_tau_us"] == pytest.approx(75.0, rel=0.03)
    assert found["step_overshoot_pct"] == pytest.approx(0.0, abs=0.5)
    falling = loop_step.step_figures(time, 0.73 - drift - 0.015 * (1 - numpy.exp(-(time - 80e-6) / 75e-6)) * (time > 80e-6))
    assert falling["step_shift_mvpp"] == pytest.approx(-15.0, rel=0.02)
    with pytest.raises(ValueError):
        loop_step.step_figures(time, 0 * time + 0.73)


def test_envelope_of_a_known_sine():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop_step

    time = numpy.arange(0, 2e-6, 100e-12)
    cycle_time, vpp = loop_step.envelope(time, 0.35 + 0.3 * numpy.sin(OMEGA * time))
    assert len(vpp) == 49
    assert vpp == pytest.approx(0.6, rel=1e-3)


def test_steady_gm_holds_rneg_at_rm():
    from model.bench import steady_gm

    port = lossless(5e-3)
    gm = steady_gm(port, OMEGA, 5e-3 + 0j, Rm)
    assert eq.negative_resistance(port.impedance(OMEGA, gm=gm)) == pytest.approx(Rm, abs=0.01)
    # Small gm: Rneg = gm C1 C2 / (omega (C1 C2 + C3 (C1 + C2)))^2, so gm = 0.4934 mS
    assert abs(gm) == pytest.approx(0.4934e-3, rel=0.005)
