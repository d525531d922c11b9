import numpy as np
import pytest

from trim import bench
from trim.tone import CaptureError


def write_response(path, corner, order=2, points_per_decade=200, header="frequency vout vout"):
    frequency = np.logspace(4, np.log10(20e6), int(points_per_decade * np.log10(2000)) + 1)
    s = 1j * frequency / corner
    response = 0.5 / (s**2 + np.sqrt(2) * s + 1) if order == 2 else 0.5 / (s + 1)
    rows = [f"{f:.8e} {r.real:.8e} {r.imag:.8e}" for f, r in zip(frequency, response)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("corner", [1.7e6, 2.0e6, 2.3e6])
def test_butterworth_corner(tmp_path, corner):
    path = write_response(tmp_path / "ac.txt", corner)
    assert bench.corner_from_response(path) == pytest.approx(corner, rel=2e-4)


def test_first_order_corner(tmp_path):
    path = write_response(tmp_path / "ac.txt", 1e6, order=1)
    assert bench.corner_from_response(path) == pytest.approx(1e6, rel=2e-4)


def test_response_that_never_falls(tmp_path):
    path = write_response(tmp_path / "ac.txt", 50e6)
    with pytest.raises(CaptureError, match="never falls"):
        bench.corner_from_response(path)


def test_response_garbled(tmp_path):
    path = write_response(tmp_path / "ac.txt", 2e6)
    path.write_text(path.read_text().replace("e+06", "e+0x", 1))
    with pytest.raises(CaptureError, match="not a number"):
        bench.corner_from_response(path)


def test_response_wrong_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vout\n1e4 0.5\n1e5 0.5\n")
    with pytest.raises(CaptureError, match="imaginary"):
        bench.corner_from_response(path)


def test_response_missing(tmp_path):
    with pytest.raises(CaptureError, match="not found"):
        bench.corner_from_response(tmp_path / "ac.txt")


def test_response_non_finite(tmp_path):
    path = write_response(tmp_path / "ac.txt", 2e6)
    lines = path.read_text().splitlines()
    lines[40] = "nan nan nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match="non-finite"):
        bench.corner_from_response(path)


def test_code_bits():
    assert bench.bits(0) == [0, 0, 0, 0, 0]
    assert bench.bits(12) == [0, 0, 1, 1, 0]
    assert bench.bits(16) == [0, 0, 0, 0, 1]
    assert bench.bits(31) == [1, 1, 1, 1, 1]
    for code in (-1, 32):
        with pytest.raises(bench.BenchError):
            bench.bits(code)


def test_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err
    assert "fc_mhz" not in captured.out


def test_missing_header(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main() != 0
    assert "does not exist" in capsys.readouterr().err


def test_levels_for_the_leaves(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp a b\n.ends\n.subckt capbank a b\n.ends\n")
    assert bench.levels(cells) == bench.LEVELS


def test_levels_for_the_flat_macro(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* flat\n.SUBCKT FILTER inp inn\n.ends\n.subckt network a\n.ends\n")
    assert bench.levels(cells) == []


def test_levels_with_the_filter_alone(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt filter inp inn\n.ends\n")
    assert bench.levels(cells) == [bench.LEVELS[0]]


def test_levels_missing_netlist(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.levels(tmp_path / "cells.spice")
