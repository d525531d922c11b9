import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 100e3
HALF_POWER = 1 / math.sqrt(2)

NODES = ["inp", "inn", "s1p", "s1n", "o1p", "o1n", "s2p", "s2n", "outp", "outn"]
INDEX = {name: number for number, name in enumerate(NODES)}


@dataclass(frozen=True)
class Bank:
    """One capacitor bank at one code: the switched capacitance from sum to out with the
    switch resistance in series, and the parasitic capacitance of each side to ground."""

    capacitance: float
    resistance: float = 0.0
    sum_shunt: float = 0.0
    out_shunt: float = 0.0

    def admittance(self, s):
        return s * self.capacitance / (1 + s * self.capacitance * self.resistance)

    @classmethod
    def from_admittances(cls, frequency, y11, y12, y22):
        omega = 2 * math.pi * float(frequency)
        values = [complex(y) for y in (y11, y12, y22)]
        if not all(math.isfinite(y.real) and math.isfinite(y.imag) for y in values) or omega <= 0:
            raise ValueError(f"bank admittances at {frequency} Hz are not finite")
        y11, y12, y22 = values
        if y12 == 0:
            raise ValueError("bank passes no current from out to sum")

        # series branch r + 1/(j w c)
        branch = -1 / y12
        if branch.imag >= 0:
            raise ValueError(f"bank branch impedance {branch:.4g} is not capacitive")
        return cls(
            capacitance=-1 / (omega * branch.imag),
            resistance=branch.real,
            sum_shunt=(y11 + y12).imag / omega,
            out_shunt=(y22 + y12).imag / omega,
        )


@dataclass(frozen=True)
class Passives:
    """Kit resistors at the corner; r1 is the resistor alone, the source adds its own."""

    r1: float
    rq: float
    r2: float
    r3: float
    source: float = 1e3
    load: float = 2e-12

    def __post_init__(self):
        for name in ("r1", "rq", "r2", "r3", "source"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"resistor {name} is {value}, not a positive resistance")


def _elements(passives, bank1, bank2, ota1, ota2, s):
    """Two-terminal admittances of the biquad, as spice/network.spice wires them (b None is ground)."""
    conductance = {name: 1 / getattr(passives, name) for name in ("r1", "rq", "r2", "r3", "source")}
    elements = []

    # source resistance, the emf side is ground for the matrix
    elements += [("source", "inp", None, conductance["source"]), ("source", "inn", None, conductance["source"])]

    # lossy integrator
    elements += [("r1", "inp", "s1p", conductance["r1"]), ("r1", "inn", "s1n", conductance["r1"])]
    elements += [("rq", "o1n", "s1p", conductance["rq"]), ("rq", "o1p", "s1n", conductance["rq"])]
    elements += _bank_elements(bank1, "s1p", "o1n", s) + _bank_elements(bank1, "s1n", "o1p", s)

    # integrator
    elements += [("r2", "o1n", "s2n", conductance["r2"]), ("r2", "o1p", "s2p", conductance["r2"])]
    elements += _bank_elements(bank2, "s2n", "outp", s) + _bank_elements(bank2, "s2p", "outn", s)

    # feedback, wires crossed
    elements += [("r3", "outn", "s1p", conductance["r3"]), ("r3", "outp", "s1n", conductance["r3"])]

    # output load and amp inputs
    elements += [("load", "outp", None, s * passives.load), ("load", "outn", None, s * passives.load)]
    for node in ("s1p", "s1n"):
        elements.append(("input", node, None, s * ota1.input_capacitance))
    for node in ("s2p", "s2n"):
        elements.append(("input", node, None, s * ota2.input_capacitance))
    return elements


def _bank_elements(bank, sum_node, out_node, s):
    return [
        ("switch", sum_node, out_node, bank.admittance(s)),
        ("shunt", sum_node, None, s * bank.sum_shunt),
        ("shunt", out_node, None, s * bank.out_shunt),
    ]


