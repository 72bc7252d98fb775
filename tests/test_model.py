import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from himmel.measure import MeasureError
from himmel.model import equations as eq
from himmel.model.equations import ModelError
from himmel.model.netlist import NetlistError, fill, split_at_coil
from himmel.model.results import read_drive
from himmel.model.simulate import SimulationError, analysis_temperature, check_log, printed
from himmel.model.tank import Drive, balance, drive_result, interpolate_drive, refine

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F_TANK = 2.5e9


def uneven_time(stop, step=1.6e-12):
    count = int(round(stop / step))
    time = np.arange(count + 1) * step + 0.3 * step * np.sin(np.arange(count + 1) * 1.7)
    time[0], time[-1] = 0.0, stop
    return time


# resonance

def test_resonance_of_the_nominal_tank():
    assert eq.resonance(2.0e-9, 2.03e-12) == pytest.approx(2.497797e9, rel=1e-6)


def test_resonance_halves_with_four_times_the_inductance():
    assert eq.resonance(8.0e-9, 2.03e-12) == pytest.approx(eq.resonance(2.0e-9, 2.03e-12) / 2, rel=1e-12)


@pytest.mark.parametrize("inductance, capacitance", [(0.0, 2e-12), (2e-9, -1e-12), (math.nan, 2e-12)])
def test_resonance_rejects_unphysical_values(inductance, capacitance):
    with pytest.raises(ModelError):
        eq.resonance(inductance, capacitance)


# leeson

def test_leeson_against_a_hand_computed_case():
    # 2 F k T / P = 2 * 2 * 1.380649e-23 * 300.15 / 1e-3, (f0 / 2 Q df)^2 = 125^2
    value = eq.leeson(1e6, 2.5e9, 10.0, 2.0, 1e-3, 27.0)
    assert value == pytest.approx(-125.86698, abs=1e-4)


def test_leeson_falls_20_db_a_decade_and_rises_3_db_for_twice_the_noise_factor():
    base = eq.leeson(1e6, 2.5e9, 10.0, 2.0, 1e-3, 27.0)
    assert eq.leeson(1e7, 2.5e9, 10.0, 2.0, 1e-3, 27.0) == pytest.approx(base - 20, abs=1e-9)
    assert eq.leeson(1e6, 2.5e9, 10.0, 4.0, 1e-3, 27.0) == pytest.approx(base + 10 * math.log10(2), abs=1e-9)
    assert eq.leeson(1e6, 2.5e9, 20.0, 2.0, 1e-3, 27.0) == pytest.approx(base - 20 * math.log10(2), abs=1e-9)


def test_signal_power_and_noise_factor_conventions():
    assert eq.signal_power(1.5, 300.0) == pytest.approx(1.5 ** 2 / 600, rel=1e-12)
    own = 4 * eq.BOLTZMANN * 300.15 / 300.0
    assert eq.noise_factor(3 * own, 300.0, 27.0) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 2.5e9, 10.0, 2.0, 1e-3, 27.0),
    (1e6, 2.5e9, -10.0, 2.0, 1e-3, 27.0),
    (1e6, 2.5e9, 10.0, 0.0, 1e-3, 27.0),
    (1e6, 2.5e9, 10.0, 2.0, math.nan, 27.0),
])
def test_leeson_rejects_unphysical_values(arguments):
    with pytest.raises(ModelError):
        eq.leeson(*arguments)


# groszkowski

def test_groszkowski_without_harmonics_gives_no_shift():
    assert eq.groszkowski_shift({}, 5e-3, 10.0) == 0.0
    assert eq.groszkowski_shift({3: 0.0, 5: 0.0}, 5e-3, 10.0) == 0.0


def test_groszkowski_with_a_third_harmonic_lowers_the_frequency():
    # -(1 / (2 * 5^2)) * (9/8) * 0.2^2
    assert eq.groszkowski_shift({3: 1e-3}, 5e-3, 5.0) == pytest.approx(-9e-4, rel=1e-12)
    assert eq.groszkowski_shift({3: -1e-3j}, 5e-3, 5.0) == pytest.approx(-9e-4, rel=1e-12)


def test_groszkowski_rejects_the_fundamental_as_a_harmonic():
    with pytest.raises(ModelError):
        eq.groszkowski_shift({1: 1e-3}, 5e-3, 5.0)


