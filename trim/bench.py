import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from trim.search import CODES, CORNER_HZ, DESIGN_CODE, ORDER, PASSBAND_HZ, search
from trim.tone import EMF_PEAK, CaptureError, check_common_mode, common_mode_errors, load_capture, measure_gain, read_table

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.9
CODE_DELAY = 100e-9
EDGE = 1e-9
RUN_TIMEOUT = 600
OUTPUTS = ("outp", "outn")
PAIRS = [OUTPUTS, ("xdut.o1p", "xdut.o1n")]
LEVELS = [ROOT / "spice/network.spice", ROOT / "spice/filter.spice"]
TOP = "filter"
ORDERS = (2, 4)

# each top with the levels above the leaves that the bench brings when the netlist lacks them
TOPS = {
    "filter": LEVELS,
    "filter4": [ROOT / "spice/wiring.spice", ROOT / "spice/filter4.spice"],
}
NET = re.compile(r"^[a-z_][a-z0-9_.]*$", re.I)


class BenchError(RuntimeError):
    pass


@dataclass
class Setup:
    order: int = ORDER
    design_code: int = DESIGN_CODE
    top: str = TOP
    pairs: list = field(default_factory=lambda: list(PAIRS))

    @property
    def nets(self):
        return [name for pair in self.pairs for name in pair]


@dataclass
class Tone:
    frequency: float
    settle: float
    periods: int
    max_step: float

    @property
    def stop(self):
        return self.settle + self.periods / self.frequency


# the slowest decay in either order is the fourth order's Q = 1.31 section at 2 MHz, 2Q/w0 = 0.21 us,
# so 2 us of settling leave e^-9 of the code change and the tone's start. captures of the fourth
# order at ss_lowrc read within 0.0003 dB of the longer captures (3 us and six periods on a 1 ns
# grid at 2 MHz, 10 us and two periods on a 10 ns grid at 100 kHz) that these replace
TONES = {
    PASSBAND_HZ: Tone(PASSBAND_HZ, 3e-6, 1, 20e-9),
    CORNER_HZ: Tone(CORNER_HZ, 2e-6, 2, 2e-9),
}


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR names {values['SIGNOFF_DIR']}, which is not a folder")
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']!r}, not a voltage") from None
    return values


def bits(code):
    if not 0 <= code < 32:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I))


# the flat macro brings its own filter, the leaves need the levels above them
def levels(netlist_path, paths=LEVELS):
    given = {name.lower() for name in subcircuits(netlist_path)}
    wanted = []
    for path in paths:
        names = {name.lower() for name in subcircuits(path)}
        if not names:
            raise BenchError(f"{path} defines no subcircuit")
        if names <= given:
            continue
        if names & given:
            raise BenchError(f"{netlist_path} defines only part of {path}")
        wanted.append(path)
    return wanted