def _matrix(elements, ota1, ota2, frequency):
    """Nodal matrix with each amp output row replaced by the amp's own equation.

    The amps were measured with their filter load attached and its far ends grounded, so
    v_out = A v_in / 2 + Z (sum of y_k v_k + j), with the sum over that load's far nodes and j
    any current injected at the output. Z times the output row's off-diagonal terms gives
    exactly that sum."""
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for _, a, b, y in elements:
        i = INDEX[a]
        matrix[i, i] += y
        if b is not None:
            j = INDEX[b]
            matrix[j, j] += y
            matrix[i, j] -= y
            matrix[j, i] -= y

    rows = {}
    for ota, inputs, outputs in ((ota1, ("s1p", "s1n"), ("o1p", "o1n")), (ota2, ("s2p", "s2n"), ("outp", "outn"))):
        half_gain = ota.gain_at(frequency) / 2
        impedance = ota.output_impedance_at(frequency)
        for output, sign in zip(outputs, (1, -1)):
            i = INDEX[output]
            row = impedance * matrix[i]
            row[i] = 1
            row[INDEX[inputs[0]]] -= sign * half_gain
            row[INDEX[inputs[1]]] += sign * half_gain
            rows[output] = (row, impedance, sign * half_gain)
    for output, (row, _, _) in rows.items():
        matrix[INDEX[output]] = row
    return matrix, rows


def _solve(passives, bank1, bank2, ota1, ota2, frequency, currents, amp_noise=()):
    """Differential output for unit sources: currents is a list of (node_a, node_b, scale)
    injected from b into a, amp_noise a list of (ota, scale) input-referred voltages.
    Returns one complex transfer for each source."""
    s = 2j * math.pi * frequency
    elements = _elements(passives, bank1, bank2, ota1, ota2, s)
    matrix, rows = _matrix(elements, ota1, ota2, frequency)
    sources = len(currents) + len(amp_noise)
    rhs = np.zeros((len(NODES), sources), dtype=complex)
    for column, (a, b, scale) in enumerate(currents):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            impedance = rows[node][1] if node in rows else 1
            rhs[INDEX[node], column] += sign * scale * impedance
    for column, (ota, scale) in enumerate(amp_noise, start=len(currents)):
        outputs = ("o1p", "o1n") if ota == 1 else ("outp", "outn")
        for output in outputs:
            rhs[INDEX[output], column] += rows[output][2] * scale
    voltages = np.linalg.solve(matrix, rhs)
    return voltages[INDEX["outp"]] - voltages[INDEX["outn"]]


def response(frequency, passives, bank1, bank2, ota1, ota2):
    """v(outp, outn) over the differential source emf."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    drive = [("inp", "inn", 0.5 / passives.source)]
    return np.array([_solve(passives, bank1, bank2, ota1, ota2, f, drive)[0] for f in frequency])


def corner_hz(passives, bank1, bank2, ota1, ota2, low=300e3, high=20e6):
    """-3 dB point relative to the gain at 100 kHz."""
    reference = abs(response(REFERENCE_HZ, passives, bank1, bank2, ota1, ota2)[0])

    def relative(frequency):
        return abs(response(frequency, passives, bank1, bank2, ota1, ota2)[0]) / reference - HALF_POWER

    grid = np.logspace(math.log10(low), math.log10(high), 200)
    values = [relative(f) for f in grid]
    below = [k for k, value in enumerate(values) if value <= 0]
    if not below or below[0] == 0:
        raise ValueError(f"model response does not cross -3 dB between {low:g} and {high:g} Hz")

    # bisection in log frequency
    lower, upper = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = (lower + upper) / 2
        if relative(math.exp(middle)) > 0:
            lower = middle
        else:
            upper = middle
    return math.exp((lower + upper) / 2)


def output_noise(frequency, passives, bank1, bank2, ota1, ota2, temperature_c):
    """Differential output noise density (V^2/Hz) of each group of sources."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    parts = {"resistors": [], "ota1": [], "ota2": [], "source": []}
    for f in frequency:
        s = 2j * math.pi * f
        currents, groups = [], []

        # each resistor and switch channel as a current between its nodes, 4kT Re(y)
        for group, a, b, y in _elements(passives, bank1, bank2, ota1, ota2, s):
            if group in ("r1", "rq", "r2", "r3", "switch", "source") and y.real > 0:
                currents.append((a, b, math.sqrt(kt4 * y.real)))
                groups.append("source" if group == "source" else "resistors")

        amps = [(1, ota1.input_noise_at(f)), (2, ota2.input_noise_at(f))]
        transfers = _solve(passives, bank1, bank2, ota1, ota2, f, currents, amps)
        totals = dict.fromkeys(parts, 0.0)
        for group, transfer in zip(groups + ["ota1", "ota2"], transfers):
            totals[group] += abs(transfer) ** 2
        for group in parts:
            parts[group].append(totals[group])
    return {group: np.array(values) for group, values in parts.items()}


def integrated_rms(frequency, psd):
    """Root of the integral of a density, each interval taken as a power law as .noise does."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("noise density and its frequencies do not match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("noise density is not a positive sweep")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], psd[:-1], psd[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)
