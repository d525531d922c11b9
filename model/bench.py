import math
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks
from model.filter import Bank, Passives, corner_hz, integrated_rms, output_noise, response
from model.ota import Ota
from trim.bench import BenchError, environment
from trim.tone import CaptureError

BANK_HZ = 2e6
SOURCE = 1e3
REPORTED_CODES = blocks.FILTER_CODES


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_TEMP is {text!r}, not a temperature")
    return value


def corner_steps(corners):
    """Smallest and largest fall of the corner from one code to the next, in % of the lower code's."""
    corners = np.asarray(corners, dtype=float)
    if corners.ndim != 1 or corners.size < 2:
        raise ValueError(f"need the corners of at least two codes, got {corners.size}")
    if not np.all(np.isfinite(corners)) or np.any(corners <= 0):
        raise ValueError("corners are not positive frequencies")
    falls = 100 * (corners[:-1] - corners[1:]) / corners[:-1]
    return float(falls.min()), float(falls.max())


def banks_at(frequency, y11, y12, y22, at=BANK_HZ):
    matches = np.nonzero(np.isclose(frequency, at, rtol=1e-9, atol=0))[0]
    if matches.size != 1:
        raise ValueError(f"bank sweep has no point at {at / 1e6:g} MHz")
    index = matches[0]
    return [Bank.from_admittances(at, y11[code, index], y12[code, index], y22[code, index]) for code in range(len(y11))]


def relative_db(values):
    magnitude = np.abs(values)
    if magnitude[0] <= 0:
        raise ValueError("response is zero at its first frequency")
    return 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])


def write_csv(path, header, rows):
    lines = [",".join(header)]
    for row in rows:
        lines.append(",".join("" if value is None else f"{value:.9g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def ota_figures(name, ota):
    figures = {f"{name}_gain_db": 20 * math.log10(ota.gain)}
    # signed as in the s-plane, so a right-half-plane zero prints positive
    if ota.zero is not None:
        figures[f"{name}_zero_mhz"] = ota.zero.real / (2 * math.pi) / 1e6
    poles = sorted(ota.poles, key=abs)
    if len(poles) < 2:
        raise ValueError(f"{name} has {len(poles)} poles, the figures need two")
    figures[f"{name}_p1_khz"] = abs(poles[0]) / (2 * math.pi) / 1e3
    figures[f"{name}_p2_mhz"] = abs(poles[1]) / (2 * math.pi) / 1e6
    figures[f"{name}_cin_ff"] = ota.input_capacitance * 1e15
    return figures


def simulate(env, workdir, log):
    code = blocks.trim_code(env, workdir)
    print(f"trim code {code}", file=log)

    resistors = blocks.resistors(env, workdir)
    print("resistors " + ", ".join(f"{name} {value / 1e3:.3f} kohm" for name, value in resistors.items()), file=log)

    frequency, y11, y12, y22 = blocks.bank(env, workdir)
    banks = banks_at(frequency, y11, y12, y22)
    for value in REPORTED_CODES:
        bank = banks[value]
        print(
            f"bank code {value}: {bank.capacitance * 1e12:.4f} pF, {bank.resistance:.1f} ohm, "
            f"shunts {bank.sum_shunt * 1e15:.1f} fF sum, {bank.out_shunt * 1e15:.1f} fF out",
            file=log,
        )

    otas = []
    for index, run in enumerate(blocks.amps(env, workdir, code), start=1):
        try:
            otas.append(
                Ota.from_runs(run.frequency, run.gain, run.input_admittance, run.output_impedance, run.noise_frequency, run.output_noise)
            )
        except ValueError as error:
            raise ValueError(f"ota{index}: {error}") from None

    transistor = blocks.transistor_filter(env, workdir, code)
    return code, resistors, banks, otas, transistor


def model_figures(code, resistors, banks, otas, transistor, temperature_c, workdir):
    passives = Passives(source=SOURCE, **resistors)
    ota1, ota2 = otas

    model_corners = [corner_hz(passives, bank, bank, ota1, ota2) for bank in banks]
    step_min, step_max = corner_steps(model_corners)

    figures = {"code": code}
    figures["fc_mhz"] = transistor.corners[code] / 1e6
    figures["model_fc_mhz"] = model_corners[code] / 1e6
    figures["fc_error_pct"] = abs(100 * (model_corners[code] - transistor.corners[code]) / transistor.corners[code])
    for value in REPORTED_CODES:
        figures[f"fc_code{value}_mhz"] = transistor.corners[value] / 1e6
    for value in REPORTED_CODES:
        figures[f"model_fc_code{value}_mhz"] = model_corners[value] / 1e6
    figures["step_min_pct"] = step_min
    figures["step_max_pct"] = step_max

    # noise at the trim code, on the transistor run's own grid
    noise_frequency = transistor.noise_frequency
    parts = output_noise(noise_frequency, passives, banks[code], banks[code], ota1, ota2, temperature_c)
    model_psd = sum(parts.values())
    transistor_psd = transistor.output_noise**2
    figures["noise_uvrms"] = transistor.noise_total * 1e6
    figures["model_noise_uvrms"] = integrated_rms(noise_frequency, model_psd) * 1e6
    figures["model_noise_resistors_uvrms"] = integrated_rms(noise_frequency, parts["resistors"]) * 1e6
    figures["model_noise_ota_uvrms"] = integrated_rms(noise_frequency, parts["ota1"] + parts["ota2"]) * 1e6
    figures["model_noise_source_uvrms"] = integrated_rms(noise_frequency, parts["source"]) * 1e6
    figures.update(ota_figures("ota1", ota1))
    figures.update(ota_figures("ota2", ota2))

    # tables for the datasheet
    write_csv(
        workdir / "codes.csv",
        ["code", "model_fc_hz", "transistor_fc_hz"],
        [(value, model_corners[value], transistor.corners.get(value)) for value in range(blocks.CODES)],
    )
    write_csv(
        workdir / "noise.csv",
        ["frequency_hz", "transistor_v2_hz", "model_v2_hz", "resistors_v2_hz", "ota1_v2_hz", "ota2_v2_hz", "source_v2_hz"],
        zip(noise_frequency, transistor_psd, model_psd, parts["resistors"], parts["ota1"], parts["ota2"], parts["source"]),
    )
    frequency = transistor.frequency
    columns = [relative_db(transistor.responses[value]) for value in REPORTED_CODES]
    columns += [relative_db(response(frequency, passives, banks[value], banks[value], ota1, ota2)) for value in REPORTED_CODES]
    write_csv(
        workdir / "responses.csv",
        ["frequency_hz"]
        + [f"transistor_code{value}_db" for value in REPORTED_CODES]
        + [f"model_code{value}_db" for value in REPORTED_CODES],
        zip(frequency, *columns),
    )
    return figures


def main():
    try:
        env = environment()
        temperature_c = temperature()
        workdir = Path(env["SIGNOFF_DIR"]).resolve()
        code, resistors, banks, otas, transistor = simulate(env, workdir, sys.stderr)
        figures = model_figures(code, resistors, banks, otas, transistor, temperature_c, workdir)
    except (BenchError, CaptureError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
