import json
import math
from pathlib import Path

import numpy as np
import pytest

from trim.tone import (
    Capture,
    CaptureError,
    check_common_mode,
    common_mode_errors,
    fit_tone,
    load_capture,
    measure_gain,
    measure_tone,
)

CASES = Path(__file__).parent / "cases"
BAD_CAPTURES = [tuple(case) for case in json.loads((CASES / "bad_captures.json").read_text())]


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.6 + 0.8 * rng.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + 2 * step]


def differential(time, frequency, amplitude, phase, vcm=0.9, skew=0.0):
    swing = 0.5 * amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return Capture(time, vcm + skew + swing, vcm - skew - swing)


# known answers
@pytest.mark.parametrize("frequency", [100e3, 2e6])
@pytest.mark.parametrize("gain", [0.07, -3.01, -6.02])
def test_gain_known_answer(frequency, gain):
    time = uneven_time(10 / frequency, 1 / (200 * frequency))
    capture = differential(time, frequency, 0.5 * 10 ** (gain / 20), math.radians(-75), skew=0.004)
    assert measure_gain(capture, frequency, 4 / frequency, 4, vdd=1.8) == pytest.approx(gain, abs=0.002)


def test_phase_and_sign():
    frequency = 2e6
    time = uneven_time(3e-6, 2e-9)
    capture = differential(time, frequency, 0.3, math.radians(30))
    tone = fit_tone(time, capture.outp - capture.outn, frequency, 1e-6, 4)
    assert tone.amplitude == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(tone.phase) == pytest.approx(30, abs=0.05)

    swapped = fit_tone(time, capture.outn - capture.outp, frequency, 1e-6, 4)
    assert math.degrees(swapped.phase) == pytest.approx(-150, abs=0.05)


def test_offset_is_fitted_apart():
    time = uneven_time(3e-6, 2e-9)
    signal = 0.2 * np.cos(2 * np.pi * 2e6 * time) + 0.05
    tone = fit_tone(time, signal, 2e6, 1e-6, 4)
    assert tone.amplitude == pytest.approx(0.2, rel=1e-4)
    assert tone.offset == pytest.approx(0.05, abs=1e-5)
    assert math.degrees(tone.phase) == pytest.approx(90, abs=0.05)


def test_wrong_frequency_is_not_a_match():
    time = uneven_time(3e-6, 2e-9)
    capture = differential(time, 2e6, 0.3, 0.0)
    with pytest.raises(CaptureError, match="no tone|not a clean sine"):
        measure_tone(capture, 1e6, 1e-6, 2, vdd=1.8)
    with pytest.raises(CaptureError, match="not a clean sine"):
        measure_tone(capture, 1.5e6, 1e-6, 2, vdd=1.8)


def test_capture_file_known_answer():
    capture = load_capture(CASES / "capture_good.csv")
    tone = measure_tone(capture, 2e6, 1e-6, 4, vdd=1.8)
    assert 20 * math.log10(tone.amplitude / 0.5) == pytest.approx(-6.0206, abs=0.002)
    assert math.degrees(tone.phase) == pytest.approx(-40, abs=0.1)


# bad captures
@pytest.mark.parametrize(
    "name, message",
    BAD_CAPTURES,
)
def test_bad_capture_file(name, message):
    with pytest.raises(CaptureError, match=message):
        measure_gain(load_capture(CASES / name), 2e6, 1e-6, 4, vdd=1.8)


def test_header_only(tmp_path):
    path = tmp_path / "header.csv"
    path.write_text("time,outp,outn\n")
    with pytest.raises(CaptureError, match="no samples"):
        load_capture(path)


def test_missing_column(tmp_path):
    path = tmp_path / "column.csv"
    path.write_text("time,outp\n0,0.9\n1e-9,0.9\n")
    with pytest.raises(CaptureError, match="no column 'outn'"):
        load_capture(path)


def test_clipped_near_either_rail():
    time = uneven_time(3e-6, 2e-9)
    high = differential(time, 2e6, 0.5, 0.0, vcm=1.48)
    low = differential(time, 2e6, 0.5, 0.0, vcm=0.32)
    with pytest.raises(CaptureError, match="of vdd"):
        measure_gain(high, 2e6, 1e-6, 4, vdd=1.62)
    with pytest.raises(CaptureError, match="of vss"):
        measure_gain(low, 2e6, 1e-6, 4, vdd=1.62)


def test_settling_before_capture_is_short():
    time = uneven_time(3e-6, 2e-9)[50:]
    with pytest.raises(CaptureError, match="short"):
        measure_gain(differential(time, 2e6, 0.3, 0.0), 2e6, 0.0, 4, vdd=1.8)


def test_coarse_capture():
    time = np.arange(0, 3.01e-6, 1e-7)
    with pytest.raises(CaptureError, match="coarse"):
        measure_gain(differential(time, 2e6, 0.3, 0.0), 2e6, 1e-6, 4, vdd=1.8)


def test_flat_capture_has_no_tone():
    time = uneven_time(3e-6, 2e-9)
    with pytest.raises(CaptureError, match="no tone"):
        measure_gain(Capture(time, np.full_like(time, 0.9), np.full_like(time, 0.9)), 2e6, 1e-6, 4, vdd=1.8)


def test_fractional_periods_refused():
    time = uneven_time(3e-6, 2e-9)
    with pytest.raises(CaptureError, match="whole number"):
        measure_gain(differential(time, 2e6, 0.3, 0.0), 2e6, 1e-6, 3.5, vdd=1.8)


# common mode
def common_mode_table(out_level, inner_level):
    time = np.linspace(0, 1e-6, 101)
    swing = 0.1 * np.sin(2 * np.pi * 2e6 * time)
    names = ["time", "outp", "outn", "xdut.o1p", "xdut.o1n"]
    data = np.column_stack(
        [time, out_level + swing, out_level - swing, inner_level + swing, inner_level - swing]
    )
    return names, data


PAIRS = [("outp", "outn"), ("xdut.o1p", "xdut.o1n")]


def test_common_mode_inside():
    names, data = common_mode_table(0.905, 0.893)
    worst, error = check_common_mode(common_mode_errors(names, data, PAIRS, 0.5e-6, 1e-6, 0.9))
    assert worst == "xdut.o1p/xdut.o1n"
    assert error == pytest.approx(-0.007, abs=1e-4)


@pytest.mark.parametrize("out_level, inner_level, culprit", [(0.93, 0.91, "outp/outn"), (0.91, 0.87, "xdut.o1p")])
def test_common_mode_worst_in_both_orders(out_level, inner_level, culprit):
    names, data = common_mode_table(out_level, inner_level)
    with pytest.raises(CaptureError, match=culprit):
        check_common_mode(common_mode_errors(names, data, PAIRS, 0.5e-6, 1e-6, 0.9))


def test_dead_state_fails():
    names, data = common_mode_table(0.012, 0.26)
    with pytest.raises(CaptureError, match="dead state"):
        check_common_mode(common_mode_errors(names, data, PAIRS, 0.5e-6, 1e-6, 0.9))


def test_common_mode_missing_node():
    names, data = common_mode_table(0.9, 0.9)
    with pytest.raises(CaptureError, match="no column"):
        common_mode_errors(names[:3], data[:, :3], PAIRS, 0.5e-6, 1e-6, 0.9)


def test_comment_lines_only_is_empty(tmp_path):
    path = tmp_path / "notes.csv"
    path.write_text("# a note\n# another\n")
    with pytest.raises(CaptureError, match="empty"):
        load_capture(path)
