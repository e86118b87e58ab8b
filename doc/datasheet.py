"""Writes the results table of doc/datasheet.rst from a sign-off run's values."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/vielock.limits.toml", "signoff/vielock.toml", "signoff/ilfd.limits.toml"]
CORNERS = ["tt", "slow", "fast"]
SPECIFICATION = {"signoff/vielock.limits.toml", "signoff/ilfd.limits.toml"}

# TABLE ROWS
# Rows that share a line are printed as "low to high". Every row of the
# configurations must appear here once.
SECTIONS = [
    ("Oscillator", [
        ("lowest output frequency (GHz)", ["vco_range_low"]),
        ("highest output frequency (GHz)", ["vco_range_high"]),
        ("smallest band overlap (MHz)", ["vco_band_overlap"]),
        ("largest band step over the smallest, serving bands", ["vco_band_step_ratio"]),
        ("KVCO spread over the lock window (%)", ["vco_kvco_spread"]),
        ("peak Vce (V)", ["vco_vce_peak"]),
        ("lv device stress (V)", ["vco_lv_stress"]),
        ("control-port pole (MHz)", ["vco_control_pole"]),
        ("ILFD injector gate drive from the VCO (V zero-peak)", ["ilfd_gate_drive"]),
        ("lock vctrl, band of −40 °C at 125 °C (V)",
         ["vctrl_cold_band_hot_low", "vctrl_cold_band_hot_high"]),
        ("lock vctrl, band of 125 °C at −40 °C (V)",
         ["vctrl_hot_band_cold_low", "vctrl_hot_band_cold_high"]),
        ("buffer swing at the far end of the tree (V)", ["buffer_swing"]),
    ]),
    ("ILFD and dividers", [
        ("ILFD lock, lowest input (GHz)", ["ilfd_lock_low"]),
        ("ILFD lock, highest input (GHz)", ["ilfd_lock_high"]),
        ("drawn ILFD alone, lowest input (GHz)", ["ilfd_extracted_lock_low"]),
        ("drawn ILFD alone, highest input (GHz)", ["ilfd_extracted_lock_high"]),
        ("ILFD trim code reached", ["ilfd_trim_code"]),
        ("largest ILFD bank step among the codes that the centring counts (%)", ["ilfd_bank_step"]),
        ("ILFD power (mW)", ["ilfd_power"]),
        ("M4 source-drain headroom (V)", ["ilfd_m4_headroom"]),
        ("calibrated cold, locks hot", ["ilfd_cold_cal_hot_lock"]),
        ("calibrated cold, swing hot (V)", ["ilfd_cold_cal_hot_swing"]),
        ("calibrated hot, locks cold", ["ilfd_hot_cal_cold_lock"]),
        ("calibrated hot, swing cold (V)", ["ilfd_hot_cal_cold_swing"]),
        ("injection phase spread at 15.1 GHz (deg)", ["injection_phase"]),
        ("peak detector trip (mV zero-peak)", ["peakdet_trip_low", "peakdet_trip_high"]),
        ("peak detector trip, slow at −40 °C (mV)", ["peakdet_trip_slow_cold"]),
        ("peak detector trip, fast at 125 °C and 1.14 V (mV)", ["peakdet_trip_fast_hot_low"]),
        ("divider ratio, ILFD output to feedback", ["divider_ratio"]),
        ("CML-to-CMOS duty cycle (%)", ["divider_duty_low", "divider_duty_high"]),
        ("prescaler ratio", ["prescaler_ratio"]),
        ("prescaler gate glitch-free", ["prescaler_gate"]),
        ("first CML stage toggles from (GHz)", ["cml_toggle_low"]),
        ("first CML stage toggles up to (GHz)", ["cml_toggle_high"]),
    ]),
    ("PFD, pump, filter and bias", [
        ("PFD blind time (share of the period)", ["pfd_blind_time"]),
        ("PFD without dead zone", ["pfd_dead_zone"]),
        ("lock detector flags 100 ps late", ["lockdet_late"]),
        ("lock detector flags 100 ps early", ["lockdet_early"]),
        ("lock detector clear at 0 and ±30 ps", ["lockdet_quiet"]),
        ("bandgap over temperature and supply (V)", ["bandgap_low", "bandgap_high"]),
        ("bias and bandgap start", ["bias_startup"]),
        ("tri-stated pump leakage (nA)", ["pump_leakage"]),
        ("preset settling to 5 mV (µs)", ["preset_settling"]),
        ("net pump charge a cycle at zero offset (fC)", ["pump_net_charge"]),
        ("pump charge has the offset's sign", ["pump_charge_sign"]),
        ("pump blind time over a full period (share)", ["pump_blind_time"]),
        ("static phase error between the buffered reference and feedback edges at the PFD inputs (ps)",
         ["static_phase_error"]),
        ("reference spur (dBc)", ["reference_spur"]),
        ("reference spur, stretch (dBc)", ["reference_spur_stretch"]),
    ]),
    ("Loop", [
        ("reference cases that no band locks", ["model_reference_locks"]),
        ("bandwidth, open-loop unity-gain frequency (MHz)", ["bandwidth_min", "bandwidth_max"]),
        ("phase margin (deg)", ["phase_margin"]),
        ("random jitter, 10 kHz to 40 MHz (ps rms, estimate)", ["random_jitter"]),
        ("random jitter, stretch (ps rms, estimate)", ["random_jitter_stretch"]),
        ("cold start (µs)", ["cold_start"]),
        ("relock after standby, at 125 °C (µs)", ["relock"]),
        ("loop start error (ps)", ["lock_start_tt", "lock_start"]),
        ("largest error over the last 10 cycles (ps)", ["lock_settled_tt", "lock_settled"]),
        ("peak-to-peak error over the last 10 cycles (ps)", ["lock_wander_tt", "lock_wander"]),
        ("drift of the error over ten cycles (ps)", ["settling_drift"]),
        ("VCO cycles per feedback cycle", ["lock_ratio_tt", "lock_ratio"]),
        ("correction of the right sign", ["lock_correction_tt", "lock_correction"]),
        ("model against the transistors (%)", ["model_agreement"]),
    ]),
    ("Power", [
        ("locked power, both supplies (mW)", ["locked_power"]),
        ("standby power, both supplies (mW)", ["standby_power"]),
        ("leakage of the vctrl node in standby, at 125 °C (nA)", ["standby_leakage"]),
    ]),
    ("Logic", [
        ("logic bench failures", ["logic_bench"]),
        ("unknown outputs after reset", ["logic_reset"]),
        ("worst setup slack, slow (ns)", ["flow_setup_slow"]),
        ("worst hold slack, slow (ns)", ["flow_hold_slow"]),
        ("worst setup slack, fast (ns)", ["flow_setup_fast"]),
        ("worst hold slack, fast (ns)", ["flow_hold_fast"]),
        ("routing violations", ["flow_routing"]),
    ]),
]

# Notes printed below a section's table, for rows whose figure needs its
# condition beside it
NOTES = {
    "ILFD and dividers": (
        "The bank step row counts only the adjacent codes that the centring's search visited at the corner, "
        "so it is not the largest step of the bank. The step from code 3 to 4, the carry into bit 2, is "
        "larger than 1% at tt and slow with the tank running free at the trimmed tail (ILFD, Tank and "
        "injectors)."),
}

# What each bench simulates. The configuration of kind models marks every
# figure "schematic", also where a bench holds the ILFD's extracted layout.
EXTRACTED = "schematic, extracted ILFD"
SOURCES = {
    "vco": EXTRACTED, "ilfd": EXTRACTED, "inject": EXTRACTED, "loop": EXTRACTED, "standby": EXTRACTED,
    "model": "behavioural loop from schematic blocks and the extracted ILFD",
    "flow": "routed layout", "logic": "RTL in Icarus",
}
ALONE = "extracted ILFD alone"


class DatasheetError(Exception):
    pass


def rows_of(configs):
    rows = {}
    for path in configs:
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[spec["name"]] = dict(spec, config=path)
    return rows


def read_values(paths):
    """Every value of each row at each place, from signoff's values.csv files."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} has no row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise DatasheetError(f"{path}: {record['row']} at {record['where']} reads "
                                         f"{record['value']!r}") from None
                if math.isnan(value):
                    raise DatasheetError(f"{path}: {record['row']} at {record['where']} is nan")
                values.setdefault((record["row"], record["where"]), []).append(value)
    return values


