import json
import math
from pathlib import Path

import pytest

from trim.search import CORNER_HZ, PASSBAND_HZ, nearer, search
from trim.tone import CaptureError

CASES = Path(__file__).parent / "cases"


class Part:
    def __init__(self, passband_db, corner_db):
        self.passband_db = passband_db
        self.corner_db = corner_db
        self.calls = []

    @classmethod
    def from_case(cls, name):
        table = json.loads((CASES / name).read_text())
        return cls(table["passband_db"], table["corner_db"])

    def __call__(self, code, frequency):
        assert 0 <= code < 32
        self.calls.append((code, frequency))
        if frequency == PASSBAND_HZ:
            return self.passband_db
        assert frequency == CORNER_HZ
        return self.corner_db[code]


def test_search_up():
    part = Part.from_case("response_up.json")
    result = search(part)
    assert result.passed
    assert result.code == 25
    assert result.gain_rel_db == pytest.approx(-3.035, abs=0.001)
    assert part.calls[0][1] == PASSBAND_HZ
    assert len(part.calls) <= 7


def test_search_down():
    part = Part.from_case("response_down.json")
    result = search(part)
    assert result.passed
    assert result.code == 8
    assert result.gain_rel_db == pytest.approx(-3.050, abs=0.001)
    assert len(part.calls) <= 7


def test_gain_is_relative_to_passband():
    part = Part.from_case("response_down.json")
    shifted = Part(part.passband_db + 0.2, [gain + 0.2 for gain in part.corner_db])
    assert search(shifted).code == search(part).code == 8


def test_stop_at_31_passes():
    result = search(Part.from_case("response_end31.json"))
    assert result.passed
    assert result.code == 31
    assert result.gain_rel_db == pytest.approx(-2.95, abs=1e-6)
    assert "no crossing" in result.reason


def test_stop_at_0_passes():
    result = search(Part.from_case("response_end0_pass.json"))
    assert result.passed
    assert result.code == 0
    assert result.gain_rel_db == pytest.approx(-2.97, abs=1e-6)


def test_stop_at_0_fails():
    result = search(Part.from_case("response_end0_fail.json"))
    assert not result.passed
    assert result.code == 0
    assert result.gain_rel_db == pytest.approx(-3.4, abs=1e-6)
    assert "rejected" in result.reason


def test_dead_filter_fails():
    part = Part.from_case("response_dead.json")
    result = search(part)
    assert not result.passed
    assert result.code is None
    assert "100 kHz" in result.reason
    assert part.calls == [(15, PASSBAND_HZ)]


@pytest.mark.parametrize("passband", [0.31, -0.31])
def test_passband_limit_both_sides(passband):
    part = Part(passband, [-3.0] * 32)
    assert not search(part).passed


# nearer of the two codes, in both orders
def linear_part(upper, lower, crossing=11):
    corner = [0.0] * 32
    for code in range(32):
        if code <= crossing:
            corner[code] = upper + 0.1 * (crossing - code)
        else:
            corner[code] = lower - 0.1 * (code - crossing - 1)
    return Part(0.0, corner)


def test_keeps_upper_code_when_nearer():
    result = search(linear_part(-2.99, -3.10))
    assert result.code == 11
    assert result.passed


def test_keeps_lower_code_when_nearer():
    result = search(linear_part(-2.90, -3.02))
    assert result.code == 12
    assert result.passed


def test_nearer_argument_order():
    gains = {4: -2.97, 5: -3.06}
    assert nearer(4, 5, gains) == nearer(5, 4, gains) == 4
    gains = {4: -2.93, 5: -3.02}
    assert nearer(4, 5, gains) == nearer(5, 4, gains) == 5


def test_final_window_edges():
    assert search(linear_part(-2.70, -3.28)).code == 12
    assert search(linear_part(-2.70, -3.28)).passed
    assert not search(linear_part(-2.74, -3.29)).passed


# bad measurements
def test_capture_error_propagates():
    def measure(code, frequency):
        if frequency == CORNER_HZ and code == 23:
            raise CaptureError("capture clipped")
        return 0.0 if frequency == PASSBAND_HZ else -0.1 * code

    with pytest.raises(CaptureError, match="clipped"):
        search(measure)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "x"])
def test_non_finite_measurement(bad):
    with pytest.raises(ValueError):
        search(lambda code, frequency: 0.0 if frequency == PASSBAND_HZ else bad)
