import math

import numpy as np

from measure import blocks, edges


# PHASE ERROR SAMPLES
def reference_errors(t, error, start, end, f_ref, first_edge):
    """Feedback lateness at every reference edge from start to end, from a
    record of it in ns."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape or len(t) < 2:
        raise ValueError("time and error must be one-dimensional and of equal length")
    if not np.all(np.isfinite(error)) or np.any(np.diff(t) < 0):
        raise ValueError("error is not finite or time runs backwards")
    first = math.ceil((start - first_edge) * f_ref)
    ticks = first_edge + np.arange(first, math.floor((end - first_edge) * f_ref)) / f_ref
    if len(ticks) == 0 or ticks[0] < t[0] or ticks[-1] > t[-1]:
        raise ValueError(f"no reference edges from {start:.4g} to {end:.4g} s inside the record")
    return list(zip(ticks, 1e-9 * np.interp(ticks, t, error)))


# STANDBY LEAKAGE
def leakage_drift(leakage, capacitance, duration):
    """Largest net leakage over the levels and the control voltage that it
    moves over duration. leakage maps a level to each block's current."""
    if capacitance <= 0 or duration <= 0:
        raise ValueError("capacitance and duration must be positive")
    if not leakage:
        raise ValueError("no leakage levels")
    totals = {}
    for level, currents in leakage.items():
        if not currents or not all(math.isfinite(value) for value in currents.values()):
            raise ValueError(f"leakage at {level} V is empty or not finite")
        totals[level] = sum(currents.values())
    worst = max(totals, key=lambda level: abs(totals[level]))
    return {"totals": totals, "worst": abs(totals[worst]), "level": worst,
            "drift": totals[worst] * duration / capacitance}


# RELOCK
def relock(record, standby, release, vdd, f_ref, first_edge, band, last, settle_band):
    """Figures of a wake from a record with time, error (ns), vctrl, cp_en,
    locked and band. standby is when the standby input rose, release when it
    fell, band the code before the standby."""
    t = np.asarray(record["time"], dtype=float)
    level = vdd / 2
    if np.interp(standby, t, record["locked"]) < level:
        raise ValueError("the loop is not locked when standby starts")
    after_sleep, after = t >= standby, t >= release
    off = edges.crossings(t[after_sleep], np.asarray(record["cp_en"])[after_sleep], level,
                          rising=False)
    enabled = edges.crossings(t[after], np.asarray(record["cp_en"])[after], level)
    locked = edges.crossings(t[after], np.asarray(record["locked"])[after], level)
    if len(off) == 0 or off[0] > release or len(enabled) == 0:
        raise ValueError("the pump does not stop in standby and restart after it")
    if len(locked) == 0:
        raise ValueError("no lock after the wake")
    codes = np.round(np.asarray(record["band"])[after]).astype(int)
    if np.any(codes != band):
        raise ValueError(f"band {sorted(set(codes.tolist()))} after the wake, {band} before the standby")

    # Samples before the pump's enable fall outside the band, so they count
    # as not yet settled.
    errors = reference_errors(t, record["error"], release, t[-1], f_ref, first_edge)
    settled, drift = blocks.settled_value(errors, last)
    if errors[-1][0] <= enabled[0]:
        raise ValueError("the record ends before the pump restarts")
    sleep = float(np.interp(off[0], t, record["vctrl"]))
    return {"settle": blocks.settle_time(errors, settle_band, start=release, last=last),
            "enable": enabled[0] - release, "locked": locked[0] - release,
            "settled": settled, "drift": drift,
            "droop": float(np.interp(enabled[0], t, record["vctrl"])) - sleep,
            "start_error": next((error for tick, error in errors if tick > enabled[0]), None)}


# FREQUENCY AT THE RELEASE
def whole_periods(inside, multiple):
    """Frequency over the largest whole number of `multiple` periods among the edges."""
    periods = (len(inside) - 1) // multiple * multiple
    if periods < 1:
        return None
    return periods / (inside[periods] - inside[0])


def frequency_at(rising, end, window, windows, multiple=1):
    """Frequency of the last window that ends at `end`, and the slope (Hz/s)
    of a straight line through the last `windows` window frequencies. Each
    window spans a whole number of `multiple` periods, so that a pull that
    repeats every `multiple` periods (the ILFD's) does not bias it."""
    rising = np.asarray(rising, dtype=float)
    if windows < 2:
        raise ValueError("a slope needs two windows")
    frequencies = []
    for index in range(windows):
        stop = end - index * window
        inside = rising[(rising >= stop - window) & (rising < stop)]
        if len(inside) < 3 or whole_periods(inside, multiple) is None:
            raise ValueError(f"the oscillator does not run from {(stop - window) * 1e9:.2f} ns")
        frequencies.append(whole_periods(inside, multiple))
    frequencies = np.array(frequencies[::-1])
    centres = end - window * (np.arange(windows)[::-1] + 0.5)
    return float(frequencies[-1]), float(np.polyfit(centres, frequencies, 1)[0])


def window_offsets(rising, start, end, window, reference, multiple=1):
    """Start of each whole window from start to end, and its frequency
    against reference, over whole numbers of `multiple` periods."""
    rising = np.asarray(rising, dtype=float)
    starts = np.arange(start, end - window * 0.999, window)
    if len(starts) == 0:
        raise ValueError("no whole window between start and end")
    offsets = []
    for begin in starts:
        inside = rising[(rising >= begin) & (rising < begin + window)]
        frequency = whole_periods(inside, multiple) if len(inside) >= 3 else None
        offsets.append(-1.0 if frequency is None else frequency / reference - 1)
    return starts, np.array(offsets)


def settled_from(starts, offsets, tolerance):
    """First window start after which every offset stays within tolerance."""
    outside = np.nonzero(np.abs(np.asarray(offsets)) > tolerance)[0]
    if len(outside) and outside[-1] == len(offsets) - 1:
        raise ValueError(f"the last window is {offsets[-1]:.3%} off, more than {tolerance:.3%}")
    return float(starts[outside[-1] + 1] if len(outside) else starts[0])


def worst_ratio(counts, ratio, periods):
    """Of the last `periods` counts, the one farthest from ratio."""
    counts = np.asarray(counts, dtype=float)
    if len(counts) < periods:
        raise ValueError(f"{len(counts)} periods, need {periods}")
    last = counts[-periods:]
    return float(last[np.argmax(np.abs(last - ratio))])


# FEEDBACK COUNT
def cycle_counts(t, q0, level, clock_edges):
    """Transitions of the prescaler's first stage, one a feedback cycle, in
    each interval of clock_edges."""
    t = np.asarray(t, dtype=float)
    q0 = np.asarray(q0, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(clock_edges) < 2:
        raise ValueError("need two clock edges")
    if clock_edges[0] < t[0] or clock_edges[-1] > t[-1]:
        raise ValueError("the clock edges lie outside the record")
    flips = np.sort(np.concatenate([edges.crossings(t, q0, level),
                                    edges.crossings(t, q0, level, rising=False)]))
    return np.diff(np.searchsorted(flips, clock_edges))
