import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from himmel import measure
from himmel.measure import MeasureError, ReadError, StartupError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

F_TANK = 2.5e9
STEP = 2e-12


def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def time_axis(stop, step=STEP, start=0.0):
    # uneven steps, as ngspice takes them
    count = int(round((stop - start) / step))
    jitter = 0.3 * step * np.sin(np.arange(count + 1) * 1.7)
    time = start + np.arange(count + 1) * step + jitter
    time[0], time[-1] = start, stop
    return time


def logistic(time, start, final, initial=1e-3, tau=2e-9):
    growth = np.exp(-np.clip(time - start, 0, None) / tau)
    amplitude = final / (1 + (final / initial - 1) * growth)
    return np.where(time < start, 0.0, amplitude)


def logistic_settle(start, final, initial=1e-3, tau=2e-9, tolerance=0.1):
    return start + tau * math.log((1 - tolerance) / tolerance * (final / initial - 1))


def clock(time, frequency, vdd, duty=0.5, phase=0.0):
    # crossings of vdd/2 fall exactly where the sine crosses the offset
    offset = math.sin(math.pi * (1 - 2 * duty) / 2)
    return vdd * (0.5 + 0.5 * np.tanh(8 * (np.sin(2 * math.pi * frequency * time + phase) - offset)))


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "himmel.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# reader

def test_reads_columns_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(tankp)", "v(tankn)"], [time, time * 2, time * 3])
    waves = measure.read_wrdata(path, "time")
    assert waves.scale_name == "time"
    assert np.allclose(waves.real("TANKP"), time * 2)
    assert np.allclose(waves.real("v(tankn)"), time * 3)
    assert np.allclose(waves.differential("tankp", "tankn"), -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("measure_empty.txt", "empty"),
    ("measure_garbled.txt", "garbled"),
    ("measure_truncated.txt", "fields"),
    ("measure_nonmonotonic.txt", "does not increase"),
    ("measure_no_header.txt", "header"),
])
def test_malformed_file_fails(case, message):
    with pytest.raises(ReadError, match=message):
        measure.read_wrdata(CASES / case)


@pytest.fixture
def small_file(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    return write_wrdata(tmp_path / "small.txt", ["time", "v(step)", "i(vstep)"], [time, time, -time])


def test_missing_vector_fails(small_file):
    waves = measure.read_wrdata(small_file)
    with pytest.raises(ReadError, match="no vector named 'clk_ok'"):
        waves.real("clk_ok")


def test_wrong_scale_fails(small_file):
    with pytest.raises(ReadError, match="scale"):
        measure.read_wrdata(small_file, "frequency")


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 nan\n 2e-12 1\n")
    with pytest.raises(ReadError, match="not finite"):
        measure.read_wrdata(path)


def test_real_vector_is_not_complex(small_file):
    waves = measure.read_wrdata(small_file)
    with pytest.raises(ReadError, match="not a complex"):
        waves.complex("v(step)")


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "format.sp"
    deck.write_text((CASES / "measure_format.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    on = measure.read_wrdata(tmp_path / "format_on.txt", "frequency")
    off = measure.read_wrdata(tmp_path / "format_off.txt", "frequency")
    margin, crossing = measure.startup_margin(on.scale, on.complex("y"), off.scale, off.complex("y"))
    assert margin == pytest.approx(0.5, rel=1e-3)
    assert crossing == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-9 * 1e-12)), rel=1e-4)

    tran = measure.read_wrdata(tmp_path / "format_tran.txt", "time")
    assert measure.edge_time(tran.scale, tran.real("step"), 0.5) == pytest.approx(1.05e-9, abs=1e-12)


# crossings and frequency

def test_frequency_of_differential_sine():
    time = time_axis(20e-9)
    signal = 0.4 * np.sin(2 * math.pi * F_TANK * time)
    assert measure.frequency(time, signal) == pytest.approx(F_TANK, rel=1e-5)


def test_frequency_about_threshold():
    time = time_axis(20e-9)
    signal = clock(time, 1.25e9, 1.8)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(1.25e9, rel=1e-5)


