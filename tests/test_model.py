import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from himmel import model as package
from himmel.measure import MeasureError, StartupError
from himmel.model import __main__ as command
from himmel.model import equations as eq
from himmel.model import tank
from himmel.model.equations import ModelError
from himmel.model.netlist import NetlistError, fill, split_at_coil
from himmel.model.results import SettlingError, read_drive, read_raw, restart_conditions, settled_frequency
from himmel.model.simulate import SimulationError, analysis_temperature, check_log, printed
from himmel.model.tank import Drive, Prediction, SmallSignal, balance, drive_result, interpolate_drive, refine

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
    with pytest.raises(MeasureError, match="absent.txt: file not found"):
        read_drive(tmp_path / "absent.txt", F_TANK)


@pytest.mark.parametrize("name, message", [("model_drive_garbled.txt", r"model_drive_garbled.txt:3: garbled line"),
                                           ("model_drive_no_current.txt", r"no vector named 'i\(vdrive\)'")])
def test_garbled_drive_output_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_drive(CASES / name, F_TANK)


def test_ngspice_error_in_the_log_fails():
    with pytest.raises(SimulationError, match="no data saved"):
        check_log((CASES / "model_log_error.txt").read_text(), "log")
    with pytest.raises(SimulationError, match="status"):
        check_log("", "log", returncode=1)


@pytest.mark.parametrize("name, message", [("model_log_missing.txt", "no value printed for idd_off"),
                                           ("model_log_garbled.txt", "idd_on is not finite")])
def test_missing_or_garbled_printed_value_fails(name, message):
    with pytest.raises(SimulationError, match=f"{name}: {message}"):
        printed((CASES / name).read_text(), ("vdd_v", "idd_on", "idd_off"), name)


def test_analysis_temperature_is_read_once():
    assert analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", "log") == -40.0
    with pytest.raises(SimulationError, match="expected one analysis temperature, found none"):
        analysis_temperature("no analysis here\n", "log")


def fake_ngspice(directory, script):
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return directory


PRINTED = ("echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\n"
           "echo 'vdd_v = 1.8'\necho 'idd_on = 0.006'\necho 'idd_off = 0.0005'\n")


@pytest.mark.parametrize("script, reason", [
    ("exit 0\n", "smallsignal_code0.sp: no value printed for vdd_v, idd_on, idd_off"),
    ("echo 'vdd_v = 1.8' > /dev/null\nexit 3\n", "smallsignal_code0.sp .*: ngspice exited with status 3"),
    (PRINTED + "echo 'frequency y' > smallsignal_code0_on.txt\nexit 0\n",
     "smallsignal_code0_on.txt: fewer than two data rows"),
])
def test_command_fails_without_usable_simulation_output(tmp_path, script, reason):
    bin_directory = tmp_path / "bin"
    bin_directory.mkdir()
    fake_ngspice(bin_directory, script)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {**os.environ, "PATH": f"{bin_directory}:{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header)}
    result = subprocess.run([sys.executable, "-m", "himmel.model"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert re.fullmatch(f"model: (.*/)?{reason}\n", result.stderr), result.stderr


def test_command_fails_without_the_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "himmel.model"], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert "error: --dir or SIGNOFF_DIR is required" in result.stderr
    assert result.stdout == ""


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


# settled transistor frequency

def tone(frequency_at, stop, step=1.6e-12, amplitude=1.2):
    """A tank voltage whose frequency follows frequency_at(t), on uneven steps."""
    time = uneven_time(stop, step)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(np.diff(time) * frequency_at((time[1:] + time[:-1]) / 2))])
    return time, amplitude * np.sin(phase)


def test_settled_frequency_of_a_steady_tone():
    time, voltage = tone(lambda t: np.full_like(t, 2.4e9), 20e-9)
    frequency, spread = settled_frequency(time, voltage)
    assert frequency == pytest.approx(2.4e9, rel=1e-7)
    assert spread < 1e-6


