#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np


# FILE INPUT
def read_wrdata(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    header, rows = None, []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if header is None:
                header = fields
                if header[0] != scale or len(header) < 2:
                    raise ValueError(f"{path}: no wr_vecnames header starting with {scale}")
                if len(set(header)) != len(header):
                    raise ValueError(f"{path}: repeated vector name in header")
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} runs backwards")
    return {name: table[:, column] for column, name in enumerate(header)}


# EDGES
def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(ref_edges, fb_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise ValueError("need at least two reference and two feedback edges")

    # Reference edges beyond half a period from the feedback record have no
    # partner and are dropped, so that a truncated record reads no false error.
    half = 0.5 * np.median(np.diff(ref_edges))
    ref_edges = ref_edges[(ref_edges >= fb_edges[0] - half) & (ref_edges <= fb_edges[-1] + half)]
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before = after - 1
    late = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    nearest = np.where(late, fb_edges[after], fb_edges[before])
    errors = [(float(t_ref), float(t_fb - t_ref)) for t_ref, t_fb in zip(ref_edges, nearest)]
    if not errors:
        raise ValueError("no reference edge lies within the feedback record")
    return errors


# FIGURES
def settle_figures(errors, last=10):
    if len(errors) < last or last < 1:
        raise ValueError(f"{len(errors)} reference cycles, need {last}")
    tail = np.array([error for _, error in errors[-last:]])
    return {
        "settled_error_ps": float(np.max(np.abs(tail)) * 1e12),
        "wander_ps": float((np.max(tail) - np.min(tail)) * 1e12),
    }


def drift(errors, window=40):
    # Slopes of straight lines through the last window of cycles and the one
    # before it, per ten cycles. Both count, so that the flat top of an
    # overshoot does not pass for a settled error.
    if len(errors) < 2 * window or window < 3:
        raise ValueError(f"{len(errors)} reference cycles, need {2 * window}")
    tail = np.array([error for _, error in errors[-2 * window:]])
    cycles = np.arange(window)
    slopes = [np.polyfit(cycles, part, 1)[0] for part in (tail[:window], tail[window:])]
    return float(10 * np.max(np.abs(slopes)))


def divide_ratio(vco_edges, fb_edges, cycles=10):
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < cycles + 1:
        raise ValueError(f"{len(fb_edges)} feedback edges, need {cycles + 1}")
    first, final = fb_edges[-cycles - 1], fb_edges[-1]
    if len(vco_edges) < 2 or first < vco_edges[0] or final > vco_edges[-1]:
        raise ValueError("VCO edges do not span the feedback cycles")

    # fractional VCO edge count at a given time
    def count(t):
        index = np.searchsorted(vco_edges, t, side="right") - 1
        index = min(index, len(vco_edges) - 2)
        return index + (t - vco_edges[index]) / (vco_edges[index + 1] - vco_edges[index])

    return float((count(final) - count(first)) / cycles)


def correction_right(errors, vctrl_t, vctrl_v, cycles=3, fall=0.5e-12):
    if len(errors) < cycles + 1:
        raise ValueError(f"{len(errors)} reference cycles, need {cycles + 1}")
    vctrl_t = np.asarray(vctrl_t, dtype=float)
    vctrl_v = np.asarray(vctrl_v, dtype=float)
    (t_start, e_start), (t_end, e_end) = errors[0], errors[cycles]
    if t_start < vctrl_t[0] or t_end > vctrl_t[-1]:
        raise ValueError("vctrl record does not span the first cycles")

    # The error must fall by more than the edge quantization of a run (0.25 to
    # 0.5 ps at the loop's time step), so that a flat error counts as no correction.
    move = np.interp(t_end, vctrl_t, vctrl_v) - np.interp(t_start, vctrl_t, vctrl_v)
    towards = np.sign(move) == np.sign(e_start)
    return int(bool(towards and abs(e_end) < abs(e_start) - fall))


def settle_time(errors, band):
    outside = [t for t, error in errors if abs(error) > band]
    if not outside:
        return 0.0
    if outside[-1] == errors[-1][0]:
        raise ValueError(f"phase error still beyond {band * 1e12:g} ps at the last reference edge")
    return outside[-1] - errors[0][0]


# COMMAND LINE
def midlevel(v):
    return 0.5 * (float(np.min(v)) + float(np.max(v)))


def measure(data, ref, fb, vctrl, vco, last=10, cycles=10, first=3):
    for name in [ref, fb, vctrl, *vco]:
        if name not in data:
            raise ValueError(f"no vector {name}")
    t = data["time"]

    if len(vco) == 2:
        vco_signal, vco_level = data[vco[0]] - data[vco[1]], 0.0
    else:
        vco_signal = data[vco[0]]
        vco_level = midlevel(vco_signal)

    ref_edges = crossings(t, data[ref], midlevel(data[ref]))
    fb_edges = crossings(t, data[fb], midlevel(data[fb]))
    vco_edges = crossings(t, vco_signal, vco_level)
    errors = phase_errors(ref_edges, fb_edges)

    figures = {"start_error_ps": errors[0][1] * 1e12}
    figures.update(settle_figures(errors, last))
    figures["divide_ratio"] = divide_ratio(vco_edges, fb_edges, cycles)
    figures["correction_right"] = correction_right(errors, t, data[vctrl], first)
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase error figures from a wrdata file.")
    parser.add_argument("path")
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--vctrl", default="vctrl")
    parser.add_argument("--vco", nargs="+", default=["vco"], help="one vector, or two for a differential pair")
    parser.add_argument("--last", type=int, default=10)
    parser.add_argument("--cycles", type=int, default=10)
    args = parser.parse_args(argv)
    if len(args.vco) > 2:
        parser.error("--vco takes one or two names")

    try:
        data = read_wrdata(args.path)
        figures, _ = measure(data, args.ref, args.fb, args.vctrl, args.vco, args.last, args.cycles)
    except ValueError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
