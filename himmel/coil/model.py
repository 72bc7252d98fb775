"""Pi-model of the coil (Fig. 2 A without a shield, Fig. 2 B with one) from
section 2 of "Models and Q-optimisation algorithm of integrated planar
symmetric octagonal inductors" (V. V. Erokhin and S. A. Zavyalov).

The tank drives the coil differentially, so the midpoint of the winding is a
virtual ground. The capacitors of the pi-model therefore hold the values that
store the energy of the distributed ones at the differential port, rather
than the paper's values for one grounded end.
"""

import functools
import math
from dataclasses import dataclass, replace

import numpy as np

from . import equations as eq
from .geometry import centreline, path, validate
from .process import (CAPACITANCE_SPREAD_HIGH, CAPACITANCE_SPREAD_LOW, LATERAL_PERMITTIVITY, MET1, PERMITTIVITY,
                      STACK_VIA, STACKS, SUBSTRATE, TNOM, UNDERPASS)

FREQUENCY = 2.5e9

# filaments across the width; 10 hold the 2.5 GHz resistance of a 24 um wide
# turn within 0.5% of 12 to 24 filaments
FILAMENTS = 10


def segment_thickness(geometry):
    """Eq. 19: the layers of a stacked coil carry one current sheet."""
    layers = STACKS[geometry.stack]
    return layers[-1].height + layers[-1].thickness - layers[0].height


@functools.lru_cache(maxsize=256)
def inductance(geometry):
    """Segment sum: Greenhouse self terms (eq. 18) plus signed mutual terms (eq. 31 to 41)."""
    points = centreline(geometry)
    thickness = segment_thickness(geometry)
    starts, ends = points[:-1], points[1:]
    lengths = np.linalg.norm(ends - starts, axis=1)
    own = sum(eq.self_inductance(float(length), geometry.width, thickness) for length in lengths)
    return own + eq.mutual_matrix(starts, ends, geometry.width)


def inductance_pairwise(geometry):
    """The same sum pair by pair, kept as the reference for the vectorised form."""
    points = centreline(geometry)
    thickness = segment_thickness(geometry)
    starts, ends = points[:-1], points[1:]
    total = 0.0
    for index, (start, end) in enumerate(zip(starts, ends)):
        total += eq.self_inductance(float(np.linalg.norm(end - start)), geometry.width, thickness)
        for other in range(index + 1, len(starts)):
            total += 2 * eq.mutual_segments(start, end, starts[other], ends[other], geometry.width)
    return total


def winding(geometry):
    """The leads stopped at the outer turn's edge, since modified Wheeler has no term for them."""
    return replace(geometry, lead_length=1e-9)


def wheeler(geometry):
    validate(geometry)
    return eq.wheeler_inductance(geometry.turns, geometry.inner_diameter, geometry.outer_diameter)


@dataclass(frozen=True)
class Corner:
    temperature: float = TNOM
    beol_skew: float = 0.0


def _skew(spread_high, spread_low, beol_skew):
    return 1.0 + max(beol_skew, 0.0) * spread_high + min(beol_skew, 0.0) * spread_low


def _sheet(metal, frequency, corner):
    heat = corner.temperature - TNOM
    resistivity = metal.resistivity * (1 + metal.tc1 * heat) * _skew(metal.spread_high, metal.spread_low,
                                                                    corner.beol_skew)
    return resistivity / metal.thickness * eq.skin_factor(metal.thickness, resistivity, frequency)


def sheet_resistances(geometry, frequency=FREQUENCY, corner=Corner()):
    """Sheet resistance of the coil layers in parallel (eq. 9, 10) and of the underpass metal."""
    coil = 1.0 / sum(1.0 / _sheet(metal, frequency, corner) for metal in STACKS[geometry.stack])
    return coil, _sheet(UNDERPASS[geometry.stack][0], frequency, corner)