def test_settled_frequency_of_a_tone_that_still_moves_fails():
    # blocks at 2351.4, 2352.2 and 2352.7 MHz, as a run that ends too soon reads them
    def moving(t):
        return np.select([t < 14e-9, t < 19e-9], [2351.4e6, 2352.2e6], 2352.7e6)

    time, voltage = tone(moving, 24e-9)
    with pytest.raises(SettlingError, match=r"still moves: blocks of 12 periods read 2351\.\d\d, 2352\.\d\d, 2352\.\d\d"):
        settled_frequency(time, voltage)


@pytest.mark.parametrize("periods_before_end, settled", [(37, True), (30, False)])
def test_settling_is_judged_over_the_last_36_periods(periods_before_end, settled):
    # the frequency steps by 0.1% a given number of periods before the end of the run
    stop = 30e-9
    change = stop - periods_before_end / 2.4e9
    time, voltage = tone(lambda t: np.where(t < change, 2.4024e9, 2.4e9), stop)
    if settled:
        assert settled_frequency(time, voltage)[0] == pytest.approx(2.4e9, rel=1e-6)
    else:
        with pytest.raises(SettlingError, match="ppm apart against 50 ppm"):
            settled_frequency(time, voltage)


def test_settled_frequency_needs_enough_periods_above_the_floor():
    time, voltage = tone(lambda t: np.full_like(t, 2.4e9), 14e-9)
    with pytest.raises(MeasureError, match="need 36"):
        settled_frequency(time, voltage)
    time, voltage = tone(lambda t: np.full_like(t, 2.4e9), 20e-9, amplitude=0.15)
    with pytest.raises(StartupError, match="floor"):
        settled_frequency(time, voltage)


# restart from the settling run