def test_groszkowski_matches_a_simulated_oscillator():
    # parallel RLC at w0 = 1 with a tanh negative conductance three times the loss
    quality = 3.0
    loss = 1 / quality

    def device(v):
        return -3 * loss * np.tanh(v)

    def derivative(_, state):
        v, current = state
        return [-loss * v - current - device(v), v]

    period = 2 * math.pi
    solution = solve_ivp(derivative, [0, 120 * period], [0.01, 0], method="DOP853", rtol=1e-10, atol=1e-12,
                         dense_output=True)
    time = np.linspace(80 * period, 120 * period, 80001)
    v = solution.sol(time)[0]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    edges = time[rising] - v[rising] * (time[rising + 1] - time[rising]) / (v[rising + 1] - v[rising])
    omega = 2 * math.pi * (len(edges) - 1) / (edges[-1] - edges[0])

    frequency = omega / (2 * math.pi)
    window = np.linspace(edges[0], edges[-1], 40 * 400 + 1)
    currents = eq.fourier(window, device(solution.sol(window)[0]), frequency, range(1, 12), 38)
    harmonics = {n: currents[n] for n in range(2, 12)}
    shift = eq.groszkowski_shift(harmonics, abs(currents[1]), quality)
    assert omega - 1 < -1e-3
    assert shift == pytest.approx(omega - 1, rel=0.03)


# fourier admittance

@pytest.mark.parametrize("conductance", [2e-3, -3e-3])
def test_drive_recovers_capacitance_and_conductance(conductance):
    capacitance, amplitude, third = 2.03e-12, 1.4, 4e-3
    omega = 2 * math.pi * F_TANK
    time = uneven_time(8e-9)
    voltage = amplitude * np.sin(omega * time + 0.4)
    current = (conductance * voltage + capacitance * amplitude * omega * np.cos(omega * time + 0.4)
               + third * np.cos(3 * omega * time + 1.0))
    drive = drive_result(time, voltage, current, F_TANK)
    assert drive.capacitance == pytest.approx(capacitance, rel=1e-4)
    assert drive.conductance == pytest.approx(conductance, rel=1e-3)
    assert drive.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert abs(drive.harmonics[3]) == pytest.approx(third, rel=1e-3)
    assert abs(drive.harmonics[2]) < 1e-6


def test_drive_with_the_current_sign_swapped_fails():
    omega = 2 * math.pi * F_TANK
    time = uneven_time(8e-9)
    voltage = np.sin(omega * time)
    current = 2.03e-12 * omega * np.cos(omega * time)
    with pytest.raises(ModelError, match="capacitive"):
        drive_result(time, voltage, -current, F_TANK)


def test_device_harmonic_removes_the_tank_share():
    # a harmonic voltage with no device current behind it leaves no device current
    omega = 2 * math.pi * F_TANK
    voltage = 1e-3 * np.exp(0.3j)
    current = 3j * omega * 2e-12 * voltage
    assert abs(eq.device_harmonic(current, voltage, 3, F_TANK, 2e-12)) < 1e-15


def test_fourier_needs_whole_periods_of_data():
    time = uneven_time(2e-9)
    with pytest.raises(ModelError, match="periods"):
        eq.fourier(time, np.sin(2 * math.pi * F_TANK * time), F_TANK, [1, 3], 10)


# describing-function amplitude

TAIL = 4e-3


def steered_core(amplitude):
    """Fundamental conductance of a pair that steers its whole tail current, -(4/pi) I / A."""
    return -4 / math.pi * TAIL / amplitude


def tanh_core(amplitude, knee=0.25):
    """Fundamental conductance of a differential pair, i = -I tanh(v / knee), by direct Fourier sum."""
    phase = np.linspace(0, 2 * math.pi, 4001)[:-1]
    current = -TAIL * np.tanh(amplitude * np.sin(phase) / knee)
    return 2 * np.mean(current * np.sin(phase)) / amplitude


def fake_drive(amplitude, conductance, capacitance=1.8e-12, third=1e-3):
    return Drive(F_TANK, amplitude, conductance, capacitance, {3: third})


@pytest.mark.parametrize("resistance", [200.0, 300.0, 400.0])
def test_steered_core_balances_at_the_current_limit(resistance):
    amplitudes = [0.6, 1.2, 1.8, 2.4]
    found = eq.describing_amplitude(amplitudes, [steered_core(a) for a in amplitudes], 1 / resistance)
    assert found == pytest.approx(eq.current_limited_amplitude(TAIL, resistance), rel=1e-9)


@pytest.mark.parametrize("resistance", [150.0, 300.0, 420.0])
def test_tanh_core_balances_where_the_exact_describing_function_does(resistance):
    exact = brentq(lambda a: tanh_core(a) + 1 / resistance, 0.05, 5.0)
    amplitudes = [0.6, 1.2, 1.8, 2.4]
    found = eq.describing_amplitude(amplitudes, [tanh_core(a) for a in amplitudes], 1 / resistance)
    assert found == pytest.approx(exact, rel=0.02)


