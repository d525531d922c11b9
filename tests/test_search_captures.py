import json
import math
from pathlib import Path

import pytest

from trim.search import CORNER_HZ, PASSBAND_HZ, TARGET_DB, search

CASES = Path(__file__).parent / "cases"
DESIGN = {2: 12, 4: 9}


class Part:
    def __init__(self, corner_db, passband_db=0.0):
        self.passband_db = passband_db
        self.corner_db = list(corner_db)
        self.codes = []

    def __call__(self, code, frequency):
        if frequency == PASSBAND_HZ:
            return self.passband_db
        assert frequency == CORNER_HZ
        assert code not in self.codes, f"code {code} measured twice"
        self.codes.append(code)
        return self.corner_db[code]


# the binary search that the prediction replaced, kept as the reference
def binary_search(gains):
    above, below, codes = -1, 32, []
    while below - above > 1:
        middle = (above + below) // 2
        codes.append(middle)
        if gains[middle] > TARGET_DB:
            above = middle
        else:
            below = middle
    if above < 0:
        return 0, codes
    if below > 31:
        return 31, codes
    if abs(gains[below] - TARGET_DB) < abs(gains[above] - TARGET_DB):
        return below, codes
    return above, codes


def butterworth(order, crossing, step_pct):
    # the corner falls by step_pct per code and the gain meets the target at code "crossing"
    at_target = CORNER_HZ / (10 ** (-TARGET_DB / 10) - 1) ** (1 / (2 * order))
    corners = [at_target * (1 + step_pct / 100) ** (crossing - code) for code in range(32)]
    return [-10 * math.log10(1 + (CORNER_HZ / corner) ** (2 * order)) for corner in corners]


def predicting(order, steps):
    # the gain at 2 MHz of a Butterworth response whose corner lies "steps" steps of 1.7 % above
    # the corner that meets the target, which the design code's capture turns into that many codes
    at_target = CORNER_HZ / (10 ** (-TARGET_DB / 10) - 1) ** (1 / (2 * order))
    corner = at_target * 1.017**steps
    return -10 * math.log10(1 + (CORNER_HZ / corner) ** (2 * order))


def straight(order, crossing, predicted):
    # a line through the target at "crossing" whose gain at the design code predicts "predicted"
    design = DESIGN[order]
    per_code = (predicting(order, predicted - design) - TARGET_DB) / (crossing - design)
    return [TARGET_DB + per_code * (crossing - code) for code in range(32)]


def compare(order, gains, passband_db=0.0):
    part = Part([gain + passband_db for gain in gains], passband_db)
    result = search(part, order=order, design_code=DESIGN[order])
    code, reference = binary_search(gains)
    assert result.code == code
    assert result.gain_rel_db == pytest.approx(gains[code], abs=1e-12)
    assert result.captures == len(part.codes) == len(set(part.codes))
    assert result.total_captures == result.captures + 1
    assert part.codes[0] == DESIGN[order]
    return result, part.codes, reference


# prediction off by up to two codes either way, crossings on both sides of the design code
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("crossing", [17.3, 4.3, 20.7])
@pytest.mark.parametrize("off", [-2, -1, 0, 1, 2])
def test_prediction_off(order, crossing, off):
    nearest = round(crossing)
    result, codes, reference = compare(order, straight(order, crossing, nearest + off))
    assert codes[1] == nearest + off
    assert result.code == nearest
    assert result.passed
    if abs(off) <= 1:
        assert len(codes) <= 4
    assert len(codes) <= 5


@pytest.mark.parametrize(
    "order, crossing, off, codes",
    [
        (2, 17.3, 0, [12, 17, 18]),
        (2, 17.3, 1, [12, 18, 17]),
        (2, 17.3, -1, [12, 16, 17, 18]),
        (2, 17.3, 2, [12, 19, 17, 18]),
        (2, 17.3, -2, [12, 15, 17, 18]),
        (2, 4.3, 1, [12, 5, 4]),
        (2, 4.3, -1, [12, 3, 5, 4]),
        (4, 4.3, -1, [9, 3, 5, 4]),
        (4, 20.7, 1, [9, 22, 21, 20]),
        (4, 20.7, 2, [9, 23, 22, 21, 20]),
    ],
)
def test_captures_in_order(order, crossing, off, codes):
    assert compare(order, straight(order, crossing, round(crossing) + off))[1] == codes


# flat from the design code to the prediction, then steep: the slope between the first two
# captures points far beyond the crossing, which lies one code past the prediction
@pytest.mark.parametrize("order", [2, 4])
def test_prediction_off_by_one_on_an_uneven_response(order):
    design = DESIGN[order]
    predicted = design + 3
    excess = predicting(order, 3) - TARGET_DB
    known = {design: TARGET_DB + excess, predicted: TARGET_DB + excess - 0.05, predicted + 1: TARGET_DB + 0.1}
    known[predicted + 2] = TARGET_DB - 0.2
    gains = []
    for code in range(32):
        if code in known:
            gains.append(known[code])
        elif code < design:
            gains.append(known[design] + 0.3 * (design - code))
        elif code < predicted:
            gains.append(known[design] - 0.05 * (code - design) / 3)
        else:
            gains.append(known[predicted + 2] - 0.3 * (code - predicted - 2))
    result, codes, reference = compare(order, gains)
    assert result.code == predicted + 1
    assert codes == [design, predicted, predicted + 2, predicted + 1]


