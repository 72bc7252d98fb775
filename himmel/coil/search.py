import itertools
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from .geometry import TAN8, Geometry, GeometryError, validate
from .model import FREQUENCY, inductance, pi_model, series_impedance
from .process import MICRON, MU_0, STACKS

TARGET_INDUCTANCE = 2.0e-9
INDUCTANCE_TOLERANCE = 0.01
Q_LIMIT = 12.0
# relative: every candidate within 1% of the best capped Q competes on area
Q_TOLERANCE = 0.01
SEED = 130
# winding to the core's landing: 10 um clear of the core, then 105.5 um over it (layout/vco_core.py)
LEAD_LENGTH = 115.5 * MICRON

TURNS = (1, 2, 3, 4)
WIDTH_RANGE = (1.6 * MICRON, 30 * MICRON)
SPACING_RANGE = (1.6 * MICRON, 8 * MICRON)
LARGEST_INNER_DIAMETER = 1000 * MICRON
SURVEY_WIDTHS = 9
SURVEY_SPACINGS = (1.6 * MICRON, 4 * MICRON)
SURVEY_MARGIN = 0.08


@dataclass(frozen=True)
class Candidate:
    geometry: Geometry
    quality: float
    inductance: float

    @property
    def area(self):
        return self.geometry.area


def smallest_inner_diameter(turns, width, spacing, stack):
    probe = Geometry(turns, width, spacing, 1.0, stack)
    needs = [(2 * width + probe.lead_gap) / TAN8 - width]
    if turns > 1:
        needs.append((2 * (width + spacing) + width) / TAN8 - width)
    return max(needs) * (1 + 1e-9) + 1e-9


def wheeler_inner_diameter(turns, width, spacing, inductance=TARGET_INDUCTANCE, k1=2.25, k2=3.55):
    """Modified Wheeler solved for the inner diameter, the starting guess of the fit."""
    build = 2 * turns * width + 2 * (turns - 1) * spacing
    a = 2 * inductance / (k1 * MU_0 * turns ** 2)
    sum_diameters = 0.5 * (a + math.sqrt(a * a + 4 * a * k2 * build))
    return 0.5 * (sum_diameters - build)


def fit_inner_diameter(turns, width, spacing, stack, shield, series=None):
    """Inner diameter that puts the 2.5 GHz effective inductance on target, or None.

    series(geometry) gives the series impedance; by default the full
    crowding solve. The bracket grows upwards from below the Wheeler
    estimate and stops at the first crossing, because past self-resonance
    Im(Z) comes back through the target on the wrong branch.
    """
    def error(inner):
        geometry = Geometry(turns, width, spacing, inner, stack, shield, LEAD_LENGTH)
        given = None if series is None else series(geometry)
        return pi_model(geometry, series=given).effective_inductance(FREQUENCY) - TARGET_INDUCTANCE

    low = smallest_inner_diameter(turns, width, spacing, stack)
    guess = wheeler_inner_diameter(turns, width, spacing)
    start = max(low, 0.8 * guess)
    if start >= LARGEST_INNER_DIAMETER:
        return None
    below = start
    at_below = error(below)
    if at_below > 0:
        if start == low:
            return None
        below, at_below = low, error(low)
        if at_below > 0:
            return None
    above = below
    while True:
        above = min(above * 1.15, LARGEST_INNER_DIAMETER)
        at_above = error(above)
        if at_above >= 0:
            break
        if above >= LARGEST_INNER_DIAMETER:
            return None
        below = above
    return optimize.brentq(error, below, above, xtol=1e-4 * MICRON, rtol=1e-8)


def _scaled_series(reference):
    """Series impedance from the DC resistance and segment inductance, scaled
    by the crowding of a reference geometry of the same turns, width and
    spacing. The scale moves little with the inner diameter, so the fit uses
    it and the result is checked with the full solve."""
    omega = 2 * math.pi * FREQUENCY
    full = series_impedance(reference)
    resistance = full.real / series_impedance(reference, 0.0).real
    reactance = full.imag / (omega * inductance(reference))

    def series(geometry):
        return complex(series_impedance(geometry, 0.0).real * resistance,
                       omega * inductance(geometry) * reactance)
    return series


