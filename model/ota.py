import math
from dataclasses import dataclass, field

import numpy as np

CORNER_HZ = 2.0e6

# twice the highest loop crossover. above it the drawn amp has more poles and zeros than
# equation (12) holds, and the filter no longer depends on its gain
FIT_HIGHEST_HZ = 200e6


@dataclass(frozen=True)
class Ota:
    """One amp under its own load in the filter: a dc gain, one zero and three poles, in the
    s-plane (rad/s). The pair drains into node B, so the amp is the folded arrangement of
    Section II-C of "Miller Compensation Using Current Buffers in Fully Differential CMOS
    Two-Stage Operational Amplifiers", whose gain is equation (38) of Appendix B with a zero
    in each half plane. Below 200 MHz the left-half-plane zero sits among the complex pair
    p2, p3 (Fig. 9), so one zero is kept and fitted free."""

    gain: float
    zero: complex | None
    poles: tuple
    input_capacitance: float = 0.0
    output_resistance: float = 0.0
    output_resistance_high: float = 0.0
    noise_frequency: np.ndarray = field(default=None, repr=False)
    noise_density: np.ndarray = field(default=None, repr=False)

    def gain_at(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        numerator = 1 - s / self.zero if self.zero is not None else 1
        denominator = np.ones_like(s)
        for pole in self.poles:
            denominator = denominator * (1 - s / pole)
        return self.gain * numerator / denominator

    def output_impedance_at(self, frequency):
        # past the dominant pole the miller loop holds the output, so the impedance
        # falls from its dc value to the flat level that the second stage leaves
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if not self.poles:
            return np.full_like(s, self.output_resistance)
        dominant = abs(self.poles[0])
        return (self.output_resistance + s * self.output_resistance_high / dominant) / (1 + s / dominant)

    def input_noise_at(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if self.noise_frequency is None:
            return np.zeros_like(frequency)
        if frequency.min() < self.noise_frequency[0] * (1 - 1e-9) or frequency.max() > self.noise_frequency[-1] * (1 + 1e-9):
            raise ValueError(
                f"noise asked from {frequency.min():g} to {frequency.max():g} Hz, "
                f"known from {self.noise_frequency[0]:g} to {self.noise_frequency[-1]:g} Hz"
            )
        return np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density)))

    @classmethod
    def from_runs(cls, frequency, gain, input_admittance, output_impedance, noise_frequency, output_noise):
        frequency = _sweep(frequency, "amp ac")
        gain = _samples(gain, frequency, "gain")
        input_admittance = _samples(input_admittance, frequency, "input admittance")
        output_impedance = _samples(output_impedance, frequency, "output impedance")
        noise_frequency = _sweep(noise_frequency, "amp noise")
        output_noise = _samples(output_noise, noise_frequency, "output noise").real
        if gain[0].real <= 0:
            raise ValueError(f"amp gain at {frequency[0]:g} Hz is {gain[0]:.4g}, not positive")
        if np.any(output_noise <= 0):
            raise ValueError("amp output noise is not positive")
        if noise_frequency[0] < frequency[0] or noise_frequency[-1] > frequency[-1]:
            raise ValueError("amp noise sweep reaches outside its ac sweep")

        if frequency[-1] < FIT_HIGHEST_HZ:
            raise ValueError(f"amp ac sweep ends at {frequency[-1]:g} Hz, below {FIT_HIGHEST_HZ:g} Hz")
        band = frequency <= FIT_HIGHEST_HZ
        try:
            dc_gain, zero, poles = fit_gain(frequency[band], gain[band], poles=3)
        except ValueError as error:
            # with p2 and p3 real, p3 can lie so far out, as (31) has it for a large gm7,
            # that the band does not show it and the third pole lands anywhere
            try:
                dc_gain, zero, poles = fit_gain(frequency[band], gain[band], poles=2)
            except ValueError:
                raise error from None

        # input capacitance at the filter's corner
        omega = 2 * np.pi * frequency
        input_capacitance = float(np.interp(math.log(CORNER_HZ), np.log(frequency), (input_admittance / omega).imag))

        # output impedance, dc value and flat level past the dominant pole
        output_resistance = float(output_impedance[0].real)
        dominant = abs(poles[0])
        band = (omega > 10 * dominant) & (frequency < 10 * CORNER_HZ)
        if np.count_nonzero(band) < 2:
            raise ValueError("amp ac sweep has too few points past its dominant pole")
        x = 1j * omega[band] / dominant
        residual = output_impedance[band] * (1 + x) - output_resistance
        output_resistance_high = float(np.real(np.sum(np.conj(x) * residual)) / np.sum(np.abs(x) ** 2))

        magnitude = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(np.abs(gain))))
        return cls(
            gain=dc_gain,
            zero=zero,
            poles=poles,
            input_capacitance=input_capacitance,
            output_resistance=output_resistance,
            output_resistance_high=output_resistance_high,
            noise_frequency=noise_frequency,
            noise_density=output_noise / magnitude,
        )


