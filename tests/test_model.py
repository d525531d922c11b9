import math

import numpy as np
import pytest

from model.filter import BOLTZMANN, Bank, Passives, corner_hz, integrated_rms, output_noise, response
from model.ota import Ota, fit_gain, folded_cascode_gain

# unequal values, so a capacitor off by 2 or r2 and r3 exchanged shows
PASSIVES = Passives(r1=15.0e3, rq=12.0e3, r2=14.0e3, r3=19.0e3)
C1, C2 = 5.1e-12, 4.3e-12
IDEAL = Ota(gain=1e9, zero=None, poles=())


def denominator(h, frequency, dc):
    """1 - (w/w0)^2 + j w/(w0 q) from a second-order low-pass response."""
    d = dc / h
    omega = 2 * math.pi * frequency
    w0 = omega / math.sqrt(1 - d.real)
    return w0, w0 * d.imag / omega


@pytest.mark.parametrize("frequency", [0.5e6, 1.3e6, 3.1e6])
def test_ideal_otas_give_w0_and_q(frequency):
    h = response([10.0, frequency], PASSIVES, Bank(C1), Bank(C2), IDEAL, IDEAL)
    r1 = PASSIVES.r1 + PASSIVES.source
    dc = PASSIVES.r3 / r1
    assert h[0].real == pytest.approx(dc, rel=1e-6)

    w0, inverse_q = denominator(h[1], frequency, dc)
    assert w0 == pytest.approx(1 / math.sqrt(PASSIVES.r2 * PASSIVES.r3 * C1 * C2), rel=1e-6)
    assert 1 / inverse_q == pytest.approx(PASSIVES.rq * math.sqrt(C1 / C2) / math.sqrt(PASSIVES.r2 * PASSIVES.r3), rel=1e-6)


def test_ideal_butterworth_corner():
    c = 9.4e-12
    r = 8.47e3
    passives = Passives(r1=r - 1e3, rq=r / math.sqrt(2), r2=r, r3=r)
    # the 100 kHz reference sits 3e-6 below dc on a butterworth
    assert corner_hz(passives, Bank(c), Bank(c), IDEAL, IDEAL) == pytest.approx(1 / (2 * math.pi * r * c), rel=1e-5)


def hand_response(frequency, gain):
    """Half circuit with both amps a voltage gain -A(s) and nothing else, solved by hand:
    g1 v = g3 u2 + (gq + s c1 + gsum/A)(s c2 (1 + 1/A) + g2/A) u2 / g2."""
    s = 2j * math.pi * frequency
    a = gain(frequency)
    g1 = 1 / (PASSIVES.r1 + PASSIVES.source)
    gq, g2, g3 = 1 / PASSIVES.rq, 1 / PASSIVES.r2, 1 / PASSIVES.r3
    gsum = g1 + gq + g3 + s * C1
    return g1 / (g3 + (gq + s * C1 + gsum / a) * (s * C2 * (1 + 1 / a) + g2 / a) / g2)


def test_pole_and_zero_shift_the_corner():
    ota = Ota(gain=800.0, zero=-2 * math.pi * 300e6, poles=(-2 * math.pi * 90e3, -2 * math.pi * 150e6))
    ideal = corner_hz(PASSIVES, Bank(C1), Bank(C2), IDEAL, IDEAL)
    shifted = corner_hz(PASSIVES, Bank(C1), Bank(C2), ota, ota)

    reference = abs(hand_response(100e3, ota.gain_at))
    grid = np.logspace(5.5, 7.3, 40001)
    magnitude = np.abs(hand_response(grid, ota.gain_at)) / reference
    expected = grid[np.nonzero(magnitude <= 1 / math.sqrt(2))[0][0]]
    assert shifted == pytest.approx(expected, rel=2e-4)
    assert abs(shifted / ideal - 1) > 0.005


def synthetic(frequency, gain, zero, poles):
    s = 2j * math.pi * frequency
    h = gain * (1 - s / zero)
    for pole in poles:
        h = h / (1 - s / pole)
    return h


FREQUENCY = np.logspace(3, math.log10(5e9), 141)


@pytest.mark.parametrize("order", [(0, 1, 2), (0, 2, 1), (2, 1, 0)])
def test_fit_recovers_gain_poles_and_zero(order):
    poles = [-2 * math.pi * 40e3, -2 * math.pi * 250e6, -2 * math.pi * 1.6e9]
    zero = -2 * math.pi * 700e6
    h = synthetic(FREQUENCY, 2500.0, zero, [poles[k] for k in order])
    gain, fitted_zero, fitted_poles = fit_gain(FREQUENCY, h)
    assert gain == pytest.approx(2500.0, rel=1e-6)
    assert fitted_zero.real == pytest.approx(zero, rel=1e-5)
    for fitted, pole in zip(fitted_poles, poles):
        assert fitted.real == pytest.approx(pole, rel=1e-5)
        assert abs(fitted.imag) < 1e-6 * abs(pole)


