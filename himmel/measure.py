"""Measurements on ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import argparse
import math
import re
import sys

import numpy as np

ENVELOPE_FLOOR = 0.2
SETTLE_TOLERANCE = 0.1
PERIODS = 10


class MeasureError(Exception):
    """A figure could not be measured."""


class ReadError(MeasureError):
    """A wrdata file is missing, empty or malformed."""


class StartupError(MeasureError):
    """The final tank envelope is below the start-up floor."""


class Waveforms:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def _columns(self, name):
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            columns = [i for i, column_name in enumerate(self.names) if column_name.lower() == candidate]
            if columns:
                return columns
        raise ReadError(f"{self.path}: no vector named {name!r} (found {', '.join(self.names[1:])})")

    def real(self, name):
        columns = self._columns(name)
        if len(columns) != 1:
            raise ReadError(f"{self.path}: vector {name!r} has {len(columns)} columns, expected a real vector")
        return self.data[:, columns[0]]

    def complex(self, name):
        # ngspice writes a complex vector as real and imaginary columns under one name
        columns = self._columns(name)
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise ReadError(f"{self.path}: vector {name!r} is not a complex vector (two adjacent columns)")
        return self.data[:, columns[0]] + 1j * self.data[:, columns[1]]

    def differential(self, positive, negative):
        return self.real(positive) - self.real(negative)


def read_wrdata(path, scale=None):
    """Read a wrdata file; scale, if given, is the expected first column name."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise ReadError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ReadError(f"{path}: empty file")

    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise ReadError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    if len(names) < 2:
        raise ReadError(f"{path}:{header_line}: header names no vector")
    if scale is not None and names[0].lower() != scale.lower():
        raise ReadError(f"{path}:{header_line}: scale is {names[0]!r}, expected {scale!r}")

    rows, line_numbers = [], []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ReadError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ReadError(f"{path}:{number}: garbled line") from None
        if not all(math.isfinite(value) for value in row):
            raise ReadError(f"{path}:{number}: value is not finite")
        rows.append(row)
        line_numbers.append(number)
    if len(rows) < 2:
        raise ReadError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = line_numbers[int(np.argmax(steps <= 0)) + 1]
        raise ReadError(f"{path}:{bad}: {names[0]} does not increase")
    return Waveforms(path, names, data)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, signal, level=0.0, edge="rising"):
    """Linearly interpolated times where signal crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if edge == "rising":
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    elif edge == "falling":
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def last_edges(time, signal, level, periods):
    """The rising crossings that bound the last whole periods, checked for glitches."""
    edges = crossings(time, signal, level)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings of {level:g}, need {periods + 1} for {periods} periods")
    edges = edges[-periods - 1:]
    lengths = np.diff(edges)
    typical = np.median(lengths)
    if np.any(np.abs(lengths - typical) > 0.25 * typical):
        raise MeasureError(f"periods from {lengths.min():.4g} to {lengths.max():.4g} s, so the signal has a glitch")
    return edges


def frequency(time, signal, level=0.0, periods=PERIODS):
    """Frequency over the last whole periods, from rising crossings of level."""
    edges = last_edges(time, signal, level, periods)
    return periods / (edges[-1] - edges[0])


def envelope(time, differential):
    """Amplitude of each cycle, half its peak-to-peak, at the cycle's midpoint.

    Cycles run between rising zero crossings. Returns (midpoints, amplitudes,
    starts, ends) as arrays.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    index = np.nonzero((differential[:-1] < 0) & (differential[1:] >= 0))[0]
    if len(index) < 2:
        raise MeasureError("the differential signal has fewer than two rising zero crossings")
    edges = crossings(time, differential)

    amplitudes = np.empty(len(index) - 1)
    for k in range(len(index) - 1):
        cycle = differential[index[k] + 1:index[k + 1] + 1]
        amplitudes[k] = (max(cycle.max(), 0.0) - min(cycle.min(), 0.0)) / 2
    starts, ends = edges[:-1], edges[1:]
    return (starts + ends) / 2, amplitudes, starts, ends


