import numpy as np

from measure import edges

KICK_CYCLES = 3
GRID = 10e-12
LAGS = np.concatenate([[0.0], np.geomspace(10e-12, 50e-9, 240)])
FIELDS = ("time", "vctrl", "ref_edges", "fb_edges", "enable", "ndiv")


# RECORD CHECKS
def checked(record, name):
    missing = [field for field in FIELDS if field not in record]
    if missing:
        raise ValueError(f"{name} record lacks {', '.join(missing)}")
    t = np.asarray(record["time"], dtype=float)
    vctrl = np.asarray(record["vctrl"], dtype=float)
    ref_edges = np.asarray(record["ref_edges"], dtype=float)
    fb_edges = np.asarray(record["fb_edges"], dtype=float)
    if t.ndim != 1 or t.shape != vctrl.shape or len(t) < 2:
        raise ValueError(f"{name} record: time and vctrl differ in length")
    for field, values in (("time", t), ("vctrl", vctrl), ("ref_edges", ref_edges),
                          ("fb_edges", fb_edges)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} record: {field} is not finite")
    for field, values in (("time", t), ("ref_edges", ref_edges), ("fb_edges", fb_edges)):
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} record: {field} does not rise")
    enable = float(record["enable"])
    compared = ref_edges[ref_edges > enable]
    if len(compared) < KICK_CYCLES + 3:
        raise ValueError(f"{name} record: {len(compared)} reference edges after the pump starts")
    if compared[0] - 0.25 * np.median(np.diff(compared)) < t[0] or fb_edges[-1] > t[-1]:
        raise ValueError(f"{name} record: the edges lie outside its time")
    errors = edges.phase_errors(compared, fb_edges)
    return {"time": t, "vctrl": vctrl, "fb_edges": fb_edges, "errors": errors,
            "period": float(np.median(np.diff(compared))), "ndiv": float(record["ndiv"])}


# PARTS
def vctrl_steps(record, cycles):
    # vctrl half a cycle after each compared reference edge, from its value a
    # quarter of a cycle before the first
    start = record["errors"][0][0]
    period = record["period"]
    before = np.interp(start - 0.25 * period, record["time"], record["vctrl"])
    samples = start + (np.arange(cycles) + 0.5) * period
    if samples[-1] > record["time"][-1]:
        raise ValueError("vctrl record ends inside the window")
    return np.interp(samples, record["time"], record["vctrl"]) - before


def lagged(x, tau):
    # First-order lag of a signal on the GRID, from rest
    if tau == 0:
        return x
    decay = np.exp(-GRID / tau)
    response = (1 - decay) * decay ** np.arange(len(x))
    size = 2 * len(x)
    return np.fft.irfft(np.fft.rfft(x, size) * np.fft.rfft(response, size), size)[:len(x)]


def gain_and_lag(record, cycles):
    # VCO cycles at each feedback edge, fitted as a start phase, a frequency
    # at the preset and the gain times the integral of vctrl through a first
    # order lag, for every lag in LAGS.
    start = record["errors"][0][0]
    stop = start + cycles * record["period"]
    fb = record["fb_edges"]
    fb = fb[(fb > start) & (fb <= stop)]
    if len(fb) < max(4, cycles // 2):
        raise ValueError("too few feedback edges in the window")
    grid = np.arange(start, stop + GRID, GRID)
    step = np.interp(grid, record["time"], record["vctrl"]) - np.interp(
        start, record["time"], record["vctrl"])
    count = record["ndiv"] * np.arange(len(fb))
    best = None
    for tau in LAGS:
        area = np.cumsum(lagged(step, tau)) * GRID
        basis = np.column_stack([np.ones_like(fb), fb - start, np.interp(fb, grid, area)])
        values, *_ = np.linalg.lstsq(basis, count, rcond=None)
        residual = float(np.sum((basis @ values - count) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(tau), float(values[2]))
    _, tau, gain = best
    if gain <= 0:
        raise ValueError("the VCO's frequency does not rise with vctrl in the window")
    return gain, tau


def relative(model, reference):
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise ValueError("reference part is zero")
    return float(np.max(np.abs(np.asarray(model) - np.asarray(reference))) / scale)


def compare(model, transistor):
    """Worst relative error of the model against the transistor record, over
    the transistor record's window from the first compared reference edge."""
    model = checked(model, "model")
    transistor = checked(transistor, "transistor")
    # the last compared edge has no whole cycle after it in the record
    cycles = len(transistor["errors"]) - 1
    if len(model["errors"]) < cycles:
        raise ValueError(f"model record has {len(model['errors'])} compared cycles, "
                         f"the transistor record {cycles}")

    steps_model = vctrl_steps(model, cycles)
    steps_transistor = vctrl_steps(transistor, cycles)
    gain_model, lag_model = gain_and_lag(model, cycles)
    gain_transistor, lag_transistor = gain_and_lag(transistor, cycles)
    errors_model = [error for _, error in model["errors"][:cycles]]
    errors_transistor = [error for _, error in transistor["errors"][:cycles]]

    parts = {
        "kick": relative(steps_model[:KICK_CYCLES], steps_transistor[:KICK_CYCLES]),
        "ramp": relative(steps_model[KICK_CYCLES:], steps_transistor[KICK_CYCLES:]),
        "gain": abs(gain_model / gain_transistor - 1),
        "lag": abs(lag_model - lag_transistor) / max(lag_transistor, transistor["period"]),
        "phase": float(np.max(np.abs(np.subtract(errors_model, errors_transistor)))
                       / abs(errors_transistor[0])),
    }
    worst = max(parts, key=parts.get)
    return {"agreement": parts[worst], "worst": worst, "parts": parts,
            "gain": (gain_model, gain_transistor), "lag": (lag_model, lag_transistor),
            "cycles": cycles}