def test_describing_amplitude_ignores_sample_order():
    amplitudes = [1.8, 0.6, 2.4, 1.2]
    found = eq.describing_amplitude(amplitudes, [steered_core(a) for a in amplitudes], 1 / 300.0)
    assert found == pytest.approx(eq.current_limited_amplitude(TAIL, 300.0), rel=1e-9)


@pytest.mark.parametrize("conductances, direction", [
    ([-9e-3, -6e-3, -4e-3], +1),
    ([1e-3, 2e-3, 4e-3], -1),
    ([2e-3, -3e-3, -6e-3], 0),
])
def test_describing_amplitude_without_a_stable_crossing_fails(conductances, direction):
    with pytest.raises(eq.BracketError) as error:
        eq.describing_amplitude([0.6, 1.2, 1.8], conductances, 1e-3)
    assert error.value.direction == direction


@pytest.mark.parametrize("amplitudes, conductances, loss", [
    ([0.6, 1.2], [-5e-3, math.nan], 3e-3),
    ([1.2, 1.2], [-5e-3, -1e-3], 3e-3),
    ([0.0, 1.2], [-5e-3, -1e-3], 3e-3),
    ([0.6, 1.2], [-5e-3, -1e-3], -3e-3),
    ([1.2], [-5e-3], 3e-3),
    ([0.6, 1.2], [-5e-3, -1e-3], [3e-3, 3e-3, 3e-3]),
])
def test_describing_amplitude_rejects_unphysical_samples(amplitudes, conductances, loss):
    with pytest.raises(ModelError):
        eq.describing_amplitude(amplitudes, conductances, loss)


@pytest.mark.parametrize("resistance, expected", [
    (380.0, [1.6, 2.2]),
    (300.0, [1.6, 2.2, 1.2]),
    (450.0, [1.6, 2.2, 2.8]),
    (600.0, [1.6, 2.2, 2.8, 3.6]),
    (170.0, [1.6, 2.2, 1.2, 0.8]),
])
def test_balance_widens_the_bracket_only_as_far_as_needed(resistance, expected):
    tried = []

    def evaluate(amplitude):
        tried.append(amplitude)
        return fake_drive(amplitude, steered_core(amplitude))

    amplitude, drives = balance(evaluate, lambda _: 1 / resistance, 2.0)
    assert tried == pytest.approx(expected, rel=1e-12)
    assert len(drives) == len(expected)
    assert amplitude == pytest.approx(eq.current_limited_amplitude(TAIL, resistance), rel=1e-9)


def test_balance_fails_when_the_widest_bracket_misses():
    def evaluate(amplitude):
        return fake_drive(amplitude, steered_core(amplitude))

    with pytest.raises(ModelError, match="no describing-function amplitude"):
        balance(evaluate, lambda _: 1 / 1000.0, 2.0)


def test_refine_settles_on_the_tanh_core_and_follows_the_predicted_frequency():
    resistance = 300.0
    exact = brentq(lambda a: tanh_core(a) + 1 / resistance, 0.05, 5.0)
    runs = []

    def run(amplitude, frequency):
        runs.append((amplitude, frequency))
        return Drive(frequency, amplitude, tanh_core(amplitude), 1.8e-12, {3: 1e-3})

    bracket = [Drive(F_TANK, a, tanh_core(a), 1.8e-12, {3: 1e-3}) for a in (1.0, 2.0)]
    start = eq.describing_amplitude([1.0, 2.0], [tanh_core(a) for a in (1.0, 2.0)], 1 / resistance)
    amplitude, latest = refine(run, lambda _: 1 / resistance, bracket, start, 2.45e9,
                               lambda drive, _: drive.frequency + 1e6)
    assert amplitude == pytest.approx(exact, rel=0.005)
    assert latest.amplitude == pytest.approx(amplitude, rel=0.01)
    assert runs[0] == (start, 2.45e9)
    assert [frequency for _, frequency in runs] == pytest.approx([2.45e9 + 1e6 * n for n in range(len(runs))])


def test_refine_keeps_a_close_run_across_the_balance():
    # the root lies just inside the bracket's upper run, and the rerun lands 0.5% below it
    resistance = 300.0
    exact = brentq(lambda a: tanh_core(a) + 1 / resistance, 0.05, 5.0)
    bracket = [Drive(F_TANK, a, tanh_core(a), 1.8e-12, {3: 1e-3}) for a in (0.8 * exact, 1.002 * exact)]

    def run(amplitude, frequency):
        return Drive(frequency, 0.995 * exact, tanh_core(0.995 * exact), 1.8e-12, {3: 1e-3})

    amplitude, latest = refine(run, lambda _: 1 / resistance, bracket, exact, F_TANK, lambda drive, _: drive.frequency)
    assert amplitude == pytest.approx(exact, rel=0.002)


