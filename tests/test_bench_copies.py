import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = re.compile(r"(sky130_fd_pr__\w+)\s+((?:\w+=\S+\s*)+)")


def device_sizes(text, pattern):
    sizes = {}
    for match in re.finditer(pattern, text, re.M):
        name, line = match.group(1), match.group(2)
        found = PARAMETERS.search(line)
        assert found, f"no model and sizes in: {line}"
        sizes[name] = (found.group(1), found.group(2).split())
    return sizes


def test_replicas_follow_the_amp():
    amp = device_sizes((ROOT / "spice/amp.spice").read_text(), r"^(xm\w+)\s+(.*)$")
    deck = (ROOT / "benches/headroom.sp").read_text()
    replicas = device_sizes(deck, r"^\.subckt size(\w+) d g s b\n^xm d g s b (.*)$")
    assert len(replicas) >= 10
    for name, size in replicas.items():
        assert f"xm{name}" in amp, f"replica size{name} has no xm{name} in the amp"
        assert size == amp[f"xm{name}"], f"replica size{name} differs from xm{name} in the amp"


def resistor_lengths(text):
    return {name: length for name, length in re.findall(r"^(xr\w+) .*res_high_po w=1\.41 l=(\S+)", text, re.M)}


def test_integrator_resistors_follow_the_network():
    network = resistor_lengths((ROOT / "spice/network.spice").read_text())
    deck = resistor_lengths((ROOT / "benches/integrator.sp").read_text())
    assert set(deck) == {"xr2p", "xr2n", "xrqp", "xrqn", "xr3p", "xr3n"}
    for name, length in deck.items():
        assert length == network[name], f"{name} in the integrator bench differs from the network"


def test_integrator_capacitor_follows_the_bank():
    spec = importlib.util.spec_from_file_location("capbank", ROOT / "spice/capbank.py")
    bank = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bank)

    deck = (ROOT / "benches/integrator.sp").read_text()
    wide = re.search(r"^\.param wide = \{\((\d+)\*\((\S+) \+ edge\)\^2 \+ code\*\((\S+) \+ edge\)\^2\)/\((\S+) \+ edge\) - edge\}", deck, re.M)
    assert wide, "no area sum of the bank in the integrator bench"
    plates, fixed, unit, divisor = wide.groups()
    assert int(plates) == bank.FIXED_PLATES
    assert float(fixed) == float(divisor) == bank.FIXED_SIDE
    assert float(unit) == bank.UNIT_SIDE
    lengths = re.findall(r"^xcf[pn] .*w=\{wide\} l=(\S+)", deck, re.M)
    assert lengths and all(float(length) == bank.FIXED_SIDE for length in lengths)