def corner_of(where):
    """The corner of a place such as 'slow' or 'tt, temp=125'."""
    found = re.match(r"(tt|slow|fast)(?![a-z])", where.strip())
    if not found:
        raise DatasheetError(f"unknown place {where!r}")
    return found.group(1)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") and spec["unit"] != "%" else ""
    low, high = spec.get("min"), spec.get("max")
    if not unit and (low, high) in ((1, None), (None, 0)):
        return f"{low if high is None else high:g}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"{low:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def joined_limit(specs):
    lows = [s["min"] for s in specs if "min" in s]
    highs = [s["max"] for s in specs if "max" in s]
    text = limit_text({"min": max(lows) if lows else None, "max": min(highs) if highs else None,
                       "unit": specs[0].get("unit")})
    if any(s.get("stretch") for s in specs):
        text += " (stretch)"
    return text


def meets(spec, value):
    return ((spec.get("min") is None or value >= spec["min"])
            and (spec.get("max") is None or value <= spec["max"]))


def number(value):
    if value == int(value) and abs(value) < 1e4:
        return f"{int(value)}"
    # Four digits, or six where four would hide a small offset from an integer
    # (a divide ratio of 24.0022).
    short = f"{value:.4g}"
    return f"{value:.6g}" if float(short) == round(value) else short


def cell(entries):
    """'low to high' of the rows on one line at one corner, bold when a row misses."""
    if not entries:
        return ""
    shown = sorted({number(value) for _, value in entries}, key=float)
    text = " to ".join([shown[0], shown[-1]] if len(shown) > 1 else shown)
    missed = any(not meets(spec, value) for spec, value in entries if not spec.get("stretch"))
    return f"**{text}**" if missed else text


def source(specs):
    bench = specs[0]["figure"].split(".")[0]
    if specs[0]["config"] == "signoff/ilfd.limits.toml":
        return f"{bench}, {ALONE}"
    return f"{bench}, {SOURCES.get(bench, 'schematic')}"


def line_cells(specs, values):
    by_corner = {corner: [] for corner in CORNERS}
    for spec in specs:
        for (row, where), found in values.items():
            if row == spec["name"]:
                by_corner[corner_of(where)] += [(spec, value) for value in found]
    judged = {corner for spec in specs for corner in spec.get("corners", CORNERS)}
    cells = []
    for corner in CORNERS:
        text = cell(by_corner[corner])
        if not text and corner in judged:
            text = "not measured"
        cells.append(text)
    return cells


def results_table(rows, values):
    listed = [name for _, lines in SECTIONS for _, names in lines for name in names]
    missing = sorted(set(rows) - set(listed))
    if missing:
        raise DatasheetError(f"rows without a line in the table: {', '.join(missing)}")
    lines = []
    for title, entries in SECTIONS:
        lines += ["", title, "~" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - row", "     - limit", "     - tt", "     - slow", "     - fast", "     - source"]
        for label, names in entries:
            specs = [rows[name] for name in names]
            cells = line_cells(specs, values)
            lines += [f"   * - {label}", f"     - {joined_limit(specs)}"]
            lines += [f"     - {text}".rstrip() for text in cells]
            lines += [f"     - {source(specs)}"]
        if title in NOTES:
            lines += ["", NOTES[title]]
    return lines


def summary_table(rows, values):
    """The specification's own rows, as a Markdown table for the README."""
    lines = ["| row | limit | tt | slow | fast | source |", "|---|---|---|---|---|---|"]
    for _, entries in SECTIONS:
        for label, names in entries:
            specs = [rows[name] for name in names]
            if not all(spec["config"] in SPECIFICATION for spec in specs):
                continue
            cells = line_cells(specs, values)
            lines.append(f"| {label} | {joined_limit(specs)} | {' | '.join(cells)} | "
                         f"{source(specs)} |")
    return lines


def replace(path, begin, end, lines):
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path} needs one {begin!r} and one {end!r} line")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    path.write_text(head + "\n".join([begin, *lines, end]) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("values", nargs="+", type=Path, help="spec/values.csv of each configuration")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args(argv)
    try:
        rows, values = rows_of(CONFIGS), read_values(args.values)
        note = f"The tables below are written by doc/datasheet.py from the values of {args.run}."
        replace(args.datasheet, ".. RESULTS", ".. END OF RESULTS", ["", note, *results_table(rows, values), ""])
        note = f"The table below is written by doc/datasheet.py from the values of {args.run}."
        replace(args.readme, "<!-- RESULTS -->", "<!-- END OF RESULTS -->",
                ["", note, "", *summary_table(rows, values), ""])
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