def write_raw(path, names, rows, flags="real", points=None):
    lines = ["Title: * restart case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def oscillating_state(path, phase=0.3):
    omega = 2 * math.pi * 2.4e9
    time = np.arange(0, 1.2e-9, 20e-12)
    angle = omega * time + phase
    names = ["time", "v(tankp)", "v(tankn)", "v(xdut.xcore.tail)", "v(m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8#body)",
             "v(xkick.stepp)", "i(vdd)"]
    rows = np.column_stack([time, 0.9 + 0.6 * np.sin(angle), 0.9 - 0.6 * np.sin(angle),
                            0.3 + 0.05 * np.cos(2 * angle) + 0.1 * time / 1e-9,
                            np.zeros_like(time), np.full_like(time, 0.2), np.full_like(time, -6e-3)])
    write_raw(path, names, rows)
    # the last positive peak of the tank voltage
    peak = (math.floor((omega * time[-1] + phase - math.pi / 2) / (2 * math.pi)) * 2 * math.pi + math.pi / 2 - phase) / omega
    return peak


def test_restart_takes_every_node_at_the_last_positive_peak(tmp_path):
    path = tmp_path / "settle.raw"
    peak = oscillating_state(path)
    lines = restart_conditions(path, leave_out=("xkick.",)).splitlines()
    values = {line.split("=")[0][4:]: float(line.split("=")[1]) for line in lines}
    assert sorted(values) == ["v(tankn)", "v(tankp)", "v(xdut.xcore.tail)"]
    assert values["v(tankp)"] == pytest.approx(1.5, abs=2e-3)
    assert values["v(tankn)"] == pytest.approx(0.3, abs=2e-3)
    assert values["v(xdut.xcore.tail)"] == pytest.approx(0.3 - 0.05 + 0.1 * peak / 1e-9, abs=3e-3)
    assert peak > 0.9e-9


@pytest.mark.parametrize("change, message", [
    ("flags", "expected one real plot"),
    ("points", "values, 61 points"),
    ("text", "not a number"),
])
def test_garbled_settling_state_fails(tmp_path, change, message):
    path = tmp_path / "settle.raw"
    names = ["time", "v(tankp)", "v(tankn)"]
    rows = [[k * 1e-11, 0.9, 0.9] for k in range(60)]
    write_raw(path, names, rows, flags="complex" if change == "flags" else "real",
              points=61 if change == "points" else None)
    if change == "text":
        path.write_text(path.read_text().replace("9.000000000000e-01", "nan-ish", 1))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_missing_settling_state_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        restart_conditions(tmp_path / "absent.raw")
    path = tmp_path / "flat.raw"
    write_raw(path, ["time", "v(tankp)", "v(tankn)"], [[k * 1e-11, 0.9, 0.9] for k in range(60)])
    with pytest.raises(MeasureError, match="no positive peak"):
        restart_conditions(path)


# the whole model on a parallel RLC

KELVIN = 300.15
INDUCTANCE = 2.0e-9
FIXED = 1.6e-12
UNIT = 20e-15
SWING = 40e-15
SWING_UNIT = 0.5e-15


class ParallelRlc:
    """Stands in for ngspice: a parallel RLC a code, whose only noise is 4kT/R.

    The coil side is L parallel with R, the tank side C(code) = FIXED + code
    UNIT, and the biased core adds -margin/R small-signal. Driven at
    amplitude A, the core gives the fundamental -(4/pi) I sin(wt) of a pair
    that steers its whole tail current, plus a chosen third harmonic, and
    the swing adds SWING + code SWING_UNIT to the capacitance.
    """

    def __init__(self, directory, resistance, margin, tail=5e-3, third=0.0, transistor_offset=0.0):
        self.directory = Path(directory)
        self.resistance = resistance
        self.margin = margin
        self.tail = tail
        self.third = third
        self.transistor_offset = transistor_offset
        self.templates = []

    def capacitance(self, code):
        return FIXED + code * UNIT

    def large_signal(self, code):
        return self.capacitance(code) + SWING + code * SWING_UNIT

    def frequency(self, code):
        return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * self.large_signal(code)))

    def run(self, template, name, **values):
        self.templates.append(template)
        return getattr(self, template.removesuffix(".sp"))(**values)

    def grid(self, values):
        return np.linspace(float(values["fstart"]), float(values["fstop"]), int(values["points"]))

    def coil(self, omega, code):
        return 1 / self.resistance[code] + 1 / (1j * omega * INDUCTANCE)

    def write(self, path, scale, columns):
        header = [scale[0]]
        data = [scale[1]]
        for name, values in columns:
            if np.iscomplexobj(values):
                header += [name, name]
                data += [values.real, values.imag]
            else:
                header.append(name)
                data.append(values)
        np.savetxt(self.directory / path, np.column_stack(data), header=" ".join(header), comments="", fmt="%.12e")

    def smallsignal(self, code, tag, **values):
        frequency = self.grid(values)
        omega = 2 * math.pi * frequency
        unbiased = self.coil(omega, code) + 1j * omega * self.capacitance(code)
        biased = unbiased - self.margin[code] / self.resistance[code]
        self.write(f"{tag}_on.txt", ("frequency", frequency), [("y", biased), ("ycoil", self.coil(omega, code))])
        self.write(f"{tag}_off.txt", ("frequency", frequency), [("y", unbiased)])
        noise = np.full_like(frequency, math.sqrt(4 * eq.BOLTZMANN * KELVIN / self.resistance[code]))
        self.write(f"{tag}_noise.txt", ("frequency", frequency), [("inoise_spectrum", noise)])
        return (f"Doing analysis at TEMP = {KELVIN - eq.CELSIUS:f} and TNOM = 27.000000\n"
                f"vdd_v = 1.8\nidd_on = {self.tail + 5e-4}\nidd_off = 0.0005\n")

    def drive(self, code, tag, frequency, amplitude, step, stop, start):
        frequency, amplitude = float(frequency), float(amplitude)
        time = np.arange(float(start), float(stop), float(step))
        angle = 2 * math.pi * frequency * time
        voltage = amplitude * np.sin(angle)
        current = (self.large_signal(code) * amplitude * 2 * math.pi * frequency * np.cos(angle)
                   - 4 / math.pi * self.tail * np.sin(angle) + self.third * np.cos(3 * angle))
        self.write(f"{tag}.txt", ("time", time), [("v(tankp)", 0.9 + voltage / 2), ("v(tankn)", 0.9 - voltage / 2),
                                                   ("i(vdrive)", -current)])
        return ""

    def codes(self, sweeps):
        for code, path in zip(re.findall(r"alterparam code=(\d+)", sweeps), re.findall(r"wrdata (\S+) y", sweeps)):
            code = int(code)
            frequency = np.linspace(1.8e9, 3.4e9, 321)
            omega = 2 * math.pi * frequency
            admittance = self.coil(omega, 16) + 1j * omega * self.capacitance(code) - 3 / self.resistance[16]
            self.write(path, ("frequency", frequency), [("y", admittance)])
        return ""

    def settle(self, code, tag, kick, step, stop, start):
        time = np.arange(float(start), float(stop), float(step))
        angle = 2 * math.pi * self.frequency(code) * time
        write_raw(self.directory / f"{tag}.raw", ["time", "v(tankp)", "v(tankn)"],
                  np.column_stack([time, 0.9 + 0.6 * np.sin(angle), 0.9 - 0.6 * np.sin(angle)]))
        return ""

    def transient(self, code, tag, conditions, step, stop):
        restart = re.match(r"\.ic v\(tankp\)=(\S+)\n", (self.directory / conditions).read_text())
        assert restart and float(restart.group(1)) == pytest.approx(1.5, abs=1e-3)
        frequency = self.frequency(code) * (1 + self.transistor_offset)
        time = np.arange(0, float(stop), float(step))
        voltage = 1.2 * np.sin(2 * math.pi * frequency * time + math.pi / 2)
        self.write(f"{tag}.txt", ("time", time), [("v(tankp)", 0.9 + voltage / 2), ("v(tankn)", 0.9 - voltage / 2)])
        return ""


