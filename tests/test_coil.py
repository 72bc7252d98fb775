import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

# one BLAS thread for the crowding solves, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402
from scipy import integrate  # noqa: E402

from himmel.coil import equations as eq  # noqa: E402
from himmel.coil.geometry import Geometry, path, validate  # noqa: E402
from himmel.coil.model import (FREQUENCY, PiModel, coil_ladder, end_share_of,  # noqa: E402
                               inductance, inductance_pairwise,
                               ladder_impedance, pi_model, series_impedance, sheet_resistances,
                               via_resistance, wheeler, winding)
from himmel.coil.netlist import read_geometry  # noqa: E402
from himmel.coil.process import MET3, MET4, MET5, MU_0  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN_GEOMETRY = ROOT / "design" / "coil_geometry.toml"

# bulk aluminium at room temperature, a handbook figure
ALUMINIUM_RESISTIVITY = 2.65e-8


def neumann(start_a, end_a, start_b, end_b):
    start_a, end_a, start_b, end_b = map(np.asarray, (start_a, end_a, start_b, end_b))
    step_a, step_b = end_a - start_a, end_b - start_b

    def integrand(t, s):
        return np.dot(step_a, step_b) / np.linalg.norm(start_a + s * step_a - start_b - t * step_b)

    value, _ = integrate.dblquad(integrand, 0, 1, 0, 1, epsabs=1e-15, epsrel=1e-10)
    return MU_0 / (4 * math.pi) * value


# skin effect

def test_skin_depth_of_aluminium_at_1ghz():
    depth = eq.skin_depth(ALUMINIUM_RESISTIVITY, 1e9)
    assert depth == pytest.approx(2.6e-6, rel=0.03)


def test_skin_depth_halves_at_four_times_the_frequency():
    ratio = eq.skin_depth(ALUMINIUM_RESISTIVITY, 4e9) / eq.skin_depth(ALUMINIUM_RESISTIVITY, 1e9)
    assert ratio == pytest.approx(0.5, rel=1e-12)


def test_skin_resistance_tends_to_dc_for_thin_metal():
    thin = eq.skin_resistance(ALUMINIUM_RESISTIVITY, 10e-6, 1e-3, 0.05e-6, 1e9)
    dc = ALUMINIUM_RESISTIVITY * 1e-3 / (10e-6 * 0.05e-6)
    assert thin == pytest.approx(dc, rel=0.02)
    # a thick strip carries its current in one skin depth under each face
    thick = eq.skin_resistance(ALUMINIUM_RESISTIVITY, 10e-6, 1e-3, 40e-6, 1e9)
    assert thick == pytest.approx(ALUMINIUM_RESISTIVITY * 1e-3 / (10e-6 * 2 * 2.59e-6), rel=0.02)


def test_skin_factor_of_thin_metal_follows_its_series():
    # Re[x coth x] = 1 + (t / delta)^4 / 180 + ... for x = (1 + j) t / (2 delta)
    depth = eq.skin_depth(ALUMINIUM_RESISTIVITY, 2.5e9)
    for ratio in (0.3, 0.5, 0.66):
        factor = eq.skin_factor(ratio * depth, ALUMINIUM_RESISTIVITY, 2.5e9)
        assert factor - 1 == pytest.approx(ratio ** 4 / 180, rel=2e-3)


def test_met5_at_2g5_is_within_a_permille_of_dc():
    factor = eq.skin_factor(MET5.thickness, MET5.resistivity, 2.5e9)
    assert 1.0 < factor < 1.002


# Palmer's fringing

def test_palmer_tends_to_the_parallel_plate_value():
    gap = 1e-6
    ratios = [eq.palmer_capacitance(size, size, gap, 3.9) / eq.parallel_plate_capacitance(size, size, gap, 3.9)
              for size in (1e-6, 10e-6, 100e-6, 1e-3, 1e-2)]
    assert all(later < earlier for earlier, later in zip(ratios, ratios[1:]))
    assert ratios[0] > 1.5
    assert ratios[-1] == pytest.approx(1.0, abs=2e-3)


