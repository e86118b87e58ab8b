#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "pump": "pump",
    "filter": "filter resistors",
    "vco_feed": "VCO varactor feeds",
    "vco": "VCO",
    "ilfd": "ILFD",
    "dividers": "dividers",
    "reference_path": "reference buffer",
    "reference_source": "reference source (assumed floor)",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output phase noise by source.")
    parser.add_argument("result", type=Path, help="JSON written by model/noise.py --json")
    parser.add_argument("png", type=Path)
    parser.add_argument("title")
    args = parser.parse_args(argv)

    try:
        result = json.loads(args.result.read_text())
        spectra = result["phase_noise"]
        offsets = np.array(spectra["offset_hz"])
        total = np.array(spectra["total"])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_noise: {args.result}: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, label in LABELS.items():
        if name not in spectra:
            print(f"plot_noise: no source {name} in {args.result}", file=sys.stderr)
            return 1
        fs = result["sources"][name]
        axes.semilogx(offsets, 10 * np.log10(np.array(spectra[name]) / 2), lw=1,
                      label=f"{label}, {fs:.0f} fs")
    axes.semilogx(offsets, 10 * np.log10(total / 2), "k", lw=2,
                  label=f"total, {result['jitter_ps'] * 1e3:.0f} fs")
    axes.set_xlabel("offset from 15 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-170, float(np.min(10 * np.log10(total / 2))) - 50), None)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