def final_amplitude(time, differential, periods=PERIODS, floor=ENVELOPE_FLOOR):
    """Mean envelope of the last cycles; fails below the start-up floor."""
    _, amplitudes, _, _ = envelope(time, differential)
    if len(amplitudes) < periods:
        raise StartupError(f"only {len(amplitudes)} tank cycles, need {periods}")
    final = float(np.mean(amplitudes[-periods:]))
    if final < floor:
        raise StartupError(f"final differential envelope {final * 1e3:.3g} mV is below the {floor * 1e3:g} mV floor")
    return final


def tank_frequency(time, differential, periods=PERIODS, floor=ENVELOPE_FLOOR, window=None):
    """Tank frequency from the last whole cycles above the envelope floor.

    With window = (start, end), only cycles lying inside that span are used,
    and all of them are counted.
    """
    final_amplitude(time, differential, periods, floor)
    _, amplitudes, starts, ends = envelope(time, differential)
    if window is not None:
        inside = (starts >= window[0]) & (ends <= window[1])
        amplitudes, starts, ends = amplitudes[inside], starts[inside], ends[inside]
        if len(amplitudes) == 0:
            raise MeasureError(f"no whole tank cycle between {window[0]:g} and {window[1]:g} s")
        periods = len(amplitudes)
    else:
        amplitudes, starts, ends = amplitudes[-periods:], starts[-periods:], ends[-periods:]
    if np.any(amplitudes < floor):
        raise StartupError(f"tank cycles used for frequency fall below the {floor * 1e3:g} mV floor")
    return periods / (ends[-1] - starts[0])


def wakeup_time(time, differential, release, tolerance=SETTLE_TOLERANCE, periods=PERIODS, floor=ENVELOPE_FLOOR):
    """Time from release until the envelope enters and stays within tolerance of final.

    A cycle counts as settled only when it is also above the floor. The entry
    is interpolated between the last unsettled and the first settled cycle.
    """
    final = final_amplitude(time, differential, periods, floor)
    midpoints, amplitudes, starts, _ = envelope(time, differential)
    after = starts >= release
    midpoints, amplitudes = midpoints[after], amplitudes[after]

    low = max((1 - tolerance) * final, floor)
    high = (1 + tolerance) * final
    settled = (amplitudes >= low) & (amplitudes <= high)
    unsettled = np.nonzero(~settled)[0]
    if len(unsettled) == 0:
        raise MeasureError("the envelope is already settled at release, so the tank was not powered down")
    last = unsettled[-1]
    if last == len(amplitudes) - 1:
        raise MeasureError("the envelope is not settled at the end of the run")

    before, inside = amplitudes[last], amplitudes[last + 1]
    edge = low if before < low else high
    fraction = (edge - before) / (inside - before)
    entry = midpoints[last] + fraction * (midpoints[last + 1] - midpoints[last])
    return entry - release


