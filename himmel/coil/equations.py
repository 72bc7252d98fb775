"""Closed forms of section 2, "Models of integrated planar inductors", of
"Models and Q-optimisation algorithm of integrated planar symmetric octagonal
inductors" (V. V. Erokhin and S. A. Zavyalov). Equation numbers are the
paper's.

The stored copy of the paper lost eq. 1 to 3, 5, 6, 9 to 11, 15, 18 and 19
and garbled several others. Those are restored from the sources the section
cites, except eq. 1 to 3. The usual exponential effective thickness raises the
resistance of metal thinner than the skin depth by tens of percent, so the
exact result for a slab with field on both faces is used instead. Eq. 11 is
Palmer's fringing correction for a plate capacitor of finite size, eq. 18 is
Greenhouse's self inductance of a rectangular bar, and eq. 31 to 41 are
Grover's mutual inductances of straight filaments (Greenhouse's method), here
written once for arbitrary coplanar segments. Eq. 15 is not recoverable from
the copy and is replaced by the image-method line capacitance of a strip on
the substrate surface.
"""

import math

import numpy as np

from .process import EPSILON_0, MU_0

TOUCH = 1e-15


# skin effect (eq. 1 to 3)

def skin_depth(resistivity, frequency, permeability=1.0):
    return math.sqrt(resistivity / (math.pi * frequency * permeability * MU_0))


def skin_factor(thickness, resistivity, frequency):
    """AC over DC resistance of a slab carrying current with equal field on both
    faces, Re[x coth x] with x = (1 + j) t / (2 delta). Metal thinner than the
    skin depth stays within a fraction of a percent of its DC value."""
    if frequency <= 0:
        return 1.0
    x = (1 + 1j) * thickness / (2 * skin_depth(resistivity, frequency))
    if abs(x) < 1e-3:
        return 1.0
    if x.real > 20:
        return x.real
    return (x / np.tanh(x)).real


def skin_resistance(resistivity, width, length, thickness, frequency):
    return resistivity * length / (width * thickness) * skin_factor(thickness, resistivity, frequency)


# via arrays (eq. 5, 6)

def via_count(width, length, via):
    across = math.floor((width - 2 * via.enclosure + via.spacing) / (via.size + via.spacing))
    along = math.floor((length - 2 * via.enclosure + via.spacing) / (via.size + via.spacing))
    return max(across, 0) * max(along, 0)


def via_array_resistance(width, length, via, resistance=None):
    count = via_count(width, length, via)
    if count < 1:
        raise ValueError(f"no {via.name} fits a {width * 1e6:.2f} um by {length * 1e6:.2f} um landing")
    return (via.resistance if resistance is None else resistance) / count


# Palmer's fringing (eq. 11)

def palmer_capacitance(width, length, gap, permittivity):
    def fringe(size):
        return 1.0 + gap / (math.pi * size) * (1.0 + math.log(2.0 * math.pi * size / gap))

    return EPSILON_0 * permittivity * width * length / gap * fringe(width) * fringe(length)


def parallel_plate_capacitance(width, length, gap, permittivity):
    return EPSILON_0 * permittivity * width * length / gap


# substrate (eq. 15, 16)

def substrate_capacitance(width, length, depth, permittivity):
    # strip on the surface seen as a round conductor of diameter w/2 above its
    # image, with only the substrate half of the field counted
    return math.pi * EPSILON_0 * permittivity * length / math.acosh(4.0 * depth / width)


def substrate_resistance(capacitance, resistivity, permittivity):
    return resistivity * EPSILON_0 * permittivity / capacitance


# inductance (eq. 18, 31 to 41)

def self_inductance(length, width, thickness):
    return MU_0 * length / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def geometric_mean_distance(width, distance):
    """Eq. 33, for two equal coplanar strips a centre distance d >= w apart."""
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


def mutual_equal(width, length, distance):
    """Eq. 31, 32: equal parallel segments side by side, d the centre distance."""
    if length <= 0:
        return 0.0
    gmd = geometric_mean_distance(width, distance) if distance >= width * (1 - 1e-9) else distance
    q = (math.log(length / gmd + math.sqrt(1 + (length / gmd) ** 2))
         - math.sqrt(1 + (gmd / length) ** 2) + gmd / length)
    return MU_0 / (2 * math.pi) * length * q


