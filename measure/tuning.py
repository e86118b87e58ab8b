import numpy as np


# OSCILLATION
def frequency(time, signal, start, least=8):
    """Mean frequency from the rising zero crossings of a differential signal after start."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or not np.all(np.isfinite(signal)):
        raise ValueError('time and signal must be finite vectors of one length')
    if np.any(np.diff(time) <= 0):
        raise ValueError('time must rise')
    keep = time[:-1] >= start
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0) & keep)[0]
    if len(index) < least:
        raise ValueError('%d rising crossings after %g s, need %d' % (len(index), start, least))
    cross = time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
    return (len(cross) - 1) / (cross[-1] - cross[0])


def settled_rise(time, rise, tau):
    """Final value of a first-order thermal node, from its mean and its slope over a window."""
    time, rise = np.asarray(time, float), np.asarray(rise, float)
    if len(time) < 3 or time.shape != rise.shape or not np.all(np.isfinite(rise)):
        raise ValueError('need at least three finite samples')
    slope = np.polyfit(time - time[0], rise, 1)[0]
    return rise.mean() + tau * slope


# TUNING CURVES
def vctrl_at(vctrls, freqs, target):
    """Piecewise-linear inverse of a rising tuning curve, extrapolated at the ends."""
    order = np.argsort(vctrls)
    v, f = np.asarray(vctrls, float)[order], np.asarray(freqs, float)[order]
    if len(v) < 2 or not np.all(np.isfinite(f)):
        raise ValueError('need two finite points')
    if np.any(np.diff(f) <= 0):
        raise ValueError('tuning curve does not rise')
    k = int(np.clip(np.searchsorted(f, target) - 1, 0, len(v) - 2))
    return v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])


def kvco_spread_pct(slopes):
    """Half the range of KVCO against its mid value, in percent."""
    slopes = np.asarray(slopes, float)
    if len(slopes) < 2 or np.any(slopes <= 0) or not np.all(np.isfinite(slopes)):
        raise ValueError('need two positive slopes')
    return 100 * (slopes.max() - slopes.min()) / (slopes.max() + slopes.min())


# BAND SWEEP
def bands_around(middle, start, low, high, count):
    """Contiguous bands from the last one above high to the first one below low, walking out
    from start. middle(band) gives a band's mid frequency, which falls as the code rises, and
    is called once a band."""
    if not 0 <= start < count or high < low:
        raise ValueError('start outside the bank or an empty range')
    seen = {start: middle(start)}
    band = start
    while band > 0 and seen[band] <= high:
        band -= 1
        seen[band] = middle(band)
    band = start
    while band < count - 1 and seen[band] >= low:
        band += 1
        seen[band] = middle(band)
    return sorted(seen)


# BAND SEARCH
def search_landings(preset_freq, low, high, count_error, targets=241):
    """Bands that the band search can end on for targets from low to high.

    preset_freq maps a band to its frequency at the preset vctrl. A band is a possible landing
    when it lies within two count errors of the nearest band to the target, since each of the
    two counts that decide between them can be one count off. Returns (band, lowest target,
    highest target) for each possible landing."""
    if len(preset_freq) < 2 or high < low:
        raise ValueError('need two bands and a range')
    landings = {}
    for target in np.linspace(low, high, targets):
        errors = {band: abs(f - target) for band, f in preset_freq.items()}
        best = min(errors.values())
        for band, error in errors.items():
            if error <= best + 2 * count_error:
                first, last = landings.get(band, (target, target))
                landings[band] = (min(first, target), max(last, target))
    return [(band, first, last) for band, (first, last) in sorted(landings.items())]