def via_resistance(geometry, corner=Corner()):
    """Eq. 5 to 8: two arrays at each underpass, and the arrays that tie a stacked coil."""
    heat = corner.temperature - TNOM
    layout = path(geometry)
    underpass_via = UNDERPASS[geometry.stack][1]
    via_r = underpass_via.resistance * (1 + underpass_via.tc1 * heat) * _skew(
        underpass_via.spread_high, underpass_via.spread_low, corner.beol_skew)
    arrays = 2 * sum(1 for role, under in zip(layout.roles, layout.underpass) if under)
    resistance = arrays * eq.via_array_resistance(geometry.width, geometry.width, underpass_via, via_r)

    stack_via = STACK_VIA[geometry.stack]
    if stack_via is not None:
        via_r = stack_via.resistance * (1 + stack_via.tc1 * heat) * _skew(
            stack_via.spread_high, stack_via.spread_low, corner.beol_skew)
        tied = float(np.sum(layout.lengths[~layout.underpass]))
        resistance += eq.via_array_resistance(geometry.width, tied, stack_via, via_r)
    return resistance


def _offset_polyline(points, offset):
    """Polyline moved sideways by offset, to the left of travel, with mitred corners."""
    steps = np.diff(points, axis=0)
    units = steps / np.linalg.norm(steps, axis=1)[:, None]
    normals = np.stack([-units[:, 1], units[:, 0]], axis=1)
    moved = np.empty_like(points)
    moved[0] = points[0] + offset * normals[0]
    moved[-1] = points[-1] + offset * normals[-1]
    for index in range(1, len(points) - 1):
        before, after = normals[index - 1], normals[index]
        moved[index] = points[index] + offset * (before + after) / (1 + np.dot(before, after))
    return moved


def series_impedance(geometry, frequency=FREQUENCY, corner=Corner(), filaments=FILAMENTS):
    """Series impedance of the winding with current crowding and proximity.

    Each piece of the path is split across its width into equal filaments
    with their own partial inductances. The filaments of a piece share its
    voltage drop and the pieces carry one current (PEEC). Skin effect in the
    thickness enters through the sheet resistance, and the via arrays are
    added in series. The filaments' inductance at uniform current is about
    2% below the segment sum, so the inductance is returned as the segment
    sum scaled by the filaments' own drop from uniform to crowded current.
    """
    validate(geometry)
    layout = path(geometry)
    points = np.vstack([layout.starts, layout.ends[-1:]])
    pieces = len(layout.starts)
    strip = geometry.width / filaments
    offsets = (np.arange(filaments) + 0.5) * strip - 0.5 * geometry.width
    lines = [_offset_polyline(points, offset) for offset in offsets]
    starts = np.concatenate([line[:-1] for line in lines])
    ends = np.concatenate([line[1:] for line in lines])
    lengths = np.linalg.norm(ends - starts, axis=1)

    coil_sheet, underpass_sheet = sheet_resistances(geometry, frequency, corner)
    sheet = np.tile(np.where(layout.underpass, underpass_sheet, coil_sheet), filaments)
    resistance = sheet * lengths / strip
    vias = via_resistance(geometry, corner)
    if frequency <= 0:
        conductance = np.zeros(pieces)
        for filament in range(filaments):
            conductance += 1 / resistance[filament * pieces:(filament + 1) * pieces]
        return complex(np.sum(1 / conductance) + vias)

    omega = 2 * math.pi * frequency
    matrix = eq.inductance_matrix(starts, ends, strip, segment_thickness(geometry))
    impedance = np.diag(resistance) + 1j * omega * matrix
    incidence = np.tile(np.eye(pieces), (filaments, 1))
    admittance = incidence.T @ np.linalg.solve(impedance, incidence)
    drop = complex(np.sum(np.linalg.solve(admittance, np.ones(pieces))))
    uniform = float(np.sum(matrix)) / filaments ** 2
    crowded = drop.imag / omega
    return complex(drop.real + vias, omega * inductance(geometry) * crowded / uniform)


def series_resistance(geometry, frequency=FREQUENCY, corner=Corner()):
    return series_impedance(geometry, frequency, corner).real


def _capacitance_skew(corner):
    return _skew(CAPACITANCE_SPREAD_HIGH, CAPACITANCE_SPREAD_LOW, corner.beol_skew)


