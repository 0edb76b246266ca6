import argparse
import functools
import math
import sys
from dataclasses import dataclass

import numpy as np

from grulow import prototype

LEVELS = tuple(np.round(np.linspace(0.1, 0.9, 9), 2))
MIN_SAMPLES = 20
MIN_STEP_V = 1e-3
SETTLE_FRACTION = 0.1
SETTLE_TOLERANCE = 0.01
SHAPE_TOLERANCE = 0.04


class CutoffError(ValueError):
    pass


class RecordError(CutoffError):
    pass


@dataclass
class Estimate:
    cutoff_hz: float
    delay_s: float
    step_v: float
    shape_error: float


# prototype

def prototype_poles(placement=None):
    """Poles in rad/s of the table's prototype, or of placement, whose -3 dB frequency is exactly 1 Hz."""
    return (placement or prototype.TABLE).poles()


def step_response(poles, time):
    # y(t) = 1 + sum_k r_k exp(p_k t), with r_k the residue of H(s)/s at p_k
    time = np.asarray(time, dtype=float)
    dc_numerator = np.prod(-poles)
    response = np.ones(time.shape, dtype=complex)
    for index, pole in enumerate(poles):
        others = np.delete(poles, index)
        residue = dc_numerator / (pole * np.prod(pole - others))
        response += residue * np.exp(pole * time)
    return response.real


def prototype_crossings(levels=LEVELS, placement=None):
    # the table is read at each call, so a changed entry is never served from the cache
    return _crossings(tuple(levels), placement or prototype.TABLE)


@functools.lru_cache(maxsize=None)
def _crossings(levels, placement):
    poles = placement.poles()
    time = np.linspace(0.0, 5.0, 50001)
    response = step_response(poles, time)
    crossings = []
    for level in levels:
        index = int(np.argmax(response >= level))
        low, high = time[index - 1], time[index]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if step_response(poles, middle) >= level:
                high = middle
            else:
                low = middle
        crossings.append(0.5 * (low + high))
    crossings = np.array(crossings)
    crossings.flags.writeable = False
    return crossings


# record

def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read record ({error.strerror})") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise RecordError(f"{path}: empty record")
    number, names = rows[0]
    if len(names) != 2 or _is_number(names[0]):
        raise RecordError(f"{path}:{number}: expected a line of two vector names (set wr_vecnames)")

    time, value = [], []
    for number, fields in rows[1:]:
        if len(fields) != 2 or not all(_is_number(field) for field in fields):
            raise RecordError(f"{path}:{number}: expected two numbers, got {' '.join(fields)!r}")
        sample_time, sample_value = float(fields[0]), float(fields[1])
        if not (math.isfinite(sample_time) and math.isfinite(sample_value)):
            raise RecordError(f"{path}:{number}: value is not finite")
        if time and sample_time <= time[-1]:
            raise RecordError(f"{path}:{number}: time does not increase")
        time.append(sample_time)
        value.append(sample_value)

    if len(time) < MIN_SAMPLES:
        raise RecordError(f"{path}: truncated record, {len(time)} samples")
    return np.array(time), np.array(value)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# estimate

def normalise(value, initial, final):
    return (value - initial) / (final - initial)


def record_crossings(time, normalised, levels=LEVELS):
    crossings = []
    for level in levels:
        above = normalised >= level
        if above[0]:
            raise CutoffError(f"record starts above the {level:.0%} level, the edge is not inside it")
        if not above.any():
            raise CutoffError(f"record never reaches the {level:.0%} level")
        index = int(np.argmax(above))
        fraction = (level - normalised[index - 1]) / (normalised[index] - normalised[index - 1])
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return np.array(crossings)


def fit_time_scale(prototype_times, record_times):
    # record_time = delay + prototype_time / cutoff, by least squares
    prototype_mean = prototype_times.mean()
    record_mean = record_times.mean()
    slope = np.sum((prototype_times - prototype_mean) * (record_times - record_mean)) / np.sum(
        (prototype_times - prototype_mean) ** 2
    )
    delay = record_mean - slope * prototype_mean
    residual = record_times - (delay + slope * prototype_times)
    return slope, delay, residual


