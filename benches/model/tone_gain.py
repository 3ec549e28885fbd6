import cmath
import math


class MeasurementError(Exception):
    pass


def read_record(path):
    """Rows of 'code time_ns vin vout', grouped by code in the order they appear."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")

    record = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{path} line {number}: expected 'code time vin vout': {line!r}")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not numbers: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: not finite: {line!r}")
        record.setdefault(code, []).append(values)
    if not record:
        raise MeasurementError(f"{path} holds no samples")
    return record


def tone_phasor(times_ns, values, freq_hz):
    """Complex amplitude at freq_hz over the whole periods that the uniform samples cover."""
    if len(times_ns) < 2:
        raise MeasurementError("fewer than two samples")
    step_ns = (times_ns[-1] - times_ns[0]) / (len(times_ns) - 1)
    if step_ns <= 0:
        raise MeasurementError("sample times do not rise")
    for earlier, later in zip(times_ns, times_ns[1:]):
        if abs(later - earlier - step_ns) > 1e-3 * step_ns:
            raise MeasurementError("samples are not evenly spaced")
    per_period = 1e9 / freq_hz / step_ns
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise MeasurementError(f"{step_ns} ns does not divide the period of {freq_hz} Hz")
    per_period = round(per_period)
    count = len(values) // per_period * per_period
    if count == 0:
        raise MeasurementError("the samples cover less than one period")

    omega = 2 * math.pi * freq_hz * 1e-9
    total = sum(value * cmath.exp(-1j * omega * time) for time, value in zip(times_ns[:count], values[:count]))
    return 2 * total / count


def code_gains(record, freq_hz):
    """Gain in dB of each code: output tone over input tone."""
    gains = {}
    for code, rows in record.items():
        times = [row[0] for row in rows]
        source = abs(tone_phasor(times, [row[1] for row in rows], freq_hz))
        output = abs(tone_phasor(times, [row[2] for row in rows], freq_hz))
        if source == 0 or output == 0:
            raise MeasurementError(f"code {code}: no tone at {freq_hz} Hz")
        gains[code] = 20 * math.log10(output / source)
    return gains


def worst_difference(model, macro):
    """Largest |model - macro| over the macro's codes, every one of which the model must hold."""
    if not macro:
        raise MeasurementError("no transistor-level gains")
    missing = sorted(set(macro) - set(model))
    if missing:
        raise MeasurementError(f"the model has no gain at codes {missing}")
    return max(abs(model[code] - macro[code]) for code in macro)


def step_errors(gains, first=0, last=40):
    """Each step from code N - 1 to N, less 1 dB, for N from first + 1 to last."""
    missing = [code for code in range(first, last + 1) if code not in gains]
    if missing:
        raise MeasurementError(f"no gain at codes {missing}")
    return {code: gains[code] - gains[code - 1] - 1.0 for code in range(first + 1, last + 1)}


def worst_step_error(gains, first=0, last=40):
    return max(abs(error) for error in step_errors(gains, first, last).values())


def worst_gain_error(gains, first=0, last=40):
    missing = [code for code in range(first, last + 1) if code not in gains]
    if missing:
        raise MeasurementError(f"no gain at codes {missing}")
    return max(abs(gains[code] - code) for code in range(first, last + 1))