def test_frequency_uses_last_periods():
    time = time_axis(30e-9)
    signal = np.where(time < 15e-9, np.sin(2 * math.pi * 1e9 * time), np.sin(2 * math.pi * 2e9 * time))
    assert measure.frequency(time, signal, periods=10) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_enough_periods():
    time = time_axis(2e-9)
    with pytest.raises(MeasureError, match="need 11"):
        measure.frequency(time, np.sin(2 * math.pi * F_TANK * time))


def test_crossing_edges_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 0.25, "rising") == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.25, "falling") == pytest.approx([2.75])


# envelope and start-up floor

def test_envelope_of_constant_sine():
    time = time_axis(10e-9)
    _, amplitudes, _, _ = measure.envelope(time, 0.35 * np.sin(2 * math.pi * F_TANK * time))
    assert amplitudes == pytest.approx(0.35, rel=1e-3)


def test_envelope_follows_a_ramp():
    time = time_axis(40e-9)
    amplitude = 0.01 + 0.02e9 * time
    midpoints, amplitudes, _, _ = measure.envelope(time, amplitude * np.sin(2 * math.pi * F_TANK * time))
    assert amplitudes == pytest.approx(0.01 + 0.02e9 * midpoints, rel=2e-3)


def test_final_amplitude():
    time = time_axis(10e-9)
    signal = 0.6 * np.sin(2 * math.pi * F_TANK * time)
    assert measure.final_amplitude(time, signal) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("amplitude", [
    lambda t: 1e-3 * np.exp(-t / 5e-9),
    lambda t: 1e-3 + 0 * t,
    lambda t: 0.15 + 0 * t,
], ids=["decaying_1mv", "constant_1mv", "constant_150mv"])
def test_tank_that_never_starts_fails(amplitude):
    time = time_axis(100e-9)
    signal = amplitude(time) * np.sin(2 * math.pi * F_TANK * time)
    with pytest.raises(StartupError):
        measure.final_amplitude(time, signal)
    with pytest.raises(StartupError):
        measure.tank_frequency(time, signal)
    with pytest.raises(StartupError):
        measure.wakeup_time(time, signal, 10e-9)


def test_frequency_ignores_cycles_below_floor():
    # a mean over the last ten cycles above the floor is not enough, every one of them must be
    time = time_axis(20e-9)
    amplitude = np.clip((time - 14.5e-9) * 0.1e9, 0.0, None)
    signal = amplitude * np.sin(2 * math.pi * F_TANK * time)
    assert measure.final_amplitude(time, signal) >= 0.2
    with pytest.raises(StartupError, match="floor"):
        measure.tank_frequency(time, signal)


def test_tank_frequency():
    time = time_axis(60e-9)
    signal = logistic(time, 10e-9, 0.5) * np.sin(2 * math.pi * 2.47e9 * time)
    assert measure.tank_frequency(time, signal) == pytest.approx(2.47e9, rel=1e-5)


# wake-up

def test_wakeup_from_release():
    time = time_axis(120e-9)
    release, start = 50e-9, 80e-9
    signal = logistic(time, start, 0.6) * np.sin(2 * math.pi * F_TANK * time)
    expected = logistic_settle(start, 0.6) - release
    assert measure.wakeup_time(time, signal, release) == pytest.approx(expected, abs=0.3e-9)


def test_wakeup_waits_for_the_last_entry():
    # ramp through the band to 120% of final, then back down: it settles at 110% on the way down
    time = time_axis(100e-9)
    amplitude = np.interp(time, [0, 20e-9, 40e-9, 60e-9, 100e-9], [0, 0, 0.6, 0.5, 0.5])
    signal = amplitude * np.sin(2 * math.pi * F_TANK * time)
    assert measure.wakeup_time(time, signal, 10e-9) == pytest.approx(40e-9, abs=0.3e-9)


def test_wakeup_needs_a_powered_down_start():
    time = time_axis(40e-9)
    signal = 0.5 * np.sin(2 * math.pi * F_TANK * time)
    with pytest.raises(MeasureError, match="already settled"):
        measure.wakeup_time(time, signal, 5e-9)


# duty cycle and edges

@pytest.mark.parametrize("duty", [0.4, 0.6, 0.5])
def test_duty_cycle(duty):
    time = time_axis(12e-9, 1e-12)
    signal = clock(time, F_TANK, 1.8, duty)
    assert measure.duty_cycle(time, signal, 0.9) == pytest.approx(duty, abs=2e-3)


