import math
import re
import sys
from pathlib import Path

from model import blocks
from model.bench import temperature
from trim.bench import PAIRS, BenchError, environment, run
from trim.tone import CaptureError

SHARES = "noise_shares.txt"
OPERATING = "noise_op.txt"
SPLIT = "noise_split.csv"

# device groups of one amp, by schematic name
AMP_GROUPS = {
    "pair": ["xm1", "xm2"],
    "tail": ["xm0"],
    "fixed_loads": ["xm31", "xm32"],
    "steered_loads": ["xm41", "xm42"],
    "cascodes": ["xm71", "xm72"],
    "sinks": ["xm61", "xm62", "xr61", "xr62"],
    "second_stage": ["xm51", "xm52", "xm81", "xm82"],
    "local_bias": ["xmb", "xmbp", "xmr1", "xmr2", "xmbc", "xmbc2", "xmbc3", "xms1", "xms2", "xms3", "xrs3_*"],
    "cmfb": ["xm9", "xm10", "xm111", "xm112", "xm12", "xm12c", "xm13", "xm13c", "xm14", "xm15", "xm16",
             "xm17", "xm18", "xm19", "xra", "xrb", "xrd"],
}
# resistors of the network's xres block, by unit chain
NETWORK_GROUPS = {
    "r1": ["xr1p", "xr1n"],
    "rq": ["xrqp", "xrqn"],
    "r2": ["xr2p", "xr2n"],
    "r3": ["xr3p", "xr3n"],
    "dummies": ["xdummy1", "xdummy2"],
}
BENCH_GROUPS = {"source": ["rsp", "rsn"], "pins": ["rvcm", "rref", "rd0", "rd1", "rd2", "rd3", "rd4"]}

# the sum of the shares and ngspice's own total differ by its integration of each share
TOTAL_TOLERANCE = 0.01

MOS_SHARE = re.compile(r"^onoise_total\.m\.(?P<path>[\w.]+)\.m\w+?(?P<part>\.\w+)?$")
KIT_RESISTOR_SHARE = re.compile(r"^onoise_total_r\.(?P<path>[\w.]+)\.(?P<segment>rbody|rhead)(?P<part>_thermal|_1overf)?$")
RESISTOR_SHARE = re.compile(r"^onoise_total_(?P<path>[a-z]\w*?)(?P<part>_thermal|_1overf)?$")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_shares(path):
    """Each noise source's integrated output noise from `print all` after .noise with its summary.

    Returns the total and, for each element path, its whole share and its flicker share, in volts rms.
    """
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path} does not exist")
    total = None
    whole, flicker = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("inoise"):
            continue
        match = LINE.match(line)
        if not match:
            raise CaptureError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CaptureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CaptureError(f"{path}:{number}: {name} is {value}")
        if not name.startswith("onoise_total"):
            continue
        if name == "onoise_total":
            total = value
            continue

        mos = MOS_SHARE.match(name)
        kit = KIT_RESISTOR_SHARE.match(name)
        plain = RESISTOR_SHARE.match(name)
        if mos:
            element, part = mos.group("path"), mos.group("part")
            if part is None:
                whole[element] = value
            elif part == ".1overf":
                flicker[element] = value
        elif kit:
            element, part = kit.group("path"), kit.group("part")
            if part is None:
                whole[element] = math.hypot(whole.get(element, 0.0), value)
            elif part == "_1overf":
                flicker[element] = math.hypot(flicker.get(element, 0.0), value)
        elif plain:
            element, part = plain.group("path"), plain.group("part")
            if part is None:
                whole[element] = value
            elif part == "_1overf":
                flicker[element] = value
        else:
            raise CaptureError(f"{path}:{number}: {name} is no device share")

    if total is None:
        raise CaptureError(f"{path}: no onoise_total")
    if not whole:
        raise CaptureError(f"{path}: no device shares, so the noise ran without its summary")
    summed = sum(value**2 for value in whole.values())
    if abs(summed / total**2 - 1) > TOTAL_TOLERANCE:
        raise CaptureError(
            f"{path}: the shares add up to {math.sqrt(summed) * 1e6:.3f} uVrms against a total of {total * 1e6:.3f}"
        )
    return total, whole, {element: flicker.get(element, 0.0) for element in whole}