def test_refine_fails_when_the_runs_do_not_settle():
    resistance = 300.0

    def run(amplitude, frequency):
        return Drive(frequency, amplitude, tanh_core(amplitude), 1.8e-12, {3: 1e-3})

    bracket = [Drive(F_TANK, a, tanh_core(a), 1.8e-12, {3: 1e-3}) for a in (0.6, 3.0)]
    with pytest.raises(ModelError, match="did not settle"):
        refine(run, lambda _: 1 / resistance, bracket, 2.5, F_TANK, lambda drive, _: drive.frequency, limit=1)


def test_interpolated_drive_lies_between_its_runs():
    low = fake_drive(1.2, -5e-3, capacitance=1.70e-12, third=1e-3)
    high = fake_drive(1.8, -2e-3, capacitance=1.82e-12, third=-7e-3j)
    middle = interpolate_drive([high, low], 1.6)
    assert middle.amplitude == 1.6
    assert middle.conductance == pytest.approx(-3e-3, rel=1e-12)
    assert middle.capacitance == pytest.approx(1.78e-12, rel=1e-12)
    assert middle.harmonics[3] == pytest.approx(5e-3, rel=1e-12)
    with pytest.raises(ModelError, match="bracket"):
        interpolate_drive([high, low], 2.0)


def test_current_limited_amplitude():
    assert eq.current_limited_amplitude(4e-3, 250.0) == pytest.approx(4 / math.pi * 4e-3 * 250.0, rel=1e-12)


# simulation output

def test_missing_drive_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_drive(tmp_path / "absent.txt", F_TANK)


@pytest.mark.parametrize("name", ["model_drive_garbled.txt", "model_drive_no_current.txt"])
def test_garbled_drive_output_fails(name):
    with pytest.raises(MeasureError):
        read_drive(CASES / name, F_TANK)


def test_ngspice_error_in_the_log_fails():
    with pytest.raises(SimulationError, match="no data saved"):
        check_log((CASES / "model_log_error.txt").read_text(), "log")
    with pytest.raises(SimulationError, match="status"):
        check_log("", "log", returncode=1)


@pytest.mark.parametrize("name", ["model_log_missing.txt", "model_log_garbled.txt"])
def test_missing_or_garbled_printed_value_fails(name):
    with pytest.raises(SimulationError):
        printed((CASES / name).read_text(), ("vdd_v", "idd_on", "idd_off"), name)


def test_analysis_temperature_is_read_once():
    assert analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", "log") == -40.0
    with pytest.raises(SimulationError):
        analysis_temperature("no analysis here\n", "log")


def fake_ngspice(directory, script):
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return directory


@pytest.mark.parametrize("script", ["exit 0\n", "echo 'vdd_v = 1.8' > /dev/null\nexit 3\n",
                                    "echo 'frequency y' > smallsignal_code0_on.txt\nexit 0\n"])
def test_command_fails_without_usable_simulation_output(tmp_path, script):
    bin_directory = tmp_path / "bin"
    bin_directory.mkdir()
    fake_ngspice(bin_directory, script)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {**os.environ, "PATH": f"{bin_directory}:{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header)}
    result = subprocess.run([sys.executable, "-m", "himmel.model"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_fails_without_the_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "himmel.model"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0


# top-level split and templates

def test_split_puts_the_coil_and_its_trunks_on_one_side():
    ports, coil_side, tank_side = split_at_coil((ROOT / "design" / "himmel_tank.sp").read_text())
    assert ports == ["tankp", "tankn", "vss"]
    assert "xcoil" in coil_side and "xtrunks" in coil_side
    assert "xcoil" not in tank_side and "xtrunks" not in tank_side
    assert "xcore" in tank_side and "xbuffer" in tank_side


def test_split_follows_a_trunk_of_several_pieces():
    _, coil_side, tank_side = split_at_coil((CASES / "model_top_split_trunk.sp").read_text())
    for name in ("rtrunkp1", "rtrunkp2", "rtrunkn1", "rtrunkn2"):
        assert name in coil_side
    assert "ctrunkp" in tank_side


@pytest.mark.parametrize("name, message", [("model_top_no_coil.sp", "instances"),
                                           ("model_top_coil_to_vdd.sp", "vdd")])
def test_split_rejects_a_garbled_top_level(name, message):
    with pytest.raises(NetlistError, match=message):
        split_at_coil((CASES / name).read_text())


def test_template_with_a_value_left_out_fails():
    with pytest.raises(NetlistError, match="amplitude"):
        fill(ROOT / "bench" / "model" / "drive.sp", {"code": 16})