@functools.lru_cache(maxsize=256)
def _profile(geometry):
    layout = path(geometry)
    matrix = eq.inductance_matrix(layout.starts, layout.ends, geometry.width, segment_thickness(geometry))
    drops = matrix.sum(axis=1)
    return np.concatenate([[0.0], np.cumsum(drops)]) / np.sum(drops)


def voltage_profile(geometry):
    """Fraction of the port voltage dropped from lead A to each piece boundary.

    Each piece drops its own partial inductance plus its mutual terms with
    every other piece, all carrying the one series current.
    """
    return _profile(geometry)


def _at(layout, profile, position):
    edges = np.concatenate([layout.positions, [layout.length]])
    return float(np.interp(position, edges, profile))


def overlap_capacitors(geometry, corner=Corner(), layout=None):
    """Eq. 28 to 30, with lateral coupling of neighbouring turns and of the leads:
    (arc position, arc position, capacitance) for every pair of facing conductors."""
    layout = path(geometry) if layout is None else layout
    layers = STACKS[geometry.stack]
    underpass = UNDERPASS[geometry.stack][0]
    skew = _capacitance_skew(corner)
    capacitors = []

    gap = layers[0].height - underpass.height - underpass.thickness
    permittivity = PERMITTIVITY[(layers[0].name, underpass.name)]
    overlap = eq.palmer_capacitance(geometry.width, geometry.width, gap, permittivity)
    for first, second, count in layout.overlaps:
        capacitors.append((first, second, count * overlap * skew))

    # side walls facing each other along parallel pieces of one layer
    thickness = segment_thickness(geometry)
    units = (layout.ends - layout.starts) / layout.lengths[:, None]
    lead_pitch = geometry.lead_gap + geometry.width
    for i in range(len(layout.starts)):
        for j in range(i + 1, len(layout.starts)):
            if layout.underpass[i] != layout.underpass[j] or "crossover" in (layout.roles[i], layout.roles[j]):
                continue
            if abs(units[i, 0] * units[j, 1] - units[i, 1] * units[j, 0]) > 1e-9:
                continue
            offset = layout.starts[j] - layout.starts[i]
            distance = abs(float(units[i, 0] * offset[1] - units[i, 1] * offset[0]))
            if layout.roles[i] == layout.roles[j] == "turn":
                centre = geometry.pitch
            elif layout.roles[i] == layout.roles[j] == "lead":
                centre = lead_pitch
            else:
                continue
            if abs(distance - centre) > 1e-6 * centre:
                continue
            along = sorted(float(np.dot(point - layout.starts[i], units[i]))
                           for point in (layout.starts[j], layout.ends[j]))
            low, high = max(0.0, along[0]), min(float(layout.lengths[i]), along[1])
            if high - low <= 1e-3 * geometry.width:
                continue
            middle = 0.5 * (low + high)
            partner = abs(middle - float(np.dot(layout.starts[j] - layout.starts[i], units[i])))
            piece_thickness = underpass.thickness if layout.underpass[i] else thickness
            value = eq.palmer_capacitance(piece_thickness, high - low, distance - geometry.width,
                                          LATERAL_PERMITTIVITY)
            capacitors.append((layout.positions[i] + middle, layout.positions[j] + partner, value * skew))
    return capacitors


def crossover_capacitance(geometry, corner=Corner(), layout=None, profile=None):
    """Overlap and lateral capacitance seen across the port under differential drive.

    Each capacitor stores energy as the square of the fraction of the port
    voltage between its two ends, so it is weighted by that square.
    """
    layout = path(geometry) if layout is None else layout
    profile = voltage_profile(geometry) if profile is None else profile
    return sum(value * (_at(layout, profile, first) - _at(layout, profile, second)) ** 2
               for first, second, value in overlap_capacitors(geometry, corner, layout))


def _shunt_gap(geometry):
    bottom = STACKS[geometry.stack][0]
    if geometry.shield:
        return bottom.height - MET1.height - MET1.thickness, PERMITTIVITY[(bottom.name, "met1")]
    return bottom.height, PERMITTIVITY[(bottom.name, "substrate")]


