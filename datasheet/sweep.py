#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/filter.toml"
RUNS = ROOT / "build/datasheet"
DATA = ROOT / "doc/data"
RUN_TIMEOUT = 900
DESIGN_PATHS = ["spice", "benches", "layout", "trim", "model", "signoff/*.toml"]

TARGET_MHZ = 2.0
CORNERS = ["tt", "ss", "ff", "ss_lowrc", "ff_highrc"]
TEMPERATURES = [-40, 27, 85]
SUPPLIES = [1.62, 1.8, 1.98]

# codes that benches/code.spice gives each passives corner
CODES = {"high": 0, "typical": 12, "low": 31}

MODEL_FILES = ["codes.csv", "noise.csv", "responses.csv"]

# the configuration's corners, the crossings of benches/crossings.sh, and typical at 85 C for noise
MODEL_POINTS = [(corner, {}) for corner in CORNERS] + [
    ("ff", {"vdd": 1.62}),
    ("ss", {"temp": 85}),
    ("ff", {"temp": -40}),
    ("tt", {"temp": 85}),
]
MODEL_KEEP = {
    "codes.csv": {"tt", "ss", "ff", "ss_lowrc", "ff_highrc", "ff vdd=1.62", "ss temp=85", "ff temp=-40", "tt temp=85"},
    "noise.csv": {"tt", "tt temp=85", "ss temp=85", "ff", "ff_highrc"},
    "responses.csv": {"tt"},
}


class SweepError(RuntimeError):
    pass


class RunFailed(RuntimeError):
    pass


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path} is not valid TOML: {error}") from None
    includes = table.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(ROOT / include).items():
            if isinstance(value, list):
                table[key] = table.get(key, []) + value
            else:
                table.setdefault(key, value)
    return table


def corner_of(config, name):
    for corner in config.get("corner", []):
        if corner.get("name") == name:
            return corner
    known = ", ".join(corner.get("name", "?") for corner in config.get("corner", []))
    raise SweepError(f"corner {name} is not in {CONFIG} (corners: {known})")


def trim_code(config, name):
    corner = corner_of(config, name)
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives or passives not in CODES:
        raise SweepError(f"corner {name} has res {corner.get('res')} and cap {corner.get('cap')}, which benches/code.spice gives no code")
    return CODES[passives]


def rows_of(config, figure):
    names = [spec["name"] for spec in config.get("spec", []) if spec.get("figure") == figure]
    if not names:
        raise SweepError(f"no row of {CONFIG} judges {figure}, so signoff writes none of its values")
    return names


def has_bench(config, name):
    return any(bench.get("name") == name for bench in config.get("bench", []))


def netlists(config):
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in config.get("library", {}).get("cells", []) if cell not in drawn]
    return f"extracted from layout: {', '.join(drawn) or 'none'}; schematic: {', '.join(schematic) or 'none'}"


def design_revision():
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *DESIGN_PATHS], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_PATHS], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the design revision: {error}") from None
    if not commit:
        raise SweepError("git finds no commit of the design files")
    return commit + (" with uncommitted changes" if changes else "")


# values.csv

def parse_where(where):
    words = where.split()
    if not words:
        raise RunFailed("values.csv has a row with no corner")
    settings = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        try:
            settings[key] = float(value)
        except ValueError:
            raise RunFailed(f"values.csv names the point {where!r}, which is garbled") from None
    return words[0], settings


def read_value(path, rows, corner, settings):
    if not path.is_file():
        raise RunFailed("signoff left no values.csv")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
        columns = set(table[0]) if table else set()
    if table and not {"row", "where", "value"} <= columns:
        raise RunFailed(f"values.csv has columns {sorted(columns)}, not row, where and value")
    entries = [entry for entry in table if entry["row"] in rows]
    if not entries:
        raise RunFailed(f"values.csv holds no value of {', '.join(rows)}")

    values = []
    for entry in entries:
        where_corner, where_settings = parse_where(entry["where"] or "")
        wanted = {key: float(value) for key, value in settings.items()}
        same = where_corner == corner and where_settings.keys() == wanted.keys() and all(math.isclose(where_settings[key], wanted[key]) for key in wanted)
        if not same:
            raise RunFailed(f"values.csv holds {entry['where']!r} where one run at {corner} {settings} was asked for")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise RunFailed(f"values.csv gives {entry['value']!r} for {entry['row']}, not a number") from None
        if not math.isfinite(value):
            raise RunFailed(f"values.csv gives {value} for {entry['row']}")
        values.append(value)
    if any(value != values[0] for value in values):
        raise RunFailed(f"rows {', '.join(rows)} disagree on one run: {values}")
    return values[0]


def failure_reason(output, bench, corner):
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}") and "error" in line:
            reason = line.split(": ", 1)[-1]
            return reason.split("; see ")[0]
    return None


# runs

