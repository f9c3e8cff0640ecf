"""Study bench: DC gain at 0 and 85 C with the gain code that the part trims to at its corner's 27 C."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bench  # noqa: E402

TEMPS = (0, 27, 85)


def measure(setting):
    if setting["temp"] != 27:
        raise bench.BenchError(f"the gain code must be found at 27 C, not at {setting['temp']:g} C")
    then = []
    for temp in TEMPS:
        then += [f"option temp={temp}", bench.GAIN_AC, "let gain_db = db(v(out_p) - v(out_n))",
                 "let drift_db = gain_db[0]", f"echo drift {temp} $&drift_db"]
    trim = bench.trim(setting, cutoff=False, name="drift", then=then)
    log = open(os.path.join(setting["dir"], "drift.log")).read()
    found = {int(temp): float(gain) for temp, gain in re.findall(r"^drift (\d+) (\S+)\s*$", log, flags=re.MULTILINE)}
    if sorted(found) != list(TEMPS):
        raise bench.BenchError(f"drift: DC gain printed at {sorted(found)} C of {TEMPS}")
    bench.figure("gain_code_fused", trim["gcode"])
    for temp in TEMPS:
        bench.figure(f"dc_gain_{temp}c_db", found[temp])
    bench.figure("drift_db", max(abs(found[temp] - found[27]) for temp in TEMPS))


if __name__ == "__main__":
    bench.main(measure)