def _sweep(frequency, what):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 8:
        raise ValueError(f"{what} sweep has {frequency.size} points")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what} frequencies are not positive and increasing")
    return frequency


def _samples(values, frequency, what):
    values = np.asarray(values, dtype=complex)
    if values.shape != frequency.shape:
        raise ValueError(f"{what} has {values.size} points, its sweep {frequency.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds non-finite values")
    return values


def fit_gain(frequency, response, poles=3, iterations=30):
    """Fit A0 (1 - s/z) / prod(1 - s/p) to a measured gain, by Sanathanan-Koerner iteration
    on the relative error. Returns the dc gain, the zero and the poles (rad/s), the poles in
    rising magnitude."""
    frequency = _sweep(frequency, "fit")
    response = _samples(response, frequency, "fit response")
    if np.any(response == 0):
        raise ValueError("fit response is zero somewhere")

    # normalise s so the powers stay within range
    reference = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    x = 2j * np.pi * frequency / reference
    weight = 1 / np.abs(response)
    denominator = np.ones_like(x)
    previous = None
    for _ in range(iterations):
        # n0 + n1 x - H (d1 x + ... + dk x^k) = H
        scale = weight / np.abs(denominator)
        columns = [np.ones_like(x), x] + [-response * x**power for power in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * scale[:, None]
        target = response * scale
        real_matrix = np.concatenate([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(real_matrix, axis=0)
        solution = np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms
        numerator = solution[:2]
        denominator_coefficients = np.concatenate([[1.0], solution[2:]])
        denominator = np.polyval(denominator_coefficients[::-1], x)
        if previous is not None and np.allclose(solution, previous, rtol=1e-12, atol=0):
            break
        previous = solution

    if numerator[0] <= 0:
        raise ValueError(f"fitted dc gain {numerator[0]:.4g} is not positive")
    roots = np.roots(denominator_coefficients[::-1]) * reference
    roots = tuple(sorted((complex(root) for root in roots), key=abs))
    if any(root.real >= 0 for root in roots):
        raise ValueError(f"fit puts a pole in the right half plane: {roots}")
    zero = complex(-numerator[0] / numerator[1] * reference) if numerator[1] != 0 else None
    fitted = numerator[0] * (1 - 2j * np.pi * frequency / zero if zero is not None else 1)
    for root in roots:
        fitted = fitted / (1 - 2j * np.pi * frequency / root)
    error = np.max(np.abs(fitted / response - 1))
    if error > 0.25:
        raise ValueError(f"fit misses the measured gain by {100 * error:.0f} % somewhere")
    return float(numerator[0]), zero, roots


def folded_cascode_gain(gm1, gm5, gm7, ro7, roa, rob, rl, ca, cb, cc, cl):
    """Exact coefficients of equations (39) to (49) of Appendix B, the half circuit in which
    the input pair drains into node B with the cascode source and Cc, as in this amp. The
    gain has a right-half-plane and a left-half-plane zero."""
    ta, tb, tl = roa * ca, rob * cb, rl * cl
    a0 = 1 + roa / (gm7 * rob * ro7) + 1 / (gm7 * rob) + 1 / (gm7 * ro7)
    a1 = (
        ta * (1 + 1 / (gm7 * rob) + 1 / (gm7 * ro7))
        + tb / (gm7 * rob) * (1 + roa / ro7)
        + tl * (1 + 1 / (gm7 * rob) + 1 / (gm7 * ro7) + roa / (gm7 * rob * ro7))
        + rl * cc * (1 + 1 / (gm7 * rob) + 1 / (gm7 * ro7) + roa / (gm7 * rob * ro7))
        + gm5 * rl * roa * cc * (1 + 1 / (gm7 * ro7) + 1 / (gm5 * gm7 * rl * roa) + 1 / (gm5 * gm7 * ro7 * rl))
    )
    a2 = (
        tb * tl * (roa / (gm7 * rob * ro7) + 1 / (gm7 * rob))
        + tb * rl * cc * (roa / (gm7 * rob * ro7) + 1 / (gm7 * rob))
        + ta * tl * (1 + 1 / (gm7 * rob) + 1 / (gm7 * ro7))
        + ta * rl * cc * (1 + 1 / (gm7 * rob) + 1 / (gm7 * ro7) + 1 / (gm7 * rl))
        + tl * roa * cc * (1 / (gm7 * ro7) + 1 / (gm7 * roa))
        + tb * ta / (gm7 * rob)
    )
    a3 = ta * (cb * tl + cb * rl * cc + tl * cc) / gm7
    g = gm1 * gm5 * roa * rl
    n0 = 1 + 1 / (gm7 * ro7)
    n1 = -(roa + ro7) * cc / (gm5 * roa * gm7 * ro7)
    n2 = -ca * cc / (gm5 * gm7)

    zeros = sorted((complex(root) for root in np.roots([n2, n1, n0])), key=lambda root: root.real)
    poles = tuple(sorted((complex(root) for root in np.roots([a3, a2, a1, a0])), key=abs))
    return g * n0 / a0, tuple(zeros), poles