# step per code other than the 1.7 % assumed
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("step_pct", [1.2, 2.5])
@pytest.mark.parametrize("crossing", [3.6, 14.4, 22.6, 28.4])
def test_other_step(order, step_pct, crossing):
    result, codes, reference = compare(order, butterworth(order, crossing, step_pct))
    assert result.code in (math.floor(crossing), math.ceil(crossing))
    assert len(codes) <= 5


# ends, as today: no crossing stops on the end code
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("crossing, code", [(40.0, 31), (31.2, 31), (30.6, 31), (30.4, 30), (0.4, 0), (-0.3, 0), (-8.0, 0)])
def test_ends(order, crossing, code):
    result, codes, reference = compare(order, butterworth(order, crossing, 1.7))
    assert result.code == code
    assert len(codes) < len(reference)


@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize(
    "name",
    [
        "response_up.json",
        "response_down.json",
        "response_end31.json",
        "response_end0_pass.json",
        "response_end0_fail.json",
        "response4_mid.json",
        "response4_end0_pass.json",
        "response4_end0_fail.json",
        "response4_end31_pass.json",
        "response4_end31_fail.json",
    ],
)
def test_case_files(order, name):
    table = json.loads((CASES / name).read_text())
    gains = [gain - table["passband_db"] for gain in table["corner_db"]]
    compare(order, gains, table["passband_db"])


# a crossing exactly halfway keeps the lower code, from either side of the design code
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("lower", [5, 16, 23])
def test_tie_keeps_lower_code(order, lower):
    upper_db, lower_db = TARGET_DB + 0.125, TARGET_DB - 0.125
    assert upper_db - TARGET_DB == TARGET_DB - lower_db
    gains = [upper_db + 0.1 * (lower - code) if code <= lower else lower_db - 0.1 * (code - lower - 1) for code in range(32)]
    result = compare(order, gains)[0]
    assert result.code == lower


# nearer code, in both orders of the two gains
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("lower", [5, 16, 23])
@pytest.mark.parametrize("upper_db, lower_db, nearer", [(-2.99, -3.10, 0), (-2.90, -3.02, 1)])
def test_nearer_either_way(order, lower, upper_db, lower_db, nearer):
    gains = [upper_db + 0.1 * (lower - code) if code <= lower else lower_db - 0.1 * (code - lower - 1) for code in range(32)]
    assert compare(order, gains)[0].code == lower + nearer


# smooth responses over the whole range: the same code as the binary search, at most four captures
# when the prediction lands within a code of the crossing, and never more than the binary search
@pytest.mark.parametrize("order", [2, 4])
@pytest.mark.parametrize("step_pct", [1.2, 1.7, 2.5])
def test_sweep(order, step_pct):
    for tenth in range(-20, 341, 7):
        result, codes, reference = compare(order, butterworth(order, tenth / 10, step_pct))
        pair = {min(max(code, 0), 31) for code in (math.floor(tenth / 10), math.ceil(tenth / 10))}
        if len(codes) > 1 and min(abs(codes[1] - code) for code in pair) <= 1:
            assert len(codes) <= 4, (tenth, codes)
        assert len(codes) <= len(reference), (tenth, codes, reference)


# a flat response gives no slope, so what is left is bisected
@pytest.mark.parametrize(
    "order, gain, code, codes",
    [
        (2, -2.95, 31, [12, 13, 22, 27, 29, 30, 31]),
        (4, -2.95, 31, [9, 10, 21, 26, 29, 30, 31]),
        (2, -3.05, 0, [12, 11, 5, 2, 0]),
        (4, -3.05, 0, [9, 8, 3, 1, 0]),
    ],
)
def test_flat_response(order, gain, code, codes):
    result, captured, reference = compare(order, [gain] * 32)
    assert result.code == code
    assert captured == codes


# with two crossings each search stops on one of them, and here not the same one
def test_two_crossings():
    gains = [-2.0 - 0.15 * code for code in range(8)] + [-3.5 + 0.1 * code for code in range(8)]
    gains += [-2.6 - 0.15 * code for code in range(16)]
    crossings = [code for code in range(31) if gains[code] > TARGET_DB >= gains[code + 1]]
    assert crossings == [6, 18]
    assert binary_search(gains)[0] == 19
    for order in (2, 4):
        part = Part(gains)
        assert search(part, order=order, design_code=DESIGN[order]).code == 7
        assert len(part.codes) == len(set(part.codes))


# the fourth order at low passives: the design code's gain lies far above -3 dB and the answer at
# the top of the range. with a step per code smaller than the 1.7 % assumed the prediction falls
# short, and the reach of two codes about it costs one more capture on the way to code 31
@pytest.mark.parametrize("step_pct, most", [(1.3, 4), (1.7, 2), (2.1, 3)])
@pytest.mark.parametrize("crossing", [31.3, 33.0, 36.0])
def test_end_of_range_far_from_the_design_code(step_pct, most, crossing):
    part = Part(butterworth(4, crossing, step_pct))
    result = search(part, order=4, design_code=12)
    assert result.code == 31
    assert part.codes[0] == 12
    assert part.codes[-1] == 31
    assert len(part.codes) <= most
