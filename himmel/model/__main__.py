"""Oscillator model at the corner that signoff hands over, printed as 'name = number' lines.

Unsuffixed figures belong to the mid code, except pn_1mhz_dbc and the
*_worst figures (the modelled code with the highest phase noise) and
margin_model (the lowest margin). freq_code_NN_mhz gives every code, and
step_15_16_pct the drop from code 15 to code 16. The phase noise is an
estimate (see NOTE).
"""

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import measure
from . import equations as eq
from .netlist import NetlistError, write_split
from .results import read_code_admittance, read_drive, read_small_signal, read_transient, restart_conditions
from .simulate import Runner, SimulationError
from .tank import (DRIVE_PERIODS, Prediction, SmallSignal, balance, code_frequency, interpolate_drive, phase_noise,
                   predict, refine, swing, swing_at)

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "bench" / "model"
TOP = ROOT / "design" / "himmel_tank.sp"

CODES = (0, 16, 31)
SPECTRUM_OFFSETS = (1e5, 3e5, 1e6, 3e6, 1e7)
MID_CODE = 16
ALL_CODES = range(32)
STEP_CODES = (15, 16)
OFFSET = 1e6
SWEEP = {"points": 321, "fstart": "1.8e9", "fstop": "3.4e9"}

NOTE = ("note: pn_1mhz_dbc and noise_factor are Leeson estimates from .noise at the operating point; "
        "they leave out low-frequency tail and VBN noise converted into frequency through the bias, "
        "tail noise converted around 2 f0 and flicker up-conversion, "
        "and take the pair's noise at its bias rather than averaged over the cycle")

# drive: settle, then Fourier over whole periods
# the bias is still drifting after 5 ns, but the conductance read there is within 3% of a 20 ns run
DRIVE_SETTLE = 5e-9
POINTS_PER_PERIOD = 250
MAX_STEP = 2e-12

# transistor run in two parts, counted in periods of the model's frequency
# after start-up the replica's vbn drifts for about 400 ns at ss, 85 C, so the first part runs 720 periods
# at 20 ps steps, fine enough for the bias but not for the frequency
# the measured part restarts from its last state at 2 ps, and only its last 36 periods are read
SETTLE_PERIODS = 720
SETTLE_STEP = 20e-12
SETTLE_SAVED = 3
MEASURED_PERIODS = 50
KICK = "0.2n"

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def small_signal(runner, code):
    tag = f"smallsignal_code{code}"
    text = runner.run("smallsignal.sp", tag, code=code, tag=tag, **SWEEP)
    return read_small_signal(runner.directory, tag, text)


def drive(runner, code, step_name, frequency, amplitude):
    tag = f"drive_code{code}_{step_name}"
    step = min(MAX_STEP, 1 / (POINTS_PER_PERIOD * frequency))
    stop = DRIVE_SETTLE + DRIVE_PERIODS / frequency
    runner.run("drive.sp", tag, code=code, tag=tag, frequency=f"{frequency:.6e}", amplitude=f"{amplitude:.6e}",
               step=f"{step:.4e}", stop=f"{stop:.6e}", start=f"{DRIVE_SETTLE - 1 / frequency:.6e}")
    return read_drive(runner.directory / f"{tag}.txt", frequency)


@dataclass(frozen=True)
class CodeResult:
    small: SmallSignal
    margin: float
    prediction: Prediction
    current_limit: float
    phase_noise: float
    noise_factor: float


def model_code(runner, code):
    """The amplitude from runs at the small-signal frequency, then reruns at that amplitude and the prediction.

    The fundamental conductance of a driven run holds the rest of the tank
    side as well, so it balances against the coil's own loss. That sum is
    G_core + 1/Rp with G_core taken against the unbiased tank.
    """
    small = small_signal(runner, code)
    check_corner(small, code)
    margin, small_frequency = small.margin()

    runs = itertools.count(1)

    def run_at(amplitude, frequency):
        return drive(runner, code, f"run{next(runs)}", frequency, amplitude)

    def next_frequency(latest, amplitude):
        return predict(small, latest, amplitude).frequency

    amplitude, drives = balance(lambda value: run_at(value, small_frequency), small.coil_conductance,
                                small.current_limit(small_frequency))
    first = predict(small, interpolate_drive(drives, amplitude), amplitude)
    amplitude, latest = refine(run_at, small.coil_conductance, drives, amplitude, first.frequency, next_frequency)
    final = predict(small, latest, amplitude)
    noise, factor = phase_noise(small, final, OFFSET)
    return CodeResult(small, margin, final, small.current_limit(final.frequency), noise, factor)


def transistor_frequency(runner, code, estimate):
    """Settled tank frequency of the whole macro from a run that starts at its operating point; returns (f, spread)."""
    settle = f"settle_code{code}"
    stop = SETTLE_PERIODS / estimate
    runner.run("settle.sp", settle, code=code, tag=settle, kick=KICK, step=f"{SETTLE_STEP:.4e}",
               stop=f"{stop:.6e}", start=f"{stop - SETTLE_SAVED / estimate:.6e}")
    conditions = runner.directory / f"{settle}.ic"
    conditions.write_text(restart_conditions(runner.directory / f"{settle}.raw", leave_out=("xkick.",)))

    tag = f"transient_code{code}"
    runner.run("transient.sp", tag, code=code, tag=tag, conditions=conditions.name, step=f"{MAX_STEP:.4e}",
               stop=f"{MEASURED_PERIODS / estimate:.6e}")
    return read_transient(runner.directory / f"{tag}.txt")


