import math
import shutil
from pathlib import Path

import pytest

from model import bench, blocks
from trim.bench import BenchError
from trim.tone import CaptureError

CASES = Path(__file__).parent / "cases"
AMP_CASES = {"drive1": "model_amp1_drive.txt", "inject1": "model_amp1_inject.txt", "noise1": "model_amp1_noise.txt"}


def read_bank(path):
    return blocks.read_bank(path)


def read_drive(path):
    return blocks.read_complex(path, ["gain", "admittance"], blocks.AMP_GRID)


def read_inject(path):
    return blocks.read_complex(path, ["impedance"], blocks.AMP_GRID)


def read_amp_noise(path):
    return blocks.read_noise(path, blocks.AMP_NOISE_GRID)


def read_filter_noise(path):
    return blocks.read_noise(path, blocks.FILTER_NOISE_GRID)


def read_resistors(path):
    return blocks.read_values(path, ["r1", "rq", "r2", "r3"])


def check_amp_op(path):
    return blocks.check_operating_point(path, [("o1p", "o1n"), ("o2p", "o2n")])


READERS = [
    (read_bank, "model_bank_good.txt"),
    (read_drive, "model_amp1_drive.txt"),
    (read_inject, "model_amp1_inject.txt"),
    (read_amp_noise, "model_amp1_noise.txt"),
    (read_filter_noise, "model_filter_noise.txt"),
    (read_resistors, "model_resistors_op.txt"),
    (check_amp_op, "model_amp_op.txt"),
]
IDS = [reader.__name__ for reader, _ in READERS]


def copy(tmp_path, name):
    return Path(shutil.copy(CASES / name, tmp_path / name))


