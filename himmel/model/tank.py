"""The oscillator at one code: the tank from small-signal runs, the core from driven runs."""

import math
from dataclasses import dataclass

import numpy as np

from .. import measure
from . import equations as eq
from .equations import ModelError

HARMONICS = range(2, 10)
DRIVE_PERIODS = 4

# driven amplitudes as fractions of the current limit, and the steps that widen the bracket
BRACKET = (0.8, 1.1)
WIDER = {+1: (1.4, 1.8), -1: (0.6, 0.4)}

# frequency of every code, iterated until Lp and C are read at the result
CODE_ITERATIONS = 8
CODE_TOLERANCE = 1e-7

# reruns at the root until a run's own root lies this close to its amplitude
AMPLITUDE_TOLERANCE = 0.01
REFINEMENTS = 5


@dataclass(frozen=True)
class SmallSignal:
    """Admittances across the tank nodes and the bias of one code.

    biased and unbiased are the whole macro with IBIAS on and off, coil the
    coil with its trunk wiring alone. input_noise is the current noise
    density across the tank (A^2/Hz) that gives the biased macro's own
    output noise.
    """

    frequency: np.ndarray
    biased: np.ndarray
    unbiased: np.ndarray
    coil: np.ndarray
    input_noise: np.ndarray
    tail_current: float
    vdd: float
    temperature: float

    def _at(self, values, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency:g} Hz lies outside the sweep, {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        values = np.asarray(values)
        if np.iscomplexobj(values):
            return complex(np.interp(frequency, self.frequency, values.real),
                           np.interp(frequency, self.frequency, values.imag))
        return float(np.interp(frequency, self.frequency, values))

    def parallel_inductance(self, frequency):
        """Lp = -1 / (w Im Y) of the coil with its trunks."""
        susceptance = self._at(self.coil, frequency).imag
        if susceptance >= 0:
            raise ModelError(f"the coil is not inductive at {frequency:g} Hz")
        return -1 / (2 * math.pi * frequency * susceptance)

    def parallel_resistance(self, frequency):
        """Rp = 1 / Re(Y) of the whole tank with the core unbiased, the loss the margin testbench uses."""
        conductance = self._at(self.unbiased, frequency).real
        if conductance <= 0:
            raise ModelError(f"the unbiased tank shows no loss at {frequency:g} Hz")
        return 1 / conductance

    def coil_conductance(self, frequency):
        """Re(Y) of the coil with its trunks, the part of the tank loss that a driven run leaves out."""
        conductance = self._at(self.coil, frequency).real
        if conductance <= 0:
            raise ModelError(f"the coil shows no loss at {frequency:g} Hz")
        return conductance

    def side_capacitance(self, frequency, admittance=None):
        """Im(Y - Ycoil) / w, the small-signal capacitance of the tank side, biased unless admittance is given."""
        admittance = self.biased if admittance is None else admittance
        return self._at(admittance - self.coil, frequency).imag / (2 * math.pi * frequency)

    def coil_slope(self, frequency):
        """d Im(Y) / dw of the coil with its trunks."""
        slope = np.gradient(self.coil.imag, 2 * math.pi * self.frequency)
        return self._at(slope, frequency)

    def noise_at(self, frequency):
        return self._at(self.input_noise, frequency)

    def margin(self):
        """Start-up margin and small-signal frequency, as in the margin testbench."""
        return measure.startup_margin(self.frequency, self.biased, self.frequency, self.unbiased)

    def current_limit(self, frequency):
        return eq.current_limited_amplitude(self.tail_current, self.parallel_resistance(frequency))


@dataclass(frozen=True)
class Drive:
    """Fundamental admittance and core harmonics of the tank side driven by a sine."""

    frequency: float
    amplitude: float
    conductance: float
    capacitance: float
    harmonics: dict


def drive_result(time, voltage, current, frequency, periods=DRIVE_PERIODS, harmonics=HARMONICS):
    """Drive figures from the tank voltage and the current into the tank side."""
    orders = [1, *harmonics]
    voltages = eq.fourier(time, voltage, frequency, orders, periods)
    currents = eq.fourier(time, current, frequency, orders, periods)
    admittance = eq.drive_admittance(voltages[1], currents[1])
    capacitance = eq.capacitance(admittance, frequency)
    core = {n: eq.device_harmonic(currents[n], voltages[n], n, frequency, capacitance) for n in harmonics}
    return Drive(frequency, abs(voltages[1]), admittance.real, capacitance, core)


def interpolate_drive(drives, amplitude):
    """A drive at an amplitude between two runs, each figure linear in the amplitude.

    Harmonic currents are interpolated in magnitude, which is all that
    Groszkowski's shift reads.
    """
    ordered = sorted(drives, key=lambda drive: drive.amplitude)
    for low, high in zip(ordered, ordered[1:]):
        if low.amplitude <= amplitude <= high.amplitude:
            if low.frequency != high.frequency:
                raise ModelError("the runs to interpolate were driven at different frequencies")
            weight = (amplitude - low.amplitude) / (high.amplitude - low.amplitude)

            def between(a, b):
                return a + weight * (b - a)

            harmonics = {n: between(abs(low.harmonics[n]), abs(high.harmonics[n])) for n in low.harmonics}
            return Drive(low.frequency, amplitude, between(low.conductance, high.conductance),
                         between(low.capacitance, high.capacitance), harmonics)
    raise ModelError(f"no two runs bracket {amplitude:g} V")


def describing_root(drives, loss):
    """Describing-function amplitude of a set of runs, each balanced against loss(f) at its own frequency."""
    return eq.describing_amplitude([drive.amplitude for drive in drives], [drive.conductance for drive in drives],
                                   [loss(drive.frequency) for drive in drives])


def balance(evaluate, loss, estimate, bracket=BRACKET, wider=WIDER):
    """Describing-function amplitude from driven runs, widening the bracket until it holds the balance.

    evaluate(A) runs the tank side driven at amplitude A, and every
    amplitude tried is a fraction of the estimate. loss(f) is the tank loss
    that the runs leave out. Returns the amplitude and every drive that was
    run.
    """
    drives = [evaluate(factor * estimate) for factor in bracket]
    remaining = {direction: [factor * estimate for factor in steps] for direction, steps in wider.items()}
    while True:
        try:
            return describing_root(drives, loss), drives
        except eq.BracketError as error:
            steps = remaining.get(error.direction)
            if not steps:
                raise ModelError(f"no describing-function amplitude, {error}") from None
            drives.append(evaluate(steps.pop(0)))


def refine(run, loss, drives, amplitude, frequency, next_frequency, tolerance=AMPLITUDE_TOLERANCE,
           limit=REFINEMENTS):
    """Reruns at the latest root until a run confirms it; returns (amplitude, that run).

    run(A, f) drives the tank side, and next_frequency(drive, A) predicts
    the frequency for the next run. A new run replaces an earlier one within
    the tolerance of its amplitude and on the same side of the balance,
    because two nearly equal amplitudes read at different frequencies would
    kink the interpolation. One on the other side is kept, since the pair
    then brackets the root tightly.
    """

    def net(drive):
        return drive.conductance + loss(drive.frequency)

    drives = list(drives)
    for _ in range(limit):
        latest = run(amplitude, frequency)
        drives = [drive for drive in drives
                  if abs(drive.amplitude - latest.amplitude) > tolerance * latest.amplitude
                  or (net(drive) < 0) != (net(latest) < 0)] + [latest]
        root = describing_root(drives, loss)
        if abs(root - latest.amplitude) <= tolerance * latest.amplitude:
            return root, latest
        amplitude, frequency = root, next_frequency(latest, root)
    raise ModelError(f"the describing-function amplitude did not settle within {limit} runs "
                     f"({latest.amplitude:g} V run, {root:g} V found)")


@dataclass(frozen=True)
class Prediction:
    drive_frequency: float
    inductance: float
    capacitance: float
    resonance: float
    shift: float
    frequency: float
    amplitude: float
    parallel_resistance: float
    quality: float


def quality(small, frequency, capacitance):
    """Loaded Q from the slope of the coil's and the tank side's susceptance together."""
    slope = small.coil_slope(frequency) + capacitance
    return eq.loaded_q(frequency, slope, small.parallel_resistance(frequency))


def predict(small, drive, amplitude):
    """f = f_LC (1 + dw/w), with Lp read at the drive frequency and Groszkowski's shift."""
    inductance = small.parallel_inductance(drive.frequency)
    resonance = eq.resonance(inductance, drive.capacitance)
    resistance = small.parallel_resistance(resonance)
    shift = eq.groszkowski_shift(drive.harmonics, drive.amplitude / resistance,
                                 quality(small, resonance, drive.capacitance))
    frequency = resonance * (1 + shift)
    resistance = small.parallel_resistance(frequency)
    return Prediction(drive.frequency, inductance, drive.capacitance, resonance, shift, frequency,
                      amplitude, resistance, quality(small, frequency, drive.capacitance))


def phase_noise(small, prediction, offset):
    """Leeson's estimate at an offset, with F from the biased macro's .noise; returns (dBc/Hz, F)."""
    factor = eq.noise_factor(small.noise_at(prediction.frequency + offset), prediction.parallel_resistance,
                             small.temperature)
    power = eq.signal_power(prediction.amplitude, prediction.parallel_resistance)
    return eq.leeson(offset, prediction.frequency, prediction.quality, factor, power, small.temperature), factor


@dataclass(frozen=True)
class Swing:
    """What the swing adds at a modelled code: capacitance over the small-signal value, and Groszkowski's shift."""

    capacitance: float
    shift: float


def swing(small, prediction):
    """The swing's terms of one modelled code, both read at the frequency of its final drive."""
    extra = prediction.capacitance - small.side_capacitance(prediction.drive_frequency)
    return Swing(extra, prediction.shift)


def swing_at(code, swings):
    """The swing's terms at any code, linear in the code between the modelled ones."""
    codes = sorted(swings)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the modelled codes {codes[0]} to {codes[-1]}")
    capacitance = float(np.interp(code, codes, [swings[known].capacitance for known in codes]))
    shift = float(np.interp(code, codes, [swings[known].shift for known in codes]))
    return Swing(capacitance, shift)


def code_frequency(small, frequency, admittance, terms, iterations=CODE_ITERATIONS, tolerance=CODE_TOLERANCE):
    """f = f_LC (1 + dw/w) of one code from its small-signal admittance and the swing's terms.

    C is the tank side's small-signal capacitance plus the swing's, and Lp
    the coil's parallel inductance, both read at the latest f. The first f
    is where the biased admittance's susceptance crosses zero.
    """
    if not np.array_equal(frequency, small.frequency):
        raise ModelError("the code sweep and the coil sweep do not share one frequency grid")
    susceptance = admittance.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(index) == 0:
        raise ModelError(f"Im(Y) does not cross zero between {frequency[0]:g} and {frequency[-1]:g} Hz")
    i = index[0]
    latest = frequency[i] - susceptance[i] * (frequency[i + 1] - frequency[i]) / (susceptance[i + 1] - susceptance[i])
    for _ in range(iterations):
        capacitance = small.side_capacitance(latest, admittance) + terms.capacitance
        following = eq.resonance(small.parallel_inductance(latest), capacitance) * (1 + terms.shift)
        if abs(following - latest) <= tolerance * following:
            return following
        latest = following
    raise ModelError(f"the code's frequency did not settle within {iterations} steps ({latest:g} Hz)")