def code_table(runner, small, swings):
    """Model frequency of every code from one small-signal sweep a code and the swing's terms of the modelled ones."""
    sweeps = []
    for code in ALL_CODES:
        sweeps += [f"alterparam code={code}", "reset", f"ac lin {SWEEP['points']} {SWEEP['fstart']} {SWEEP['fstop']}",
                   "let y = 1/(v(tankp)-v(tankn))", f"wrdata codes_{code:02d}.txt y"]
    runner.run("codes.sp", "codes", sweeps="\n".join(sweeps))
    table = {}
    for code in ALL_CODES:
        frequency, admittance = read_code_admittance(runner.directory / f"codes_{code:02d}.txt")
        table[code] = code_frequency(small, frequency, admittance, swing_at(code, swings))
    return table


def check_corner(small, code):
    """The simulated supply and temperature must be the corner's."""
    expected_vdd = os.environ.get("SIGNOFF_VDD")
    if expected_vdd is not None and abs(small.vdd - float(expected_vdd)) > 1e-3:
        raise SimulationError(f"code {code}: vdd simulated at {small.vdd:g} V, the corner has {expected_vdd} V")
    expected_temperature = os.environ.get("SIGNOFF_TEMP")
    if expected_temperature is not None and abs(small.temperature - float(expected_temperature)) > 1e-6:
        raise SimulationError(f"code {code}: simulated at {small.temperature:g} C, the corner has {expected_temperature} C")


def worst_codes(results):
    """The modelled codes with the highest phase noise and with the lowest margin."""
    noisiest, _ = measure.worst({code: result.phase_noise for code, result in results.items()}, lowest=False)
    weakest, _ = measure.worst({code: result.margin for code, result in results.items()}, lowest=True)
    return noisiest, weakest


def offset_name(offset):
    """100 kHz as 100khz, 3 MHz as 3mhz."""
    if offset >= 1e6:
        return f"{offset / 1e6:g}mhz"
    return f"{offset / 1e3:g}khz"


def step_drop(table, codes=STEP_CODES):
    """Frequency drop in percent from the lower code to the higher, positive when the higher code is slower."""
    lower, higher = codes
    return 100 * (table[lower] - table[higher]) / table[lower]


def figures(results, table, transistor):
    f_transistor, spread = transistor
    mid = results[MID_CODE].prediction
    noisiest, weakest = worst_codes(results)
    worst = results[noisiest]
    values = {
        "pn_1mhz_dbc": worst.phase_noise,
        "pn_worst_code": noisiest,
        "noise_factor_worst": worst.noise_factor,
        "q_loaded_worst": worst.prediction.quality,
        "amplitude_worst_v": worst.prediction.amplitude,
        "freq_error_pct": 100 * abs(mid.frequency - f_transistor) / f_transistor,
        "f_model_mhz": mid.frequency * 1e-6,
        "f_transistor_mhz": f_transistor * 1e-6,
        "f_transistor_spread_ppm": spread * 1e6,
        "amplitude_model_v": mid.amplitude,
        "amplitude_current_limit_v": results[MID_CODE].current_limit,
        "margin_model": results[weakest].margin,
        "margin_worst_code": weakest,
        "q_loaded": mid.quality,
        "noise_factor": results[MID_CODE].noise_factor,
        "groszkowski_ppm": mid.shift * 1e6,
        "rp_ohm": mid.parallel_resistance,
        "lp_nh": mid.inductance * 1e9,
        "c_pf": mid.capacitance * 1e12,
        "itail_ma": results[MID_CODE].small.tail_current * 1e3,
    }
    for code, result in results.items():
        values[f"margin_model_code{code}"] = result.margin
        values[f"pn_1mhz_dbc_code{code}"] = result.phase_noise
    for code, frequency in table.items():
        values[f"freq_code_{code:02d}_mhz"] = frequency * 1e-6
    for offset in SPECTRUM_OFFSETS:
        values[f"pn_worst_{offset_name(offset)}_dbc"] = phase_noise(worst.small, worst.prediction, offset)[0]
    values["step_15_16_pct"] = step_drop(table)
    return values


def model(runner):
    results = {code: model_code(runner, code) for code in CODES}
    swings = {code: swing(result.small, result.prediction) for code, result in results.items()}
    table = code_table(runner, results[MID_CODE].small, swings)
    transistor = transistor_frequency(runner, MID_CODE, results[MID_CODE].prediction.frequency)
    return figures(results, table, transistor)


def run(directory, header, netlist):
    directory = Path(directory)
    split = directory / "model_split.sp"
    write_split(TOP, split)
    runner = Runner(directory, TEMPLATES, {"header": header, "netlist": netlist, "root": ROOT, "split": split.name})
    return model(runner)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m himmel.model",
        description="Run the oscillator model at one corner. The decks include SIGNOFF_HEADER and "
                    "SIGNOFF_NETLIST and run in SIGNOFF_DIR. pn_1mhz_dbc and noise_factor are Leeson estimates "
                    "without low-frequency bias noise converted into frequency, tail noise converted around 2 f0 "
                    "and flicker up-conversion.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and corner parameters (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells (SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)

    for option, variable in zip(("dir", "header", "netlist"), ENVIRONMENT):
        value = getattr(arguments, option)
        if not value:
            parser.error(f"--{option} or {variable} is required")
        if option != "dir" and not Path(value).is_file():
            parser.error(f"{value}: no such file")
    Path(arguments.dir).mkdir(parents=True, exist_ok=True)

    try:
        figures = run(arguments.dir, Path(arguments.header).resolve(), Path(arguments.netlist).resolve())
    except (eq.ModelError, measure.MeasureError, NetlistError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print(NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
