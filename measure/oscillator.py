import numpy as np


# WARM-UP
def window_frequencies(rising, window):
    rising = np.asarray(rising, dtype=float)
    if len(rising) < 3:
        raise ValueError("the VCO does not oscillate")
    starts = np.arange(window, rising[-1] - window * 0.999, window)
    frequencies = []
    for begin in starts:
        inside = rising[(rising >= begin) & (rising < begin + window)]
        if len(inside) < 3:
            raise ValueError(f"the VCO stops after {begin * 1e9:.1f} ns")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return starts, np.array(frequencies)


def warm_frequency(rising, window, drift, settled_windows=2):
    """Frequency from the first 1 ns window after which no step from one window
    to the next reaches `drift`, with at least `settled_windows` windows left.
    Returns None and the last step while the frequency still moves."""
    rising = np.asarray(rising, dtype=float)
    starts, frequencies = window_frequencies(rising, window)
    steps = np.abs(np.diff(frequencies))
    moving = np.nonzero(steps >= drift)[0]
    first = moving[-1] + 1 if len(moving) else 0
    if len(frequencies) - first < settled_windows:
        return None, float(steps[-1]) if len(steps) else np.inf
    warm = rising[rising >= starts[first]]
    return float((len(warm) - 1) / (warm[-1] - warm[0])), float(starts[first])


# TUNING CURVE
def tuning_curve(volts, hertz, target, spacing=0.03):
    """Cubic through the fit points, re-expanded about the voltage at which it
    meets the target frequency. Of two points closer than `spacing`, the later
    one is kept, since a slope across a few millivolts is mostly drift. The
    curve still spans every point, so that a target just beyond a dropped end
    point is found."""
    if len(volts) < 2:
        raise ValueError("need two or more distinct fit points")
    span = (float(min(volts)), float(max(volts)))
    kept = []
    for index in reversed(range(len(volts))):
        if all(abs(volts[index] - volts[other]) >= spacing for other in kept):
            kept.append(index)
    volts = np.asarray(volts, dtype=float)[kept]
    hertz = np.asarray(hertz, dtype=float)[kept]
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("need two or more distinct fit points")
    if np.any(np.diff(hertz) <= 0):
        raise ValueError("tuning curve is not rising: " + ", ".join(
            f"{f * 1e-9:.5f} GHz at {v:.4f} V" for v, f in zip(volts, hertz)))
    degree = min(3, len(volts) - 1)
    centre = np.interp(target, hertz, volts)
    poly = np.polynomial.Polynomial.fit(volts - centre, hertz, degree).convert()
    roots = [root.real + centre for root in (poly - target).roots() if abs(root.imag) < 1e-9]
    roots = [root for root in roots if span[0] <= root <= span[1]]
    if not roots:
        raise ValueError(f"{target * 1e-9:.4f} GHz is outside the fitted points "
                         f"{span[0]:.3f} to {span[1]:.3f} V")
    vctrl_lock = min(roots, key=lambda root: abs(root - centre))
    taylor = poly(np.polynomial.Polynomial([vctrl_lock - centre, 1])).coef
    coefficients = np.pad(taylor, (0, 4 - len(taylor)))
    return {
        "vctrl_lock": float(vctrl_lock),
        "f0": float(coefficients[0]),
        "kvco": float(coefficients[1]),
        "k2": float(coefficients[2]),
        "k3": float(coefficients[3]),
        "vlow": span[0],
        "vhigh": span[1],
    }


def gain_at(curve, vctrl):
    d = vctrl - curve["vctrl_lock"]
    return curve["kvco"] + 2 * curve["k2"] * d + 3 * curve["k3"] * d * d


# CONTROL PORT
def rc_network(frequency, admittance):
    """Shunt capacitance and one series RC fitted to a port's admittance, with
    each frequency weighted by its own magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 4 or frequency.shape != admittance.shape:
        raise ValueError("need four or more admittance points")
    if not np.all(np.isfinite(admittance)) or np.any(np.abs(admittance) == 0):
        raise ValueError("admittance is zero or not finite")
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(admittance)
    target = admittance * weight
    best = None
    for tau in np.geomspace(1e-12, 1e-7, 500):
        basis = np.column_stack([1j * omega, 1j * omega / (1 + 1j * omega * tau)]) * weight[:, None]
        matrix = np.vstack([basis.real, basis.imag])
        values, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        error = float(np.max(np.abs(basis @ values - target)))
        if values[1] > 0 and values[0] >= 0 and (best is None or error < best[0]):
            best = (error, tau, values)
    if best is None:
        raise ValueError("the port fits no RC network")
    error, tau, (cin, cvar) = best
    return {"cin": float(cin), "cvar": float(cvar), "rfeed": float(tau / cvar),
            "port_fit_error": error}


# CONTROL PORT LAG
def port_lag(rising, start, vctrl_before, vctrl_after, curve, lags=None):
    """Lag of the VCO's frequency behind a vctrl step at `start`, taken as a
    first-order lag of the varactor node on the tuning curve: the lag whose
    cycle count best matches the VCO's rising edges after the step."""
    rising = np.asarray(rising, dtype=float)
    after = rising[rising > start]
    if len(after) < 20:
        raise ValueError("too few VCO edges after the step")
    lags = np.geomspace(20e-12, 30e-9, 300) if lags is None else lags
    elapsed = after - start
    grid = np.linspace(0, elapsed[-1], 4000)
    count = np.arange(len(after), dtype=float)
    best = None
    for tau in lags:
        vctrl = vctrl_before + (vctrl_after - vctrl_before) * (1 - np.exp(-grid / tau))
        d = vctrl - curve["vctrl_lock"]
        frequency = curve["f0"] + d * (curve["kvco"] + d * (curve["k2"] + d * curve["k3"]))
        cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(grid))])
        predicted = np.interp(elapsed, grid, cycles)
        offset = np.mean(count - predicted)
        residual = float(np.sum((count - predicted - offset) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau))
    return best[1]