def test_glitch_fails():
    time = time_axis(12e-9, 1e-12)
    signal = clock(time, F_TANK, 1.8) - 1.8 * ((time > 11.25e-9) & (time < 11.27e-9))
    with pytest.raises(MeasureError, match="glitch"):
        measure.duty_cycle(time, signal, 0.9)
    with pytest.raises(MeasureError, match="glitch"):
        measure.frequency(time, signal, 0.9)


def test_edge_time_rising_and_falling():
    time = time_axis(300e-9, 10e-12)
    flag = np.interp(time, [0, 204.95e-9, 205.05e-9, 250e-9, 250.1e-9, 300e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert measure.edge_time(time, flag, 0.9, 50e-9) == pytest.approx(205e-9, abs=1e-12)
    assert measure.edge_time(time, flag, 0.9, 50e-9, "falling") == pytest.approx(250.05e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.edge_time(time, flag, 0.9, 210e-9)


# start-up margin

L_COIL, R_COIL, G_PAR = 2e-9, 1.8, 0.5e-3
C_ON, C_OFF, G_NEG = 2.03e-12, 1.90e-12, 12e-3


def admittance(frequency, capacitance, negative):
    omega = 2 * math.pi * np.asarray(frequency)
    return 1 / (R_COIL + 1j * omega * L_COIL) + 1j * omega * capacitance + G_PAR - negative


def crossing_of(capacitance):
    return brentq(lambda f: admittance(f, capacitance, 0.0).imag, 1e9, 5e9, xtol=1e-3)


def test_margin_read_at_biased_crossing():
    # DR-8: the off run resonates higher, where the coil looks less lossy
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    f_on, f_off = crossing_of(C_ON), crossing_of(C_OFF)
    right = G_NEG / admittance(f_on, C_OFF, 0.0).real
    wrong = G_NEG / admittance(f_off, C_OFF, 0.0).real
    assert abs(right - wrong) > 0.05 * right

    margin, crossing = measure.startup_margin(sweep, admittance(sweep, C_ON, G_NEG),
                                              sweep, admittance(sweep, C_OFF, 0.0))
    assert crossing == pytest.approx(f_on, rel=1e-4)
    assert margin == pytest.approx(right, abs=0.05 * abs(right - wrong))


def test_margin_on_different_sweeps():
    on_sweep, off_sweep = np.linspace(2.0e9, 3.0e9, 201), np.linspace(2.2e9, 3.4e9, 97)
    margin, _ = measure.startup_margin(on_sweep, admittance(on_sweep, C_ON, G_NEG),
                                       off_sweep, admittance(off_sweep, C_OFF, 0.0))
    assert margin == pytest.approx(G_NEG / admittance(crossing_of(C_ON), C_OFF, 0.0).real, rel=2e-3)


@pytest.mark.parametrize("negative", [G_NEG, -3e-3])
def test_margin_sign(negative):
    # a core that adds loss must read as a negative margin
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    margin, _ = measure.startup_margin(sweep, admittance(sweep, C_ON, negative), sweep, admittance(sweep, C_ON, 0.0))
    assert margin == pytest.approx(negative / admittance(crossing_of(C_ON), C_ON, 0.0).real, rel=2e-3)


def test_margin_swapped_files_fail():
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    with pytest.raises(MeasureError, match="no loss"):
        measure.startup_margin(sweep, admittance(sweep, C_ON, 0.0), sweep, admittance(sweep, C_ON, G_NEG))


def test_margin_without_crossing_fails():
    sweep = np.linspace(2.8e9, 3.5e9, 101)
    with pytest.raises(MeasureError, match="does not cross zero"):
        measure.startup_margin(sweep, admittance(sweep, C_ON, G_NEG), sweep, admittance(sweep, C_OFF, 0.0))


def test_margin_without_loss_fails():
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    with pytest.raises(MeasureError, match="no loss"):
        measure.startup_margin(sweep, admittance(sweep, C_ON, G_NEG), sweep, admittance(sweep, C_OFF, 20e-3))


def test_margin_off_sweep_too_short_fails():
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    short = np.linspace(2.6e9, 3.5e9, 101)
    with pytest.raises(MeasureError, match="does not reach"):
        measure.startup_margin(sweep, admittance(sweep, C_ON, G_NEG), short, admittance(short, C_OFF, 0.0))


# worst of several

@pytest.mark.parametrize("values", [{0: 2.6, 31: 2.2}, {31: 2.2, 0: 2.6}])
def test_worst_is_lowest(values):
    assert measure.worst(values) == (31, 2.2)


@pytest.mark.parametrize("values, expected", [([0.1, 0.4], (1, 0.4)), ([0.4, 0.1], (0, 0.4))])
def test_worst_is_highest(values, expected):
    assert measure.worst(values, lowest=False) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError, match="not finite"):
        measure.worst([1.0, float("nan")])


def test_spice_numbers():
    assert measure.spice_number("50n") == pytest.approx(50e-9)
    assert measure.spice_number("1.8") == 1.8
    assert measure.spice_number("2meg") == 2e6
    assert measure.spice_number("3GHz") == 3e9


# command line

RELEASE = 50e-9
START = 80e-9
F_SYSTEM = 2.496e9


def system_file(path, tank=0.6, duty=0.5, ratio=2):
    time = time_axis(215e-9, 4e-12)
    differential = logistic(time, START, tank) * np.sin(2 * math.pi * F_SYSTEM * time)
    running = time > START + 20e-9
    clk2g5 = np.where(running, clock(time, F_SYSTEM, 1.8, duty), 0.0)
    clkdiv = np.where(running, clock(time, F_SYSTEM / ratio, 1.8), 0.0)
    clk_ok = np.interp(time, [0, 204.95e-9, 205.05e-9, 1], [0, 0, 1.8, 1.8])
    return write_wrdata(path, ["time", "v(tankp)", "v(tankn)", "v(clk2g5)", "v(clkdiv)", "v(clk_ok)"],
                        [time, 0.9 + differential / 2, 0.9 - differential / 2, clk2g5, clkdiv, clk_ok])


def test_cli_system(tmp_path):
    path = system_file(tmp_path / "system.txt")
    result = run_cli("system", path, "--release", "50n", "--vdd", "1.8", "--diff", "tankp", "tankn",
                     "--clock", "clk2g5", "--divided", "clkdiv", "--flag", "clk_ok")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["wakeup_ns"] == pytest.approx((logistic_settle(START, 0.6) - RELEASE) * 1e9, abs=0.3)
    assert figures["tank_mhz"] == pytest.approx(F_SYSTEM * 1e-6, rel=1e-4)
    assert figures["clk2g5_mhz"] == pytest.approx(F_SYSTEM * 1e-6, rel=1e-4)
    assert figures["fdiv_mhz"] == pytest.approx(F_SYSTEM * 0.5e-6, rel=1e-4)
    assert figures["div_ratio"] == pytest.approx(2.0, abs=2e-3)
    assert figures["clk_ok_ns"] == pytest.approx(155.0, abs=1e-3)
    assert figures["amplitude_mv"] == pytest.approx(600, rel=2e-3)


def test_cli_system_reads_a_wrong_ratio(tmp_path):
    path = system_file(tmp_path / "system.txt", ratio=3)
    result = run_cli("system", path, "--release", "50n", "--vdd", "1.8", "--diff", "tankp", "tankn",
                     "--divided", "clkdiv", "--flag", "clk_ok")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["div_ratio"] == pytest.approx(3.0, abs=3e-3)


def test_cli_system_dead_tank_fails(tmp_path):
    path = system_file(tmp_path / "system.txt", tank=1e-3)
    result = run_cli("system", path, "--release", "50n", "--vdd", "1.8", "--diff", "tankp", "tankn",
                     "--divided", "clkdiv", "--flag", "clk_ok")
    assert result.returncode != 0
    assert "floor" in result.stderr
    figures = figures_of(result.stdout)
    assert not {"wakeup_ns", "tank_mhz", "fdiv_mhz", "div_ratio", "amplitude_mv"} & set(figures)


def test_cli_steady(tmp_path):
    path = system_file(tmp_path / "steady.txt", duty=0.47)
    result = run_cli("steady", path, "--vdd", "1.8", "--clock", "clk2g5", "--diff", "tankp", "tankn")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.2)
    assert figures["tank_mhz"] == pytest.approx(F_SYSTEM * 1e-6, rel=1e-4)
    assert figures["amplitude_mv"] == pytest.approx(600, rel=2e-3)


def margin_files(directory, label, negative):
    sweep = np.linspace(2.0e9, 3.5e9, 301)
    files = []
    for run, capacitance, conductance in (("on", C_ON, negative), ("off", C_OFF, 0.0)):
        y = admittance(sweep, capacitance, conductance)
        files.append(write_wrdata(directory / f"{label}_{run}.txt", ["frequency", "y", "y"],
                                  [sweep, y.real, y.imag]))
    return files


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_cli_margin_prints_worst(tmp_path, order):
    negative = {0: 14e-3, 31: 11e-3}
    files = [f for code in order for f in margin_files(tmp_path, f"code{code}", negative[code])]
    result = run_cli("margin", *files, "--codes", ",".join(map(str, order)))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    loss = admittance(crossing_of(C_ON), C_OFF, 0.0).real
    assert figures["startup_margin"] == pytest.approx(11e-3 / loss, rel=2e-3)
    assert figures["startup_margin"] == figures["startup_margin_code31"]
    assert figures["startup_margin_code0"] == pytest.approx(14e-3 / loss, rel=2e-3)
    assert figures["f0_mhz"] == pytest.approx(crossing_of(C_ON) * 1e-6, rel=1e-4)


def test_cli_margin_needs_pairs(tmp_path):
    files = margin_files(tmp_path, "code0", 14e-3)
    result = run_cli("margin", files[0])
    assert result.returncode != 0
    assert "pairs" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [
    ("system", "tests/cases/absent.txt", "--release", "50n", "--vdd", "1.8", "--diff", "tankp", "tankn",
     "--divided", "clkdiv", "--flag", "clk_ok"),
    ("steady", "tests/cases/measure_garbled.txt", "--vdd", "1.8", "--clock", "tankp", "--diff", "tankp", "tankn"),
    ("steady", "tests/cases/measure_empty.txt", "--vdd", "1.8", "--clock", "tankp", "--diff", "tankp", "tankn"),
    ("margin", "tests/cases/measure_garbled.txt", "tests/cases/measure_garbled.txt"),
], ids=["missing", "garbled", "empty", "margin_garbled"])
def test_cli_bad_input_fails(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure:" in result.stderr


def test_cli_missing_vector_fails(tmp_path):
    path = system_file(tmp_path / "system.txt")
    result = run_cli("steady", path, "--vdd", "1.8", "--clock", "clk_buf", "--diff", "tankp", "tankn")
    assert result.returncode != 0
    assert "clk_buf" in result.stderr


# device stress

STRESS_NETLIST = CASES / "stress_netlist.sp"
STRESS_NODES = ["v(in)", "v(out)", "v(vdd)", "v(xdut.n1)", "v(xdut.xfirst.mid)", "v(xdut.xsecond.mid)"]


def write_raw(path, names, columns):
    header = ["Title: made-up waveforms", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(np.column_stack(columns).astype("<f8").tobytes())
    return path


def stress_file(path, step=0.25, spike=2.4, drop=None):
    # 1 GHz on a 10 ps grid, so every peak falls on a sample
    time = np.arange(1001) * 1e-11
    phase = np.sin(2 * math.pi * 1e9 * time)
    out = np.where((time >= 2.0e-9) & (time <= 2.1e-9), spike, 1.8)
    columns = {
        "v(in)": 0.9 + 0.9 * phase,
        "v(out)": out,
        "v(vdd)": np.full_like(time, 1.8),
        "v(xdut.n1)": 0.9 - 1.0 * phase,
        "v(xdut.xfirst.mid)": np.full_like(time, 1.8),
        "v(xdut.xsecond.mid)": np.where(time >= 5e-9, 1.8 + step, 1.8),
    }
    names = [name for name in STRESS_NODES if name != drop]
    return write_raw(path, ["time", *names], [time, *(columns[name] for name in names)])


def stress_cli(*files, codes="0", netlist=STRESS_NETLIST):
    return run_cli("stress", *files, "--codes", codes, "--netlist", netlist, "--instance", "xdut",
                   "--steady", "6n", "10n", "--release", "1n")


def test_netlist_flattens_kit_mosfets():
    subcircuits, top = measure.read_netlist([STRESS_NETLIST])
    devices = {device.name: device for device in measure.flatten_mosfets(subcircuits, top, "xdut")}
    assert sorted(devices) == ["xdut.xfirst.xn", "xdut.xfirst.xp", "xdut.xsecond.xn", "xdut.xsecond.xp"]
    assert devices["xdut.xfirst.xn"].nodes == {"drain": "xdut.n1", "gate": "in", "source": "0", "body": "0"}
    assert devices["xdut.xsecond.xp"].nodes == {"drain": "out", "gate": "xdut.n1", "source": "xdut.xsecond.mid",
                                                "body": "vdd"}
    assert devices["xdut.xfirst.xn"].kind == "n"
    assert devices["xdut.xsecond.xp"].kind == "p"
    assert devices["xdut.xsecond.xp"].model == "sky130_fd_pr__pfet_01v8_lvt"


def test_netlist_undefined_cell_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(STRESS_NETLIST.read_text().replace("xdut in out vdd 0 macro", "xdut in out vdd 0 macro2"))
    subcircuits, top = measure.read_netlist([path])
    with pytest.raises(measure.NetlistError, match="macro2"):
        measure.flatten_mosfets(subcircuits, top, "xdut")


def test_netlist_port_count_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(STRESS_NETLIST.read_text().replace("xdut in out vdd 0 macro", "xdut in out vdd macro"))
    subcircuits, top = measure.read_netlist([path])
    with pytest.raises(measure.NetlistError, match="3 nodes"):
        measure.flatten_mosfets(subcircuits, top, "xdut")


def netlist_with_device(tmp_path, line):
    path = tmp_path / "top.sp"
    path.write_text(STRESS_NETLIST.read_text().replace("xc a y sky130_fd_pr__cap_mim_m3_1 w=5 l=5", line))
    return measure.read_netlist([path])


def test_netlist_unknown_kit_device_fails(tmp_path):
    subcircuits, top = netlist_with_device(tmp_path, "xc a y vss sky130_fd_pr__cap_var_lvt w=5 l=5")
    with pytest.raises(measure.NetlistError, match="cap_var_lvt"):
        measure.flatten_mosfets(subcircuits, top, "xdut")


def test_netlist_reads_esd_mosfets(tmp_path):
    subcircuits, top = netlist_with_device(tmp_path, "xc a y vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 w=5 l=5")
    devices = {device.name: device for device in measure.flatten_mosfets(subcircuits, top, "xdut")}
    assert len(devices) == 5
    assert devices["xdut.xc"].nodes == {"drain": "in", "gate": "out", "source": "0", "body": "0"}


def test_netlist_missing_instance_fails():
    subcircuits, top = measure.read_netlist([STRESS_NETLIST])
    with pytest.raises(measure.NetlistError, match="xcore"):
        measure.flatten_mosfets(subcircuits, top, "xcore")


def test_stress_known_answers(tmp_path):
    subcircuits, top = measure.read_netlist([STRESS_NETLIST])
    devices = measure.flatten_mosfets(subcircuits, top, "xdut")
    waves = measure.read_raw(stress_file(tmp_path / "a.raw"))
    stress = measure.Stress(devices, waves, (6e-9, 10e-9))

    value, device, pair, _ = stress.worst("pair")
    assert value == pytest.approx(2.15, abs=1e-9)
    assert (device.name, pair) == ("xdut.xsecond.xp", ("gate", "source"))
    value, device, terminal, _ = stress.worst("junction")
    assert value == pytest.approx(0.25, abs=1e-9)
    assert (device.name, terminal) == ("xdut.xsecond.xp", "source")

    # an n drain 0.1 V below its body and a p drain 0.1 V above its body are both forward
    assert stress.worst("pair", "xfirst")[0] == pytest.approx(1.9, abs=1e-9)
    value, device, terminal, _ = stress.worst("junction", "xfirst")
    assert value == pytest.approx(0.1, abs=1e-9)
    assert terminal == "drain"
    forward = {d.name: record[0] for d, record in zip(devices, stress.junction)}
    assert forward["xdut.xfirst.xn"] == pytest.approx(0.1, abs=1e-9)
    assert forward["xdut.xfirst.xp"] == pytest.approx(0.1, abs=1e-9)
    assert forward["xdut.xsecond.xn"] == pytest.approx(0.0, abs=1e-9)


def test_stress_windows(tmp_path):
    subcircuits, top = measure.read_netlist([STRESS_NETLIST])
    devices = measure.flatten_mosfets(subcircuits, top, "xdut")
    waves = measure.read_raw(stress_file(tmp_path / "a.raw"))
    stress = measure.Stress(devices, waves, (1e-9, 10e-9))
    value, device, pair, time = stress.worst("pair")
    assert value == pytest.approx(2.4, abs=1e-9)
    assert (device.name, pair) == ("xdut.xsecond.xn", ("drain", "source"))
    assert 2.0e-9 <= time <= 2.1e-9
    assert stress.worst("junction")[0] == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(MeasureError, match="window"):
        measure.Stress(devices, waves, (6e-9, 12e-9))


def test_cli_stress_prints_worst_code(tmp_path):
    first = stress_file(tmp_path / "a.raw")
    second = stress_file(tmp_path / "b.raw", step=0.35)
    result = stress_cli(first, second, codes="0,31")
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["max_device_v"] == pytest.approx(2.25, abs=1e-6)
    assert figures["junction_forward_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["max_device_start_v"] == pytest.approx(2.4, abs=1e-6)
    assert figures["junction_forward_start_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["max_device_code0_v"] == pytest.approx(2.15, abs=1e-6)
    assert figures["max_device_xfirst_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["junction_forward_xsecond_v"] == pytest.approx(0.35, abs=1e-6)
    assert ("worst max_device_v: 2.2500 V at code 31" in result.stdout
            and "xdut.xsecond.xp (sky130_fd_pr__pfet_01v8_lvt) gate to source" in result.stdout)
    assert "worst junction_forward_start_v: 0.6000 V at code 0" in result.stdout


def test_cli_stress_missing_node_fails(tmp_path):
    path = stress_file(tmp_path / "a.raw", drop="v(xdut.xsecond.mid)")
    result = stress_cli(path)
    assert result.returncode != 0
    assert "xdut.xsecond.mid" in result.stderr
    assert "max_device_v" not in result.stdout


@pytest.mark.parametrize("damage", ["truncated", "text", "nan"])
def test_cli_stress_garbled_raw_fails(tmp_path, damage):
    path = stress_file(tmp_path / "a.raw")
    content = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(content[:-8])
    elif damage == "text":
        path.write_text(content.split(b"Binary:")[0].decode() + "Values:\n 0 0\n")
    else:
        data = np.frombuffer(content[-8 * 7 * 1001:], dtype="<f8").copy()
        data[7 * 500 + 4] = np.nan
        path.write_bytes(content[:-8 * 7 * 1001] + data.tobytes())
    result = stress_cli(path)
    assert result.returncode != 0
    assert "measure:" in result.stderr
    assert "max_device_v" not in result.stdout


def test_cli_stress_codes_must_match_files(tmp_path):
    result = stress_cli(stress_file(tmp_path / "a.raw"), codes="0,31")
    assert result.returncode != 0
    assert "codes" in result.stderr


def test_stress_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "format.sp"
    deck.write_text((CASES / "stress_format.sp").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    subcircuits, top = measure.read_netlist([deck])
    devices = measure.flatten_mosfets(subcircuits, top, "xdut")
    assert len(devices) == 4
    waves = measure.read_raw(tmp_path / "format_stress.raw")
    stress = measure.Stress(devices, waves, (0.5e-9, 10e-9))
    # edges overshoot the rails by some 60 mV, so the worst pair is a little above the supply
    inside = waves.scale >= 0.5e-9

    def across(a, b):
        return [0.0 if node == "0" else waves.real(node)[inside] for node in (a, b)]

    value, device, (a, b), _ = stress.worst("pair")
    high, low = across(device.nodes[a], device.nodes[b])
    assert 1.8 < value < 2.0
    assert value == pytest.approx(float(np.max(np.abs(high - low))), abs=1e-12)
    overshoot = float(np.max(waves.real("out")[inside]))
    assert stress.worst("junction")[0] >= overshoot - 1.8 - 1e-12