def mutual_parallel(width, first, second, distance):
    """Eq. 34 to 37 in one form: parallel segments spanning first=(a1, a2) and
    second=(b1, b2) along a common axis, same direction, centre distance d."""
    a1, a2 = first
    b1, b2 = second
    if distance <= 0:
        return mutual_collinear(first, second)
    return 0.5 * (mutual_equal(width, abs(a2 - b1), distance)
                  + mutual_equal(width, abs(a1 - b2), distance)
                  - mutual_equal(width, abs(a2 - b2), distance)
                  - mutual_equal(width, abs(a1 - b1), distance))


def mutual_collinear(first, second):
    """Eq. 36: segments on one line (Grover's form for collinear filaments)."""
    a1, a2 = first
    b1, b2 = second

    def term(z):
        z = abs(z)
        return z * math.log(z) if z > 0 else 0.0

    return MU_0 / (4 * math.pi) * (term(a2 - b1) + term(a1 - b2) - term(a2 - b2) - term(a1 - b1))


def _vertex_term(x, y, cosine):
    """Eq. 38 with signed lengths: filaments [0, x] and [0, y] from a common vertex."""
    if abs(x) <= TOUCH or abs(y) <= TOUCH:
        return 0.0
    if x < 0:
        x, cosine = -x, -cosine
    if y < 0:
        y, cosine = -y, -cosine
    r = math.sqrt(max(x * x + y * y - 2 * x * y * cosine, 0.0))
    return 2 * cosine * (x * math.atanh(y / (x + r)) + y * math.atanh(x / (y + r)))


def mutual_inclined(first, second, cosine):
    """Eq. 38 to 41: coplanar filaments whose lines meet at an angle, with the
    segments given as signed distances from the meeting point."""
    a1, a2 = first
    b1, b2 = second
    total = (_vertex_term(a2, b2, cosine) - _vertex_term(a1, b2, cosine)
             - _vertex_term(a2, b1, cosine) + _vertex_term(a1, b1, cosine))
    return MU_0 / (4 * math.pi) * total


def mutual_segments(start_a, end_a, start_b, end_b, width):
    """Signed mutual inductance of two coplanar straight segments, the sign
    following the directions of travel."""
    start_a, end_a = np.asarray(start_a, float), np.asarray(end_a, float)
    start_b, end_b = np.asarray(start_b, float), np.asarray(end_b, float)
    length_a = np.linalg.norm(end_a - start_a)
    length_b = np.linalg.norm(end_b - start_b)
    unit_a = (end_a - start_a) / length_a
    unit_b = (end_b - start_b) / length_b
    cross = unit_a[0] * unit_b[1] - unit_a[1] * unit_b[0]
    cosine = float(np.dot(unit_a, unit_b))

    if abs(cross) < 1e-9:
        normal = np.array([-unit_a[1], unit_a[0]])
        distance = abs(float(np.dot(start_b - start_a, normal)))
        b1 = float(np.dot(start_b - start_a, unit_a))
        b2 = float(np.dot(end_b - start_a, unit_a))
        sign = 1.0 if cosine > 0 else -1.0
        if sign < 0:
            b1, b2 = b2, b1
        return sign * mutual_parallel(width, (0.0, length_a), (b1, b2), distance)

    if abs(cosine) < 1e-12:
        return 0.0

    # meeting point of the two lines
    offset = start_b - start_a
    along_a = (offset[0] * unit_b[1] - offset[1] * unit_b[0]) / cross
    along_b = (offset[0] * unit_a[1] - offset[1] * unit_a[0]) / cross
    return mutual_inclined((-along_a, length_a - along_a), (-along_b, length_b - along_b), cosine)


def _equal_array(width, length, distance):
    # strips exactly one width apart must not flip between the two branches on rounding
    gmd = np.where(distance >= width * (1 - 1e-9),
                   distance * np.exp(-sum((width / np.maximum(distance, 1e-30)) ** (2 * k) / c
                                          for k, c in zip(range(1, 6), (12, 60, 168, 360, 660)))),
                   distance)
    safe = np.where(length > 0, length, 1.0)
    q = (np.arcsinh(safe / gmd) - np.sqrt(1 + (gmd / safe) ** 2) + gmd / safe)
    return np.where(length > 0, MU_0 / (2 * np.pi) * safe * q, 0.0)


def _xlogx(z):
    z = np.abs(z)
    return np.where(z > 0, z * np.log(np.where(z > 0, z, 1.0)), 0.0)


