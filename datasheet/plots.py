#!/usr/bin/env python3
import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc/data"
DOC = ROOT / "doc"
SIZE = (6.4, 4.0)
DPI = 100
LIMIT_PCT = 3.0


class PlotError(RuntimeError):
    pass


@dataclass
class Plot:
    data: str
    picture: str
    columns: list
    draw: object


def read_table(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} does not exist, run make datasheet first")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#") and line.strip()]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
    return rows


def number(row, column, path):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise PlotError(f"{path.name}: {column} is {row[column]!r} in a row marked ok") from None
    if not math.isfinite(value):
        raise PlotError(f"{path.name}: {column} is {value} in a row marked ok")
    return value


def split_failures(rows):
    good = [row for row in rows if row["status"] == "ok"]
    return good, len(rows) - len(good)


def note_failures(axes, failed, name):
    if failed:
        axes.text(0.01, 0.02, f"{failed} failed run{'s' if failed > 1 else ''} not drawn, see {name}", transform=axes.transAxes, fontsize=8, color="tab:red")


# drift of the trimmed corner

def draw_drift(rows, path):
    good, failed = split_failures(rows)
    if not good:
        raise PlotError(f"{path.name} holds no measured point")

    corners = list(dict.fromkeys(row["corner"] for row in good))
    codes = {row["corner"]: row["code"] for row in good}
    supplies = sorted({row["vdd_v"] for row in good}, key=float)
    colors = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    styles = dict(zip(supplies, ["--", "-", ":", "-."]))
    if len(supplies) > len(styles):
        raise PlotError(f"{path.name} has {len(supplies)} supplies, more than the plot has line styles")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    measured = [number(row, "error_pct", path) for row in good]
    for corner in corners:
        for supply in supplies:
            # a failed run stays in as a gap, so no line is drawn across it
            points = sorted((number(row, "temp_c", path), number(row, "error_pct", path) if row["status"] == "ok" else math.nan) for row in rows if row["corner"] == corner and row["vdd_v"] == supply)
            if points:
                temps, errors = zip(*points)
                axes.plot(temps, errors, styles[supply], color=colors[corner], marker="o", markersize=3, linewidth=1.2)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="-.", linewidth=0.9)

    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("corner error against 2.0 MHz (%)")
    axes.set_ylim(min(-LIMIT_PCT, *measured) - 1, max(LIMIT_PCT, *measured) + 1)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    corner_keys = [Line2D([], [], color=colors[corner], marker="o", markersize=3) for corner in corners]
    supply_keys = [Line2D([], [], color="black", linestyle=styles[supply]) for supply in supplies]
    supply_keys.append(Line2D([], [], color="black", linestyle="-.", linewidth=0.9))
    labels = [f"{corner}, code {codes[corner]}" for corner in corners]
    first = axes.legend(corner_keys, labels, title="corner", loc="upper right", fontsize=7, title_fontsize=7)
    axes.add_artist(first)
    axes.legend(supply_keys, [f"{supply} V" for supply in supplies] + [f"\u00b1{LIMIT_PCT:.0f} % trim window"], title="supply", loc="lower left" if not failed else "lower center", fontsize=7, title_fontsize=7)
    note_failures(axes, failed, path.name)
    figure.tight_layout()
    return figure


# corner against code

TRIM_POINTS = ["tt", "ss", "ff"]


