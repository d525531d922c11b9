import json
from pathlib import Path

import numpy as np
import pytest

from trim import bench
from trim.tone import CaptureError

CASES = Path(__file__).parent / "cases"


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


# options
def test_options_default():
    setup = bench.options([])
    assert (setup.order, setup.design_code, setup.top) == (2, 12, "filter")
    assert setup.pairs == [("outp", "outn"), ("xdut.o1p", "xdut.o1n")] == bench.PAIRS


def test_options_fourth_order():
    argv = ["--order", "4", "--design-code", "9", "--top", "filter4", "--pair", "xdut.o1pa,xdut.o1na"]
    setup = bench.options(argv + ["--pair", "xdut.midp, xdut.midn"])
    assert (setup.order, setup.design_code, setup.top) == (4, 9, "filter4")
    assert setup.pairs == [("outp", "outn"), ("xdut.o1pa", "xdut.o1na"), ("xdut.midp", "xdut.midn")]
    assert setup.nets == ["outp", "outn", "xdut.o1pa", "xdut.o1na", "xdut.midp", "xdut.midn"]


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--order", "3"], "order 3 is not 2 or 4"),
        (["--order", "0"], "order 0 is not 2 or 4"),
        (["--order", "two"], "invalid int value"),
        (["--design-code", "32"], "design code 32 is outside 0 to 31"),
        (["--design-code", "-1"], "design code -1 is outside 0 to 31"),
        (["--design-code", "9.5"], "invalid int value"),
        (["--top", "filter3"], "top 'filter3' is unknown"),
        (["--top", "filter4"], "--pair"),
        (["--pair", "xdut.o1p"], "not two different nets"),
        (["--pair", "xdut.o1p,xdut.o1n,xdut.o2p"], "not two different nets"),
        (["--pair", "xdut.o1p,xdut.o1n;x"], "not two different nets"),
        (["--pair", "xdut.o1p,xdut.o1p"], "not two different nets"),
        (["--frequency", "2e6"], "unrecognized"),
    ],
)
def test_bad_option(monkeypatch, capsys, argv, message):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(argv) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert "SIGNOFF_HEADER" not in captured.err
    assert "code =" not in captured.out


# decks
def leaves_env(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt amp a b\n.ends\n.subckt capbank a b\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "vdd": 1.8}


def test_default_decks(tmp_path):
    env = leaves_env(tmp_path)
    deck = bench.tone_deck(env, 12, bench.TONES[2e6], "capture.txt", bench.Setup())
    assert "xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter\n" in deck
    assert ".save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)\n" in deck
    assert "wrdata capture.txt v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)\n" in deck
    for path in bench.LEVELS:
        assert f".include {path}\n" in deck
    deck = bench.ac_deck(env, 12, "op.txt", "ac.txt", bench.Setup())
    assert "wrdata op.txt v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)\n" in deck


def test_fourth_order_decks(tmp_path, monkeypatch):
    env = leaves_env(tmp_path)
    level = tmp_path / "filter4.spice"
    level.write_text(".subckt filter4 inp inn\n.ends\n")
    monkeypatch.setitem(bench.TOPS, "filter4", [level])
    setup = bench.options(["--order", "4", "--top", "filter4", "--pair", "xdut.o1pa,xdut.o1na"])

    deck = bench.tone_deck(env, 9, bench.TONES[2e6], "capture.txt", setup)
    assert "vdd 0 filter4\n" in deck
    assert f".include {level}\n" in deck
    assert "spice/filter.spice" not in deck
    assert ".save v(outp) v(outn) v(xdut.o1pa) v(xdut.o1na)\n" in deck
    assert "xdut.o1p)" not in deck
    deck = bench.ac_deck(env, 9, "op.txt", "ac.txt", setup)
    assert "wrdata op.txt v(outp) v(outn) v(xdut.o1pa) v(xdut.o1na)\n" in deck


def test_top_defined_nowhere(tmp_path, monkeypatch):
    env = leaves_env(tmp_path)
    level = tmp_path / "network.spice"
    level.write_text(".subckt network a\n.ends\n")
    monkeypatch.setitem(bench.TOPS, "filter", [level])
    with pytest.raises(bench.BenchError, match="top cell filter is defined in none"):
        bench.includes(env, "filter")


# the search on a stand-in for the simulator
def fake_bench(monkeypatch, tmp_path, name, fail_at=None):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt filter inp inn\n.ends\n.subckt network a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    table = json.loads((CASES / name).read_text())
    calls = []

    def measure_tone(env, workdir, code, frequency, log, setup):
        calls.append((code, frequency, setup.order))
        if code == fail_at:
            raise CaptureError("capture clipped")
        return table["passband_db"] if frequency == 100e3 else table["corner_db"][code]

    monkeypatch.setattr(bench, "measure_tone", measure_tone)
    monkeypatch.setattr(bench, "corner_frequency", lambda env, workdir, code, setup: 2.0031e6)
    return calls


def test_main_fourth_order(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "response4_mid.json")
    assert bench.main(["--order", "4", "--design-code", "9"]) == 0
    out = capsys.readouterr().out
    assert "code = 19\n" in out
    assert "gain_rel_db = -2.952\n" in out
    assert "captures = 3\n" in out
    assert "fc_mhz = 2.0031\n" in out
    assert [code for code, frequency, order in calls] == [15, 9, 19, 20]
    assert {order for code, frequency, order in calls} == {4}


def test_main_default(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, "response_down.json")
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert "code = 8\n" in out
    assert "captures = 3\n" in out
    assert [code for code, frequency, order in calls][:2] == [15, 12]
    assert {order for code, frequency, order in calls} == {2}


def test_main_rejected_part(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, "response4_end0_pass.json")
    assert bench.main() != 0
    out = capsys.readouterr().out
    assert "code = 0\n" in out
    assert "captures = 2\n" in out
    assert "fc_mhz" not in out


def test_main_bad_capture(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, "response4_mid.json", fail_at=9)
    assert bench.main(["--order", "4", "--design-code", "9"]) != 0
    captured = capsys.readouterr()
    assert "clipped" in captured.err
    assert "code =" not in captured.out
