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


PLOTS = {
    "drift": Plot("drift.csv", "drift.png", ["corner", "code", "temp_c", "vdd_v", "error_pct", "status"], draw_drift),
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