def _vertex_array(x, y, cosine):
    cosine = cosine * np.sign(x) * np.sign(y)
    x, y = np.abs(x), np.abs(y)
    r = np.sqrt(np.maximum(x * x + y * y - 2 * x * y * cosine, 0.0))
    # a meeting point on an end comes back as a rounding residue, not zero
    live = (x > TOUCH) & (y > TOUCH)
    xs, ys = np.where(live, x, 1.0), np.where(live, y, 1.0)
    rs = np.where(live, r, 1.0)
    value = 2 * cosine * (xs * np.arctanh(ys / (xs + rs)) + ys * np.arctanh(xs / (ys + rs)))
    return np.where(live, value, 0.0)


def mutual_pairs(starts, ends, width):
    """Signed mutual inductance of every pair i < j, vectorised; returns the
    index arrays and the values."""
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    count = len(starts)
    first, second = np.triu_indices(count, 1)
    vector = ends - starts
    length = np.linalg.norm(vector, axis=1)
    unit = vector / length[:, None]
    ua, ub = unit[first], unit[second]
    la, lb = length[first], length[second]
    offset = starts[second] - starts[first]
    cross = ua[:, 0] * ub[:, 1] - ua[:, 1] * ub[:, 0]
    cosine = np.sum(ua * ub, axis=1)
    parallel = np.abs(cross) < 1e-9
    values = np.zeros(len(first))

    # parallel and collinear pairs (eq. 34 to 37)
    if parallel.any():
        u, off, end_off = ua[parallel], offset[parallel], ends[second][parallel] - starts[first][parallel]
        normal = np.stack([-u[:, 1], u[:, 0]], axis=1)
        distance = np.abs(np.sum(off * normal, axis=1))
        b1 = np.sum(off * u, axis=1)
        b2 = np.sum(end_off * u, axis=1)
        sign = np.where(cosine[parallel] > 0, 1.0, -1.0)
        b1, b2 = np.where(sign > 0, b1, b2), np.where(sign > 0, b2, b1)
        a1, a2 = np.zeros_like(b1), la[parallel]
        side = distance > 1e-12 * np.maximum(a2, 1e-30)
        d = np.where(side, distance, 1.0)
        spaced = 0.5 * (_equal_array(width, np.abs(a2 - b1), d) + _equal_array(width, np.abs(a1 - b2), d)
                        - _equal_array(width, np.abs(a2 - b2), d) - _equal_array(width, np.abs(a1 - b1), d))
        inline = MU_0 / (4 * np.pi) * (_xlogx(a2 - b1) + _xlogx(a1 - b2) - _xlogx(a2 - b2) - _xlogx(a1 - b1))
        values[parallel] = sign * np.where(side, spaced, inline)

    # inclined pairs (eq. 38 to 41)
    inclined = ~parallel & (np.abs(cosine) > 1e-12)
    if inclined.any():
        c, off = cross[inclined], offset[inclined]
        u_a, u_b = ua[inclined], ub[inclined]
        along_a = (off[:, 0] * u_b[:, 1] - off[:, 1] * u_b[:, 0]) / c
        along_b = (off[:, 0] * u_a[:, 1] - off[:, 1] * u_a[:, 0]) / c
        a1, a2 = -along_a, la[inclined] - along_a
        b1, b2 = -along_b, lb[inclined] - along_b
        cos = cosine[inclined]
        value = (_vertex_array(a2, b2, cos) - _vertex_array(a1, b2, cos)
                 - _vertex_array(a2, b1, cos) + _vertex_array(a1, b1, cos))
        values[inclined] = MU_0 / (4 * np.pi) * value
    return first, second, values


def mutual_matrix(starts, ends, width):
    """Sum of mutual_segments over every ordered pair i != j."""
    return 2 * float(np.sum(mutual_pairs(starts, ends, width)[2]))


def inductance_matrix(starts, ends, width, thickness):
    """Partial inductances: Greenhouse self terms on the diagonal, mutual terms off it."""
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    lengths = np.linalg.norm(ends - starts, axis=1)
    matrix = np.zeros((len(starts), len(starts)))
    first, second, values = mutual_pairs(starts, ends, width)
    matrix[first, second] = values
    matrix[second, first] = values
    matrix[np.diag_indices(len(starts))] = [self_inductance(float(length), width, thickness)
                                            for length in lengths]
    return matrix


# modified Wheeler, Mohan's coefficients for an octagon

def wheeler_inductance(turns, inner_diameter, outer_diameter, k1=2.25, k2=3.55):
    average = 0.5 * (inner_diameter + outer_diameter)
    fill = (outer_diameter - inner_diameter) / (outer_diameter + inner_diameter)
    return k1 * MU_0 * turns ** 2 * average / (1 + k2 * fill)
