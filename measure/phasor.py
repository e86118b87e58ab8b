
import cmath
import math
from pathlib import Path


class PhasorError(ValueError):
    pass


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PhasorError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PhasorError(f"{path}: no column {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise PhasorError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise PhasorError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PhasorError(f"{path}:{number}: not a finite number")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: columns[name] for name in [header[0]] + list(names)}


def _interpolate(time, values, at):
    for k in range(1, len(time)):
        if time[k] >= at:
            span = time[k] - time[k - 1]
            weight = (at - time[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + weight * (values[k] - values[k - 1])
    return values[-1]


def fundamental(time, values, frequency, periods=None):
    """Complex peak amplitude X of x(t) = |X| cos(2 pi f t + arg X), over whole periods at the end."""
    if len(time) != len(values):
        raise PhasorError("time and values differ in length")
    if frequency <= 0:
        raise PhasorError("frequency must be positive")
    if len(time) < 3:
        raise PhasorError("fewer than three samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PhasorError("time does not increase")

    period = 1.0 / frequency
    available = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise PhasorError(f"{periods} periods asked, {available} whole periods in the data")
    start = time[-1] - periods * period

    # window edges
    first = next(k for k, moment in enumerate(time) if moment > start)
    window_time = [start] + list(time[first:])
    window_values = [_interpolate(time, values, start)] + list(values[first:])

    # trapezoidal rule on the non-uniform steps
    omega = 2 * math.pi * frequency
    total = 0j
    for k in range(1, len(window_time)):
        step = window_time[k] - window_time[k - 1]
        left = window_values[k - 1] * cmath.exp(-1j * omega * window_time[k - 1])
        right = window_values[k] * cmath.exp(-1j * omega * window_time[k])
        total += 0.5 * step * (left + right)
    return 2 * total / (periods * period)


def angle_between(first, second):
    if first == 0 or second == 0:
        raise PhasorError("a phasor of zero magnitude has no angle")
    difference = math.degrees(cmath.phase(first) - cmath.phase(second))
    difference = (difference + 180.0) % 360.0 - 180.0
    return abs(difference)


def spread_deg(phasors):
    """Largest angle between any two phasors, 0 to 180 degrees."""
    phasors = list(phasors)
    if len(phasors) < 2:
        raise PhasorError("at least two phasors are needed")
    return max(angle_between(a, b) for index, a in enumerate(phasors) for b in phasors[index + 1:])
