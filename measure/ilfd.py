import numpy as np

from measure.edges import crossings


# COUNTING
def count_cycles(edges, start, stop):
    """Cycles of a clock between start and stop, with the open cycle at each end
    interpolated from the neighbouring edges."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise ValueError("count window is empty")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and strictly increasing")
    if len(edges) < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError("edges do not span the count window")

    def position(moment):
        index = min(np.searchsorted(edges, moment, side="right") - 1, len(edges) - 2)
        return index + (moment - edges[index]) / (edges[index + 1] - edges[index])

    return float(position(stop) - position(start))


def centre_code(count, target, bits=4):
    """Successive approximation over a bank whose frequency falls as the code rises,
    then the nearer of the two codes that straddle the target. count(code) is called
    once a code."""
    seen = {}

    def measured(code):
        if code not in seen:
            seen[code] = count(code)
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if measured(trial) >= target:
            code = trial
    if code == (1 << bits) - 1:
        return code, seen
    if abs(measured(code + 1) - target) < abs(measured(code) - target):
        code += 1
    return code, seen


# LOCK
def lock_state(time, differential, output_hz, start, slip=0.01, tolerance=2e-4):
    """Whether the divider output holds a fixed phase against output_hz from start
    to the end of the record. Returns (locked, measured frequency, phase drift in cycles)."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.shape != differential.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(differential)):
        raise ValueError("record holds a value that is not finite")
    if output_hz <= 0:
        raise ValueError("output frequency must be positive")
    if time[-1] - start < 10 / output_hz:
        raise ValueError("window shorter than ten output cycles")

    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= start]
    if len(edges) < 10:
        return False, 0.0, float("inf")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])

    # phase of every edge against the ideal grid, in cycles, unwrapped
    phase = np.unwrap(2 * np.pi * np.mod(edges * output_hz, 1.0)) / (2 * np.pi)
    drift = float(phase.max() - phase.min())
    locked = abs(frequency / output_hz - 1) < tolerance and drift < slip
    return bool(locked), float(frequency), drift


def lock_edge(locks, inside, outside, steps):
    """Bisection between a frequency that locks (inside) and one that does not
    (outside). Returns the last frequency seen to lock."""
    if steps < 1:
        raise ValueError("at least one step")
    for _ in range(steps):
        middle = 0.5 * (inside + outside)
        if locks(middle):
            inside = middle
        else:
            outside = middle
    return inside


def inside_edge(edge, centre, margin):
    """The frequency a fraction margin of itself inside a lock edge, towards centre."""
    if edge <= 0 or centre <= 0 or not 0 < margin < 1:
        raise ValueError("frequencies must be positive and the margin between 0 and 1")
    inside = edge * (1 + margin) if edge < centre else edge * (1 - margin)
    if (inside - centre) * (edge - centre) <= 0:
        raise ValueError("lock edge within the margin of the centre")
    return inside


# LEVELS
def sample(time, values, moment):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    if moment < time[0] or moment > time[-1]:
        raise ValueError("sample time outside the record")
    return float(np.interp(moment, time, values))


# AMPLITUDE
def tone(time, values, frequency, start):
    """Zero-peak amplitude of one frequency over the whole periods after start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not np.all(np.isfinite(values)) or frequency <= 0:
        raise ValueError("record holds a value that is not finite, or the frequency is not positive")
    periods = int((time[-1] - start) * frequency)
    if periods < 2:
        raise ValueError("fewer than two periods after start")
    stop = start + periods / frequency
    keep = (time >= start) & (time <= stop)
    span, level = time[keep], values[keep] - values[keep].mean()
    phasor = 2 * np.trapezoid(level * np.exp(-2j * np.pi * frequency * span), span) / (span[-1] - span[0])
    return float(abs(phasor))



def zero_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite samples")
    return float(0.5 * (values.max() - values.min()))
