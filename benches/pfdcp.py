#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phasor, spur  # noqa: E402

REFERENCE_HZ = 625e6
PERIODS = 4
# Highest KVCO at the lock point over corners and band-search landings on the
# first landing's VCO. The spur scales with it, so the highest one is used.
KVCO_HZ_PER_V = 610e6
NODES = ["v(xvco.varp1)", "v(xvco.varp2)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = phasor.read_columns(folder / "pfdcp_lock.txt", NODES)
        amplitudes = [spur.ripple(data["time"], data[node], REFERENCE_HZ, PERIODS) for node in NODES]
        worst = max(amplitudes)
        dbc = spur.spur_dbc(worst, KVCO_HZ_PER_V, REFERENCE_HZ)
    except (OSError, ValueError) as error:
        print(f"pfdcp.py: {error}", file=sys.stderr)
        return 1
    print(f"ripple_uv = {worst * 1e6:.4g}")
    print(f"spur_dbc = {dbc:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
