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


def block_units(text):
    units = {}
    for name, index, width, length in re.findall(r"^(xr\w+)_(\d+) .*res_high_po w=(\S+) l=(\S+)", text, re.M):
        units.setdefault(name, {})[int(index)] = (width, length)
    return {name: [found[index] for index in sorted(found)] for name, found in units.items()}


def bench_chains(text):
    chains = {}
    for name, body in re.findall(r"^\.subckt chain_(\w+) a b\n(.*?)^\.ends", text, re.M | re.S):
        chains[name] = re.findall(r"^xu\d+ .*res_high_po w=(\S+) l=(\S+)", body, re.M)
    return chains


def test_integrator_resistors_follow_the_block():
    block = block_units((ROOT / "spice/resistors.spice").read_text())
    deck = (ROOT / "benches/integrator.sp").read_text()
    chains = bench_chains(deck)
    assert set(chains) == {"r2", "rq", "r3"}
    for name, lengths in chains.items():
        for half in "pn":
            assert lengths == block[f"x{name}{half}"], f"chain_{name} in the integrator bench differs from the block"
    instances = dict(re.findall(r"^(xr\w+) \S+ \S+ chain_(\w+)$", deck, re.M))
    assert instances == {f"x{name}{half}": name for name in chains for half in "pn"}


def test_chain_reader_sees_a_changed_unit():
    deck = (ROOT / "benches/integrator.sp").read_text()
    changed = deck.replace("xu2 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=23.76", "xu2 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=23.77", 1)
    assert changed != deck
    assert bench_chains(changed)["r2"] != bench_chains(deck)["r2"]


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


def instances(text):
    lines = (line.split() for line in text.splitlines())
    return {fields[0]: fields[1:] for fields in lines if fields and fields[0].startswith("x")}


def test_fourth_order_loop_bench_rebuilds_the_top():
    source = (ROOT / "spice/filter4.spice").read_text()
    body = re.search(r"^\.subckt filter4 .*?\n(.*?)^\.ends", source, re.M | re.S)
    assert body, "no filter4 in spice/filter4.spice"
    top = {name: ["0" if node == "vss" else node for node in nodes] for name, nodes in instances(body.group(1)).items()}
    deck = instances((ROOT / "benches/loop4.sp").read_text())
    assert set(deck) == set(top)

    # the deck cuts each amp's outputs from its sense pins, which stay on the filter's nets
    for name, nodes in deck.items():
        if nodes[-1] == "amp":
            nodes = nodes[:2] + nodes[4:6] + nodes[4:]
        assert nodes == top[name], f"{name} in the loop bench differs from spice/filter4.spice"