def test_fit_complex_pair():
    pair = 2 * math.pi * 300e6 * np.exp(1j * np.array([0.75, -0.75]) * math.pi)
    poles = [-2 * math.pi * 30e3, *pair]
    h = synthetic(FREQUENCY, 900.0, -2 * math.pi * 2e9, poles)
    _, _, fitted = fit_gain(FREQUENCY, h)
    assert abs(fitted[0] - poles[0]) < 1e-5 * abs(poles[0])
    assert sorted(abs(p - q) for p in fitted[1:] for q in pair)[:2] == pytest.approx([0, 0], abs=1e-5 * abs(pair[0]))


def runs(frequency=FREQUENCY):
    poles = (-2 * math.pi * 40e3, -2 * math.pi * 250e6, -2 * math.pi * 1.6e9)
    gain = synthetic(frequency, 2500.0, -2 * math.pi * 700e6, poles)
    s = 2j * math.pi * frequency
    admittance = s * 0.6e-12
    impedance = (80e3 + s * 150.0 / abs(poles[0])) / (1 + s / abs(poles[0]))
    noise_frequency = np.logspace(3, 7, 41)
    output_noise = 10e-9 * np.abs(synthetic(noise_frequency, 2500.0, -2 * math.pi * 700e6, poles))
    return frequency, gain, admittance, impedance, noise_frequency, output_noise


def test_ota_from_runs():
    ota = Ota.from_runs(*runs())
    assert ota.gain == pytest.approx(2500.0, rel=1e-6)
    assert abs(ota.poles[0]) == pytest.approx(2 * math.pi * 40e3, rel=1e-5)
    assert ota.input_capacitance == pytest.approx(0.6e-12, rel=1e-6)
    assert ota.output_resistance == pytest.approx(80e3, rel=1e-3)
    assert ota.output_resistance_high == pytest.approx(150.0, rel=1e-3)
    assert ota.input_noise_at([1e4, 2e6]) == pytest.approx([10e-9, 10e-9], rel=1e-3)


def test_ota_from_runs_falls_back_to_two_poles():
    # a far zero of the other sign, which three poles can only meet with one in the right half plane
    poles = (-2 * math.pi * 35e3, -2 * math.pi * 330e6)
    frequency = FREQUENCY
    s = 2j * math.pi * frequency
    gain = synthetic(frequency, 1900.0, 2 * math.pi * 430e6, poles) * (1 + s / (2 * math.pi * 3e9))
    band = frequency <= 200e6
    with pytest.raises(ValueError, match="right half plane"):
        fit_gain(frequency[band], gain[band], poles=3)

    noise_frequency = np.logspace(3, 7, 41)
    ota = Ota.from_runs(frequency, gain, s * 0.6e-12, np.full_like(s, 50e3), noise_frequency, np.full(41, 1e-6))
    assert len(ota.poles) == 2
    assert ota.gain == pytest.approx(1900.0, rel=1e-4)
    assert abs(ota.poles[0]) == pytest.approx(2 * math.pi * 35e3, rel=1e-3)
    assert abs(ota.poles[1]) == pytest.approx(2 * math.pi * 330e6, rel=0.1)
    assert np.max(np.abs(ota.gain_at(frequency[band]) / gain[band] - 1)) < 0.01


@pytest.mark.parametrize("damage", ["empty", "nan", "short", "inverted", "unsorted", "zero_noise"])
def test_ota_from_bad_runs(damage):
    frequency, gain, admittance, impedance, noise_frequency, output_noise = runs()
    if damage == "empty":
        frequency, gain = np.array([]), np.array([])
    elif damage == "nan":
        gain = gain.copy()
        gain[30] = np.nan
    elif damage == "short":
        gain = gain[:-1]
    elif damage == "inverted":
        gain = -gain
    elif damage == "unsorted":
        frequency = frequency[::-1].copy()
    elif damage == "zero_noise":
        output_noise = output_noise * 0
    with pytest.raises(ValueError):
        Ota.from_runs(frequency, gain, admittance, impedance, noise_frequency, output_noise)


def test_fit_rejects_garbage():
    rng = np.random.default_rng(7)
    h = 1000 * np.exp(1j * rng.uniform(-3, 3, FREQUENCY.size)) * rng.uniform(0.01, 1, FREQUENCY.size)
    with pytest.raises(ValueError):
        fit_gain(FREQUENCY, h)


