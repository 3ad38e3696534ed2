#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff spec folder."""

import argparse
import csv
import datetime
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = 16
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# readers

def read_pairs(path):
    """An ngspice wrdata file of one real vector: scale and value columns."""
    if not path.is_file():
        raise PlotError(f"no file {path}")
    scale, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
        if len(numbers) != 2 or not all(math.isfinite(x) for x in numbers):
            raise PlotError(f"{path}:{number}: expected two finite numbers: {line.strip()[:60]}")
        scale.append(numbers[0])
        values.append(numbers[1])
    if len(scale) < 2:
        raise PlotError(f"{path}: only {len(scale)} rows")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: the scale is not increasing")
    return scale, values


def printed_line(path, pattern):
    """The one line of a run log that matches pattern, as its match."""
    if not path.is_file():
        raise PlotError(f"no run log {path}")
    found = [match for line in path.read_text().splitlines() if (match := re.search(pattern, line))]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines match {pattern!r}, expected one")
    return found[0]


def numbers(text, path, count):
    try:
        values = [float(word) for word in text.replace('"', " ").split()]
    except ValueError:
        raise PlotError(f"{path}: garbled figures: {text.strip()[:60]}")
    if len(values) != count or not all(math.isfinite(x) and x > 0 for x in values):
        raise PlotError(f"{path}: expected {count} positive figures, found {text.strip()[:60]}")
    return values


def cutoffs_by_code(run):
    log = run / "run.log"
    match = printed_line(log, r"cutoff by code \(Hz\):(.*)")
    return numbers(match[1], log, CODES)


def cutoffs_by_temperature(run):
    log = run / "run.log"
    match = printed_line(log, r"cutoff at (.*) C \(Hz\):(.*)")
    temperatures = [float(word) for word in re.findall(r"-?\d+(?:\.\d+)?", match[1])]
    if not temperatures:
        raise PlotError(f"{log}: no temperatures in the cutoff line")
    return temperatures, numbers(match[2], log, len(temperatures))


def corner_runs(spec, bench):
    """Run folders of a bench, known corners first."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"no runs of {bench} in {spec}")
    runs = [path for path in folder.iterdir() if path.is_dir()]
    if not runs:
        raise PlotError(f"no runs of {bench} in {spec}")
    return sorted(runs, key=lambda path: (CORNERS.index(path.name) if path.name in CORNERS else len(CORNERS), path.name))


def typical_run(spec, bench):
    run = spec / bench / "tt"
    if not run.is_dir():
        raise PlotError(f"no tt run of {bench} in {spec}")
    return run


def read_thd_csv(path):
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"level_mvpp", "thd_db"} <= set(rows[0]):
        raise PlotError(f"{path}: expected the columns level_mvpp and thd_db")
    levels, distortion = [], []
    for number, row in enumerate(rows, 2):
        try:
            level, thd = float(row["level_mvpp"]), float(row["thd_db"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: garbled row")
        if not (math.isfinite(level) and math.isfinite(thd)):
            raise PlotError(f"{path}:{number}: garbled row")
        levels.append(level)
        distortion.append(thd)
    return levels, distortion


# plots

def new_figure(title, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    return figure, axes


def save(figure, path, spec):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 256 colours keeps the 16 curves of the response well under 80 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by doc/plots.py from {spec}")
    image.save(path, optimize=True, pnginfo=info)


def model_cutoffs(run):
    """The model's cutoff at each code, from its table."""
    path = run / "model_codes.csv"
    if not path.is_file():
        raise PlotError(f"no file {path}")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != CODES or "fc_hz" not in rows[0]:
        raise PlotError(f"{path}: expected {CODES} rows with the column fc_hz")
    try:
        values = [float(row["fc_hz"]) for row in rows]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: garbled cutoff")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PlotError(f"{path}: a cutoff that is not positive")
    return values


def transistor_thd(spec, corner):
    """THD of the thd bench (100 mVpp at 100 Hz, code 8) at a corner."""
    log = spec / "thd" / corner / "post.log"
    match = printed_line(log, r"^thd_db = (.*)$")
    try:
        value = float(match[1])
    except ValueError:
        raise PlotError(f"{log}: garbled figure: {match[1][:60]}")
    if not (math.isfinite(value) and value < 0):
        raise PlotError(f"{log}: THD of {value} dB")
    return value


