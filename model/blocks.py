import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trim.bench import PAIRS, BenchError, bits, corner_from_response, run
from trim.tone import CaptureError, check_common_mode, common_mode_errors, read_table

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "spice/network.spice"
RESISTOR_BLOCK = ROOT / "spice/resistors.spice"
FILTER = ROOT / "spice/filter.spice"
CODE = ROOT / "benches/code.spice"
SUPPLIES = ROOT / "benches/supplies.spice"

VCM = 0.9
CODES = 32
RESISTORS = {"r1": "xr1p", "rq": "xrqp", "r2": "xr2p", "r3": "xr3p"}
RESISTOR_HALF_SPAN = 0.01
IREF = 10e-6
LOAD = 2e-12
FILTER_CODES = (0, 12, 31)
CM_LIMIT = 0.02


@dataclass(frozen=True)
class Grid:
    analysis: str
    kind: str
    points: int
    start: float
    stop: float

    def command(self):
        return f"{self.kind} {self.points} {self.start:g} {self.stop:g}"

    def frequencies(self):
        if self.kind == "lin":
            return np.linspace(self.start, self.stop, self.points)

        # ngspice 45 spreads an ac decade sweep evenly in log onto the stop frequency, while
        # .noise keeps the exact decade step and ends at the last point below the stop
        steps = math.floor(self.points * math.log10(self.stop / self.start) + 1e-9)
        if self.analysis == "ac":
            return np.geomspace(self.start, self.stop, steps + 1)
        return self.start * 10 ** (np.arange(steps + 1) / self.points)


BANK_GRID = Grid("ac", "lin", 5, 1e6, 5e6)
AMP_GRID = Grid("ac", "dec", 20, 1e3, 5e9)
AMP_NOISE_GRID = Grid("noise", "dec", 20, 1e3, 10e6)
FILTER_GRID = Grid("ac", "dec", 200, 100e3, 20e6)
FILTER_NOISE_GRID = Grid("noise", "dec", 50, 10e3, 2e6)


@dataclass
class AmpRun:
    frequency: np.ndarray
    gain: np.ndarray
    input_admittance: np.ndarray
    output_impedance: np.ndarray
    noise_frequency: np.ndarray
    output_noise: np.ndarray


@dataclass
class FilterRun:
    code: int
    frequency: np.ndarray
    responses: dict
    corners: dict
    noise_frequency: np.ndarray
    output_noise: np.ndarray
    noise_total: float


# file readers


def _columns(path, wanted):
    names, data = read_table(path)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise CaptureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: holds non-finite values")
    return names, data


def read_values(path, wanted):
    names, data = _columns(path, wanted)
    if data.shape[0] != 1:
        raise CaptureError(f"{path}: expected one operating point, got {data.shape[0]} rows")
    return {name: float(data[0, names.index(name)]) for name in wanted}


def _check_grid(path, frequency, grid):
    expected = grid.frequencies()
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-6, atol=0):
        raise CaptureError(
            f"{path}: frequencies are not the sweep {grid.command()} "
            f"({frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz)"
        )


def read_complex(path, wanted, grid):
    # wrdata writes each complex vector as a real and an imaginary column under one name
    names, data = _columns(path, ["frequency"])
    expected = ["frequency"] + [name for name in wanted for _ in range(2)]
    if names != expected:
        raise CaptureError(f"{path}: expected columns {', '.join(expected)}, got {', '.join(names)}")
    frequency = data[:, 0]
    _check_grid(path, frequency, grid)
    values = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(wanted)}
    return frequency, values


def read_real(path, name, grid):
    names, data = _columns(path, ["frequency"])
    if names != ["frequency", name]:
        raise CaptureError(f"{path}: expected columns frequency, {name}, got {', '.join(names)}")
    frequency = data[:, 0]
    _check_grid(path, frequency, grid)
    return frequency, data[:, 1]


def read_noise(path, grid):
    frequency, density = read_real(path, "onoise_spectrum", grid)
    if np.any(density <= 0):
        raise CaptureError(f"{path}: noise density is not positive everywhere")
    return frequency, density