def leeson_closed_form(rlc, code, amplitude, offset=1e6):
    """L(df) = 10 log10( (2kT/P) (f0 / (2 Q df))^2 ) with Q = w C R and P = A^2 / (2R)."""
    resistance = rlc.resistance[code]
    f0 = rlc.frequency(code)
    quality = 2 * math.pi * f0 * rlc.large_signal(code) * resistance
    power = amplitude ** 2 / (2 * resistance)
    return 10 * math.log10(2 * eq.BOLTZMANN * KELVIN / power * (f0 / (2 * quality * offset)) ** 2)


@pytest.fixture
def corner_free(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)


ORDERS = [
    ({0: 180.0, 16: 240.0, 31: 300.0}, {0: 5.0, 16: 4.0, 31: 3.0}),
    ({0: 300.0, 16: 240.0, 31: 180.0}, {0: 3.0, 16: 4.0, 31: 5.0}),
]


@pytest.mark.parametrize("resistance, margin", ORDERS)
def test_whole_model_of_a_parallel_rlc(tmp_path, corner_free, resistance, margin):
    rlc = ParallelRlc(tmp_path, resistance, margin)
    values = command.model(rlc)

    # every modelled code against the closed form
    for code in command.CODES:
        amplitude = 4 / math.pi * rlc.tail * resistance[code]
        assert values[f"pn_1mhz_dbc_code{code}"] == pytest.approx(leeson_closed_form(rlc, code, amplitude), abs=0.01)
        assert values[f"margin_model_code{code}"] == pytest.approx(margin[code], rel=1e-3)

    # the mid code's own figures
    mid = 16
    f0 = rlc.frequency(mid)
    assert values["f_model_mhz"] == pytest.approx(f0 * 1e-6, rel=1e-5)
    assert values["lp_nh"] == pytest.approx(INDUCTANCE * 1e9, rel=1e-5)
    assert values["c_pf"] == pytest.approx(rlc.large_signal(mid) * 1e12, rel=1e-5)
    assert values["rp_ohm"] == pytest.approx(resistance[mid], rel=1e-5)
    assert values["q_loaded"] == pytest.approx(2 * math.pi * f0 * rlc.large_signal(mid) * resistance[mid], rel=1e-4)
    assert values["noise_factor"] == pytest.approx(1.0, rel=1e-6)
    assert values["amplitude_model_v"] == pytest.approx(4 / math.pi * rlc.tail * resistance[mid], rel=1e-5)
    assert values["amplitude_current_limit_v"] == pytest.approx(4 / math.pi * rlc.tail * resistance[mid], rel=1e-5)
    assert values["itail_ma"] == pytest.approx(rlc.tail * 1e3, rel=1e-9)
    assert abs(values["groszkowski_ppm"]) < 1e-3

    # worst codes: the highest noise comes with the highest Rp's lower Q, the lowest margin is where it is lowest
    noisiest = max(command.CODES, key=lambda code: values[f"pn_1mhz_dbc_code{code}"])
    weakest = min(margin, key=margin.get)
    assert values["pn_worst_code"] == noisiest
    assert values["pn_1mhz_dbc"] == values[f"pn_1mhz_dbc_code{noisiest}"]
    assert values["noise_factor_worst"] == pytest.approx(1.0, rel=1e-6)
    assert values["q_loaded_worst"] == pytest.approx(
        2 * math.pi * rlc.frequency(noisiest) * rlc.large_signal(noisiest) * resistance[noisiest], rel=1e-4)
    assert values["amplitude_worst_v"] == pytest.approx(4 / math.pi * rlc.tail * resistance[noisiest], rel=1e-5)
    assert values["margin_worst_code"] == weakest
    assert values["margin_model"] == pytest.approx(margin[weakest], rel=1e-3)

    # the worst code's spectrum, 20 dB a decade
    amplitude = 4 / math.pi * rlc.tail * resistance[noisiest]
    for name, offset in (("100khz", 1e5), ("300khz", 3e5), ("1mhz", 1e6), ("3mhz", 3e6), ("10mhz", 1e7)):
        assert values[f"pn_worst_{name}_dbc"] == pytest.approx(
            leeson_closed_form(rlc, noisiest, amplitude, offset), abs=0.01)

    # every code, and the step between codes 15 and 16
    for code in command.ALL_CODES:
        assert values[f"freq_code_{code:02d}_mhz"] == pytest.approx(rlc.frequency(code) * 1e-6, rel=1e-6)
    assert values["step_15_16_pct"] == pytest.approx(100 * (1 - rlc.frequency(16) / rlc.frequency(15)), rel=1e-4)
    assert values["step_15_16_pct"] > 0.4

    # the transistor reference
    assert values["f_transistor_mhz"] == pytest.approx(f0 * 1e-6, rel=1e-7)
    assert values["freq_error_pct"] < 1e-4
    assert rlc.templates.count("settle.sp") == 1 and rlc.templates[-1] == "transient.sp"


