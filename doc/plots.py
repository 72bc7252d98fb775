import argparse
import datetime
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from himmel import measure  # noqa: E402

LIMITS = ROOT / "signoff" / "himmel_tank.limits.toml"
MODEL_CODES = tuple(range(32))
OFFSETS = (("100khz", 1e5), ("300khz", 3e5), ("1mhz", 1e6), ("3mhz", 3e6), ("10mhz", 1e7))
SIZE_INCHES = (6.4, 4.0)
DPI = 100
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    """An input of a plot is missing or garbled."""


def figures_of(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {match[1]} is not a number ({match[2]!r})") from None
    return figures


def cell_views(point):
    """Extracted or schematic, from the cell comments signoff writes into the run's cells.spice."""
    cells = point / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: no such file, so the view of the cells is unknown")
    extracted, schematic = [], []
    for line in cells.read_text(errors="replace").splitlines():
        match = re.match(r"^\* (\w+)(, extracted.*)?$", line)
        if match and match[1] != "The":
            (extracted if match[2] else schematic).append(match[1])
    if not extracted and not schematic:
        raise PlotError(f"{cells}: names no cell")
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}" + (", other cells schematic" if schematic else "")


def bench_folder(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir() or not any(folder.iterdir()):
        raise PlotError(f"{folder}: no runs of bench {bench}")
    return folder


def own_point(folder, corner):
    """The run of a bench at a corner's own supply and temperature, named as signoff names its run folders."""
    wanted = {"vdd": corner["vdd"], "temp": corner["temp"]}
    for point in sorted(folder.iterdir()):
        rest = point.name.removeprefix(corner["name"])
        if rest == point.name or "_sample_" in rest:
            continue
        changes = dict(re.findall(r"_(vdd|temp)_([-\d.eE+]+)", rest))
        if re.sub(r"_(vdd|temp)_[-\d.eE+]+", "", rest):
            continue
        if all(abs(float(changes.get(name, value)) - value) < 1e-6 for name, value in wanted.items()):
            return point
    raise PlotError(f"{folder}: no run at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C")


def run_label(run):
    stamp = run / "spec" / "values.csv"
    if not stamp.is_file():
        raise PlotError(f"{stamp}: no such file, so this is no finished run")
    day = datetime.date.fromtimestamp(stamp.stat().st_mtime).isoformat()
    return f"run {run} of {day}"


def read_limits():
    try:
        with open(LIMITS, "rb") as stream:
            limits = tomllib.load(stream)
        corners = {corner["name"]: corner for corner in limits["corner"]}
        rows = {row["name"]: row for row in limits["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{LIMITS}: corners and rows can't be read ({error!r})") from None
    return corners, rows


# inputs

def model_table(run):
    """Model frequency at each code, one curve a corner at its own supply and temperature."""
    folder = bench_folder(run, "model")
    corners, _ = read_limits()
    table, views = {}, set()
    for name, corner in corners.items():
        point = own_point(folder, corner)
        views.add(cell_views(point))
        output = point / "command.log"
        figures = figures_of(output)
        wanted = [f"freq_code_{code:02d}_mhz" for code in MODEL_CODES]
        if missing := [key for key in wanted if key not in figures]:
            raise PlotError(f"{output}: no {', '.join(missing)}")
        table[f"{name}, {corner['vdd']:g} V, {corner['temp']:g} C"] = [figures[key] for key in wanted]
    if len(views) != 1:
        raise PlotError(f"{folder}: the corners were modelled on different views ({'; '.join(sorted(views))})")
    return table, views.pop()


def noise_spectra(run):
    """The model's phase-noise estimate of the worst code against offset, one curve a corner and temperature."""
    folder = bench_folder(run, "model")
    corners, _ = read_limits()
    spectra, views = {}, set()
    for name, corner in corners.items():
        for point in sorted(folder.iterdir()):
            if not point.name.startswith(name):
                continue
            output = point / "command.log"
            figures = figures_of(output)
            wanted = [f"pn_worst_{offset}_dbc" for offset, _ in OFFSETS]
            if missing := [key for key in wanted if key not in figures]:
                raise PlotError(f"{output}: no {', '.join(missing)}")
            views.add(cell_views(point))
            spectra[point.name] = [figures[key] for key in wanted]
    # a corner's own point repeats the run at its own temperature
    for name, corner in corners.items():
        if name in spectra and f"{name}_temp_{corner['temp']:g}" in spectra:
            del spectra[name]
    spectra = {point_name(point): values for point, values in spectra.items()}
    if not spectra:
        raise PlotError(f"{folder}: no runs at the locked corners")
    if len(views) != 1:
        raise PlotError(f"{folder}: the corners were modelled on different views ({'; '.join(sorted(views))})")
    return spectra, views.pop()


def margin_samples(run):
    """Start-up margin of every mismatch sample, grouped by point."""
    folder = bench_folder(run, "margin")
    groups = defaultdict(list)
    views = set()
    for point in sorted(folder.iterdir()):
        match = re.fullmatch(r"(.+)_sample_\d+", point.name)
        if not match:
            continue
        figures = figures_of(point / "post.log")
        if "startup_margin" not in figures:
            raise PlotError(f"{point / 'post.log'}: no startup_margin")
        groups[match[1]].append(figures["startup_margin"])
        views.add(cell_views(point))
    if not groups:
        raise PlotError(f"{folder}: no mismatch samples")
    if len(views) != 1:
        raise PlotError(f"{folder}: samples were run on different views ({'; '.join(sorted(views))})")
    return dict(groups), views.pop()


def wakeup_wave(run):
    """Tank envelope and CLK_OK at the typical corner's own supply and temperature."""
    folder = bench_folder(run, "system")
    corners, _ = read_limits()
    point = own_point(folder, corners["tt"])
    try:
        waves = measure.read_wrdata(point / "system.txt", "time")
        middles, amplitudes, _, _ = measure.envelope(waves.scale, waves.differential("v(tankp)", "v(tankn)"))
        flag = waves.real("v(clk_ok)")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return waves.scale, middles, amplitudes, flag, cell_views(point)


# drawing

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_frequency(table, view, label, path):
    figure, (axis,) = new_figure()
    for corner, frequencies in table.items():
        axis.plot(MODEL_CODES, [value / 1e3 for value in frequencies], marker="o", markersize=3, label=corner)
    axis.axhline(2.5, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xticks([0, 4, 8, 12, 16, 20, 24, 28, 31])
    axis.legend()
    axis.grid(alpha=0.3)
    axis.set_title(f"Tank frequency against code, model on {view}\n{label}", fontsize=9)
    save(figure, path)


def point_name(point):
    corner, _, temperature = point.partition("_temp_")
    return f"{corner}, {temperature} C" if temperature else corner


def plot_margin(groups, view, limit, label, path):
    figure, (axis,) = new_figure()
    every = [value for values in groups.values() for value in values]
    edges = np.linspace(min(every + [limit]), max(every), 61)
    for point, values in sorted(groups.items()):
        axis.hist(values, bins=edges, histtype="step", linewidth=1.2, label=f"{point_name(point)} ({len(values)})")
    axis.axvline(limit, color="red", linewidth=0.8, linestyle="--", label=f"limit {limit:g}")
    axis.set_xlabel("start-up margin")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"Start-up margin over mismatch, {view}\n{label}", fontsize=9)
    save(figure, path)


def plot_wakeup(time, middles, amplitudes, flag, view, label, path):
    figure, (tank, clock_ok) = new_figure(2)
    tank.plot(middles * 1e9, amplitudes, linewidth=1.0)
    tank.set_ylabel("tank amplitude (V)")
    tank.grid(alpha=0.3)
    clock_ok.plot(time * 1e9, flag, linewidth=1.0, color="tab:green")
    clock_ok.set_ylabel("CLK_OK (V)")
    clock_ok.set_xlabel("time (ns)")
    clock_ok.grid(alpha=0.3)
    tank.set_title(f"Wake-up from PD release at tt, {view}\n{label}", fontsize=9)
    save(figure, path)


def plot_phase_noise(spectra, view, label, path):
    figure, (axis,) = new_figure()
    offsets = [offset for _, offset in OFFSETS]
    for point, values in sorted(spectra.items()):
        axis.semilogx(offsets, values, marker="o", linewidth=1.0, label=point)
    axis.plot([1e6], [-110], marker="x", color="red", linestyle="none", markersize=9, label="limit at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Worst-code phase noise, Leeson estimate (model on {view})\n{label}", fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/himmel_tank", help="sign-off run folder")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--label", help="name of the run for the titles (default: the folder and its date)")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)

    # every input is read before anything is drawn, so a missing one leaves no plot behind
    try:
        label = run_label(run)
        if arguments.label:
            label = arguments.label
        table, model_view = model_table(run)
        groups, margin_view = margin_samples(run)
        wave = wakeup_wave(run)
        spectra, noise_view = noise_spectra(run)
        _, rows = read_limits()
        limit = rows.get("startup_margin", {}).get("min")
        if limit is None:
            raise PlotError(f"{LIMITS}: startup_margin has no min")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    plot_frequency(table, model_view, label, out / "frequency_code.png")
    plot_margin(groups, margin_view, limit, label, out / "startup_margin.png")
    plot_wakeup(*wave, label, out / "wakeup.png")
    plot_phase_noise(spectra, noise_view, label, out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