def read_bank(path):
    frequency, values = read_complex(path, ["y11", "y12", "y22"], BANK_GRID)
    y11, y12, y22 = values["y11"], values["y12"], values["y22"]
    if np.any(y12.imag >= 0) or np.any(y11.imag <= 0) or np.any(y22.imag <= 0):
        raise CaptureError(f"{path}: admittances are not those of a capacitor between sum and out")
    return frequency, y11, y12, y22


def check_operating_point(path, pairs):
    names, data = read_table(path)
    errors = common_mode_errors(names, data, pairs, 0, 0, VCM)
    try:
        check_common_mode(errors, CM_LIMIT)
    except CaptureError as error:
        raise CaptureError(f"{path}: {error}") from None
    return errors


# decks


def _includes(env, *extra):
    paths = [Path(env[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")] + list(extra)
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    return [f".include {path}" for path in paths]


def _control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def network_resistors(path=RESISTOR_BLOCK):
    """Model, width, unit length and unit count of r1, rq, r2 and r3, from the p half of the block."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        unit = re.match(r"^(x\w+)_(\d+)$", fields[0].lower()) if fields else None
        if not unit or unit.group(1) not in RESISTORS.values():
            continue
        if len(fields) < 5:
            raise BenchError(f"{path}: cannot read the resistor line {line.strip()!r}")
        parameters = dict(re.findall(r"(\w+)=([^\s]+)", " ".join(fields[5:])))
        try:
            size = (fields[4], float(parameters["w"]), float(parameters["l"]))
        except (KeyError, ValueError):
            raise BenchError(f"{path}: no numeric w and l on {fields[0]}") from None
        found.setdefault(unit.group(1), {})[int(unit.group(2))] = size
    devices = {}
    for name, instance in RESISTORS.items():
        units = found.get(instance)
        if not units:
            raise BenchError(f"{path}: no {instance}, the {name} resistor")
        if sorted(units) != list(range(len(units))):
            raise BenchError(f"{path}: the units of {instance} are not numbered 0 to {len(units) - 1}")
        if len(set(units.values())) != 1:
            raise BenchError(f"{path}: the units of {instance} differ in size")
        devices[name] = (*units[0], len(units))
    return devices


def resistor_lines(name, first, second, body, device):
    model, width, length, count = device
    nodes = [first, *(f"{name}_{index}" for index in range(1, count)), second]
    return [
        f"{name}_{index} {nodes[index]} {nodes[index + 1]} {body} {model} w={width:g} l={length:g}"
        for index in range(count)
    ]


def code_sources(code, vdd):
    lines = []
    for bit, level in enumerate(bits(code)):
        lines.append(f"vd{bit} sd{bit} 0 {vdd if level else 0:g}")
        lines.append(f"rd{bit} sd{bit} d{bit} 1k")
    return lines


def code_deck(env, output):
    lines = ["* model trim code of the corner's passives"]
    lines += _includes(env, CODE)
    lines += ["vcode code 0 {code}", "rcode code 0 1meg"]
    lines += _control(["op", "let trim_code = v(code)", f"wrdata {output} trim_code"])
    return "\n".join(lines) + "\n"


def resistor_deck(env, devices, output):
    lines = ["* model kit resistors of the network"]
    lines += _includes(env)
    lines += [f"vhigh high 0 {VCM + RESISTOR_HALF_SPAN:g}", f"vlow low 0 {VCM - RESISTOR_HALF_SPAN:g}"]
    for name, device in devices.items():
        lines += resistor_lines(f"x{name}", "high", f"m{name}", 0, device)
        lines.append(f"vm{name} m{name} low 0")
    lets = [f"let {name} = {2 * RESISTOR_HALF_SPAN:g}/i(vm{name})" for name in devices]
    lines += _control(["op", *lets, f"wrdata {output} {' '.join(devices)}"])
    return "\n".join(lines) + "\n"


def bank_output(code):
    return f"bank_code{code:02d}.txt"


def bank_deck(env, vdd):
    # one bank driven on sum and another on out, both ports at vcm, so one sweep gives all four admittances
    lines = ["* model capacitor bank admittances at every code"]
    lines += _includes(env)
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        f"vsumdrive sumdrive 0 dc {VCM} ac 1",
        f"voutquiet outquiet 0 dc {VCM} ac 0",
        f"vsumquiet sumquiet 0 dc {VCM} ac 0",
        f"voutdrive outdrive 0 dc {VCM} ac 1",
        "xsumdriven sumdrive outquiet d0 d1 d2 d3 d4 vdd 0 capbank",
        "xoutdriven sumquiet outdrive d0 d1 d2 d3 d4 vdd 0 capbank",
    ]
    lines += [f"vd{bit} d{bit} 0 0" for bit in range(5)]
    control = []
    for code in range(CODES):
        for bit, level in enumerate(bits(code)):
            control.append(f"alter vd{bit} dc = {vdd if level else 0:g}")
        control += [
            f"ac {BANK_GRID.command()}",
            "let y11 = -i(vsumdrive)",
            "let y12 = -i(vsumquiet)",
            "let y22 = -i(voutdrive)",
            f"wrdata {bank_output(code)} y11 y12 y22",
        ]
    lines += _control(control)
    return "\n".join(lines) + "\n"


def amp_lines(index, devices, loads):
    # open loop: the inputs follow their sources through 1 F, and 1 Gohm from the opposite
    # output sets their dc level, so the amp sits at its filter operating point
    inp, inn, outp, outn = f"i{index}p", f"i{index}n", f"o{index}p", f"o{index}n"
    lines = [
        f"* amp {index} in open loop",
        f"xa{index} {inp} {inn} {outp} {outn} {outp} {outn} vcm ib{index} vdd 0 amp",
        f"vdrive{index}p drive{index}p 0 dc {VCM} ac 0.5",
        f"vdrive{index}n drive{index}n 0 dc {VCM} ac 0.5 180",
        f"cdrive{index}p drive{index}p feed{index}p 1",
        f"cdrive{index}n drive{index}n feed{index}n 1",
        f"vmeter{index}p feed{index}p {inp} 0",
        f"vmeter{index}n feed{index}n {inn} 0",
        f"rdc{index}p {outn} feed{index}p 1g",
        f"rdc{index}n {outp} feed{index}n 1g",
        f"iinject{index}p 0 {outp} dc 0 ac 0",
        f"iinject{index}n {outn} 0 dc 0 ac 0",
    ]
    lines.append(f"* load of amp {index} in the filter")
    lines += loads(outp, outn, devices)
    return lines


def first_loads(outp, outn, devices):
    # in the filter the bank's sum side and the far ends of rq and r2 sit on virtual grounds
    return [
        f"xc1p quiet {outn} d0 d1 d2 d3 d4 vdd 0 capbank",
        f"xc1n quiet {outp} d0 d1 d2 d3 d4 vdd 0 capbank",
        *resistor_lines("xrqp", outn, "quiet", 0, devices["rq"]),
        *resistor_lines("xrqn", outp, "quiet", 0, devices["rq"]),
        *resistor_lines("xr2p", outn, "quiet", 0, devices["r2"]),
        *resistor_lines("xr2n", outp, "quiet", 0, devices["r2"]),
    ]


def second_loads(outp, outn, devices):
    return [
        f"xc2p quiet {outp} d0 d1 d2 d3 d4 vdd 0 capbank",
        f"xc2n quiet {outn} d0 d1 d2 d3 d4 vdd 0 capbank",
        *resistor_lines("xr3p", outn, "quiet", 0, devices["r3"]),
        *resistor_lines("xr3n", outp, "quiet", 0, devices["r3"]),
        f"cloadp {outp} 0 {LOAD:g}",
        f"cloadn {outn} 0 {LOAD:g}",
    ]


def amp_outputs():
    names = {"op": "amp_op.txt"}
    for index in (1, 2):
        names[f"drive{index}"] = f"amp{index}_drive.txt"
        names[f"inject{index}"] = f"amp{index}_inject.txt"
        names[f"noise{index}"] = f"amp{index}_noise.txt"
    return names


def amp_deck(env, code, vdd, devices):
    outputs = amp_outputs()
    lines = [f"* model amps in open loop under their filter loads, code {code}"]
    lines += _includes(env)
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        f"vcommon vcmsource 0 {VCM}",
        "rcommon vcmsource vcm 1k",
        f"vquiet quiet 0 {VCM}",
        f"ireference vdd iref {IREF:g}",
        "rreference vdd iref 100meg",
        "xbias iref ib1 ib2 vdd 0 bias",
    ]
    lines += code_sources(code, vdd)
    lines += amp_lines(1, devices, first_loads)
    lines += amp_lines(2, devices, second_loads)

    control = ["op", f"wrdata {outputs['op']} v(o1p) v(o1n) v(o2p) v(o2n)", f"ac {AMP_GRID.command()}"]
    for index in (1, 2):
        control += [
            f"let gain = (v(o{index}p) - v(o{index}n))/(v(i{index}p) - v(i{index}n))",
            f"let admittance = i(vmeter{index}p)/v(i{index}p)",
            f"wrdata {outputs[f'drive{index}']} gain admittance",
        ]
    for index in (1, 2):
        control += [
            f"alter @vdrive{index}p[acmag] = 0",
            f"alter @vdrive{index}n[acmag] = 0",
            f"alter @iinject{index}p[acmag] = 1",
            f"alter @iinject{index}n[acmag] = 1",
        ]
    control.append(f"ac {AMP_GRID.command()}")
    for index in (1, 2):
        control += [f"let impedance = (v(o{index}p) - v(o{index}n))/2", f"wrdata {outputs[f'inject{index}']} impedance"]

    # .noise leaves the total plot current, and the spectrum is the plot made just before it
    for index in (1, 2):
        control += [
            f"noise v(o{index}p,o{index}n) vdrive{index}p {AMP_NOISE_GRID.command()}",
            "setplot previous",
            f"wrdata {outputs[f'noise{index}']} onoise_spectrum",
        ]
    lines += _control(control)
    return "\n".join(lines) + "\n"


def filter_outputs(codes):
    names = {"noise": "filter_noise.txt", "total": "filter_noise_total.txt"}
    for code in codes:
        names[f"op{code}"] = f"filter_op_code{code:02d}.txt"
        names[f"ac{code}"] = f"filter_ac_code{code:02d}.txt"
    return names


def filter_deck(env, code, vdd, codes):
    # benches/code.spice sets the pins to the trim code, and later codes are altered in
    outputs = filter_outputs(codes)
    lines = [f"* model transistor filter, trim code {code}"]
    lines += _includes(env, CODE, SUPPLIES, NETWORK, FILTER)
    lines += [
        "vinp srcp vcmsrc dc 0 ac 0.5",
        "vinn srcn vcmsrc dc 0 ac 0.5 180",
        "xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter",
        "vcode code 0 {code}",
        "rcode code 0 1meg",
    ]
    operating = "v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(code)"
    # .noise runs nothing once a save list is set, so it comes first
    control = [
        "op",
        f"wrdata {outputs[f'op{code}']} {operating}",
        f"noise v(outp,outn) vinp {FILTER_NOISE_GRID.command()}",
        f"wrdata {outputs['total']} onoise_total",
        "setplot previous",
        f"wrdata {outputs['noise']} onoise_spectrum",
        "save outp outn xdut.o1p xdut.o1n code",
    ]
    for step, value in enumerate([code] + [other for other in codes if other != code]):
        if step:
            control += [f"alter vd{bit} dc = {vdd if level else 0:g}" for bit, level in enumerate(bits(value))]
            control += ["op", f"wrdata {outputs[f'op{value}']} {operating}"]
        control += [
            f"ac {FILTER_GRID.command()}",
            "let vout = v(outp) - v(outn)",
            f"wrdata {outputs[f'ac{value}']} vout",
        ]
    lines += _control(control)
    return "\n".join(lines) + "\n"


# runs


def _whole_code(value, path):
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6 or not 0 <= round(value) < CODES:
        raise CaptureError(f"{path}: code {value} is not a whole number from 0 to {CODES - 1}")
    return int(round(value))


def trim_code(env, workdir):
    output = "code_op.txt"
    run(workdir, "code", code_deck(env, output), [output])
    return _whole_code(read_values(workdir / output, ["trim_code"])["trim_code"], workdir / output)


def resistors(env, workdir, network=RESISTOR_BLOCK):
    devices = network_resistors(network)
    output = "resistors_op.txt"
    run(workdir, "resistors", resistor_deck(env, devices, output), [output])
    values = read_values(workdir / output, list(devices))
    for name, value in values.items():
        if value <= 0:
            raise CaptureError(f"{workdir / output}: {name} reads {value:g} ohm")
    return values


def bank(env, workdir):
    outputs = [bank_output(code) for code in range(CODES)]
    run(workdir, "bank", bank_deck(env, env["vdd"]), outputs)
    frequency = None
    y11, y12, y22 = [], [], []
    for output in outputs:
        frequency, first, transfer, second = read_bank(workdir / output)
        y11.append(first)
        y12.append(transfer)
        y22.append(second)
    return frequency, np.array(y11), np.array(y12), np.array(y22)


def read_amp_run(workdir, index, outputs=None):
    outputs = outputs or amp_outputs()
    drive_path = Path(workdir) / outputs[f"drive{index}"]
    frequency, drive = read_complex(drive_path, ["gain", "admittance"], AMP_GRID)
    _, inject = read_complex(Path(workdir) / outputs[f"inject{index}"], ["impedance"], AMP_GRID)
    noise_frequency, noise = read_noise(Path(workdir) / outputs[f"noise{index}"], AMP_NOISE_GRID)
    if drive["gain"][0].real <= 0:
        raise CaptureError(
            f"{drive_path}: amp {index} gain at {frequency[0]:g} Hz is {drive['gain'][0]:.4g}, not positive"
        )
    return AmpRun(frequency, drive["gain"], drive["admittance"], inject["impedance"], noise_frequency, noise)


def amps(env, workdir, code, network=RESISTOR_BLOCK):
    devices = network_resistors(network)
    outputs = amp_outputs()
    run(workdir, "amps", amp_deck(env, code, env["vdd"], devices), list(outputs.values()))

    # the filter has a second dc state with its outputs near 0 V
    check_operating_point(workdir / outputs["op"], [("o1p", "o1n"), ("o2p", "o2n")])
    return [read_amp_run(workdir, index, outputs) for index in (1, 2)]


def transistor_filter(env, workdir, code, codes=FILTER_CODES):
    codes = sorted(set(codes) | {code})
    outputs = filter_outputs(codes)
    run(workdir, "filter", filter_deck(env, code, env["vdd"], codes), list(outputs.values()))

    for value in codes:
        path = workdir / outputs[f"op{value}"]
        check_operating_point(path, PAIRS)
        pinned = _whole_code(read_values(path, ["code"])["code"], path)
        if pinned != code:
            raise CaptureError(f"{path}: the deck ran at code {pinned}, the trim code is {code}")

    responses, corners = {}, {}
    frequency = None
    for value in codes:
        path = workdir / outputs[f"ac{value}"]
        frequency, values = read_complex(path, ["vout"], FILTER_GRID)
        responses[value] = values["vout"]
        corners[value] = corner_from_response(path)

    noise_frequency, noise = read_noise(workdir / outputs["noise"], FILTER_NOISE_GRID)
    total = read_values(workdir / outputs["total"], ["onoise_total"])["onoise_total"]
    if total <= 0:
        raise CaptureError(f"{workdir / outputs['total']}: onoise_total is {total:g}")
    return FilterRun(code, frequency, responses, corners, noise_frequency, noise, total)
