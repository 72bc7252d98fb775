"""Reading what the model's decks leave in the run folder."""

from pathlib import Path

import numpy as np

from .. import measure
from .simulate import SimulationError, analysis_temperature, printed
from .tank import SmallSignal, drive_result

# settled transistor frequency: blocks of whole periods at the end of the run, which must agree
BLOCKS = 3
BLOCK_PERIODS = 12
SETTLED = 50e-6


def read_small_signal(directory, tag, text):
    """Bias, admittances and input noise of one small-signal deck, from its files and its log text."""
    directory = Path(directory)
    label = f"{tag}.sp"
    values = printed(text, ("vdd_v", "idd_on", "idd_off"), label)
    on = measure.read_wrdata(directory / f"{tag}_on.txt", "frequency")
    off = measure.read_wrdata(directory / f"{tag}_off.txt", "frequency")
    noise = measure.read_wrdata(directory / f"{tag}_noise.txt", "frequency")
    if not (len(on.scale) == len(off.scale) == len(noise.scale)
            and np.array_equal(on.scale, off.scale) and np.array_equal(on.scale, noise.scale)):
        raise SimulationError(f"{label}: the ac and noise sweeps do not share one frequency grid")

    tail_current = values["idd_on"] - values["idd_off"]
    if tail_current <= 0:
        raise SimulationError(f"{label}: IBIAS switches {tail_current:g} A of supply current, so the core is not biased")
    return SmallSignal(
        frequency=on.scale,
        biased=on.complex("y"),
        unbiased=off.complex("y"),
        coil=on.complex("ycoil"),
        input_noise=noise.real("inoise_spectrum") ** 2,
        tail_current=tail_current,
        vdd=values["vdd_v"],
        temperature=analysis_temperature(text, label),
    )


def read_drive(path, frequency):
    waves = measure.read_wrdata(path, "time")
    voltage = waves.differential("v(tankp)", "v(tankn)")
    # i(vdrive) flows into the source's positive terminal, so the current into tankp is its negative
    current = -waves.real("i(vdrive)")
    return drive_result(waves.scale, voltage, current, frequency)


def read_code_admittance(path):
    """Frequency grid and the biased macro's admittance across the tank nodes at one code."""
    waves = measure.read_wrdata(path, "frequency")
    return waves.scale, waves.complex("y")


class SettlingError(measure.MeasureError):
    """The transistor frequency has not stopped moving over the measuring window."""


def settled_frequency(time, differential, blocks=BLOCKS, periods=BLOCK_PERIODS, tolerance=SETTLED):
    """Frequency over the last blocks of whole periods; returns (frequency, spread).

    Each block's frequency comes from its first and last rising zero
    crossing, and the spread is the largest difference between blocks over
    the frequency of the whole window. A spread above the tolerance fails,
    because the oscillator has not settled.
    """
    count = blocks * periods
    measure.final_amplitude(time, differential, count)
    edges = measure.last_edges(time, differential, 0.0, count)
    starts, ends = edges[:-1:periods], edges[periods::periods]
    frequencies = periods / (ends - starts)
    frequency = count / (edges[-1] - edges[0])
    spread = float((frequencies.max() - frequencies.min()) / frequency)
    if spread > tolerance:
        read = ", ".join(f"{value * 1e-6:.2f}" for value in frequencies)
        raise SettlingError(f"the transistor frequency still moves: blocks of {periods} periods read {read} MHz, "
                            f"{spread * 1e6:.0f} ppm apart against {tolerance * 1e6:g} ppm")
    return frequency, spread


def read_transient(path):
    waves = measure.read_wrdata(path, "time")
    return settled_frequency(waves.scale, waves.differential("v(tankp)", "v(tankn)"))


def read_raw(path):
    """Vector names and values of an ngspice ascii raw file with one real plot."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise measure.ReadError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise measure.ReadError(f"{path}: cannot read ({error})") from None

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise measure.ReadError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags", "").lower() != "real":
        raise measure.ReadError(f"{path}: flags {header.get('Flags')!r}, expected one real plot")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise measure.ReadError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise measure.ReadError(f"{path}: no values after the {count} variables")

    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise measure.ReadError(f"{path}: {len(fields)} values, {points} points of {count} variables need "
                                f"{points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise measure.ReadError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise measure.ReadError(f"{path}: points are not numbered in order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise measure.ReadError(f"{path}: a value is not finite")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) <= 0):
        raise measure.ReadError(f"{path}: the first variable is not an increasing time")
    return names, data


def restart_conditions(path, positive="v(tankp)", negative="v(tankn)", leave_out=()):
    """.ic lines for every circuit node at the last positive peak of the tank voltage.

    At that peak the coil current passes through zero, so a run started
    there with uic continues the oscillation although .ic cannot set an
    inductor's current. Device-internal nodes (names with #) are left to
    the simulator, and so are nodes under the instances in leave_out. Each
    node is interpolated by a parabola through the three samples around the
    peak.
    """
    names, data = read_raw(path)
    for name in (positive, negative):
        if name not in names:
            raise measure.ReadError(f"{path}: no vector {name}")
    tank = data[:, names.index(positive)] - data[:, names.index(negative)]
    rising = np.diff(tank)
    peaks = np.nonzero((rising[:-1] > 0) & (rising[1:] <= 0) & (tank[1:-1] > 0))[0] + 1
    if len(peaks) == 0:
        raise measure.MeasureError(f"{path}: the tank voltage has no positive peak to restart from")
    peak = peaks[-1]
    before, at, after = tank[peak - 1], tank[peak], tank[peak + 1]
    offset = 0.5 * (before - after) / (before - 2 * at + after)

    lines = []
    for column, name in enumerate(names):
        if not name.startswith("v(") or "#" in name or name[2:].startswith(tuple(leave_out)):
            continue
        before, at, after = data[peak - 1:peak + 2, column]
        value = at + offset * (after - before) / 2 + offset ** 2 * (before - 2 * at + after) / 2
        lines.append(f".ic {name}={value:.9g}")
    return "\n".join(lines) + "\n"
