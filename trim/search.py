import math
from dataclasses import dataclass, field

CODES = 32
TARGET_DB = -3.01
PASSBAND_LIMIT_DB = 0.3
CORNER_HZ = 2.0e6
PASSBAND_HZ = 100e3
PASSBAND_CODE = 15
ORDER = 2
DESIGN_CODE = 12
STEP_PCT = 1.7
WINDOW_PCT = 3.0
REACH = 2


@dataclass
class TrimResult:
    passed: bool
    reason: str
    code: int | None = None
    gain_rel_db: float | None = None
    passband_db: float | None = None
    gains: dict = field(default_factory=dict)
    captures: int = 0
    total_captures: int = 0


def _checked(value, code, frequency):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"measurement at code {code}, {frequency / 1e3:g} kHz gave {value!r}, not a gain") from None
    if not math.isfinite(value):
        raise ValueError(f"measurement at code {code}, {frequency / 1e3:g} kHz gave {value}")
    return value


def _check_order(order):
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ValueError(f"order {order!r} is not a whole number of at least 1")


def butterworth_db(corner_hz, order, frequency=CORNER_HZ):
    return -10 * math.log10(1 + (frequency / corner_hz) ** (2 * order))


def window(order=ORDER):
    # rounded to 0.01 dB, the resolution of the pass limits, so that the second order keeps
    # its window of -3.28 to -2.76 dB
    _check_order(order)
    low = butterworth_db(CORNER_HZ * (1 - WINDOW_PCT / 100), order)
    high = butterworth_db(CORNER_HZ * (1 + WINDOW_PCT / 100), order)
    return round(low, 2), round(high, 2)


def corner_offset(gain_db, order):
    # ln of the corner over 2 MHz that a Butterworth response with this gain would have; a gain
    # at or above the passband says only that the corner is far above, so it is held just below
    excess = max(10 ** (-gain_db / 10) - 1, 1e-6)
    return -math.log(excess) / (2 * order)


def nearer(first, second, gains, target=TARGET_DB):
    # a tie keeps the lower code
    low, high = sorted((first, second))
    if abs(gains[high] - target) < abs(gains[low] - target):
        return high
    return low


def search(measure, order=ORDER, design_code=DESIGN_CODE, step_pct=STEP_PCT):
    _check_order(order)
    if isinstance(design_code, bool) or not isinstance(design_code, int) or not 0 <= design_code < CODES:
        raise ValueError(f"design code {design_code!r} is outside 0 to {CODES - 1}")
    if not (isinstance(step_pct, (int, float)) and math.isfinite(step_pct) and step_pct > 0):
        raise ValueError(f"step per code {step_pct!r} is not a positive percentage")
    low_db, high_db = window(order)

    passband = _checked(measure(PASSBAND_CODE, PASSBAND_HZ), PASSBAND_CODE, PASSBAND_HZ)
    if abs(passband) > PASSBAND_LIMIT_DB:
        return TrimResult(
            False,
            f"rejected: gain at 100 kHz is {passband:+.2f} dB, outside 0 +/- {PASSBAND_LIMIT_DB} dB",
            passband_db=passband,
            total_captures=1,
        )

    # invariant: gain above the target at code "above", at or below it at code "below";
    # the two ends stand outside the range, so either end code can be the answer
    gains = {}
    above, below = -1, CODES

    def capture(code):
        nonlocal above, below
        if not above < code < below:
            raise RuntimeError(f"code {code} is outside the open range {above} to {below}")
        gains[code] = _checked(measure(code, CORNER_HZ), code, CORNER_HZ) - passband
        if gains[code] > TARGET_DB:
            above = code
        else:
            below = code

    def clamp(code, low=0, high=CODES - 1):
        return min(max(code, low, above + 1), high, below - 1)

    # design code, then the code that its gain predicts: the corner that a Butterworth response
    # with that gain has, moved by the known step per code. a straight line through -3 dB would
    # fall short where the gain lies far from it, as the fourth order's does at the ends
    target = corner_offset(TARGET_DB, order)
    capture(design_code)
    if below - above > 1:
        shift = (corner_offset(gains[design_code], order) - target) / math.log1p(step_pct / 100)
        capture(clamp(math.floor(design_code + shift + 0.5)))
    predicted = list(gains)[-1]

    # each further code comes from the step per code that the last two captures show, but stays
    # within REACH codes of the prediction until those are used up, so that a prediction one code
    # off costs at most two more captures whatever the response does between the codes
    while below - above > 1:
        first, second = list(gains)[-2:]
        offset = corner_offset(gains[second], order)
        change = offset - corner_offset(gains[first], order)

        # gains that do not fall with the code give no slope
        if change * (second - first) >= 0:
            capture((above + below) // 2)
            continue

        code = math.floor(second + (target - offset) * (second - first) / change + 0.5)
        if max(predicted - REACH, above + 1) <= min(predicted + REACH, below - 1):
            capture(clamp(code, predicted - REACH, predicted + REACH))
        else:
            capture(clamp(code))

    if above < 0:
        code, how = 0, "no crossing, stopped at code 0"
    elif below >= CODES:
        code, how = CODES - 1, f"no crossing, stopped at code {CODES - 1}"
    else:
        code = nearer(above, below, gains)
        how = f"crossing between codes {above} and {below}"

    gain = gains[code]
    passed = low_db <= gain <= high_db
    verdict = "pass" if passed else "rejected"
    reason = (
        f"{verdict}: {how}, code {code} gives {gain:+.2f} dB at 2 MHz, "
        f"window {low_db} to {high_db} dB for order {order}, {len(gains)} captures at 2 MHz"
    )
    return TrimResult(passed, reason, code, gain, passband, gains, len(gains), len(gains) + 1)
