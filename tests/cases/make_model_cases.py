#!/usr/bin/env python3
"""Write the block-run files of the model bench's tests in this folder."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model.blocks import AMP_GRID, AMP_NOISE_GRID, BANK_GRID, FILTER_NOISE_GRID

# bank: 4.5 pF through 100 ohm of switch, 250 fF on sum and 120 fF on out
BANK_C = 4.5e-12
BANK_R = 100.0
SUM_SHUNT = 250e-15
OUT_SHUNT = 120e-15

# amp: 2000 with poles at 50 kHz and 400 MHz, 0.65 pF at the input, 4 kohm at the output
GAIN = 2000.0
POLES_HZ = (50e3, 400e6)
INPUT_C = 0.65e-12
OUTPUT_R = 4e3


def wrdata(name, frequency, columns):
    # ngspice's wrdata layout: a header of names, each complex vector as two columns
    names, values = ["frequency"], [frequency]
    for label, column in columns:
        if np.iscomplexobj(column):
            names += [label, label]
            values += [column.real, column.imag]
        else:
            names.append(label)
            values.append(column)
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*values)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def bank_admittances(frequency):
    s = 2j * np.pi * frequency
    branch = s * BANK_C / (1 + s * BANK_C * BANK_R)
    return branch + s * SUM_SHUNT, -branch, branch + s * OUT_SHUNT


def amp_gain(frequency):
    s = 2j * np.pi * frequency
    gain = GAIN * np.ones_like(s)
    for pole in POLES_HZ:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def main():
    frequency = BANK_GRID.frequencies()
    y11, y12, y22 = bank_admittances(frequency)
    wrdata("model_bank_good.txt", frequency, [("y11", y11), ("y12", y12), ("y22", y22)])

    frequency = AMP_GRID.frequencies()
    s = 2j * np.pi * frequency
    wrdata("model_amp1_drive.txt", frequency, [("gain", amp_gain(frequency)), ("admittance", s * INPUT_C)])
    wrdata("model_amp1_inject.txt", frequency, [("impedance", OUTPUT_R / (1 + s / (2 * np.pi * 50e3)))])
    frequency = AMP_NOISE_GRID.frequencies()
    density = 8e-9 * np.sqrt(1 + 200e3 / frequency) * np.abs(amp_gain(frequency))
    wrdata("model_amp1_noise.txt", frequency, [("onoise_spectrum", density)])

    frequency = FILTER_NOISE_GRID.frequencies()
    wrdata("model_filter_noise.txt", frequency, [("onoise_spectrum", 2.5e-7 / np.sqrt(1 + (frequency / 2e6) ** 4))])

    # operating points, with the scale column that wrdata puts first
    (HERE / "model_amp_op.txt").write_text(
        " vdd v(o1p) v(o1n) v(o2p) v(o2n)\n 1.8 0.9003 0.9003 0.8991 0.8991\n"
    )
    (HERE / "model_amp_op_dead.txt").write_text(
        " vdd v(o1p) v(o1n) v(o2p) v(o2n)\n 1.8 0.9003 0.9003 0.0412 0.0379\n"
    )
    (HERE / "model_resistors_op.txt").write_text(
        " high r1 rq r2 r3\n 0.91 15938.76 11983.24 16939.44 16939.44\n"
    )
    (HERE / "model_empty.txt").write_text("")


if __name__ == "__main__":
    main()
