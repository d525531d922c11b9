import math
from dataclasses import dataclass, field

CODES = 32
TARGET_DB = -3.01
PASS_LOW_DB = -3.28
PASS_HIGH_DB = -2.76
PASSBAND_LIMIT_DB = 0.3
CORNER_HZ = 2.0e6
PASSBAND_HZ = 100e3
PASSBAND_CODE = 15


@dataclass
class TrimResult:
    passed: bool
    reason: str
    code: int | None = None
    gain_rel_db: float | None = None
    passband_db: float | None = None
    gains: dict = field(default_factory=dict)


def _checked(value, code, frequency):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"measurement at code {code}, {frequency / 1e3:g} kHz gave {value!r}, not a gain") from None
    if not math.isfinite(value):
        raise ValueError(f"measurement at code {code}, {frequency / 1e3:g} kHz gave {value}")
    return value


def nearer(first, second, gains, target=TARGET_DB):
    # a tie keeps the lower code
    low, high = sorted((first, second))
    if abs(gains[high] - target) < abs(gains[low] - target):
        return high
    return low


def search(measure):
    passband = _checked(measure(PASSBAND_CODE, PASSBAND_HZ), PASSBAND_CODE, PASSBAND_HZ)
    if abs(passband) > PASSBAND_LIMIT_DB:
        return TrimResult(
            False,
            f"rejected: gain at 100 kHz is {passband:+.2f} dB, outside 0 +/- {PASSBAND_LIMIT_DB} dB",
            passband_db=passband,
        )

    gains = {}

    def relative(code):
        if code not in gains:
            gains[code] = _checked(measure(code, CORNER_HZ), code, CORNER_HZ) - passband
        return gains[code]

    # invariant: gain above the target at code "above", at or below it at code "below";
    # the two ends stand outside the range, so either end code can be the answer
    above, below = -1, CODES
    while below - above > 1:
        middle = (above + below) // 2
        if relative(middle) > TARGET_DB:
            above = middle
        else:
            below = middle

    if above < 0:
        code, how = 0, "no crossing, stopped at code 0"
    elif below >= CODES:
        code, how = CODES - 1, f"no crossing, stopped at code {CODES - 1}"
    else:
        code = nearer(above, below, gains)
        how = f"crossing between codes {above} and {below}"

    gain = gains[code]
    passed = PASS_LOW_DB <= gain <= PASS_HIGH_DB
    verdict = "pass" if passed else "rejected"
    reason = (
        f"{verdict}: {how}, code {code} gives {gain:+.2f} dB at 2 MHz, "
        f"window {PASS_LOW_DB} to {PASS_HIGH_DB} dB"
    )
    return TrimResult(passed, reason, code, gain, passband, gains)