def oxide_capacitance(geometry, corner=Corner(), layout=None):
    """Eq. 12 without a shield, eq. 13 and 14 to the met1 shield with one, over the
    whole path. The underpass pieces are charged as the coil's bottom layer,
    because they are a few percent of the length."""
    layout = path(geometry) if layout is None else layout
    gap, permittivity = _shunt_gap(geometry)
    value = eq.palmer_capacitance(geometry.width, layout.length, gap, permittivity)
    return value * _capacitance_skew(corner)


def end_share_of(lengths, profile):
    """Share of a distributed shunt network placed at each end of the pi-model.

    Driven differentially the coil's midpoint is a virtual ground, so a
    piece at fraction p of the port voltage from lead A sees (1/2 - p) of
    it. Two ends at half the port voltage store the same energy when each
    carries twice the length-weighted mean of (1/2 - p) squared. That is
    1/6 for a uniform winding (1/12 across the port), not 1/2.
    """
    lengths, profile = np.asarray(lengths, float), np.asarray(profile, float)
    first, second = 0.5 - profile[:-1], 0.5 - profile[1:]
    mean_square = (first ** 2 + first * second + second ** 2) / 3
    return 2 * float(np.sum(lengths * mean_square) / np.sum(lengths))


def end_share(geometry, layout=None, profile=None):
    layout = path(geometry) if layout is None else layout
    profile = voltage_profile(geometry) if profile is None else profile
    return end_share_of(layout.lengths, profile)


def substrate_network(geometry, layout=None):
    """Eq. 15 and 16; None when the shield takes the field."""
    if geometry.shield:
        return None
    layout = path(geometry) if layout is None else layout
    capacitance = eq.substrate_capacitance(geometry.width, layout.length, SUBSTRATE.thickness,
                                           SUBSTRATE.permittivity)
    resistance = eq.substrate_resistance(capacitance, SUBSTRATE.resistivity, SUBSTRATE.permittivity)
    return capacitance, resistance


