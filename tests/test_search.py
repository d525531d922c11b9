import json
import math
from pathlib import Path

import pytest

from trim.search import CORNER_HZ, PASSBAND_HZ, TARGET_DB, corner_offset, nearer, search, window
from trim.tone import CaptureError, load_capture, measure_gain

CASES = Path(__file__).parent / "cases"
BAD_CAPTURES = [tuple(case) for case in json.loads((CASES / "bad_captures.json").read_text())]
ORDERS = [(2, 12), (4, 9)]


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
        assert (code, frequency) not in self.calls, f"code {code} measured twice"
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
@pytest.mark.parametrize("order, design_code", ORDERS)
@pytest.mark.parametrize("failing", [1, 2, 3])
def test_capture_error_propagates(order, design_code, failing):
    part = Part(0.0, [-1.2 - 0.1 * code for code in range(32)])

    def measure(code, frequency):
        gain = part(code, frequency)
        if sum(called == CORNER_HZ for _, called in part.calls) == failing:
            raise CaptureError("capture clipped")
        return gain

    with pytest.raises(CaptureError, match="clipped"):
        search(measure, order=order, design_code=design_code)
    assert len(part.calls) == failing + 1


@pytest.mark.parametrize("order, design_code", ORDERS)
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "x"])
def test_non_finite_measurement(order, design_code, bad):
    with pytest.raises(ValueError):
        search(lambda code, frequency: 0.0 if frequency == PASSBAND_HZ else bad, order=order, design_code=design_code)
    with pytest.raises(ValueError):
        search(lambda code, frequency: bad, order=order, design_code=design_code)


@pytest.mark.parametrize("order, design_code", ORDERS)
@pytest.mark.parametrize(
    "name, message",
    BAD_CAPTURES,
)
@pytest.mark.parametrize("failing", [1, 2])
def test_bad_capture_stops_the_search(order, design_code, name, message, failing):
    part = Part(0.0, [-1.2 - 0.1 * code for code in range(32)])

    def measure(code, frequency):
        gain = part(code, frequency)
        if sum(called == CORNER_HZ for _, called in part.calls) == failing:
            return measure_gain(load_capture(CASES / name), CORNER_HZ, 1e-6, 4, vdd=1.8)
        return gain

    with pytest.raises(CaptureError, match=message):
        search(measure, order=order, design_code=design_code)
    assert part.calls[1] == (design_code, CORNER_HZ)


@pytest.mark.parametrize("order, design_code", ORDERS)
def test_dead_filter_fails_either_order(order, design_code):
    part = Part.from_case("response_dead.json")
    result = search(part, order=order, design_code=design_code)
    assert not result.passed
    assert result.code is None
    assert "100 kHz" in result.reason
    assert part.calls == [(15, PASSBAND_HZ)]
    assert (result.captures, result.total_captures) == (0, 1)


@pytest.mark.parametrize("order, design_code", ORDERS)
@pytest.mark.parametrize("passband, passed", [(0.31, False), (-0.31, False), (0.29, True), (-0.29, True)])
def test_passband_limit_either_order(order, design_code, passband, passed):
    part = Part(passband, [passband - 3.0 - 0.1 * (code - 20) for code in range(32)])
    result = search(part, order=order, design_code=design_code)
    assert result.passed == passed
    assert (result.code is not None) == passed


@pytest.mark.parametrize("design_code", [-1, 32, 12.0, True, None])
def test_bad_design_code(design_code):
    with pytest.raises(ValueError, match="design code"):
        search(Part(0.0, [-3.0] * 32), design_code=design_code)


@pytest.mark.parametrize("order", [0, -2, 2.0, True, "4"])
def test_bad_order(order):
    with pytest.raises(ValueError, match="order"):
        search(Part(0.0, [-3.0] * 32), order=order)
    with pytest.raises(ValueError, match="order"):
        window(order)


@pytest.mark.parametrize("step_pct", [0, -1.7, math.nan, math.inf, "1.7"])
def test_bad_step(step_pct):
    with pytest.raises(ValueError, match="step"):
        search(Part(0.0, [-3.0] * 32), step_pct=step_pct)


# window and slope from the order
def butterworth_db(corner_mhz, order):
    return -10 * math.log10(1 + (2.0 / corner_mhz) ** (2 * order))


@pytest.mark.parametrize("order, low, high", [(2, -3.28, -2.76), (4, -3.57, -2.53)])
def test_window_from_the_order(order, low, high):
    assert window(order) == (low, high)
    assert window(order) == (round(butterworth_db(1.94, order), 2), round(butterworth_db(2.06, order), 2))
    assert butterworth_db(1.94, order) == pytest.approx(low, abs=0.005)
    assert butterworth_db(2.06, order) == pytest.approx(high, abs=0.005)