def test_parallel_plate_value():
    assert eq.parallel_plate_capacitance(100e-6, 100e-6, 1e-6, 3.9) == pytest.approx(
        8.854e-12 * 3.9 * 1e-8 / 1e-6, rel=1e-9)


# mutual inductance

PAIRS = [
    (((0, 0), (100e-6, 0)), ((30e-6, 12e-6), (170e-6, 12e-6))),
    (((0, 0), (100e-6, 0)), ((120e-6, 0), (300e-6, 0))),
    (((0, 0), (100e-6, 0)), ((120e-6, 20e-6), (200e-6, 100e-6))),
    (((0, 0), (100e-6, 0)), ((20e-6, -30e-6), (90e-6, 60e-6))),
]


@pytest.mark.parametrize("first, second", PAIRS)
def test_mutual_is_symmetric(first, second):
    forward = eq.mutual_segments(*first, *second, 2e-9)
    backward = eq.mutual_segments(*second, *first, 2e-9)
    assert forward != 0
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("first, second", PAIRS)
def test_mutual_matches_neumann_and_follows_direction(first, second):
    value = eq.mutual_segments(*first, *second, 1e-12)
    assert value == pytest.approx(neumann(*first, *second), rel=1e-6)
    reversed_second = (second[1], second[0])
    assert eq.mutual_segments(*first, *reversed_second, 1e-12) == pytest.approx(-value, rel=1e-12)


def test_perpendicular_segments_have_no_mutual():
    assert eq.mutual_segments((0, 0), (1e-4, 0), (5e-5, 1e-5), (5e-5, 9e-5), 1e-6) == 0.0


def test_thin_square_loop_matches_grover():
    side, width, thickness = 1e-3, 1e-6, 0.1e-6
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    starts, ends = corners[:-1], corners[1:]
    total = sum(eq.self_inductance(side, width, thickness) for _ in starts)
    total += sum(eq.mutual_segments(starts[i], ends[i], starts[j], ends[j], width)
                 for i in range(4) for j in range(4) if i != j)
    grover = 2 * MU_0 * side / math.pi * (
        math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726)
    assert total == pytest.approx(grover, rel=0.01)


def test_vectorised_sum_matches_pairwise_sum():
    for turns, inner in ((1, 300e-6), (2, 200e-6), (3, 260e-6)):
        geometry = Geometry(turns, 8e-6, 2e-6, inner, "met5", False)
        assert inductance(geometry) == pytest.approx(inductance_pairwise(geometry), rel=1e-12)


# pi-model

def test_lossless_shunts_give_the_series_q():
    model = PiModel(2e-9, 2.0, 0.0, 1e-30, None, None)
    assert model.quality() == pytest.approx(2 * math.pi * FREQUENCY * 2e-9 / 2.0, rel=1e-6)


def test_shunt_capacitance_raises_the_effective_inductance():
    bare = PiModel(1.6e-9, 1.6, 0.0, 1e-30, None, None)
    loaded = replace(bare, interwinding=0.3e-12)
    expected = 1.6e-9 / (1 - (2 * math.pi * FREQUENCY) ** 2 * 1.6e-9 * 0.3e-12)
    assert loaded.effective_inductance() == pytest.approx(expected, rel=0.01)