def includes(env, top=TOP):
    paths = [Path(env[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    paths += levels(paths[1], TOPS[top])
    defined = {name.lower() for path in paths[1:] for name in subcircuits(path)}
    if top.lower() not in defined:
        raise BenchError(f"top cell {top} is defined in none of {', '.join(str(path) for path in paths[1:])}")
    return paths


def netlist(env, code, code_sources, top=TOP):
    lines = [f".include {path}" for path in includes(env, top)]
    lines += [
        "",
        "* KLU: the same gains as ngspice's default solver on this circuit in about half the time",
        ".option klu",
        "",
        f"xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 {top}",
        "vsupply vdd 0 {vdd}",
        f"vcommon vcmsource 0 {VCM}",
        "rcommon vcmsource vcm 1k",
        "ireference 0 iref 10u",
        "rref iref 0 100meg",
        "coutp outp 0 2p",
        "coutn outn 0 2p",
        "rsourcep srcp inp 1k",
        "rsourcen srcn inn 1k",
        "",
    ]
    for bit, level in enumerate(bits(code)):
        lines.append(code_sources(bit, level))
        lines.append(f"rd{bit} sd{bit} d{bit} 1k")
    return lines


def tone_deck(env, code, tone, capture, setup):

    # the code is applied after power-up with real edges, so the filter also settles from a code change
    def code_source(bit, level):
        volts = "{vdd}" if level else "0"
        return f"vd{bit} sd{bit} 0 pwl(0 0 {CODE_DELAY:g} 0 {CODE_DELAY + EDGE:g} {volts})"

    lines = [f"* trim tone, code {code}, {tone.frequency / 1e3:g} kHz"]
    lines += netlist(env, code, code_source, setup.top)
    saved = " ".join(f"v({name})" for name in setup.nets)
    lines += [
        f"vsourcep srcp 0 sin({VCM} {EMF_PEAK / 2} {tone.frequency:g} 0 0 0)",
        f"vsourcen srcn 0 sin({VCM} {-EMF_PEAK / 2} {tone.frequency:g} 0 0 0)",
        "",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tone.max_step:g} {tone.stop:g} 0 {tone.max_step:g}",
        f"wrdata {capture} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_deck(env, code, operating, response, setup):
    def code_source(bit, level):
        return f"vd{bit} sd{bit} 0 {'{vdd}' if level else '0'}"

    lines = [f"* trim corner, code {code}"]
    lines += netlist(env, code, code_source, setup.top)
    lines += [
        f"vsourcep srcp 0 dc {VCM} ac {EMF_PEAK / 2}",
        f"vsourcen srcn 0 dc {VCM} ac {EMF_PEAK / 2} 180",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {operating} {' '.join(f'v({name})' for name in setup.nets)}",
        "ac dec 200 10k 20meg",
        "let vout = v(outp) - v(outn)",
        f"wrdata {response} vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FATAL = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|singular matrix|no such|not found", re.I | re.M)


def run(workdir, name, deck, outputs):
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name, "-o", log_path.name],
            cwd=workdir,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=RUN_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {RUN_TIMEOUT} s") from None

    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    match = FATAL.search(log + result.stdout + result.stderr)
    if result.returncode != 0 or match:
        detail = match.group(0).strip() if match else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {log_path}")
    for output in outputs:
        if not (workdir / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}, see {log_path}")


def measure_tone(env, workdir, code, frequency, log, setup):
    tone = TONES[frequency]
    name = f"tone_{int(frequency / 1e3)}k_code{code}"
    capture = f"{name}.txt"
    run(workdir, name, tone_deck(env, code, tone, capture, setup), [capture])

    # the filter has a second dc state with its outputs near 0 V
    names, data = read_table(workdir / capture)
    errors = common_mode_errors(names, data, setup.pairs, tone.settle, tone.stop, VCM)
    check_common_mode(errors)

    gain = measure_gain(load_capture(workdir / capture), frequency, tone.settle, tone.periods, env["vdd"])
    worst = max(abs(error) for error in errors.values())
    print(f"code {code:2d} at {frequency / 1e6:g} MHz: {gain:+.3f} dB, cm error {1e3 * worst:.1f} mV", file=log)
    return gain


def corner_from_response(path):
    names, data = read_table(path)
    if data.shape[1] != 3 or names[0] != "frequency":
        raise CaptureError(f"{path}: expected frequency, real and imaginary columns, got {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: response holds non-finite values")
    frequency = data[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CaptureError(f"{path}: frequencies are not positive and increasing")
    magnitude = np.hypot(data[:, 1], data[:, 2])
    if magnitude[0] <= 0:
        raise CaptureError(f"{path}: no response at {frequency[0]:g} Hz")

    # relative to the lowest frequency of the sweep, which sits far below the corner
    relative = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    target = 10 * np.log10(0.5)
    below = np.nonzero(relative <= target)[0]
    if below.size == 0:
        raise CaptureError(f"{path}: response never falls 3 dB below its value at {frequency[0]:g} Hz")
    index = below[0]
    fraction = (target - relative[index - 1]) / (relative[index] - relative[index - 1])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return float(10 ** (low + fraction * (high - low)))


def corner_frequency(env, workdir, code, setup):
    name = f"ac_code{code}"
    operating, response = f"{name}_op.txt", f"{name}.txt"
    run(workdir, name, ac_deck(env, code, operating, response, setup), [operating, response])

    names, data = read_table(workdir / operating)
    check_common_mode(common_mode_errors(names, data, setup.pairs, 0, 0, VCM))
    return corner_from_response(workdir / response)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BenchError(message)


def pair(text):
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(NET.match(name) for name in names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"{text!r} is not two different nets, P,N")
    return tuple(names)


def options(argv):
    parser = Parser(prog="python3 -m trim.bench", description="trim search on the transistor filter")
    parser.add_argument("--order", type=int, default=ORDER, help=f"order of the filter, {' or '.join(map(str, ORDERS))}")
    parser.add_argument("--design-code", type=int, default=DESIGN_CODE, help="code of the first 2 MHz capture")
    parser.add_argument("--top", default=TOP, help=f"top cell, one of {', '.join(TOPS)}")
    parser.add_argument(
        "--pair", type=pair, action="append", dest="pairs", metavar="P,N",
        help="inner nets whose common mode is checked beside the outputs, once for each pair",
    )
    values = parser.parse_args(list(argv))

    if values.order not in ORDERS:
        raise BenchError(f"order {values.order} is not {' or '.join(map(str, ORDERS))}")
    if not 0 <= values.design_code < CODES:
        raise BenchError(f"design code {values.design_code} is outside 0 to {CODES - 1}")
    if values.top not in TOPS:
        raise BenchError(f"top {values.top!r} is unknown, the tops are {', '.join(TOPS)}")
    if values.pairs is None:
        if values.top != TOP:
            raise BenchError(f"top {values.top} needs the inner nets of its common-mode check, --pair P,N")
        return Setup(values.order, values.design_code, values.top)
    return Setup(values.order, values.design_code, values.top, [OUTPUTS] + values.pairs)


def main(argv=()):
    try:
        setup = options(argv)
        env = environment()
        workdir = Path(env["SIGNOFF_DIR"]).resolve()
        includes(env, setup.top)
        result = search(
            lambda code, frequency: measure_tone(env, workdir, code, frequency, sys.stderr, setup),
            order=setup.order,
            design_code=setup.design_code,
        )
        print(result.reason, file=sys.stderr)
        if result.passband_db is not None:
            print(f"passband_db = {result.passband_db:.3f}")
        if result.code is not None:
            print(f"code = {result.code}")
            print(f"gain_rel_db = {result.gain_rel_db:.3f}")
            print(f"captures = {result.captures}")
        if not result.passed:
            return 1
        print(f"fc_mhz = {corner_frequency(env, workdir, result.code, setup) / 1e6:.4f}")
    except (BenchError, CaptureError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
