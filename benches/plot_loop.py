"""Lock transient plot: phase error and vctrl against time, from a loop run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import edges  # noqa: E402


def vector(data, suffix):
    names = [name for name in data if name.endswith(suffix)]
    if len(names) != 1:
        raise ValueError(f"expected one vector ending in {suffix}, found {names}")
    return data[names[0]]


def main(source, target, title):
    data = edges.read_wrdata(source)
    t = data["time"]
    ref = vector(data, "ref)")
    fb = vector(data, "fbsq)")
    threshold = 0.5 * max(ref)
    ref_edges = edges.crossings(t, ref, threshold)
    fb_edges = edges.crossings(t, fb, threshold)
    errors = edges.phase_errors(ref_edges, fb_edges)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot([1e9 * when for when, _ in errors], [1e12 * error for _, error in errors], ".-", ms=2)
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    top.grid(True, alpha=0.3)
    bottom.plot(1e9 * t, data["v(vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_loop.py LOOP_DATA PNG TITLE")
    main(*sys.argv[1:])
