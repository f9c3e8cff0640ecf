"""Logic bench: the self-checking testbench of the trim search in Icarus."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tests/logic/tb_rudlo_trim_sar.sv", "rtl/rudlo_trim_sar.sv"]


class LogicError(RuntimeError):
    pass


def run_testbench(folder):
    """Compile and run the testbench in folder; returns its log, which is also kept as logic.log."""
    image = os.path.join(folder, "tb_rudlo_trim_sar.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError("iverilog: " + (compiled.stderr or compiled.stdout).strip())
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder, timeout=600)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} (see logic.log)")
    return log


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicError("not run by signoff: SIGNOFF_DIR unset")
        log = run_testbench(folder)
        summary = re.search(r"^logic: (\d+) passed, (\d+) failed$", log, re.MULTILINE)
        unknowns = re.search(r"^reset unknowns: (\d+)$", log, re.MULTILINE)
        if not summary or not unknowns:
            raise LogicError("testbench summary missing (see logic.log)")
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {int(summary.group(2))}")
    print(f"reset_unknowns = {int(unknowns.group(1))}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_minutes = {cpu / 60:.3g}")


if __name__ == "__main__":
    main()