def test_uniform_line_presents_a_twelfth_of_its_capacitance():
    # linear voltage from +V/2 to -V/2: each end carries C/6, the port C/12
    sections = 400
    profile = np.linspace(0.0, 1.0, sections + 1)
    share = end_share_of(np.full(sections, 1.0), profile)
    assert share == pytest.approx(1 / 6, rel=1e-4)
    inductance_total, capacitance = 2e-9, 0.6e-12
    model = PiModel(inductance_total, 0.0, 0.0, capacitance, None, None, share)
    assert model.port_capacitance == pytest.approx(capacitance / 12, rel=1e-4)

    # the same line as a ladder against Zd = 2 j Z0 tan(theta / 2), midpoint grounded by symmetry
    frequency = 3e9
    omega = 2 * math.pi * frequency
    theta = omega * math.sqrt(inductance_total * capacitance)
    impedance = math.sqrt(inductance_total / capacitance)
    piece = capacitance / sections

    def shunts(w):
        nodes = np.full(sections + 1, 1j * w * piece)
        nodes[[0, -1]] /= 2
        return nodes

    ladder = ladder_impedance(np.eye(sections) * inductance_total / sections, np.zeros(sections), shunts, [],
                              frequency)
    closed = 2j * impedance * math.tan(theta / 2)
    assert ladder.imag == pytest.approx(closed.imag, rel=1e-3)
    # a twelfth, not the quarter of a pi with half the line at each end
    assert model.impedance(frequency).imag == pytest.approx(closed.imag, rel=2e-3)
    quarter = PiModel(inductance_total, 0.0, 0.0, capacitance, None, None, 0.5)
    assert quarter.impedance(frequency).imag > 1.03 * closed.imag


LADDER_CASES = [
    Geometry(2, 22e-6, 1.6e-6, 230e-6, "met4_met5", True),
    Geometry(3, 8e-6, 2e-6, 200e-6, "met5", False),
    Geometry(4, 6e-6, 1.6e-6, 100e-6, "met4_met5", True),
]


@pytest.mark.parametrize("geometry", LADDER_CASES, ids=["2 turns", "3 turns bare", "4 turns"])
def test_pi_model_matches_a_ladder_of_its_segments(geometry):
    model = pi_model(geometry)
    frequencies = np.linspace(1e9, 4e9, 7)
    ladder = coil_ladder(geometry, frequencies)
    for frequency, reference in zip(frequencies, ladder):
        z = model.impedance(frequency)
        assert z.imag == pytest.approx(reference.imag, rel=0.05)
        assert z.imag / z.real == pytest.approx(reference.imag / reference.real, rel=0.10)


def test_chosen_coil_matches_its_ladder():
    geometry = read_geometry(DESIGN_GEOMETRY)
    model = pi_model(geometry)
    frequencies = np.linspace(1e9, 4e9, 7)
    for frequency, reference in zip(frequencies, coil_ladder(geometry, frequencies)):
        z = model.impedance(frequency)
        assert z.imag == pytest.approx(reference.imag, rel=0.05)
        assert z.imag / z.real == pytest.approx(reference.imag / reference.real, rel=0.10)


# resistance

def test_single_turn_at_low_frequency_is_its_strip_resistance():
    geometry = Geometry(1, 10e-6, 2e-6, 300e-6, "met5", True)
    side = geometry.side_length(1)
    x_lead = 0.5 * (geometry.lead_gap + geometry.width)
    length = 7 * side + 2 * (0.5 * side - x_lead) + 2 * (geometry.lead_length + 0.5 * geometry.width)
    low = series_impedance(geometry, 1e6)
    assert low.real == pytest.approx(MET5.sheet_resistance * length / geometry.width, rel=0.01)
    assert low.imag / (2 * math.pi * 1e6) == pytest.approx(inductance(geometry), rel=0.01)


def test_crowding_raises_r_and_lowers_l_of_a_wide_coil():
    geometry = LADDER_CASES[0]
    low, high = series_impedance(geometry, 1e6), series_impedance(geometry, FREQUENCY)
    assert high.real > 1.15 * low.real
    assert high.imag / FREQUENCY < 0.99 * low.imag / 1e6


def test_underpass_is_charged_at_its_own_sheet_resistance():
    geometry = Geometry(2, 10e-6, 2e-6, 200e-6, "met4_met5", True)
    layout = path(geometry)
    under = float(np.sum(layout.lengths[layout.underpass]))
    over = layout.length - under
    assert under == pytest.approx(2 * (geometry.pitch + geometry.width + geometry.spacing)
                                  + math.sqrt(2) * geometry.pitch, rel=1e-9)
    coil_sheet = 1 / (1 / MET4.sheet_resistance + 1 / MET5.sheet_resistance)
    expected = (coil_sheet * over + MET3.sheet_resistance * under) / geometry.width
    assert sheet_resistances(geometry, 0.0)[1] == pytest.approx(MET3.sheet_resistance, rel=1e-12)
    dc = series_impedance(geometry, 0.0).real - via_resistance(geometry)
    assert dc == pytest.approx(expected, rel=0.01)