def garble(path, line, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[-1] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_good_file(reader, name):
    reader(CASES / name)


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_missing_file(tmp_path, reader, name):
    with pytest.raises(CaptureError, match="not found"):
        reader(tmp_path / name)


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_empty_file(reader, name):
    with pytest.raises(CaptureError, match="empty"):
        reader(CASES / "model_empty.txt")


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_garbled_file(tmp_path, reader, name):
    path = copy(tmp_path, name)
    garble(path, 1, "0.9x")
    with pytest.raises(CaptureError, match="not a number"):
        reader(path)


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_non_finite_value(tmp_path, reader, name):
    path = copy(tmp_path, name)
    garble(path, 1, "nan")
    with pytest.raises(CaptureError, match="non-finite"):
        reader(path)


@pytest.mark.parametrize("reader, name", READERS, ids=IDS)
def test_header_alone(tmp_path, reader, name):
    path = tmp_path / name
    path.write_text((CASES / name).read_text().splitlines()[0] + "\n")
    with pytest.raises(CaptureError, match="no samples"):
        reader(path)


@pytest.mark.parametrize(
    "reader, name",
    [(read_bank, "model_bank_good.txt"), (read_drive, "model_amp1_drive.txt"), (read_amp_noise, "model_amp1_noise.txt")],
    ids=["bank", "drive", "noise"],
)
def test_short_sweep(tmp_path, reader, name):
    path = tmp_path / name
    path.write_text("\n".join((CASES / name).read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(CaptureError, match="not the sweep"):
        reader(path)


def test_wrong_grid():
    with pytest.raises(CaptureError, match="not the sweep"):
        blocks.read_noise(CASES / "model_amp1_noise.txt", blocks.FILTER_NOISE_GRID)


def test_wrong_columns():
    with pytest.raises(CaptureError, match="expected columns"):
        blocks.read_complex(CASES / "model_amp1_drive.txt", ["impedance"], blocks.AMP_GRID)
    with pytest.raises(CaptureError, match="no column"):
        blocks.read_values(CASES / "model_resistors_op.txt", ["r1", "r4"])


def test_complex_columns_in_order():
    frequency, values = read_drive(CASES / "model_amp1_drive.txt")
    gain = 2000 / (1 + 1j * 1e3 / 50e3) / (1 + 1j * 1e3 / 400e6)
    assert values["gain"][0].real == pytest.approx(gain.real, rel=1e-9)
    assert values["gain"][0].imag == pytest.approx(gain.imag, rel=1e-9)
    assert values["admittance"][0].imag == pytest.approx(2 * math.pi * 1e3 * 0.65e-12, rel=1e-6)
    assert values["admittance"][0].real == pytest.approx(0, abs=1e-20)


def test_resistor_values():
    values = read_resistors(CASES / "model_resistors_op.txt")
    assert values == {"r1": 15938.76, "rq": 11983.24, "r2": 16939.44, "r3": 16939.44}


def test_dead_state():
    with pytest.raises(CaptureError, match="o2p/o2n"):
        check_amp_op(CASES / "model_amp_op_dead.txt")


def test_amp_run():
    run = blocks.read_amp_run(CASES, 1, AMP_CASES)
    assert run.frequency.size == run.gain.size == run.output_impedance.size == 134
    assert run.noise_frequency[-1] == pytest.approx(10e6)
    assert run.output_impedance[0] == pytest.approx(4e3 / (1 + 1j * 1e3 / 50e3), rel=1e-9)


def test_amp_run_negative_gain(tmp_path):
    for name in AMP_CASES.values():
        copy(tmp_path, name)
    path = tmp_path / AMP_CASES["drive1"]
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = f"{-float(fields[1]):.10e}"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match="not positive"):
        blocks.read_amp_run(tmp_path, 1, AMP_CASES)


def test_bank_of_wrong_sign(tmp_path):
    path = copy(tmp_path, "model_bank_good.txt")
    text = path.read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        fields = line.split()
        fields[4] = f"{-float(fields[4]):.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(CaptureError, match="capacitor"):
        read_bank(path)


def test_bank_gives_its_capacitor():
    frequency, y11, y12, y22 = read_bank(CASES / "model_bank_good.txt")
    banks = bench.banks_at(frequency, y11[None], y12[None], y22[None])
    assert len(banks) == 1
    assert banks[0].capacitance == pytest.approx(4.5e-12, rel=1e-6)
    assert banks[0].resistance == pytest.approx(100.0, rel=1e-4)
    assert banks[0].sum_shunt == pytest.approx(250e-15, rel=1e-4)
    assert banks[0].out_shunt == pytest.approx(120e-15, rel=1e-4)


def test_bank_needs_its_frequency():
    frequency, y11, y12, y22 = read_bank(CASES / "model_bank_good.txt")
    with pytest.raises(ValueError, match="2 MHz"):
        bench.banks_at(frequency[2:], y11[None, 2:], y12[None, 2:], y22[None, 2:])


def test_steps_picked_in_either_order():
    falls = [0.012, 0.021, 0.015]
    corners = [2.5e6]
    for fall in falls:
        corners.append(corners[-1] * (1 - fall))
    assert bench.corner_steps(corners) == pytest.approx((1.2, 2.1))

    corners = [2.5e6]
    for fall in reversed(falls):
        corners.append(corners[-1] * (1 - fall))
    assert bench.corner_steps(corners) == pytest.approx((1.2, 2.1))


def test_rising_step_is_negative():
    corners = [2.0e6, 1.96e6, 2.04e6, 1.99e6]
    low, high = bench.corner_steps(corners)
    assert low == pytest.approx(-100 * 0.08 / 1.96)
    assert high == pytest.approx(100 * 0.05 / 2.04)


@pytest.mark.parametrize("corners", [[2e6], [2e6, float("nan")], [2e6, 0.0]])
def test_steps_refuse_bad_corners(corners):
    with pytest.raises(ValueError):
        bench.corner_steps(corners)


def test_ngspice_grids():
    # points that ngspice 45 wrote for these sweeps
    ac = blocks.Grid("ac", "dec", 20, 1e3, 5e9).frequencies()
    assert ac.size == 134
    assert ac[1] == pytest.approx(1.1229701066e3, rel=1e-9)
    assert ac[-1] == pytest.approx(5e9, rel=1e-12)
    noise = blocks.FILTER_NOISE_GRID.frequencies()
    assert noise.size == 116
    assert noise[1] == pytest.approx(1.0471285481e4, rel=1e-9)
    assert noise[-1] == pytest.approx(1.99526e6, rel=1e-5)
    assert blocks.FILTER_GRID.frequencies()[0] == 100e3


def test_network_resistors():
    devices = blocks.network_resistors()
    assert set(devices) == {"r1", "rq", "r2", "r3"}
    for model, width, length, count in devices.values():
        assert model == "sky130_fd_pr__res_high_po"
        assert width == 5.73
        assert count > 1
    assert devices["r2"] == devices["r3"]
    assert devices["r1"][2] * devices["r1"][3] > devices["rq"][2] * devices["rq"][3]


def test_resistor_chain_known_answer():
    lines = blocks.resistor_lines("xr2p", "a", "b", 0, ("sky130_fd_pr__res_high_po", 1.41, 4.95, 3))
    assert lines == [
        "xr2p_0 a xr2p_1 0 sky130_fd_pr__res_high_po w=1.41 l=4.95",
        "xr2p_1 xr2p_1 xr2p_2 0 sky130_fd_pr__res_high_po w=1.41 l=4.95",
        "xr2p_2 xr2p_2 b 0 sky130_fd_pr__res_high_po w=1.41 l=4.95",
    ]


def test_network_resistor_missing(tmp_path):
    path = tmp_path / "resistors.spice"
    text = blocks.RESISTOR_BLOCK.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xr3p")) + "\n")
    with pytest.raises(BenchError, match="xr3p"):
        blocks.network_resistors(path)


def test_network_resistor_unit_missing(tmp_path):
    path = tmp_path / "resistors.spice"
    text = blocks.RESISTOR_BLOCK.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xr2p_1 ")) + "\n")
    with pytest.raises(BenchError, match="xr2p are not numbered"):
        blocks.network_resistors(path)


def test_network_resistor_units_differ(tmp_path):
    path = tmp_path / "resistors.spice"
    text = blocks.RESISTOR_BLOCK.read_text()
    lines = [line.replace("l=", "l=1") if line.startswith("xrqp_2 ") else line for line in text.splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="xrqp differ"):
        blocks.network_resistors(path)


def fake_environment(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def test_filter_deck_runs_noise_before_saving(tmp_path):
    # .noise runs nothing once a save list is set
    lines = blocks.filter_deck(fake_environment(tmp_path), 12, 1.8, [0, 12, 31]).splitlines()
    first_noise = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    first_save = next(index for index, line in enumerate(lines) if line.startswith("save "))
    assert first_noise < first_save
    assert sum(line.startswith("ac ") for line in lines) == 3


def test_bank_deck_covers_every_code(tmp_path):
    deck = blocks.bank_deck(fake_environment(tmp_path), 1.8)
    for code in range(32):
        assert f"wrdata bank_code{code:02d}.txt" in deck
    assert deck.count("\nac ") == 32


def test_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err
    assert "fc_error_pct" not in captured.out


def test_missing_temperature(monkeypatch, tmp_path, capsys):
    env = fake_environment(tmp_path)
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main() != 0
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