def test_folded_cascode_approximations():
    values = dict(gm1=0.6e-3, gm5=3e-3, gm7=4e-3, ro7=100e3, roa=150e3, rob=60e3, rl=40e3,
                  ca=0.25e-12, cb=0.2e-12, cc=1.8e-12, cl=6e-12)
    v = values
    gain, zeros, poles = folded_cascode_gain(**values)
    assert gain == pytest.approx(v["gm1"] * v["gm5"] * v["roa"] * v["rl"], rel=0.05)

    # (56) and (57), a pair of zeros either side of the origin
    magnitude = math.sqrt(v["gm7"] * v["gm5"] / (v["ca"] * v["cc"]))
    assert zeros[0].real == pytest.approx(-magnitude, rel=0.05)
    assert zeros[1].real == pytest.approx(magnitude, rel=0.05)
    assert abs(zeros[1]) < abs(zeros[0])

    # (28), and (58) for a complex pair
    assert poles[0].real == pytest.approx(-1 / (v["gm5"] * v["rl"] * v["roa"] * v["cc"]), rel=0.05)
    assert poles[1].imag != 0
    assert abs(poles[1]) == pytest.approx(math.sqrt(v["gm7"] * v["gm5"] / (v["ca"] * v["cl"])), rel=0.2)


def test_bank_from_admittances():
    frequency = 2e6
    s = 2j * math.pi * frequency
    bank = Bank(capacitance=4.7e-12, resistance=120.0, sum_shunt=80e-15, out_shunt=0.3e-12)
    series = bank.admittance(s)
    y11, y12, y22 = series + s * bank.sum_shunt, -series, series + s * bank.out_shunt
    measured = Bank.from_admittances(frequency, y11, y12, y22)
    assert measured.capacitance == pytest.approx(4.7e-12, rel=1e-9)
    assert measured.resistance == pytest.approx(120.0, rel=1e-6)
    assert measured.sum_shunt == pytest.approx(80e-15, rel=1e-6)
    assert measured.out_shunt == pytest.approx(0.3e-12, rel=1e-6)


@pytest.mark.parametrize("y12", [0, float("nan"), 1e-6j])
def test_bank_bad_admittances(y12):
    with pytest.raises(ValueError):
        Bank.from_admittances(2e6, 1e-5j, y12, 1e-5j)


def test_integrated_rms_known_densities():
    frequency = np.logspace(4, math.log10(2e6), 116)
    assert integrated_rms(frequency, np.full_like(frequency, 1e-16)) == pytest.approx(math.sqrt(1e-16 * (2e6 - 1e4)), rel=1e-9)
    assert integrated_rms(frequency, 1e-12 / frequency) == pytest.approx(math.sqrt(1e-12 * math.log(200)), rel=1e-9)
    with pytest.raises(ValueError):
        integrated_rms(frequency, np.full(3, 1e-16))
    with pytest.raises(ValueError):
        integrated_rms(frequency, np.full_like(frequency, np.nan))


def test_resistor_noise_at_low_frequency():
    temperature = 85.0
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    p = PASSIVES
    r1 = p.r1 + p.source
    parts = output_noise([10.0], p, Bank(C1), Bank(C2), IDEAL, IDEAL, temperature)

    # any current into s1 reaches the output through r3, one into s2 through r2 r3 / rq, both sides
    expected_source = 2 * p.r3**2 * kt4 * p.source / r1**2
    expected_resistors = 2 * (p.r3**2 * kt4 * (p.r1 / r1**2 + 1 / p.rq + 1 / p.r3) + (p.r2 * p.r3 / p.rq) ** 2 * kt4 / p.r2)
    assert parts["source"][0] == pytest.approx(expected_source, rel=1e-4)
    assert parts["resistors"][0] == pytest.approx(expected_resistors, rel=1e-4)
    assert parts["ota1"][0] == 0 and parts["ota2"][0] == 0


def test_ota_noise_at_low_frequency():
    density = 12e-9
    noisy = Ota(gain=1e9, zero=None, poles=(), noise_frequency=np.array([1.0, 1e8]), noise_density=np.array([density, density]))
    p = PASSIVES
    parts = output_noise([10.0], p, Bank(C1), Bank(C2), noisy, IDEAL, 27.0)
    gain = 1 + p.r3 / (p.r1 + p.source) + p.r3 / p.rq
    assert parts["ota1"][0] == pytest.approx((density * gain) ** 2, rel=1e-4)