def read_all(spec):
    """Every input, read before anything is drawn, so a bad one leaves the old plots in place."""
    if not spec.is_dir():
        raise PlotError(f"no spec folder {spec}")
    data = {}
    run = typical_run(spec, "codes")
    data["response"] = [read_pairs(run / f"response_code_{code}.txt") for code in range(CODES)]
    data["cutoff_code"] = [(run.name, cutoffs_by_code(run), model_cutoffs(spec / "model" / run.name))
                           for run in corner_runs(spec, "codes")]
    data["cutoff_temperature"] = cutoffs_by_temperature(typical_run(spec, "drift"))
    frequency, density = read_pairs(typical_run(spec, "noise") / "input_noise.txt")
    if any(value <= 0 for value in density):
        raise PlotError(f"{spec}/noise/tt/input_noise.txt holds a density that is not positive")
    data["noise"] = frequency, density
    data["thd"] = [(run.name, read_thd_csv(run / "model_thd_level.csv"), transistor_thd(spec, run.name))
                   for run in corner_runs(spec, "model")]
    return data


def plot_response(curves, path, spec):
    figure, axes = new_figure("Differential response at the 16 codes", "bench codes, corner tt")
    colors = plt.cm.viridis([code / (CODES - 1) for code in range(CODES)])
    for code, (frequency, magnitude) in enumerate(curves):
        axes.semilogx(frequency, magnitude, color=colors[code], linewidth=0.8,
                      label=str(code) if code in (0, 8, 15) else None)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-60, 5)
    axes.legend(title="code", fontsize=8, title_fontsize=8, loc="lower left")
    save(figure, path, spec)


def plot_cutoff_code(cutoffs, path, spec):
    corners = ", ".join(name for name, _, _ in cutoffs)
    figure, axes = new_figure("Cutoff against code", f"points: bench codes; dashed: bench model; corners {corners}")
    for name, values, model in cutoffs:
        line, = axes.plot(range(CODES), values, marker="o", markersize=3, linewidth=1, label=name)
        axes.plot(range(CODES), model, linestyle="--", linewidth=0.8, color=line.get_color())
    axes.set_xlabel("Code")
    axes.set_ylabel("Cutoff (Hz)")
    axes.set_xticks(range(CODES))
    axes.legend(fontsize=8)
    save(figure, path, spec)


def plot_cutoff_temperature(cutoffs, path, spec):
    temperatures, values = cutoffs
    figure, axes = new_figure("Cutoff at code 8 against temperature", "bench drift, corner tt")
    axes.plot(temperatures, values, marker="o", markersize=4, linewidth=1)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Cutoff (Hz)")
    save(figure, path, spec)


def plot_noise(noise, path, spec):
    frequency, density = noise
    figure, axes = new_figure("Input-referred noise density, code 8", "bench noise, corner tt")
    axes.loglog(frequency, [1e9 * value for value in density], linewidth=1)
    plain = matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/√Hz)")
    save(figure, path, spec)


def plot_thd_level(curves, path, spec):
    corners = ", ".join(name for name, _, _ in curves)
    figure, axes = new_figure("THD against input level, 100 Hz, code 8",
                              f"lines: bench model; points: bench thd at 100 mVpp; corners {corners}")
    for name, (levels, distortion), transistor in curves:
        line, = axes.semilogx(levels, distortion, linewidth=1, label=name)
        axes.plot([100], [transistor], marker="o", markersize=4, color=line.get_color())
    axes.axhline(-40, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xticks([20, 50, 100, 200, 500])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(min(min(levels) for _, (levels, _), _ in curves), max(max(levels) for _, (levels, _), _ in curves))
    axes.legend(fontsize=8)
    axes.set_xlabel("Input level (mVpp differential)")
    axes.set_ylabel("THD (dB)")
    save(figure, path, spec)


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff spec folder.")
    parser.add_argument("spec", nargs="?", default=ROOT / "build/signoff/mahogany/spec", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", help="the run that filled the spec folder, named in plots.txt")
    args = parser.parse_args(argv)

    try:
        data = read_all(args.spec)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    spec = shown(args.spec)
    drawn = ["response_codes.png", "cutoff_code.png", "cutoff_temperature.png", "noise_density.png",
             "thd_level.png"]
    plot_response(data["response"], args.out / drawn[0], spec)
    plot_cutoff_code(data["cutoff_code"], args.out / drawn[1], spec)
    plot_cutoff_temperature(data["cutoff_temperature"], args.out / drawn[2], spec)
    plot_noise(data["noise"], args.out / drawn[3], spec)
    plot_thd_level(data["thd"], args.out / drawn[4], spec)

    today = datetime.date.today().isoformat()
    source = f"the spec folder of {args.run}" if args.run else spec
    (args.out / "plots.txt").write_text(f"{', '.join(drawn[:-1])} and {drawn[-1]} are drawn by doc/plots.py from {source} on {today}.\n")
    return 0

if __name__ == "__main__":
    sys.exit(main())