def test_whole_model_adds_groszkowski_and_reads_the_error_against_the_transistors(tmp_path, corner_free):
    resistance, margin = ORDERS[0]
    rlc = ParallelRlc(tmp_path, resistance, margin, third=1e-3, transistor_offset=0.004)
    values = command.model(rlc)
    mid = 16
    f0 = rlc.frequency(mid)
    quality = 2 * math.pi * f0 * rlc.large_signal(mid) * resistance[mid]
    # -(1 / (2 Q^2)) (9/8) (I3 / I1)^2 with I1 = A / R = (4/pi) I_tail
    shift = -(9 / 8) * (1e-3 / (4 / math.pi * rlc.tail)) ** 2 / (2 * quality ** 2)
    assert values["groszkowski_ppm"] == pytest.approx(shift * 1e6, rel=0.01)
    assert values["f_model_mhz"] == pytest.approx(f0 * (1 + shift) * 1e-6, rel=2e-6)
    error = 100 * abs(values["f_model_mhz"] - 1.004 * f0 * 1e-6) / (1.004 * f0 * 1e-6)
    assert values["freq_error_pct"] == pytest.approx(error, rel=1e-4)


def test_phase_noise_reads_the_noise_one_offset_above_the_carrier():
    # the noise density doubles 1 MHz above the carrier and triples 2 MHz above it
    frequency = np.linspace(2.3e9, 2.5e9, 40001)
    carrier, resistance = 2.4e9, 250.0
    own = 4 * eq.BOLTZMANN * KELVIN / resistance
    noise = own * (1 + np.clip(frequency - carrier, 0, None) / 1e6)
    omega = 2 * math.pi * frequency
    coil = 1 / resistance + 1 / (1j * omega * INDUCTANCE)
    small = SmallSignal(frequency, coil, coil, coil, noise, 5e-3, 1.8, KELVIN - eq.CELSIUS)
    prediction = Prediction(carrier, INDUCTANCE, 2e-12, carrier, 0.0, carrier, 1.2, resistance, 8.0)
    value, factor = tank.phase_noise(small, prediction, 1e6)
    assert factor == pytest.approx(2.0, rel=1e-6)
    power = 1.2 ** 2 / (2 * resistance)
    assert value == pytest.approx(10 * math.log10(2 * 2 * eq.BOLTZMANN * KELVIN / power * (carrier / 16e6) ** 2),
                                  abs=1e-6)


