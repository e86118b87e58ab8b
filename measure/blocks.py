import math
import re
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


# PRINTED VALUES
def read_values(path, names):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


# OSCILLATOR
def oscillation_frequency(t, v, start, step=0.0, cycles=8):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) & (t[:-1] >= start))[0]
    if len(index) < cycles + 1:
        raise ValueError(f"{len(index)} rising crossings after {start:g} s, need {cycles + 1}")
    edges = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    measured = (len(edges) - 1) / (edges[-1] - edges[0])

    # Trapezoidal integration turns an LC tank by 2 atan(wh/2) a step instead
    # of wh, so a run at a fixed step reads slow by (wh)^2/12.
    slow = (2 * math.pi * measured * step) ** 2 / 12
    return measured / (1 - slow)


def tuning_fit(points):
    points = sorted(points)
    if len(points) < 3:
        raise ValueError(f"{len(points)} tuning points, need 3")
    v = np.array([point[0] for point in points])
    f = np.array([point[1] for point in points])
    if np.any(np.diff(v) <= 0):
        raise ValueError("two tuning points at the same vctrl")
    centre = float(v.mean())
    coefficients = np.polyfit(v - centre, f, 2)
    return centre, coefficients


def slope_at(points, vctrl):
    centre, (c2, c1, _) = tuning_fit(points)
    return float(2 * c2 * (vctrl - centre) + c1)


def lock_point(points, target, reach=0.15):
    centre, (c2, c1, c0) = tuning_fit(points)
    low, high = min(p[0] for p in points) - reach, max(p[0] for p in points) + reach
    roots = np.roots([c2, c1, c0 - target]) if abs(c2) > 0 else np.array([(target - c0) / c1])
    inside = [float(r.real) + centre for r in np.atleast_1d(roots)
              if abs(r.imag) < 1e-9 and low <= r.real + centre <= high
              and 2 * c2 * r.real + c1 > 0]
    if not inside:
        raise ValueError(f"no rising crossing of {target:.5e} Hz between {low:.3f} and {high:.3f} V")
    vctrl = min(inside, key=lambda root: abs(root - centre))
    return vctrl, slope_at(points, vctrl)


# BANDS
def band_model(measured):
    # A higher code adds bank capacitance, so 1/f^2 rises with the code.
    if len(measured) < 2:
        raise ValueError("need two bands")
    codes = np.array(sorted(measured), dtype=float)
    inverse = np.array([1 / measured[int(code)] ** 2 for code in codes])
    slope, intercept = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise ValueError("frequency does not fall with the band code")
    return intercept, slope


def band_frequency(model, code):
    intercept, slope = model
    return 1 / math.sqrt(intercept + slope * code)


def nearest_band(model, target, codes=range(16)):
    return min(codes, key=lambda code: abs(band_frequency(model, code) - target))


# CONTROL PORT
def port_step(t, current, start, step):
    """Series R and C of a port from the current that a voltage step of `step`
    at `start` draws into it, fitted as a shunt capacitance and one series RC.
    The current before the step is taken as the port's own and removed."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 3:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not np.all(np.isfinite(current)) or np.any(np.diff(t) <= 0):
        raise ValueError("current is not finite or time does not rise")
    if step == 0:
        raise ValueError("step is zero")
    before = (t < start) & (t >= start - 0.5e-9)
    if np.count_nonzero(before) < 2 or t[-1] < start + 1e-9:
        raise ValueError("the record does not span the step")
    baseline = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
    after = t >= start
    time = t[after] - start
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (
        current[after][1:] + current[after][:-1] - 2 * baseline))]) / step
    if charge[-1] <= 0:
        raise ValueError("the port took no charge with the step")

    # The first 50 ps hold the source's edge.
    fitted = time > 50e-12
    best = None
    for tau in np.geomspace(10e-12, time[-1], 400):
        basis = np.column_stack([np.ones(np.count_nonzero(fitted)), 1 - np.exp(-time[fitted] / tau)])
        values, *_ = np.linalg.lstsq(basis, charge[fitted], rcond=None)
        error = float(np.max(np.abs(basis @ values - charge[fitted])))
        if values[1] > 0 and values[0] >= 0 and (best is None or error < best[0]):
            best = (error, tau, values)
    if best is None:
        raise ValueError("the step response fits no RC network")
    error, tau, (shunt, capacitance) = best
    if tau > 0.5 * time[-1]:
        raise ValueError(f"the port's time constant {tau:.3g} s is not settled in the record")
    return {"r": float(tau / capacitance), "c": float(capacitance), "cin": float(shunt),
            "fit_error": error / charge[-1]}


# PHASE ERROR
def phase_edges(t, phase):
    # Times at which a phase in cycles passes a whole number, rising.
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.shape != phase.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and phase must be one-dimensional and of equal length")
    if np.any(np.diff(phase) < 0):
        raise ValueError("phase runs backwards")
    turns = np.nonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))[0]
    if np.any(np.floor(phase[turns + 1]) - np.floor(phase[turns]) > 1):
        raise ValueError("phase passes two cycles between time points")
    level = np.floor(phase[turns + 1])
    share = (level - phase[turns]) / (phase[turns + 1] - phase[turns])
    return t[turns] + share * (t[turns + 1] - t[turns])


def settled_value(errors, last=20):
    if len(errors) < 2 * last:
        raise ValueError(f"{len(errors)} reference cycles, need {2 * last}")
    values = np.array([error for _, error in errors])
    return float(values[-last:].mean()), float(values[-last:].mean() - values[-2 * last:-last].mean())


def settle_time(errors, band, start=0.0, last=20):
    settled, _ = settled_value(errors, last)
    outside = [index for index, (_, error) in enumerate(errors) if abs(error - settled) > band]
    if outside and outside[-1] >= len(errors) - last:
        raise ValueError(f"phase error leaves {band * 1e12:g} ps of its settled value "
                         f"in the last {last} cycles")
    first = outside[-1] + 1 if outside else 0
    return errors[first][0] - start