def _matches(name, patterns):
    return any(name == pattern or (pattern.endswith("*") and name.startswith(pattern[:-1])) for pattern in patterns)


def group_of(element):
    """Group name of an element path such as xdut.xa1.xm31, or None where the name is not known."""
    parts = element.lower().split(".")
    if len(parts) == 1:
        for group, names in BENCH_GROUPS.items():
            if _matches(parts[0], names):
                return group
        return None
    if parts[0] != "xdut":
        return None
    if parts[1] in ("xa1", "xa2") and len(parts) == 3:
        for group, names in AMP_GROUPS.items():
            if _matches(parts[2], names):
                return f"a{parts[1][-1]}_{group}"
        return f"a{parts[1][-1]}_other"
    if parts[1] == "xbias":
        return "bias_tree"
    if parts[1] == "xnet":
        if parts[2] == "xres" and len(parts) == 4:
            chain = re.sub(r"_\d+$", "", parts[3])
            for group, names in NETWORK_GROUPS.items():
                if chain in names:
                    return group
            return None
        if parts[2].startswith("xc") and len(parts) == 4:
            return "switches"
    return None


def split(whole, flicker):
    """Output noise by group, in volts rms, the shares added in power.

    Gives each group's whole and flicker figure, and the sums a1, a2, network (resistors and
    switches, as the model groups them) and total. Fails on an element of no known group.
    """
    power, flicker_power = {}, {}
    unknown = []
    for element, value in whole.items():
        group = group_of(element)
        if group is None:
            unknown.append(element)
            continue
        power[group] = power.get(group, 0.0) + value**2
        flicker_power[group] = flicker_power.get(group, 0.0) + flicker[element] ** 2
    if unknown:
        raise CaptureError(f"noise shares of no known group: {', '.join(sorted(unknown))}")

    sums = {
        "a1": [group for group in power if group.startswith("a1_")],
        "a2": [group for group in power if group.startswith("a2_")],
        "network": [group for group in power if group in NETWORK_GROUPS or group == "switches"],
        "total": list(power),
    }
    figures = {}
    for name, members in sums.items():
        figures[name] = math.sqrt(sum(power[group] for group in members))
    for group in sorted(power):
        figures[group] = math.sqrt(power[group])
        figures[f"{group}_flicker"] = math.sqrt(flicker_power[group])
    return figures


def deck(env, code):
    lines = [f"* noise split of the transistor filter, trim code {code}"]
    lines += blocks._includes(env, blocks.CODE, blocks.SUPPLIES, blocks.NETWORK, blocks.FILTER)
    lines += [
        "vinp srcp vcmsrc dc 0 ac 0.5",
        "vinn srcn vcmsrc dc 0 ac 0.5 180",
        "xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter",
    ]
    control = [
        "op",
        f"wrdata {OPERATING} v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)",
        f"noise v(outp,outn) vinp {blocks.FILTER_NOISE_GRID.command()} 1",
        f"print all > {SHARES}",
    ]
    lines += blocks._control(control)
    return "\n".join(lines) + "\n"


def write_split(path, figures):
    lines = ["group,uvrms,flicker_uvrms"]
    for name, value in figures.items():
        if name.endswith("_flicker"):
            continue
        flicker = figures.get(f"{name}_flicker")
        lines.append(f"{name},{value * 1e6:.4f},{'' if flicker is None else f'{flicker * 1e6:.4f}'}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        env = environment()
        temperature_c = temperature()
        workdir = Path(env["SIGNOFF_DIR"]).resolve()
        code = blocks.trim_code(env, workdir)
        run(workdir, "split", deck(env, code), [OPERATING, SHARES])
        blocks.check_operating_point(workdir / OPERATING, PAIRS)
        total, whole, flicker = read_shares(workdir / SHARES)
        figures = split(whole, flicker)
    except (BenchError, CaptureError, ValueError) as error:
        print(f"noise split: {error}", file=sys.stderr)
        return 1

    write_split(workdir / SPLIT, figures)
    print(f"code = {code}")
    print(f"temperature_c = {temperature_c:g}")
    print(f"out_uvrms = {total * 1e6:.6g}")
    for name, value in figures.items():
        print(f"{name}_uvrms = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
