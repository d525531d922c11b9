import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EMF_PEAK = 0.5
CLIP_MARGIN = 0.1
MIN_SAMPLES_PER_PERIOD = 16
MAX_RESIDUAL = 0.02


class CaptureError(ValueError):
    pass


@dataclass
class Capture:
    time: np.ndarray
    outp: np.ndarray
    outn: np.ndarray


@dataclass
class Tone:
    amplitude: float
    phase: float
    offset: float
    residual: float


def _name(text):
    text = text.strip().lower()
    if text.startswith("v(") and text.endswith(")"):
        text = text[2:-1]
    return text


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: capture not found")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CaptureError(f"{path}: capture is empty")

    separator = "," if "," in lines[0] else None
    names = [_name(field) for field in lines[0].split(separator)]
    if len(lines) < 2:
        raise CaptureError(f"{path}: capture has a header and no samples")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(separator)
        if len(fields) != len(names):
            raise CaptureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    return names, np.array(rows)


def load_capture(path, positive="outp", negative="outn"):
    names, data = read_table(path)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    for name in ("time", positive, negative):
        if name not in columns:
            raise CaptureError(f"{path}: no column {name!r} (has {', '.join(names)})")
    return Capture(columns["time"], columns[positive], columns[negative])


def _check_samples(time, signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise CaptureError("capture is empty")
    for signal in signals:
        if np.shape(signal) != time.shape:
            raise CaptureError("capture columns differ in length")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(signal)) for signal in signals):
        raise CaptureError("capture holds non-finite samples")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise CaptureError("capture time is not strictly increasing")
    return time


def _window(time, frequency, start, periods):
    if not (frequency > 0 and math.isfinite(frequency)):
        raise CaptureError(f"bad tone frequency {frequency}")
    if periods < 1 or int(periods) != periods:
        raise CaptureError(f"need a whole number of periods, got {periods}")
    stop = start + periods / frequency
    slack = 1e-6 / frequency
    if time[0] > start + slack or time[-1] < stop - slack:
        raise CaptureError(
            f"capture is short: it spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
            f"the fit needs {start * 1e6:.3f} to {stop * 1e6:.3f} us ({periods} periods after settling)"
        )
    inside = (time >= start - slack) & (time <= stop + slack)
    if inside.sum() < MIN_SAMPLES_PER_PERIOD * periods:
        raise CaptureError(
            f"capture is too coarse: {inside.sum()} samples in {periods} periods, "
            f"need {MIN_SAMPLES_PER_PERIOD} a period"
        )
    return stop


def fit_tone(time, signal, frequency, start, periods):
    time = _check_samples(time, [signal])
    stop = _window(time, frequency, start, periods)

    # trapezoid weights stand in for the integral over whole periods, because the
    # simulator's time steps are uneven
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    values = np.asarray(signal, dtype=float)[inside]
    edges = np.concatenate([[times[0]], 0.5 * (times[1:] + times[:-1]), [times[-1]]])
    weights = np.sqrt(np.diff(edges))

    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(times.size)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)

    error = (values - basis @ [sine, cosine, offset]) * weights
    residual = float(np.sqrt(np.sum(error**2) / np.sum(weights**2)))
    return Tone(float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine)), float(offset), residual)


def check_clipping(capture, start, stop, vdd, vss=0.0, margin=CLIP_MARGIN):
    inside = (capture.time >= start) & (capture.time <= stop)
    for name in ("outp", "outn"):
        values = getattr(capture, name)[inside]
        high, low = float(values.max()), float(values.min())
        if high >= vdd - margin:
            raise CaptureError(f"capture clipped: {name} reaches {high:.3f} V, within {margin} V of vdd ({vdd} V)")
        if low <= vss + margin:
            raise CaptureError(f"capture clipped: {name} reaches {low:.3f} V, within {margin} V of vss ({vss} V)")


def measure_tone(capture, frequency, settle, periods, vdd, vss=0.0):
    time = _check_samples(capture.time, [capture.outp, capture.outn])
    stop = _window(time, frequency, settle, periods)
    check_clipping(capture, settle, stop, vdd, vss)

    tone = fit_tone(time, capture.outp - capture.outn, frequency, settle, periods)
    if tone.amplitude < 1e-6:
        raise CaptureError(f"no tone at {frequency / 1e3:g} kHz in the capture")

    # a flat top away from the rails still leaves a large residual
    distortion = tone.residual / (tone.amplitude / math.sqrt(2))
    if distortion > MAX_RESIDUAL:
        raise CaptureError(
            f"capture is not a clean sine at {frequency / 1e3:g} kHz: fit residual is "
            f"{100 * distortion:.1f}% of the tone, limit {100 * MAX_RESIDUAL:.0f}%"
        )
    return tone


def gain_db(tone, emf_peak=EMF_PEAK):
    return 20 * math.log10(tone.amplitude / emf_peak)


def measure_gain(capture, frequency, settle, periods, vdd, vss=0.0, emf_peak=EMF_PEAK):
    return gain_db(measure_tone(capture, frequency, settle, periods, vdd, vss), emf_peak)


def common_mode_errors(names, data, pairs, start, stop, vcm):
    time = data[:, names.index("time")] if "time" in names else None
    if time is not None:
        rows = (time >= start) & (time <= stop)
        if not rows.any():
            raise CaptureError(f"no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us for the common-mode check")
    else:
        rows = np.ones(len(data), dtype=bool)

    errors = {}
    for positive, negative in pairs:
        for name in (positive, negative):
            if name not in names:
                raise CaptureError(f"no column {name!r} for the common-mode check")
        common = 0.5 * (data[rows, names.index(positive)] + data[rows, names.index(negative)])
        if not np.all(np.isfinite(common)):
            raise CaptureError(f"non-finite common mode on {positive}/{negative}")
        errors[f"{positive}/{negative}"] = float(np.mean(common) - vcm)
    return errors


def check_common_mode(errors, limit=0.02):
    if not errors:
        raise CaptureError("no common mode to check")
    worst = max(errors, key=lambda name: abs(errors[name]))
    if abs(errors[worst]) > limit:
        raise CaptureError(
            f"common mode of {worst} is {1e3 * errors[worst]:+.1f} mV from vcm, limit {1e3 * limit:.0f} mV "
            f"(the filter may sit in its dead state)"
        )
    return worst, errors[worst]
