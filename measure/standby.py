import re

import numpy as np

OUTPUTS = ("band", "ilfd_bank", "ilfd_tail", "icp", "vco_en", "ilfd_en", "buf_en", "div_en",
           "count_en", "cp_en", "vctrl_preset")
TAILS = ("vco_en", "ilfd_en", "buf_en")


# ICARUS LOG
def read_icarus(text):
    """Output levels in standby and the wake's output changes, from the standby testbench's log."""
    if re.search(r"^ABORT", text, re.M):
        raise ValueError("the testbench stopped: " + re.search(r"^ABORT.*$", text, re.M).group(0))
    if "$finish called" not in text:
        raise ValueError("the testbench did not reach its end")

    levels, changes = {}, []
    for line in text.splitlines():
        if line.startswith("standby "):
            found = re.fullmatch(r"standby (\w+) = (\d+)\s*", line)
            if not found:
                raise ValueError(f"garbled line: {line!r}")
            if found.group(1) in levels:
                raise ValueError(f"{found.group(1)} printed twice in standby")
            levels[found.group(1)] = int(found.group(2))
        elif line.startswith("wake "):
            found = re.fullmatch(r"wake (\w+) = (\d+) at (\d+)\s*", line)
            if not found:
                raise ValueError(f"garbled line: {line!r}")
            changes.append((found.group(1), int(found.group(2)), int(found.group(3))))

    missing = [name for name in OUTPUTS + ("lock_clr_high", "lock_clr_low") if name not in levels]
    if missing:
        raise ValueError("no standby level of " + ", ".join(missing))
    if not re.search(r"^relocked = 1\s*$", text, re.M):
        raise ValueError("the logic did not lock again after the wake")
    return levels, changes


def read_locked(text):
    """Output levels in lock, from the standby testbench's log."""
    levels = {}
    for line in text.splitlines():
        if line.startswith("locked ") and not line.startswith("locked after "):
            found = re.fullmatch(r"locked (\w+) = (\d+)\s*", line)
            if not found:
                raise ValueError(f"garbled line: {line!r}")
            if found.group(1) in levels:
                raise ValueError(f"{found.group(1)} printed twice in lock")
            levels[found.group(1)] = int(found.group(2))
    missing = [name for name in OUTPUTS if name not in levels]
    if missing:
        raise ValueError("no locked level of " + ", ".join(missing))
    return levels


def wake_schedule(changes):
    """Each change as (name, value, cycle) with cycles counted from the tails' enable,
    and the wait in clk_ref8 cycles from there to the next change."""
    rises = {name: cycle for name, value, cycle in changes if name in TAILS and value == 1}
    if sorted(rises) != sorted(TAILS):
        raise ValueError("the wake does not enable every tail")
    if len(set(rises.values())) != 1:
        raise ValueError(f"the tails rise at different cycles: {rises}")
    start = rises[TAILS[0]]
    schedule = [(name, value, cycle - start) for name, value, cycle in changes]
    if any(cycle < 0 for _, _, cycle in schedule):
        raise ValueError("an output changes before the tails' enable")
    later = sorted({cycle for _, _, cycle in schedule if cycle > 0})
    if not later:
        raise ValueError("nothing follows the tails' enable")
    return schedule, later[0]


def shorten(schedule, wait, run_wait):
    """The schedule with its first wait cut from `wait` to `run_wait` cycles."""
    if not 0 < run_wait <= wait:
        raise ValueError(f"a wait of {run_wait} cycles does not shorten {wait}")
    return [(name, value, cycle if cycle == 0 else cycle - wait + run_wait)
            for name, value, cycle in schedule]


# SUPPLY CURRENT
def cycle_averages(t, current, edges):
    """Mean of `current` over each interval between consecutive edges."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("need two clock edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the clock edges lie outside the record")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    at_edges = np.interp(edges, t, charge)
    return np.diff(at_edges) / np.diff(edges)


def settled_average(t, current, edges, cycles=2, tolerance=0.01):
    """Mean over the last `cycles` clock cycles, once the means of the last two
    cycles agree within `tolerance` of their size."""
    means = cycle_averages(t, current, edges)
    if len(means) < max(cycles, 2):
        raise ValueError(f"{len(means)} whole clock cycles, need {max(cycles, 2)}")
    last, before = means[-1], means[-2]
    if abs(last - before) > tolerance * max(abs(last), abs(before)):
        raise ValueError(f"supply current still moves: {before:.4e} then {last:.4e} A")
    return float(np.mean(means[-cycles:]))


def settled_start(means, cycles=2, tolerance=0.01):
    """Index of the first cycle from which every cycle mean lies within
    `tolerance` of the mean of the last `cycles`, which must all do so."""
    means = np.asarray(means, dtype=float)
    if len(means) < cycles or cycles < 2:
        raise ValueError(f"{len(means)} whole clock cycles, need {max(cycles, 2)}")
    final = np.mean(means[-cycles:])
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    if len(outside) and outside[-1] >= len(means) - cycles:
        raise ValueError(f"cycle means still move: {', '.join(f'{value:.4e}' for value in means[-cycles:])}")
    return int(outside[-1] + 1) if len(outside) else 0


def spread(means):
    """Largest difference between cycle means as a share of their mean."""
    means = np.asarray(means, dtype=float)
    return float((np.max(means) - np.min(means)) / abs(np.mean(means)))


# SWING AND FREQUENCY
def swing(t, v):
    """Zero-peak swing of a differential signal over each of its cycles, at the cycle's start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 3:
        raise ValueError("the signal does not oscillate")
    starts, amplitudes = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        part = v[first:last + 2]
        starts.append(t[first])
        amplitudes.append(0.25 * (np.max(part) - np.min(part)))
    return np.array(starts), np.array(amplitudes)


def settle_time(times, values, final, tolerance=0.05):
    """Start of the first sample after which every value lies within
    `tolerance` of `final`."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(values) - 1:
        raise ValueError(f"the last value {values[-1]:.4g} is not within {tolerance:.0%} of {final:.4g}")
    return float(times[outside[-1] + 1])


def relative_slope(times, values, window):
    """Slope of a straight line through the last `window` seconds, as a share of its mean per second."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = times >= times[-1] - window
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three samples in the slope window")
    slope = np.polyfit(times[inside], values[inside], 1)[0]
    return float(abs(slope) / abs(np.mean(values[inside])))


def edge_counts(fast_edges, slow_edges):
    """Fractional count of fast edges over each interval of the slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise ValueError("need two edges of the divided signal")
    if len(fast_edges) < 2 or slow_edges[0] < fast_edges[0] or slow_edges[-1] > fast_edges[-1]:
        raise ValueError("the fast edges do not span the divided signal")
    index = np.clip(np.searchsorted(fast_edges, slow_edges, side="right") - 1, 0, len(fast_edges) - 2)
    count = index + (slow_edges - fast_edges[index]) / (fast_edges[index + 1] - fast_edges[index])
    return slow_edges[1:], np.diff(count)


def divided_from(fast_edges, slow_edges, ratio, tolerance=0.01, cycles=5):
    """Time from which every period of the divided signal spans `ratio` fast
    periods within `tolerance` of a period, over at least `cycles` periods."""
    ends, counts = edge_counts(fast_edges, slow_edges)
    wrong = np.nonzero(np.abs(counts - ratio) > tolerance)[0]
    first = wrong[-1] + 1 if len(wrong) else 0
    if len(counts) - first < cycles:
        raise ValueError(f"only the last {len(counts) - first} periods divide by {ratio}")
    return float(slow_edges[first])