def duty_cycle(time, signal, level, periods=PERIODS):
    """High fraction of the last whole periods, from crossings of level."""
    edges = last_edges(time, signal, level, periods)
    falling = crossings(time, signal, level, "falling")
    high = 0.0
    for start, end in zip(edges[:-1], edges[1:]):
        fall = falling[(falling > start) & (falling < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the period starting at {start:g} s")
        high += fall[0] - start
    return high / (edges[-1] - edges[0])


def edge_time(time, signal, level, after=0.0, edge="rising"):
    """Time of the first crossing of level on the given edge after a time."""
    times = crossings(time, signal, level, edge)
    times = times[times > after]
    if len(times) == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(times[0])


def startup_margin(frequency_on, admittance_on, frequency_off, admittance_off):
    """Start-up margin from the tank admittance with the core biased and off.

    Both real parts are read at the biased run's zero-susceptance frequency,
    because the unbiased pair has less capacitance and its own crossing lies
    higher. Returns (margin, crossing frequency).
    """
    frequency_on = np.asarray(frequency_on, dtype=float)
    frequency_off = np.asarray(frequency_off, dtype=float)
    admittance_on = np.asarray(admittance_on, dtype=complex)
    admittance_off = np.asarray(admittance_off, dtype=complex)

    susceptance = admittance_on.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(index) == 0:
        raise MeasureError(
            f"Im(Y) of the biased run does not cross zero between {frequency_on[0]:g} and {frequency_on[-1]:g} Hz")
    i = index[0]
    fraction = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    crossing = frequency_on[i] + fraction * (frequency_on[i + 1] - frequency_on[i])
    conductance_on = admittance_on.real[i] + fraction * (admittance_on.real[i + 1] - admittance_on.real[i])

    if not frequency_off[0] <= crossing <= frequency_off[-1]:
        raise MeasureError(f"the unbiased sweep does not reach the crossing at {crossing:g} Hz")
    conductance_off = float(np.interp(crossing, frequency_off, admittance_off.real))
    if conductance_off <= 0:
        raise MeasureError(f"Re(Y) of the unbiased run is {conductance_off:g} S, so the tank shows no loss")
    return (conductance_off - conductance_on) / conductance_off, float(crossing)


def worst(values, lowest=True):
    """The worst of several figures as (key, value): the lowest, or with lowest=False the highest.

    values is a mapping of labels to figures or a sequence, whose keys are its indices.
    """
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"value {key!r} is not finite")
    pick = min if lowest else max
    return pick(items, key=lambda item: item[1])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A number with an optional SPICE scale suffix, such as 50n or 1.8."""
    try:
        return float(text)
    except ValueError:
        pass
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])[a-z]*", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def _figure(name, compute, figures, failures):
    try:
        figures[name] = compute()
    except MeasureError as error:
        failures.append(f"{name}: {error}")


def _report(figures, failures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"measure: {failure}", file=sys.stderr)
    return 1 if failures else 0


def _tank_waves(arguments):
    """The waves, the tank's differential and its final amplitude, or None with the failure listed."""
    waves = read_wrdata(arguments.file, "time")
    differential = waves.differential(*arguments.diff)
    failures = []

    # a dead tank withholds every oscillator figure
    try:
        amplitude = final_amplitude(waves.scale, differential, arguments.periods)
    except MeasureError as error:
        failures.append(f"tank: {error}")
        amplitude = None
    return waves, differential, amplitude, failures


def command_system(arguments):
    waves, differential, amplitude, failures = _tank_waves(arguments)
    time = waves.scale
    divided = waves.real(arguments.divided)
    flag = waves.real(arguments.flag)
    clock = waves.real(arguments.clock) if arguments.clock else None
    half = arguments.vdd / 2
    periods = arguments.periods
    figures = {}

    if amplitude is not None:
        _figure("wakeup_ns", lambda: wakeup_time(time, differential, arguments.release, periods=periods) * 1e9,
                figures, failures)
        _figure("tank_mhz", lambda: tank_frequency(time, differential, periods) * 1e-6, figures, failures)
        if clock is not None:
            _figure("clk2g5_mhz", lambda: frequency(time, clock, half, periods) * 1e-6, figures, failures)
        _figure("fdiv_mhz", lambda: frequency(time, divided, half, periods) * 1e-6, figures, failures)

        def ratio():
            edges = last_edges(time, divided, half, periods)
            window = (edges[0], edges[-1])
            return tank_frequency(time, differential, periods, window=window) / (periods / (window[1] - window[0]))

        _figure("div_ratio", ratio, figures, failures)
        figures["amplitude_mv"] = amplitude * 1e3

    _figure("clk_ok_ns", lambda: (edge_time(time, flag, half, arguments.release) - arguments.release) * 1e9,
            figures, failures)
    return _report(figures, failures)


def command_steady(arguments):
    waves, differential, amplitude, failures = _tank_waves(arguments)
    time = waves.scale
    clock = waves.real(arguments.clock)
    periods = arguments.periods
    figures = {}

    if amplitude is not None:
        _figure("duty_pct", lambda: duty_cycle(time, clock, arguments.vdd / 2, periods) * 100, figures, failures)
        _figure("tank_mhz", lambda: tank_frequency(time, differential, periods) * 1e-6, figures, failures)
        figures["amplitude_mv"] = amplitude * 1e3
    return _report(figures, failures)


def command_margin(arguments):
    files = arguments.files
    if len(files) % 2:
        raise MeasureError("margin takes files in pairs, biased run then unbiased run")
    pairs = [(files[i], files[i + 1]) for i in range(0, len(files), 2)]
    codes = arguments.codes.split(",") if arguments.codes else None
    if codes is not None and len(codes) != len(pairs):
        raise MeasureError(f"{len(codes)} codes given for {len(pairs)} pairs of files")

    margins, crossings_at = {}, {}
    for k, (file_on, file_off) in enumerate(pairs):
        on = read_wrdata(file_on, arguments.freq_name)
        off = read_wrdata(file_off, arguments.freq_name)
        key = codes[k] if codes else k
        margins[key], crossings_at[key] = startup_margin(
            on.scale, on.complex(arguments.admittance), off.scale, off.complex(arguments.admittance))

    key, margin = worst(margins)
    figures = {"startup_margin": margin, "f0_mhz": crossings_at[key] * 1e-6}
    if codes:
        for code in codes:
            figures[f"startup_margin_code{code}"] = margins[code]
            figures[f"f0_mhz_code{code}"] = crossings_at[code] * 1e-6
    return _report(figures, [])


# netlists and device stress

KIT_MOSFET = re.compile(r"sky130_fd_pr__(?:special_|esd_)?([np])fet\w*")
# kit devices with no thin oxide between their terminals. any other kit device fails the read, the MOS varactors
# among them, so that no device is left unread.
KIT_PASSIVE = re.compile(r"sky130_fd_pr__(?:cap_mim|cap_vpp|res|diode|ind|pnp|npn)_\w*")
KIT_DEVICE = "sky130_fd_pr__"
GROUNDS = ("0", "gnd")
TERMINALS = ("drain", "gate", "source", "body")
TERMINAL_PAIRS = (("gate", "drain"), ("gate", "source"), ("drain", "source"),
                  ("gate", "body"), ("drain", "body"), ("source", "body"))


class NetlistError(MeasureError):
    """A netlist cannot be read or flattened."""


class Mosfet:
    """One kit MOSFET of a flattened netlist, its terminals as flat node names."""

    def __init__(self, name, model, kind, nodes):
        self.name = name
        self.model = model
        self.kind = kind
        self.nodes = dict(zip(TERMINALS, nodes))

    def __repr__(self):
        return f"Mosfet({self.name!r}, {self.model!r})"


def _spice_lines(path):
    """Logical lines of a SPICE file in lower case, continuations joined, comments and control blocks dropped."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise NetlistError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None

    lines, control = [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return [(number, _tokens(line)) for number, line in lines]


def _tokens(line):
    # parameters, braced expressions included, are dropped: only names and nodes are kept
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^{}]*\}", "0", line)
    return [token for token in line.split() if "=" not in token and token != "params:"]


def read_netlist(paths):
    """Subcircuits and top-level instances of SPICE files, read together.

    Returns (subcircuits, top), where subcircuits maps a name to (ports,
    instances) and each instance is (name, nodes, model).
    """
    subcircuits, top = {}, []
    for path in paths:
        current = None
        for number, tokens in _spice_lines(path):
            head = tokens[0]
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}:{number}: .subckt inside {current[0]}")
                if len(tokens) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt with no name")
                current = (tokens[1], tokens[2:], [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}:{number}: .ends with no .subckt")
                name, ports, instances = current
                if name in subcircuits:
                    raise NetlistError(f"{path}:{number}: subcircuit {name} defined twice")
                subcircuits[name] = (ports, instances)
                current = None
            elif head[0] in "xm":
                if len(tokens) < 3:
                    raise NetlistError(f"{path}:{number}: instance {head} names no model")
                instance = (head, tokens[1:-1], tokens[-1])
                (current[2] if current is not None else top).append(instance)
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten_mosfets(subcircuits, top, instance):
    """Every kit MOSFET under a top-level instance, with ngspice's flat node and device names."""
    found = [item for item in top if item[0] == instance.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} top-level instances named {instance!r}")
    devices = []

    def walk(name, nodes, model, path, depth):
        if depth > 50:
            raise NetlistError(f"{path}: subcircuits nest too deep")
        match = KIT_MOSFET.fullmatch(model)
        if match:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: {model} with {len(nodes)} nodes, expected drain, gate, source, body")
            devices.append(Mosfet(path, model, match.group(1), nodes))
            return
        if name[0] == "m":
            raise NetlistError(f"{path}: MOSFET on model {model!r}, not a kit device")
        if KIT_PASSIVE.fullmatch(model):
            return
        if model.startswith(KIT_DEVICE):
            raise NetlistError(f"{path}: kit device {model!r} is neither a MOSFET nor a passive the stress bench knows")
        if model not in subcircuits:
            raise NetlistError(f"{path}: subcircuit {model!r} is not defined")
        ports, instances = subcircuits[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes on {model}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for child, child_nodes, child_model in instances:
            flat = [node if node in GROUNDS else mapping.get(node, f"{path}.{node}") for node in child_nodes]
            walk(child, flat, child_model, f"{path}.{child}", depth + 1)

    name, nodes, model = found[0]
    walk(name, nodes, model, name, 0)
    if not devices:
        raise NetlistError(f"no kit MOSFET under {instance!r}")
    return devices


def read_raw(path):
    """A binary ngspice raw file of one real analysis, as Waveforms with its scale first."""
    try:
        with open(path, "rb") as handle:
            content = handle.read(1 << 20)
            size = handle.seek(0, 2)
    except FileNotFoundError:
        raise ReadError(f"{path}: file not found") from None
    except OSError as error:
        raise ReadError(f"{path}: cannot read ({error})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ReadError(f"{path}: no binary section (a raw file written with filetype=binary)")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ReadError(f"{path}: garbled header") from None
    fields = {}
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), (index, value.strip()))
    try:
        count = int(fields["no. variables"][1])
        points = int(fields["no. points"][1])
        flags = fields["flags"][1].lower()
        start = fields["variables"][0] + 1
    except (KeyError, ValueError):
        raise ReadError(f"{path}: header lacks the variable count, point count, flags or list") from None
    if "complex" in flags:
        raise ReadError(f"{path}: complex data, expected a real analysis")

    names = []
    for line in header[start:start + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise ReadError(f"{path}: garbled variable list")
        names.append(parts[1].lower())
    if len(names) != count or count < 2:
        raise ReadError(f"{path}: {len(names)} variables listed, header says {count}")

    offset = marker + len(b"Binary:\n")
    if size - offset != 8 * count * points:
        raise ReadError(f"{path}: {size - offset} bytes of data, expected {8 * count * points}")
    if points < 2:
        raise ReadError(f"{path}: fewer than two points")

    # mapped rather than read, because a run of the whole macro writes some 200 MB; columns are checked as used
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    if not np.all(np.isfinite(data[:, 0])) or np.any(np.diff(data[:, 0]) <= 0):
        raise ReadError(f"{path}: {names[0]} does not increase")
    return Waveforms(path, names, data)


class Stress:
    """The worst terminal pair and the most forward junction of each device over one window."""

    def __init__(self, devices, waves, window):
        time = waves.scale
        inside = (time >= window[0]) & (time <= window[1])
        if time[0] > window[0] or time[-1] < window[1] or np.count_nonzero(inside) < 2:
            raise MeasureError(f"{waves.path}: run from {time[0]:g} to {time[-1]:g} s does not cover "
                               f"the window {window[0]:g} to {window[1]:g} s")
        self.path = waves.path
        self.devices = devices
        time = time[inside]
        cache = {}

        def voltage(node):
            if node not in cache:
                cache[node] = np.zeros(len(time)) if node in GROUNDS else np.array(waves.real(node)[inside])
                if not np.all(np.isfinite(cache[node])):
                    raise ReadError(f"{waves.path}: node {node} has a value that is not finite")
            return cache[node]

        self.pair, self.junction = [], []
        for device in devices:
            v = {terminal: voltage(node) for terminal, node in device.nodes.items()}
            best = (-1.0, None, 0.0)
            for a, b in TERMINAL_PAIRS:
                difference = np.abs(v[a] - v[b])
                k = int(np.argmax(difference))
                if difference[k] > best[0]:
                    best = (float(difference[k]), (a, b), float(time[k]))
            self.pair.append(best)

            # a forward junction is a body above an n drain or source, or below a p one
            sign = 1.0 if device.kind == "n" else -1.0
            best = (-math.inf, None, 0.0)
            for terminal in ("drain", "source"):
                forward = sign * (v["body"] - v[terminal])
                k = int(np.argmax(forward))
                if forward[k] > best[0]:
                    best = (float(forward[k]), terminal, float(time[k]))
            self.junction.append(best)

    def worst(self, kind, group=None):
        """(value, device, detail, time) of the worst device, optionally within a group."""
        records = self.pair if kind == "pair" else self.junction
        candidates = [k for k, device in enumerate(self.devices) if group is None or _group(device) == group]
        if not candidates:
            raise MeasureError(f"no device in group {group!r}")
        k = max(candidates, key=lambda index: records[index][0])
        value, detail, time = records[k]
        return value, self.devices[k], detail, time


def _group(device):
    # the block below the named instance: xdut.xcore.x5 is in xcore, a device directly under it in the instance
    parts = device.name.split(".")
    return parts[1] if len(parts) > 2 else parts[0]


def _describe(record, label):
    value, device, detail, time = record
    if isinstance(detail, tuple):
        a, b = detail
        where = f"{a} to {b}, {device.nodes[a]} to {device.nodes[b]}"
    else:
        where = f"{detail} {device.nodes[detail]} to body {device.nodes['body']}"
    return f"{value:.4f} V at {label}, {time * 1e9:.2f} ns: {device.name} ({device.model}) {where}"


def command_stress(arguments):
    subcircuits, top = read_netlist(arguments.netlist)
    devices = [device for instance in arguments.instance for device in flatten_mosfets(subcircuits, top, instance)]
    codes = arguments.codes.split(",")
    if len(codes) != len(arguments.files):
        raise MeasureError(f"{len(codes)} codes given for {len(arguments.files)} raw files")

    windows = {"steady": tuple(arguments.steady), "release": (arguments.release, arguments.steady[1])}
    results = {name: [] for name in windows}
    for code, path in zip(codes, arguments.files):
        waves = read_raw(path)
        for name, window in windows.items():
            results[name].append((f"code {code}", Stress(devices, waves, window)))
        del waves

    figures, lines = {}, []

    def pick(name, figure, kind, group=None):
        label, record = max(((label, stress.worst(kind, group)) for label, stress in results[name]),
                            key=lambda item: item[1][0])
        figures[figure] = record[0]
        lines.append(f"worst {figure}: {_describe(record, label)}")

    for kind, figure in (("pair", "max_device"), ("junction", "junction_forward")):
        pick("steady", f"{figure}_v", kind)
        pick("release", f"{figure}_start_v", kind)
    for kind, figure in (("pair", "max_device"), ("junction", "junction_forward")):
        for group in sorted({_group(device) for device in devices}):
            pick("steady", f"{figure}_{group}_v", kind, group)
        for label, stress in results["steady"]:
            figures[f"{figure}_code{label.split()[-1]}_v"] = stress.worst(kind)[0]

    print(f"devices: {len(devices)} kit MOSFETs under {', '.join(arguments.instance)}")
    status = _report(figures, [])
    for line in lines:
        print(line)
    return status


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m himmel.measure",
        description="Print figures measured on ngspice wrdata files as 'name = number' lines. "
                    "Numbers may carry SPICE suffixes (50n). A failed measurement is reported on "
                    "stderr and the exit status is non-zero.")
    commands = top.add_subparsers(dest="command", required=True)

    system = commands.add_parser(
        "system", help="wake-up, frequencies and CLK_OK of the whole macro",
        description="Prints wakeup_ns, tank_mhz, clk2g5_mhz (with --clock), fdiv_mhz, div_ratio, "
                    "amplitude_mv and clk_ok_ns. Times are from --release. Oscillator figures are "
                    f"withheld when the final differential envelope is below {ENVELOPE_FLOOR * 1e3:g} mV.")
    system.add_argument("file", help="transient wrdata file")
    system.add_argument("--release", type=spice_number, required=True, help="power-down release time (s)")
    system.add_argument("--vdd", type=spice_number, required=True, help="supply, sets the VDD/2 threshold (V)")
    system.add_argument("--diff", nargs=2, required=True, metavar=("TANKP", "TANKN"), help="tank vectors")
    system.add_argument("--clock", metavar="CLK2G5", help="buffered tank clock vector (optional)")
    system.add_argument("--divided", required=True, metavar="CLKDIV", help="divided clock vector")
    system.add_argument("--flag", required=True, metavar="CLK_OK", help="clock-good flag vector")
    system.add_argument("--periods", type=positive_integer, default=PERIODS, help=f"periods in the final window ({PERIODS})")
    system.set_defaults(handler=command_system)

    steady = commands.add_parser(
        "steady", help="duty cycle, frequency and amplitude of a running oscillator",
        description="Prints duty_pct (of --clock at VDD/2), tank_mhz and amplitude_mv over the last periods.")
    steady.add_argument("file", help="transient wrdata file")
    steady.add_argument("--vdd", type=spice_number, required=True, help="supply, sets the VDD/2 threshold (V)")
    steady.add_argument("--clock", required=True, metavar="CLK2G5", help="buffered tank clock vector")
    steady.add_argument("--diff", nargs=2, required=True, metavar=("TANKP", "TANKN"), help="tank vectors")
    steady.add_argument("--periods", type=positive_integer, default=PERIODS, help=f"periods in the final window ({PERIODS})")
    steady.set_defaults(handler=command_steady)

    margin = commands.add_parser(
        "margin", help="start-up margin from AC admittance sweeps",
        description="Takes pairs of AC wrdata files, IBIAS on then IBIAS off, and prints the lowest margin as "
                    "startup_margin with its zero-Im frequency f0_mhz. With --codes, each pair is also "
                    "printed as startup_margin_codeN and f0_mhz_codeN.")
    margin.add_argument("files", nargs="+", metavar="FILE_ON FILE_OFF", help="AC wrdata files, in pairs")
    margin.add_argument("--admittance", default="y", help="complex admittance vector (y)")
    margin.add_argument("--freq-name", default="frequency", help="name of the scale column (frequency)")
    margin.add_argument("--codes", help="comma-separated code labels, one for each pair (0,31)")
    margin.set_defaults(handler=command_margin)

    stress = commands.add_parser(
        "stress", help="largest terminal-pair voltage and most forward junction of every MOSFET",
        description="Flattens every kit MOSFET under --instance from the netlists, reads each binary raw file "
                    "and prints max_device_v and junction_forward_v over --steady, max_device_start_v and "
                    "junction_forward_start_v from --release to the end of --steady, and the steady figures "
                    "of each block below the instance and of each code. The worst device of each figure is "
                    "named on a line of its own.")
    stress.add_argument("files", nargs="+", metavar="RAW", help="binary ngspice raw files, one a run")
    stress.add_argument("--netlist", nargs="+", required=True, help="SPICE files holding the instance and its cells")
    stress.add_argument("--instance", nargs="+", required=True, help="top-level instances whose MOSFETs are read")
    stress.add_argument("--codes", required=True, help="comma-separated bank codes of the raw files (0,31,30)")
    stress.add_argument("--steady", nargs=2, type=spice_number, required=True, metavar=("FROM", "TO"),
                        help="steady window (s)")
    stress.add_argument("--release", type=spice_number, required=True, help="start of the release window (s)")
    stress.set_defaults(handler=command_stress)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