def shape_error(prototype_times, record_times):
    # worst crossing residual as a fraction of the fitted 10 to 90 % time
    slope, delay, residual = fit_time_scale(prototype_times, record_times)
    rise = slope * (prototype_times[-1] - prototype_times[0])
    return float(np.max(np.abs(residual)) / rise)


def estimate_cutoff(time, value, after=None, placement=None):
    if after is not None:
        keep = time >= after
        time, value = time[keep], value[keep]
        if len(time) < MIN_SAMPLES:
            raise CutoffError(f"fewer than {MIN_SAMPLES} samples after {after:g} s")

    initial = value[0]
    tail = time >= time[-1] - SETTLE_FRACTION * (time[-1] - time[0])
    final = value[tail].mean()
    step = final - initial
    if abs(step) < MIN_STEP_V:
        raise CutoffError(f"no edge, the step of {step * 1e3:.3g} mV is below {MIN_STEP_V * 1e3:g} mV")
    ripple = np.ptp(value[tail])
    if ripple > SETTLE_TOLERANCE * abs(step):
        raise CutoffError(
            f"edge not settled, the last {SETTLE_FRACTION:.0%} of the record moves by "
            f"{ripple / abs(step):.2%} of the step"
        )

    prototype_times = prototype_crossings(placement=placement)
    record_times = record_crossings(time, normalise(value, initial, final))
    slope, delay, _ = fit_time_scale(prototype_times, record_times)
    if slope <= 0:
        raise CutoffError("crossing times do not increase with level")

    worst = shape_error(prototype_times, record_times)
    if worst > SHAPE_TOLERANCE:
        raise CutoffError(
            f"edge does not match the fourth-order prototype, worst crossing is off by "
            f"{worst:.1%} of the 10 to 90 % time"
        )
    origin = time[0] if after is None else after
    return Estimate(cutoff_hz=1.0 / slope, delay_s=float(delay - origin), step_v=float(step), shape_error=worst)


def error_percent(cutoff_hz, reference_hz):
    return abs(cutoff_hz / reference_hz - 1) * 100


# command line

def read_number(path):
    # The file may hold the bare number or a "name = number" line.
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error
    fields = text.replace("=", " ").split()
    if not fields or not _is_number(fields[-1]) or not math.isfinite(float(fields[-1])):
        raise RecordError(f"{path}: expected a number")
    return float(fields[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m grulow.cutoff", description="cutoff from a test-mode step record")
    parser.add_argument("record", help="ngspice wrdata file of time and TOUT")
    after = parser.add_mutually_exclusive_group()
    after.add_argument("--after", type=float, metavar="SECONDS", help="step toggle time, earlier samples are ignored")
    after.add_argument("--after-file", metavar="PATH", help="file holding the step toggle time in seconds")
    reference = parser.add_mutually_exclusive_group()
    reference.add_argument("--reference-mhz", type=float, metavar="F", help="cutoff to compare against")
    reference.add_argument("--reference-file", metavar="PATH", help="file holding the reference cutoff in MHz")
    parser.add_argument("--range", choices=sorted(prototype.TABLES), default="2m5",
                        help="the range whose prototype the record is fitted to")
    arguments = parser.parse_args(argv)
    suffix = "" if arguments.range == "2m5" else f"_{arguments.range}"

    try:
        after_s = read_number(arguments.after_file) if arguments.after_file else arguments.after
        reference_mhz = read_number(arguments.reference_file) if arguments.reference_file else arguments.reference_mhz
        if reference_mhz is not None and not reference_mhz > 0:
            raise CutoffError(f"reference cutoff must be positive, got {reference_mhz:g} MHz")
        time, value = read_record(arguments.record)
        estimate = estimate_cutoff(time, value, after=after_s, placement=prototype.TABLES[arguments.range])
    except CutoffError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"fc_step{suffix}_mhz = {estimate.cutoff_hz / 1e6:.4f}")
    if reference_mhz is not None:
        print(f"fc_err{suffix}_pct = {error_percent(estimate.cutoff_hz, reference_mhz * 1e6):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