# leads

def test_lead_gap_lets_three_and_four_turns_in():
    for turns in (3, 4):
        geometry = Geometry(turns, 6e-6, 1.6e-6, 70e-6, "met5", True)
        assert geometry.lead_gap == pytest.approx(geometry.pitch + geometry.width + 2 * MET5.min_spacing)
        assert validate(geometry) is geometry


# garbled geometry

GOOD = Geometry(2, 25e-6, 1.6e-6, 200e-6, "met4_met5", True)

GARBLED = [
    ("turns zero", dict(turns=0)),
    ("turns fractional", dict(turns=2.5)),
    ("turns as a float", dict(turns=2.0)),
    ("turns text", dict(turns="2")),
    ("turns nan", dict(turns=float("nan"))),
    ("width nan", dict(width=float("nan"))),
    ("width text", dict(width="25u")),
    ("width below met5 rule", dict(width=1.0e-6)),
    ("spacing below met5 rule", dict(spacing=1.0e-6)),
    ("overlapping turns", dict(spacing=-2e-6)),
    ("inner diameter zero", dict(inner_diameter=0.0)),
    ("inner diameter negative", dict(inner_diameter=-50e-6)),
    ("leads do not fit", dict(inner_diameter=20e-6)),
    ("unknown stack", dict(stack="met3")),
    ("shield not a flag", dict(shield="yes")),
    ("inner diameter infinite", dict(inner_diameter=float("inf"))),
]


@pytest.mark.parametrize("label, change", GARBLED, ids=[label for label, _ in GARBLED])
def test_garbled_geometry_fails_before_scoring(label, change):
    bad = replace(GOOD, **change)
    with pytest.raises(ValueError):
        validate(bad)
    with pytest.raises(ValueError):
        pi_model(bad)
    with pytest.raises(ValueError):
        inductance(bad)


def test_good_geometry_passes():
    assert validate(GOOD) is GOOD


# chosen geometry

def test_chosen_geometry_agrees_with_wheeler():
    geometry = read_geometry(DESIGN_GEOMETRY)
    assert abs(inductance(winding(geometry)) / wheeler(geometry) - 1) < 0.10


def test_chosen_geometry_meets_its_targets():
    geometry = read_geometry(DESIGN_GEOMETRY)
    model = pi_model(geometry)
    assert model.quality() <= 12.0
    assert 2.0e-9 <= model.effective_inductance() <= 2.02e-9


def test_generated_files_name_their_generator():
    for name in ("coil.sp", "coil_geometry.toml"):
        first = (ROOT / "design" / name).read_text().splitlines()[0]
        assert "generated" in first and "python3 -m himmel.coil search" in first


# wheeler command

def run_wheeler(path):
    return subprocess.run([sys.executable, "-m", "himmel.coil", "wheeler", "--geometry", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_wheeler_command_prints_one_figure():
    result = run_wheeler(DESIGN_GEOMETRY)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    match = re.fullmatch(r"wheeler_error_pct = ([0-9.]+)", lines[0])
    assert match and float(match.group(1)) < 10


@pytest.mark.parametrize("case", ["coil_garbled_syntax.toml", "coil_garbled_nan.toml",
                                  "coil_garbled_turns.toml", "coil_garbled_missing.toml",
                                  "coil_garbled_text.toml", "coil_garbled_overlap.toml",
                                  "coil_no_such_file.toml"])
def test_wheeler_command_fails_on_bad_input(case):
    result = run_wheeler(CASES / case)
    assert result.returncode != 0
    assert "wheeler_error_pct" not in result.stdout
    assert "error" in result.stderr
