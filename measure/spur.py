import math

from measure import phasor


def detrended(time, values):
    """Values less the straight line through the first and last samples."""
    if len(time) != len(values) or len(time) < 2:
        raise phasor.PhasorError("time and values differ in length or hold fewer than two samples")
    span = time[-1] - time[0]
    if span <= 0:
        raise phasor.PhasorError("time does not increase")
    slope = (values[-1] - values[0]) / span
    return [value - values[0] - slope * (moment - time[0]) for moment, value in zip(time, values)]


def ripple(time, values, frequency, periods):
    """Peak amplitude of the tone at frequency over the last whole periods, drift removed."""
    start = time[-1] - periods / frequency
    first = next((k for k, moment in enumerate(time) if moment >= start), None)
    if first is None or first == 0 and time[0] > start + 1e-15:
        raise phasor.PhasorError(f"fewer than {periods} periods in the data")
    window_time = list(time[first:])
    window_values = list(values[first:])
    if first > 0 and window_time[0] > start:
        # interpolate the window's first sample
        earlier, later = time[first - 1], time[first]
        weight = (start - earlier) / (later - earlier)
        window_time.insert(0, start)
        window_values.insert(0, values[first - 1] + weight * (values[first] - values[first - 1]))
    flat = detrended(window_time, window_values)
    return abs(phasor.fundamental(window_time, flat, frequency, periods))


def spur_dbc(amplitude, kvco, frequency):
    """Sideband of a carrier frequency-modulated by a tone of peak amplitude on its tuning input."""
    if amplitude <= 0 or kvco <= 0 or frequency <= 0:
        raise ValueError("amplitude, kvco and frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))