def test_window_default_is_second_order():
    assert window() == (-3.28, -2.76)


# the corner that a gain at 2 MHz gives, against the Butterworth magnitude it inverts
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("corner_mhz", [1.6, 1.94, 2.0, 2.06, 2.6])
def test_corner_offset_inverts_the_butterworth_magnitude(order, corner_mhz):
    assert corner_offset(butterworth_db(corner_mhz, order), order) == pytest.approx(math.log(corner_mhz / 2.0), abs=1e-9)


@pytest.mark.parametrize("order, gain_db, corner_mhz", [(2, -3.0103, 2.0), (2, -0.2633, 4.0), (4, -0.01693, 4.0), (4, -10.4095, 1.5)])
def test_corner_offset_known_answers(order, gain_db, corner_mhz):
    assert math.exp(corner_offset(gain_db, order)) * 2.0 == pytest.approx(corner_mhz, rel=1e-3)


def test_corner_offset_holds_a_flat_gain_below_the_top():
    assert corner_offset(0.0, 2) == corner_offset(0.5, 2) == pytest.approx(-math.log(1e-6) / 4)


# prediction from the design code
def straight(at_design_db, per_code_db, design_code=12):
    return Part(0.0, [TARGET_DB + at_design_db - per_code_db * (code - design_code) for code in range(32)])


@pytest.mark.parametrize(
    "order, design_code, step_pct, excess_db, predicted",
    [
        (2, 12, 1.7, 0.5, 16),
        (4, 12, 1.7, 0.5, 14),
        (2, 12, 1.2, 0.5, 17),
        (2, 12, 2.5, 0.5, 14),
        (2, 12, 1.7, -0.5, 9),
        (4, 12, 1.7, -0.5, 10),
        (4, 9, 1.7, 0.9, 12),
        (4, 9, 1.7, -0.9, 6),
    ],
)
def test_predicted_code(order, design_code, step_pct, excess_db, predicted):
    part = straight(excess_db, 0.02, design_code)
    search(part, order=order, design_code=design_code, step_pct=step_pct)
    assert part.calls[:3] == [(15, PASSBAND_HZ), (design_code, CORNER_HZ), (predicted, CORNER_HZ)]


def test_prediction_clamped_to_the_range():
    part = straight(3.0, 0.01)
    result = search(part)
    assert part.calls[2] == (31, CORNER_HZ)
    assert result.code == 31
    part = straight(-3.0, 0.01)
    result = search(part)
    assert part.calls[2] == (0, CORNER_HZ)
    assert result.code == 0


# fourth order, known answers
def test_fourth_order_mid():
    part = Part.from_case("response4_mid.json")
    result = search(part, order=4, design_code=9)
    assert result.passed
    assert result.code == 19
    assert result.gain_rel_db == pytest.approx(-2.9524, abs=1e-6)
    assert part.calls[1] == (9, CORNER_HZ)
    assert result.captures == len(part.calls) - 1 == result.total_captures - 1


@pytest.mark.parametrize(
    "name, code, gain, passed_fourth",
    [
        ("response4_end0_pass.json", 0, -3.50, True),
        ("response4_end0_fail.json", 0, -3.62, False),
        ("response4_end31_pass.json", 31, -2.56, True),
        ("response4_end31_fail.json", 31, -2.49, False),
    ],
)
def test_fourth_order_ends(name, code, gain, passed_fourth):
    fourth = search(Part.from_case(name), order=4, design_code=9)
    assert (fourth.passed, fourth.code) == (passed_fourth, code)
    assert fourth.gain_rel_db == pytest.approx(gain, abs=1e-6)
    assert "no crossing" in fourth.reason

    # each of these lies outside the second order's window
    second = search(Part.from_case(name))
    assert (second.passed, second.code) == (False, code)


@pytest.mark.parametrize(
    "upper, lower, code, passed",
    [
        (-2.53, -3.60, 11, True),
        (-2.52, -3.60, 11, False),
        (-2.40, -3.57, 12, True),
        (-2.40, -3.58, 12, False),
    ],
)
def test_fourth_order_window_edges(upper, lower, code, passed):
    fourth = search(linear_part(upper, lower), order=4, design_code=9)
    assert (fourth.code, fourth.passed) == (code, passed)
    second = search(linear_part(upper, lower))
    assert (second.code, second.passed) == (code, False)