@pytest.mark.parametrize("noise, margins, expected", [
    ({0: -121.0, 16: -122.0, 31: -123.0}, {0: 5.0, 16: 4.0, 31: 3.0}, (0, 31)),
    ({0: -123.0, 16: -122.0, 31: -121.0}, {0: 3.0, 16: 4.0, 31: 5.0}, (31, 0)),
    ({0: -122.0, 16: -120.5, 31: -123.0}, {0: 4.0, 16: 2.5, 31: 5.0}, (16, 16)),
])
def test_worst_codes_in_every_order(noise, margins, expected):
    results = {code: type("Result", (), {"phase_noise": noise[code], "margin": margins[code]}) for code in noise}
    assert command.worst_codes(results) == expected


@pytest.mark.parametrize("table, expected", [
    ({15: 2410e6, 16: 2398e6}, 100 * 12 / 2410),
    ({15: 2398e6, 16: 2410e6}, -100 * 12 / 2398),
])
def test_step_drop_is_positive_when_code_16_is_slower(table, expected):
    assert command.step_drop(table) == pytest.approx(expected, rel=1e-12)


def test_swing_terms_between_modelled_codes():
    swings = {0: tank.Swing(10e-15, -4e-3), 16: tank.Swing(30e-15, -6e-3), 31: tank.Swing(60e-15, -9e-3)}
    assert tank.swing_at(8, swings).capacitance == pytest.approx(20e-15, rel=1e-12)
    assert tank.swing_at(8, swings).shift == pytest.approx(-5e-3, rel=1e-12)
    assert tank.swing_at(26, swings).capacitance == pytest.approx(50e-15, rel=1e-12)
    with pytest.raises(ModelError, match="outside"):
        tank.swing_at(32, swings)


def test_code_sweep_must_match_the_coil_sweep_and_resonate():
    frequency = np.linspace(1.8e9, 3.4e9, 321)
    omega = 2 * math.pi * frequency
    coil = 1 / 250.0 + 1 / (1j * omega * INDUCTANCE)
    small = SmallSignal(frequency, coil, coil, coil, np.ones_like(frequency), 5e-3, 1.8, 27.0)
    terms = tank.Swing(0.0, 0.0)
    admittance = coil + 1j * omega * 2e-12
    assert tank.code_frequency(small, frequency, admittance, terms) == pytest.approx(
        1 / (2 * math.pi * math.sqrt(INDUCTANCE * 2e-12)), rel=1e-6)
    with pytest.raises(ModelError, match="one frequency grid"):
        tank.code_frequency(small, frequency[::2], admittance[::2], terms)
    with pytest.raises(ModelError, match="does not cross zero"):
        tank.code_frequency(small, frequency, coil + 1j * omega * 0.2e-12, terms)


def test_package_exports_the_equations():
    assert package.resonance is eq.resonance