@dataclass(frozen=True)
class PiModel:
    inductance: float
    resistance: float
    interwinding: float
    oxide: float
    substrate_capacitance: float | None
    substrate_resistance: float | None
    end_share: float = 0.5

    def _network(self, omega):
        """Impedance of the whole distributed shunt network to ground."""
        shunt = 1 / (1j * omega * self.oxide)
        if self.substrate_capacitance is not None:
            shunt = shunt + 1 / (1 / self.substrate_resistance + 1j * omega * self.substrate_capacitance)
        return shunt

    def impedance(self, frequency):
        """Differential impedance between a and b, the substrate grounded."""
        omega = 2 * math.pi * frequency
        series = self.resistance + 1j * omega * self.inductance
        admittance = 1 / series + 1j * omega * self.interwinding
        # both end legs in series across the port
        admittance += 1 / (2 * self._network(omega) / self.end_share)
        return 1 / admittance

    def quality(self, frequency=FREQUENCY):
        z = self.impedance(frequency)
        return z.imag / z.real

    def effective_inductance(self, frequency=FREQUENCY):
        return self.impedance(frequency).imag / (2 * math.pi * frequency)

    def parallel_resistance(self, frequency=FREQUENCY):
        return 1 / (1 / self.impedance(frequency)).real

    @property
    def port_capacitance(self):
        return self.interwinding + self.end_share * self.oxide / 2

    @property
    def self_resonance(self):
        """Lossless resonance of the series L with the port capacitance; an
        unshielded coil's substrate resistance is taken as a short."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.port_capacitance))


def pi_model(geometry, corner=Corner(), frequency=FREQUENCY, inductance_value=None, series=None):
    """Pi-model for differential drive.

    The series L and R are the winding's at the design frequency, with
    crowding (series_impedance); series can hand in that impedance when it
    is already known. inductance_value replaces the series L.
    """
    validate(geometry)
    layout = path(geometry)
    profile = voltage_profile(geometry)
    substrate = substrate_network(geometry, layout)
    if series is None:
        series = series_impedance(geometry, frequency, corner)
    omega = 2 * math.pi * frequency
    return PiModel(
        inductance=series.imag / omega if inductance_value is None else inductance_value,
        resistance=series.real,
        interwinding=crossover_capacitance(geometry, corner, layout, profile),
        oxide=oxide_capacitance(geometry, corner, layout),
        substrate_capacitance=None if substrate is None else substrate[0],
        substrate_resistance=None if substrate is None else substrate[1],
        end_share=end_share(geometry, layout, profile),
    )


def ladder_impedance(inductances, resistances, shunts, couplings, frequency):
    """Impedance between the first and last node of a ladder.

    Branch k joins node k to node k + 1 with resistance resistances[k] and
    the partial inductances of row k. shunts(omega) gives each node's
    admittance to ground, and couplings holds (node, node, capacitance).
    """
    count = len(resistances)
    omega = 2 * math.pi * frequency
    incidence = np.zeros((count + 1, count))
    incidence[np.arange(count), np.arange(count)] = 1.0
    incidence[np.arange(count) + 1, np.arange(count)] = -1.0
    branch = np.diag(np.asarray(resistances, complex)) + 1j * omega * np.asarray(inductances)
    nodal = incidence @ np.linalg.solve(branch, incidence.T)
    nodal = nodal + np.diag(shunts(omega))
    for first, second, capacitance in couplings:
        y = 1j * omega * capacitance
        nodal[first, first] += y
        nodal[second, second] += y
        nodal[first, second] -= y
        nodal[second, first] -= y
    drive = np.zeros(count + 1, complex)
    drive[0], drive[-1] = 1.0, -1.0
    voltage = np.linalg.solve(nodal, drive)
    return complex(voltage[0] - voltage[-1])


def coil_ladder(geometry, frequencies, corner=Corner(), sections=200):
    """Differential impedance of the coil as a ladder of about sections pieces.

    The pieces take their partial inductances from the path, scaled to the
    crowded series inductance, and share the series resistance in
    proportion to their DC resistance. The oxide, shield and substrate
    capacitance sits along the path and each overlap or lateral capacitor
    joins the nodes at its two arc positions.
    """
    validate(geometry)
    layout = path(geometry)
    step = layout.length / sections
    starts, ends, under = [], [], []
    for start, end, underpass, length in zip(layout.starts, layout.ends, layout.underpass, layout.lengths):
        count = max(1, int(math.ceil(length / step)))
        for index in range(count):
            starts.append(start + (end - start) * index / count)
            ends.append(start + (end - start) * (index + 1) / count)
            under.append(underpass)
    starts, ends, under = np.array(starts), np.array(ends), np.array(under)
    lengths = np.linalg.norm(ends - starts, axis=1)
    edges = np.concatenate([[0.0], np.cumsum(lengths)])

    series = series_impedance(geometry, FREQUENCY, corner)
    matrix = eq.inductance_matrix(starts, ends, geometry.width, segment_thickness(geometry))
    matrix *= series.imag / (2 * math.pi * FREQUENCY) / float(np.sum(matrix))
    coil_sheet, underpass_sheet = sheet_resistances(geometry, 0.0, corner)
    dc = np.where(under, underpass_sheet, coil_sheet) * lengths
    resistances = series.real * dc / float(np.sum(dc))

    share = lengths / layout.length
    oxide = oxide_capacitance(geometry, corner, layout) * share
    substrate = substrate_network(geometry, layout)

    def shunts(omega):
        network = 1 / (1j * omega * oxide)
        if substrate is not None:
            network = network + 1 / (share / substrate[1] + 1j * omega * substrate[0] * share)
        piece = 1 / network
        nodes = np.zeros(len(lengths) + 1, complex)
        nodes[:-1] += piece / 2
        nodes[1:] += piece / 2
        return nodes

    couplings = [(int(np.argmin(np.abs(edges - first))), int(np.argmin(np.abs(edges - second))), value)
                 for first, second, value in overlap_capacitors(geometry, corner, layout)]
    return np.array([ladder_impedance(matrix, resistances, shunts, couplings, frequency)
                     for frequency in np.atleast_1d(frequencies)])
