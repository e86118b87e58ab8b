import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/vielock_gate.sv", "rtl/vielock_sync.sv", "rtl/vielock_count.sv", "rtl/vielock_ctrl.sv"]
BENCHES = {
    "selfcheck": ["tb/vielock_plant.sv", "tb/vielock_tb.sv"],
    "reset": ["tb/vielock_reset_tb.sv"],
}


def figure(text, name):
    """The one integer printed as 'name = N' in a simulation log."""
    values = re.findall(r"^%s = (\S*)\s*$" % re.escape(name), text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError("%d lines of %s in the log" % (len(values), name))
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError("%s reads %r" % (name, values[0]))
    return int(values[0])


def failed_cases(text):
    return re.findall(r"^failed case: (\S+)\s*$", text, re.MULTILINE)


def check_log(text, name):
    """Figure from a whole run; a run stopped by its cycle limit gives none."""
    if re.search(r"^ABORT", text, re.MULTILINE):
        raise ValueError("the simulation stopped at its cycle limit")
    if not re.search(r"\$finish called", text):
        raise ValueError("the simulation did not reach its end")
    return figure(text, name)


def simulate(bench, work):
    image = work / (bench + ".vvp")
    log = work / (bench + ".log")
    compile_command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + [str(ROOT / path) for path in RTL + BENCHES[bench]]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit("iverilog could not compile the %s bench" % bench)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr)
        sys.exit("vvp failed on the %s bench with code %d" % (bench, run.returncode))
    return run.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit("%s is not on the PATH" % tool)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING BENCH
    text = simulate("selfcheck", work)
    try:
        failures = check_log(text, "failures")
    except ValueError as error:
        sys.exit("self-checking bench: %s" % error)
    for line in text.splitlines():
        if line.startswith(("FAIL ", "  ")):
            print(line)
    for name in failed_cases(text):
        print("failed case: %s" % name)

    # RESET TEST
    text = simulate("reset", work)
    try:
        unknown = check_log(text, "unknown_outputs")
    except ValueError as error:
        sys.exit("reset test: %s" % error)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("CPU time %.1f s" % (used.ru_utime + used.ru_stime))
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    main()
