# =============================================================================
# measure.py  residue-amplifier figures from sampled waveforms
# =============================================================================
"""Doubling error and settling time, as the MDAC benches define them."""

import math

THRESHOLD = 0.125


class MeasureError(ValueError):
    """The waveform or the samples cannot give the figure."""


def read_columns(path):
    """Rows of floats from an ngspice wrdata file; any unparsed line is an error."""
    rows = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()}") from error
            if not all(math.isfinite(value) for value in rows[-1]):
                raise MeasureError(f"{path}:{number}: non-finite value: {line.strip()}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    return rows


def sample(times, values, when):
    """Linear interpolation at one instant inside the record."""
    if not times or len(times) != len(values):
        raise MeasureError("empty or mismatched waveform")
    if not math.isfinite(when):
        raise MeasureError(f"instant {when!r} is not finite")
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"instant {when:g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def region(residue, threshold=THRESHOLD):
    """Sub-DAC region of a residue taken from Vcm: -1, 0 or +1."""
    if residue > threshold:
        return 1
    if residue < -threshold:
        return -1
    return 0


def slope(points):
    """Least-squares slope of (x, y) pairs."""
    if len(points) < 2:
        raise MeasureError("a slope needs two points")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("a slope needs two different inputs")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def doubling_error_pct(pairs, threshold=THRESHOLD):
    """Largest |G/2 - 1| in percent over the three sub-DAC regions.

    pairs holds (residue before, residue after) of one capacitor's transfers.
    Every region needs two inputs at least, else the figure is not given.
    """
    groups = {-1: [], 0: [], 1: []}
    for before, after in pairs:
        if not (math.isfinite(before) and math.isfinite(after)):
            raise MeasureError("non-finite residue")
        groups[region(before, threshold)].append((before, after))
    worst = 0.0
    for name, points in groups.items():
        if len(points) < 2:
            raise MeasureError(f"region {name:+d} has {len(points)} input(s), two are needed")
        worst = max(worst, abs(slope(points) / 2 - 1))
    return 100 * worst


def settle_time(times, values, start, end, tolerance):
    """Time from start until values stay within tolerance of their value at end."""
    if end <= start:
        raise MeasureError("the window is empty")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance {tolerance!r} must be positive")
    final = sample(times, values, end)
    last_out = start
    inside = [index for index, time in enumerate(times) if start <= time <= end]
    if len(inside) < 2:
        raise MeasureError("too few samples in the window")
    for index in inside:
        if abs(values[index] - final) > tolerance:
            last_out = times[index]
            following = index + 1
            # The segment to the next sample is used even when that sample lies
            # past end, because the crossing then falls between this sample and
            # end, and stopping at this sample would read short.
            if following < len(times):
                step = values[following] - values[index]
                if step != 0:
                    target = final + math.copysign(tolerance, values[index] - final)
                    share = (target - values[index]) / step
                    if 0 <= share <= 1:
                        last_out = times[index] + share * (times[following] - times[index])
    return last_out - start


def worst_code_error(results, ideal_code):
    """Largest |code - ideal_code(vin)| over (vin, code) pairs.

    A missing or non-integer code is an error, never a zero.
    """
    results = list(results)
    if not results:
        raise MeasureError("no conversions to judge")
    worst = None
    for vin, code in results:
        if isinstance(code, bool) or not isinstance(code, int):
            raise MeasureError(f"input {vin!r} has no valid code ({code!r})")
        error = abs(code - ideal_code(vin))
        worst = error if worst is None else max(worst, error)
    return worst
