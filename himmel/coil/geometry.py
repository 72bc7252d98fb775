"""Symmetric octagonal coil with both leads on one side, partitioned as in
section 2 of "Models and Q-optimisation algorithm of integrated planar
symmetric octagonal inductors" (eq. 17, 20 to 27).

Turn 1 is the inner turn. The leads leave turn 1 at the bottom and pass under
the outer turns. Turns i and i+1 swap halves at a crossover on the top side
for odd i and on the bottom side for even i, so the bottom crossovers of
three or more turns sit between the leads, as eq. 17 allows for.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np

from .process import MICRON, STACKS, UNDERPASS

TAN8 = math.tan(math.pi / 8)


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    turns: int
    width: float
    spacing: float
    inner_diameter: float
    stack: str = "met5"
    shield: bool = False
    lead_length: float = 20e-6

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer_diameter(self):
        return self.inner_diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def area(self):
        return self.outer_diameter ** 2

    # eq. 17, with the gap taken from the spacing rule of the top metal
    @property
    def lead_gap(self):
        metal = STACKS[self.stack][-1]
        if self.turns <= 2:
            return metal.min_spacing
        # the bottom crossovers sit between the leads and span one pitch plus a width
        return self.pitch + self.width + 2 * metal.min_spacing

    # eq. 20, 21
    def turn_inner_diameter(self, turn):
        return self.inner_diameter + 2 * (turn - 1) * self.pitch

    def side_length(self, turn):
        return (self.turn_inner_diameter(turn) + self.width) * TAN8

    def apothem(self, turn):
        return 0.5 * (self.turn_inner_diameter(turn) + self.width)

    # eq. 22, 24, 25
    @property
    def short_side(self):
        return 0.5 * (self.side_length(1) - self.lead_gap)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GeometryError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise GeometryError(f"{name} must be finite, got {value!r}")
    return float(value)


def validate(geometry):
    """Raise GeometryError for a coil that cannot be drawn; return it otherwise."""
    if isinstance(geometry.turns, bool) or not isinstance(geometry.turns, int) or geometry.turns < 1:
        raise GeometryError(f"turns must be a positive integer, got {geometry.turns!r}")
    width = _number("width", geometry.width)
    spacing = _number("spacing", geometry.spacing)
    inner = _number("inner_diameter", geometry.inner_diameter)
    lead = _number("lead_length", geometry.lead_length)
    if geometry.stack not in STACKS:
        raise GeometryError(f"stack must be one of {sorted(STACKS)}, got {geometry.stack!r}")
    if not isinstance(geometry.shield, bool):
        raise GeometryError(f"shield must be true or false, got {geometry.shield!r}")

    if inner <= 0:
        raise GeometryError(f"inner diameter must be positive, got {inner / MICRON:g} um")
    if spacing <= 0:
        raise GeometryError(f"turns overlap: spacing {spacing / MICRON:g} um")
    if lead <= 0:
        raise GeometryError(f"lead length must be positive, got {lead / MICRON:g} um")

    for metal in STACKS[geometry.stack]:
        if width < metal.min_width - 1e-12:
            raise GeometryError(f"width {width / MICRON:g} um is below the {metal.name} minimum "
                                f"of {metal.min_width / MICRON:g} um")
        if spacing < metal.min_spacing - 1e-12:
            raise GeometryError(f"spacing {spacing / MICRON:g} um is below the {metal.name} minimum "
                                f"of {metal.min_spacing / MICRON:g} um")
    top = STACKS[geometry.stack][-1]
    underpass = UNDERPASS[geometry.stack][0]
    if width < underpass.min_width:
        raise GeometryError(f"width {width / MICRON:g} um is below the {underpass.name} underpass minimum")

    # the crossover jogs and the leads must fit on the sides they cut
    if geometry.short_side < geometry.width:
        raise GeometryError("turns overlap: the leads do not fit on the inner turn "
                            f"(side {geometry.side_length(1) / MICRON:.2f} um, lead gap "
                            f"{geometry.lead_gap / MICRON:.2f} um)")
    if geometry.turns > 1 and geometry.side_length(1) < 2 * geometry.pitch + geometry.width:
        raise GeometryError("turns overlap: the crossover does not fit on the inner turn")
    if geometry.turns >= 3 and geometry.lead_gap < geometry.pitch + geometry.width + 2 * top.min_spacing - 1e-12:
        raise GeometryError("turns overlap: a crossover between the leads touches them")
    return geometry


def _half_turn(geometry, turn, side, upward, x_start, x_end):
    """Points from the centre side (top or bottom) round the left or right half."""
    a = geometry.apothem(turn)
    half = 0.5 * geometry.side_length(turn)
    sign = -1.0 if side == "left" else 1.0
    corners = [(sign * half, -a), (sign * a, -half), (sign * a, half), (sign * half, a)]
    if not upward:
        corners.reverse()
    y_start = -a if upward else a
    y_end = a if upward else -a
    return [(x_start, y_start)] + corners + [(x_end, y_end)]


def _crossover_side(inner_turn):
    return "top" if inner_turn % 2 == 1 else "bottom"


def centreline(geometry):
    """Ordered centreline of the conductor from lead A to lead B (metres)."""
    validate(geometry)
    n = geometry.turns
    x_lead = 0.5 * (geometry.lead_gap + geometry.width)
    y_end = -(geometry.apothem(n) + 0.5 * geometry.width + geometry.lead_length)
    jog = 0.5 * geometry.pitch

    # walk outwards on alternating halves, turn round on turn N, walk back
    opposite = {"left": "right", "right": "left"}
    outward = [(turn, "left" if turn % 2 == 1 else "right") for turn in range(1, n + 1)]
    order = outward + [(turn, opposite[side]) for turn, side in reversed(outward)]

    points = [(-x_lead, y_end), (-x_lead, -geometry.apothem(1))]
    x = -x_lead
    upward = True
    for index, (turn, side) in enumerate(order):
        last = index + 1 == len(order)
        turning = not last and order[index + 1][0] == turn
        if last:
            x_end = x_lead
        elif turning:
            x_end = 0.0
        else:
            x_end = -jog if side == "left" else jog
        path = _half_turn(geometry, turn, side, upward, x, x_end)[1:]
        if turning:
            # the turnaround side runs straight through the centre line
            path.pop()
            x = 0.0
        points += path
        if not last and not turning:
            next_turn = order[index + 1][0]
            heading = "top" if upward else "bottom"
            if _crossover_side(min(turn, next_turn)) != heading:
                raise AssertionError("crossover on the wrong side")
            x = -x_end
            points.append((x, geometry.apothem(next_turn) * (1 if heading == "top" else -1)))
        upward = not upward
    points.append((x_lead, y_end))
    return np.array(points, float)


@dataclass(frozen=True)
class Path:
    """Centreline cut into straight pieces, with the layer and role of each
    and the places where the conductor overlaps itself."""
    starts: np.ndarray
    ends: np.ndarray
    underpass: np.ndarray
    roles: tuple
    overlaps: tuple

    @property
    def lengths(self):
        return np.linalg.norm(self.ends - self.starts, axis=1)

    @property
    def positions(self):
        """Arc length at the start of each piece."""
        return np.concatenate([[0.0], np.cumsum(self.lengths)[:-1]])

    @property
    def length(self):
        return float(np.sum(self.lengths))


def _split_lead(start, end, underpass_length, inner_first):
    """Lead piece cut where it dives under the outer turns; the underpass keeps the turn-1 end."""
    start, end = np.asarray(start), np.asarray(end)
    total = float(np.linalg.norm(end - start))
    underpass_length = min(underpass_length, total)
    if underpass_length <= 0:
        return [(start, end, False)]
    if underpass_length >= total:
        return [(start, end, True)]
    if inner_first:
        cut = start + (end - start) * underpass_length / total
        return [(start, cut, True), (cut, end, False)]
    cut = end - (end - start) * underpass_length / total
    return [(start, cut, False), (cut, end, True)]


def _locate(path_starts, path_ends, positions, point, tolerance):
    """Arc positions of every piece that passes through point."""
    steps = path_ends - path_starts
    lengths = np.linalg.norm(steps, axis=1)
    along = np.sum((point - path_starts) * steps, axis=1) / lengths
    off = point - path_starts - steps * (along / lengths)[:, None]
    hit = (along >= -tolerance) & (along <= lengths + tolerance) & (np.linalg.norm(off, axis=1) < tolerance)
    return [float(positions[index] + min(max(along[index], 0.0), lengths[index]))
            for index in np.flatnonzero(hit)]


@functools.lru_cache(maxsize=256)
def path(geometry):
    """Pieces of the conductor from lead A to lead B (eq. 26, 27).

    Each lead runs in the underpass metal from the centre of turn 1 to one
    spacing and a half width past the outer turn, where it lands on its via
    array. At each crossover the diagonal walked on the way out is the
    underpass.
    """
    points = centreline(geometry)
    n = geometry.turns
    width = geometry.width
    jog = 0.5 * geometry.pitch
    under = (n - 1) * geometry.pitch + width + geometry.spacing if n > 1 else 0.0

    pieces = []
    count = len(points) - 1
    for index in range(count):
        start, end = points[index], points[index + 1]
        if index == 0:
            pieces += [(a, b, u, "lead") for a, b, u in _split_lead(start, end, under, False)]
            continue
        if index == count - 1:
            pieces += [(a, b, u, "lead") for a, b, u in _split_lead(start, end, under, True)]
            continue
        crossing = (abs(abs(start[0]) - jog) < 1e-9 * width and abs(abs(end[0]) - jog) < 1e-9 * width
                    and start[0] * end[0] < 0 and abs(end[1] - start[1]) > 0.5 * jog)
        if crossing:
            pieces.append((start, end, 2 * index < count, "crossover"))
        else:
            pieces.append((start, end, False, "turn"))

    starts = np.array([piece[0] for piece in pieces], float)
    ends = np.array([piece[1] for piece in pieces], float)
    lengths = np.linalg.norm(ends - starts, axis=1)
    positions = np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    tolerance = 1e-6 * width

    # eq. 28: three w by w overlaps where the diagonals of a crossover cross,
    # and one where a lead passes under each outer turn
    overlaps = []
    for turn in range(1, n):
        sign = 1.0 if _crossover_side(turn) == "top" else -1.0
        centre = np.array([0.0, sign * 0.5 * (geometry.apothem(turn) + geometry.apothem(turn + 1))])
        found = _locate(starts, ends, positions, centre, tolerance)
        if len(found) != 2:
            raise AssertionError(f"crossover {turn} found on {len(found)} pieces")
        overlaps.append((found[0], found[1], 3))
    x_lead = 0.5 * (geometry.lead_gap + width)
    for turn in range(2, n + 1):
        for side in (-1.0, 1.0):
            found = _locate(starts, ends, positions, np.array([side * x_lead, -geometry.apothem(turn)]),
                            tolerance)
            if len(found) != 2:
                raise AssertionError(f"lead crossing of turn {turn} found on {len(found)} pieces")
            overlaps.append((found[0], found[1], 1))
    return Path(starts, ends, np.array([piece[2] for piece in pieces], bool),
                tuple(piece[3] for piece in pieces), tuple(overlaps))