def run_signoff(bench, corner, settings, out):
    if out.exists():
        shutil.rmtree(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for key, value in settings.items():
        command += ["--at", f"{key}={value}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise SweepError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunFailed(f"signoff sim ran longer than {RUN_TIMEOUT} s") from None
    (out.parent / f"{out.name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


# one run for each point, because a failed run leaves values.csv with no value at all of its row
def measure(bench, rows, corner, settings, out):
    try:
        result = run_signoff(bench, corner, settings, out)
        try:
            return read_value(out / "spec/values.csv", rows, corner, settings), "ok"
        except RunFailed as error:
            reason = failure_reason(result.stdout + result.stderr, bench, corner)
            raise RunFailed(reason or f"{error} (signoff exit {result.returncode})") from None
    except RunFailed as error:
        return None, f"failed: {error}"


def run_points(points, work, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda point: work(*point), points))


def write_csv(path, comments, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


# sweeps

def sweep_drift(config, jobs):
    codes = {corner: trim_code(config, corner) for corner in CORNERS}
    rows = rows_of(config, "response.fc_mhz")
    revision = design_revision()
    points = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]

    def work(corner, temp, vdd):
        out = RUNS / "drift" / f"{corner}_t{temp}_v{vdd}"
        return measure("response", rows, corner, {"temp": temp, "vdd": vdd}, out)

    results = run_points(points, work, jobs)

    table = []
    for (corner, temp, vdd), (value, status) in zip(points, results):
        if value is None:
            table.append([corner, codes[corner], temp, vdd, "", "", status])
        else:
            error = 100 * (value / TARGET_MHZ - 1)
            table.append([corner, codes[corner], temp, vdd, f"{value:.4f}", f"{error:.2f}", status])
    comments = [
        "made by datasheet/sweep.py drift (make datasheet): fc_mhz of signoff sim signoff/filter.toml response "
        "--corner CORNER --at temp=T --at vdd=V, one run for each point, at the code that benches/code.spice gives the corner's passives",
        f"design at commit {revision}, {netlists(config)}",
    ]
    write_csv(DATA / "drift.csv", comments, ["corner", "code", "temp_c", "vdd_v", "fc_mhz", "error_pct", "status"], table)
    return sum(value is None for value, _ in results)


def read_model_csv(path):
    if not path.is_file():
        raise RunFailed(f"the model bench left no {path.name}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#") and line.strip()]
    table = list(csv.reader(lines))
    if len(table) < 2:
        raise RunFailed(f"{path.name} of the model bench holds no data")
    return table[0], table[1:]


def point_name(corner, settings):
    return " ".join([corner] + [f"{key}={value:g}" for key, value in settings.items()])


def sweep_model(config, jobs):
    if not has_bench(config, "model"):
        raise SweepError(f"{CONFIG} has no model bench yet, so codes.csv, noise.csv and responses.csv cannot be made")
    for corner, _ in MODEL_POINTS:
        corner_of(config, corner)
    revision = design_revision()

    def work(corner, settings):
        out = RUNS / "model" / point_name(corner, settings).replace(" ", "_")
        try:
            run_signoff("model", corner, settings, out)
            found = {name: sorted((out / "spec").rglob(name)) for name in MODEL_FILES}
            for name, paths in found.items():
                if len(paths) != 1:
                    raise RunFailed(f"the model run holds {len(paths)} files named {name}, not one")
            return {name: read_model_csv(paths[0]) for name, paths in found.items()}, "ok"
        except RunFailed as error:
            return None, f"failed: {error}"

    results = run_points(MODEL_POINTS, work, jobs)

    for name in MODEL_FILES:
        headers = {tuple(tables[name][0]) for tables, _ in results if tables}
        if len(headers) > 1:
            raise SweepError(f"the model bench wrote {name} with unequal columns at different points: {sorted(headers)}")
        header = list(headers.pop()) if headers else []
        table = []
        for (corner, settings), (tables, status) in zip(MODEL_POINTS, results):
            label = point_name(corner, settings)
            if label not in MODEL_KEEP[name]:
                continue
            if tables:
                table += [[label, status, *row] for row in tables[name][1]]
            else:
                table.append([label, status] + [""] * len(header))
        comments = [
            f"made by datasheet/sweep.py model (make datasheet SWEEPS=model): {name} of signoff sim signoff/filter.toml model --corner CORNER "
            "[--at KEY=VALUE], one run for each point, the model bench's own columns after point and status",
            f"design at commit {revision}, {netlists(config)}",
        ]
        write_csv(DATA / name, comments, ["point", "status", *header], table)
    return sum(tables is None for tables, _ in results)


SWEEPS = {"drift": sweep_drift, "model": sweep_model}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor sweeps of the datasheet, written to doc/data")
    parser.add_argument("sweeps", nargs="+", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    failed = 0
    try:
        config = load_config(ROOT / CONFIG)
        for name in args.sweeps:
            count = SWEEPS[name](config, max(1, args.jobs))
            print(f"{name}: {count} failed runs" if count else f"{name}: every run gave its figure")
            failed += count
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"error: {failed} runs failed, written as failure rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