def draw_trim(rows, path):
    good, failed = split_failures(rows)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colors = dict(zip(TRIM_POINTS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for point in TRIM_POINTS:
        mine = [row for row in good if row["point"] == point]
        if not mine:
            raise PlotError(f"{path.name} holds no run at {point}")
        codes = [number(row, "code", path) for row in mine]
        model = [number(row, "model_fc_hz", path) / 1e6 for row in mine]
        axes.plot(codes, model, "-", color=colors[point], linewidth=1.2, label=f"{point}, model")
        measured = [(number(row, "code", path), number(row, "transistor_fc_hz", path) / 1e6) for row in mine if row["transistor_fc_hz"]]
        if measured:
            axes.plot(*zip(*measured), "o", color=colors[point], markersize=5, fillstyle="none", label=f"{point}, transistors")
    for limit in (2.0 * (1 - LIMIT_PCT / 100), 2.0 * (1 + LIMIT_PCT / 100)):
        axes.axhline(limit, color="black", linestyle="-.", linewidth=0.9)
    axes.set_xlabel("trim code")
    axes.set_ylabel("-3 dB corner (MHz)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    note_failures(axes, failed, path.name)
    figure.tight_layout()
    return figure


# output noise density

NOISE_POINT = "tt temp=85"


def draw_noise(rows, path):
    good, failed = split_failures(rows)
    mine = [row for row in good if row["point"] == NOISE_POINT]
    if not mine:
        raise PlotError(f"{path.name} holds no run at {NOISE_POINT}")
    frequency = [number(row, "frequency_hz", path) for row in mine]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    curves = [
        ("transistor_v2_hz", "transistors, .noise", "-", 2.5, "lightgray"),
        ("model_v2_hz", "model, total", "--", 1.2, "black"),
        ("resistors_v2_hz", "model, resistors and switches", "-", 1.0, "tab:blue"),
        ("ota1_v2_hz", "model, OTA1", "-", 1.0, "tab:red"),
        ("ota2_v2_hz", "model, OTA2", "-", 1.0, "tab:orange"),
        ("source_v2_hz", "model, 1 kOhm source", "-", 1.0, "tab:green"),
    ]
    for column, label, style, width, color in curves:
        density = [1e9 * math.sqrt(number(row, column, path)) for row in mine]
        axes.loglog(frequency, density, style, linewidth=width, color=color, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/rtHz)")
    axes.set_title(f"{NOISE_POINT.replace('temp=', '')} C, trim code", fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left")
    note_failures(axes, failed, path.name)
    figure.tight_layout()
    return figure


# responses at three codes

def draw_responses(rows, path):
    good, failed = split_failures(rows)
    mine = [row for row in good if row["point"] == "tt"]
    if not mine:
        raise PlotError(f"{path.name} holds no run at tt")
    frequency = [number(row, "frequency_hz", path) for row in mine]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for color, code in zip(colors, (0, 12, 31)):
        axes.semilogx(frequency, [number(row, f"transistor_code{code}_db", path) for row in mine], "-", color=color, linewidth=2.0, label=f"code {code}, transistors")
        axes.semilogx(frequency, [number(row, f"model_code{code}_db", path) for row in mine], "--", color="black", linewidth=0.8)
    axes.axhline(-3.01, color="black", linestyle="-.", linewidth=0.9)
    axes.plot([], [], "--", color="black", linewidth=0.8, label="model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to 100 kHz (dB)")
    axes.set_title("tt, 1.8 V, 27 C", fontsize=9)
    axes.set_ylim(-30, 3)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left")
    note_failures(axes, failed, path.name)
    figure.tight_layout()
    return figure


PLOTS = {
    "drift": Plot("drift.csv", "drift.png", ["corner", "code", "temp_c", "vdd_v", "error_pct", "status"], draw_drift),
    "trim": Plot("codes.csv", "trim.png", ["point", "status", "code", "model_fc_hz", "transistor_fc_hz"], draw_trim),
    "noise": Plot("noise.csv", "noise.png", ["point", "status", "frequency_hz", "transistor_v2_hz", "model_v2_hz"], draw_noise),
    "responses": Plot("responses.csv", "responses.png", ["point", "status", "frequency_hz"], draw_responses),
}


# a 64-colour palette keeps a picture well under 60 kB
def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the files in doc/data")
    parser.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    args = parser.parse_args(argv)

    try:
        for name in args.plots:
            plot = PLOTS[name]
            path = DATA / plot.data
            figure = plot.draw(read_table(path, plot.columns), path)
            save(figure, DOC / plot.picture)
            plt.close(figure)
            print(f"{name}: {DOC / plot.picture}")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