def evaluate(turns, width, spacing, stack, shield):
    """Fitted candidate, or None where no valid coil of these rules reaches the target."""
    try:
        low = smallest_inner_diameter(turns, width, spacing, stack)
        guess = max(low, wheeler_inner_diameter(turns, width, spacing))
        reference = validate(Geometry(turns, width, spacing, guess, stack, shield, LEAD_LENGTH))
        inner = fit_inner_diameter(turns, width, spacing, stack, shield, _scaled_series(reference))
    except GeometryError:
        return None
    if inner is None:
        return None
    geometry = validate(Geometry(turns, width, spacing, inner, stack, shield, LEAD_LENGTH))
    model = pi_model(geometry)
    return Candidate(geometry, model.quality(FREQUENCY), model.effective_inductance(FREQUENCY))


def _combinations():
    return list(itertools.product(TURNS, sorted(STACKS), (False, True)))


def _survey(combination):
    """Capped Q over a coarse grid, to rank the combinations before the search proper."""
    turns, stack, shield = combination
    best = -1.0
    for width in np.geomspace(*WIDTH_RANGE, SURVEY_WIDTHS):
        for spacing in SURVEY_SPACINGS:
            candidate = evaluate(turns, float(width), spacing, stack, shield)
            if candidate is not None and candidate.quality <= Q_LIMIT:
                best = max(best, candidate.quality)
            elif candidate is not None:
                best = max(best, Q_LIMIT)
    return best


def smallest_area(combination, floor, seed):
    """Differential evolution over width and spacing, the inner diameter fitted to L."""
    turns, stack, shield = combination
    scale = (500 * MICRON) ** 2

    def objective(x):
        candidate = evaluate(turns, x[0], x[1], stack, shield)
        if candidate is None:
            return 100.0
        shortfall = max(0.0, floor - candidate.quality) + max(0.0, candidate.quality - Q_LIMIT)
        return candidate.area / scale + 10.0 * shortfall

    result = optimize.differential_evolution(
        objective, [WIDTH_RANGE, SPACING_RANGE], seed=seed, popsize=5, maxiter=12, tol=1e-7,
        polish=False, updating="immediate", workers=1, init="sobol")
    candidate = evaluate(turns, result.x[0], result.x[1], stack, shield)
    if candidate is None or not floor <= candidate.quality <= Q_LIMIT:
        return None
    return candidate


def search(seed=SEED, log=None):
    """Highest Q at or below the limit, then the smallest area within Q_TOLERANCE of it."""
    combinations = _combinations()
    survey = {combination: _survey(combination) for combination in combinations}
    ceiling = min(Q_LIMIT, max(survey.values()))
    floor = ceiling * (1 - Q_TOLERANCE)
    if log:
        for combination, quality in survey.items():
            log(f"survey {combination}: best capped q = {quality:.3f}")

    chosen = None
    for index, combination in enumerate(combinations):
        # the grid can miss the top of a narrow ridge, so search anything close
        if survey[combination] < floor * (1 - SURVEY_MARGIN):
            continue
        candidate = smallest_area(combination, floor, seed + index)
        if log:
            log(f"search {combination}: " + ("no geometry in the Q window" if candidate is None else
                f"q = {candidate.quality:.3f}, area = {candidate.area / MICRON ** 2:.0f} um2"))
        if candidate is not None and (chosen is None or candidate.area < chosen.area):
            chosen = candidate
    if chosen is None:
        raise RuntimeError("no geometry reaches the inductance target within the limits")
    return snap(chosen)


def snap(candidate, grid=0.005 * MICRON):
    """Width and spacing rounded to the grid, the inner diameter refitted with
    the full model and rounded up, so the effective inductance stays on or
    above target."""
    geometry = candidate.geometry

    def on_grid(value):
        return round(value / grid) * grid

    width, spacing = on_grid(geometry.width), on_grid(geometry.spacing)
    inner = fit_inner_diameter(geometry.turns, width, spacing, geometry.stack, geometry.shield)
    if inner is None:
        raise RuntimeError("the chosen geometry does not survive rounding to the grid")
    inner = math.ceil(inner / grid - 1e-6) * grid
    rounded = validate(replace(geometry, width=width, spacing=spacing, inner_diameter=inner))
    model = pi_model(rounded)
    result = Candidate(rounded, model.quality(FREQUENCY), model.effective_inductance(FREQUENCY))
    if result.quality > Q_LIMIT:
        raise RuntimeError(f"rounded geometry has Q {result.quality:.4f} over the limit")
    if not 0 <= result.inductance / TARGET_INDUCTANCE - 1 <= INDUCTANCE_TOLERANCE:
        raise RuntimeError("rounded geometry misses the inductance target")
    return result
