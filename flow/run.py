import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "vielock_ctrl"
# Two threads give the same layout for more CPU.
CORES = 1
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# REPORT PARSING
def one_number(text, pattern, what):
    """The single number that pattern's group catches in text."""
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError("%d lines of %s" % (len(values), what))
    if not re.fullmatch(NUMBER, values[0]):
        raise ValueError("%s reads %r" % (what, values[0]))
    return float(values[0])


def worst_slack(text, check):
    """Worst slack in ns from OpenSTA's report_worst_slack, check 'max' (setup) or 'min' (hold)."""
    if check not in ("max", "min"):
        raise ValueError("no check %r" % check)
    return one_number(text, r"^worst slack %s (\S+)\s*$" % check, "worst slack " + check)


def cell_count(text):
    count = one_number(text, r"^vielock cells (\S+)\s*$", "cell count")
    if count != int(count) or count <= 0:
        raise ValueError("cell count reads %r" % count)
    return int(count)


def route_violations(log, report):
    """Violations left by the detailed router: the log's last count, which the report must match."""
    if report is None:
        raise ValueError("the detailed router wrote no report")
    if not re.search(r"^Took \d+ seconds: detailed_route", log, re.MULTILINE):
        raise ValueError("the detailed router did not finish")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("no violation count in the router's log")
    listed = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise ValueError("the log counts %s violations and the report lists %d" % (counts[-1], listed))
    return listed


def total_power_mw(text):
    """Total power in mW from OpenSTA's report_power, which prints watts."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.MULTILINE):
        raise ValueError("no power table in watts")
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ValueError("%d total rows in the power report" % len(rows))
    for value in rows[0]:
        if not re.fullmatch(NUMBER, value):
            raise ValueError("power reads %r" % value)
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError("the power parts do not add up to %g W" % total)
    return total * 1e3


def unannotated(text):
    """Drivers that report_parasitic_annotation lists without parasitics, less
    the clock tree's dummy loads and the input ports, which an extraction
    annotates whenever they drive a wire."""
    found = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("%d parasitic annotation reports" % len(found))
    listing = text.split(found[0] + " unannotated drivers.", 1)[1].splitlines()[1:int(found[0]) + 1]
    names = [line.strip() for line in listing]
    if len(names) != int(found[0]) or not all(names):
        raise ValueError("the annotation report lists %d of %s drivers" % (len(names), found[0]))
    return [name for name in names if "/" in name and not re.fullmatch(r"clkload\d+/Y", name)]


# RUNS
def run_logged(command, log, work, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        sys.exit("%s failed with code %d (log in %s)" % (command[0], result.returncode, log))
    return text


def analyse(mode, library, results, work, environment):
    """One openroad session on the final layout with one Liberty."""
    environment = dict(environment)
    environment.update({
        "VIELOCK_ODB": str(results / "6_final.odb"),
        "VIELOCK_SDC": str(FLOW / "vielock_ctrl.sdc"),
        "VIELOCK_LIB": str(library),
        "VIELOCK_RCX": str(Path(environment["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"),
        "VIELOCK_MODE": mode,
    })
    log = work / ("%s_%s.log" % (mode, library.name.split("_")[2]))
    environment["VIELOCK_SPEF"] = str(log.with_suffix(".spef"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
    text = run_logged(command, log, work, environment)
    problems = re.findall(r"^\[(?:ERROR|WARNING) [A-Z]+-\d+\].*$", text, re.MULTILINE)
    if problems:
        sys.stderr.write("\n".join(problems[:20]) + "\n")
        sys.exit("openroad warned in %s" % log)
    try:
        bare = unannotated(text)
    except ValueError as error:
        sys.exit("%s: %s" % (log, error))
    if bare:
        sys.exit("drivers without parasitics in %s: %s" % (log, " ".join(bare[:10])))
    return text


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        sys.exit("no flow in %s" % flow_home)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            sys.exit("%s is not on the PATH" % tool)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")

    # FLOW
    run_logged(["make", "-f", str(flow_home / "Makefile"), "DESIGN_CONFIG=%s" % (FLOW / "config.mk"),
                "WORK_HOME=%s" % work, "NUM_CORES=%d" % CORES], work / "flow.log", work, environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            sys.exit("the flow left no %s" % name)
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    route_report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not route_log.is_file():
        sys.exit("no log of the detailed router")

    # TIMING AND POWER
    libraries = flow_home / "platforms" / PLATFORM / "lib"
    figures = {}
    try:
        for corner in ("slow", "fast"):
            text = analyse("timing", libraries / LIBRARIES[corner], results, work, environment)
            figures["setup_slack_%s_ns" % corner] = worst_slack(text, "max")
            figures["hold_slack_%s_ns" % corner] = worst_slack(text, "min")
        text = analyse("power", libraries / LIBRARIES["typ"], results, work, environment)
        figures["route_violations"] = route_violations(
            route_log.read_text(), route_report.read_text() if route_report.is_file() else None)
        figures["cells"] = cell_count(text)
        figures["power_mw"] = total_power_mw(text)
        text = analyse("standby", libraries / LIBRARIES["typ"], results, work, environment)
        figures["standby_power_mw"] = total_power_mw(text)
    except ValueError as error:
        sys.exit("flow report: %s" % error)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


if __name__ == "__main__":
    main()
