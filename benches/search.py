"""Search bench: the whole circuit trims itself, with the search logic in d_cosim on Icarus."""

import os
import re
import subprocess

import bench

CLOCK_HZ = 4e6
RUN = 3.5e-6
EDGE = 1e-9  # tester edges; bridges keep their own 100 ps edges
LOGIC = ["rtl/rudlo_trim_sar_cosim.sv", "rtl/rudlo_trim_sar.sv"]
OUTPUTS = ["valid", "done", "result4", "result3", "result2", "result1", "result0",
           "cmp_reset", "test", "code4", "code3", "code2", "code1", "code0"]
INPUTS = ["fuse4", "fuse3", "fuse2", "fuse1", "fuse0", "cmp_l", "test_en", "rst_n", "clk"]


def compile_logic(setting):
    image = os.path.join(setting["dir"], "rudlo_trim_sar_cosim.vvp")
    sources = [os.path.join(bench.ROOT, source) for source in LOGIC]
    run = subprocess.run(["iverilog", "-g2012", "-s", "rudlo_trim_sar_cosim", "-o", image] + sources,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise bench.BenchError("iverilog: " + (run.stderr or run.stdout).strip())
    return os.path.basename(image)


def buffer(name, source, target):
    """Two inverters between a bridge and the analog side."""
    size = "w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
    psize = "w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
    return "\n".join([
        f"XB{name}n1 {name}_b {source} 0 0 sky130_fd_pr__nfet_01v8 {size}",
        f"XB{name}p1 {name}_b {source} vdd vdd sky130_fd_pr__pfet_01v8 {psize}",
        f"XB{name}n2 {target} {name}_b 0 0 sky130_fd_pr__nfet_01v8 {size}",
        f"XB{name}p2 {target} {name}_b vdd vdd sky130_fd_pr__pfet_01v8 {psize}",
    ])


def whole_circuit(setting, image, tone=True):
    vdd = setting["vdd"]
    period = 1 / CLOCK_HZ
    amplitude = "35m" if tone else "0"
    tone_lines = [f"Vtonep tp cm dc 0 sin(0 {amplitude} 264e6)", f"Vtonen tn cm dc 0 sin(0 -{amplitude} 264e6)"]
    lines = [bench.source_lines(vdd, 0, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone_lines)]
    # the top's pins come from the logic here, not from the bench's fixed sources
    lines[0] = re.sub(r"^V(code\d|test|reset) .*\n", "", lines[0], flags=re.MULTILINE)
    lines += [
        "* TESTER",
        f"Vclk clk 0 pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Vrst rst_n 0 pwl(0 0 50n 0 {50e-9 + EDGE} {vdd})",
        f"Vtest_en test_en 0 pwl(0 0 {period * 0.6} 0 {period * 0.6 + EDGE} {vdd})",
    ] + [f"Vfuse{bit} fuse{bit} 0 0" for bit in range(5)]
    lines += ["* LOGIC",
              f"aadc [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] to_logic",
              f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)",
              f"alogic [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] trim_sar",
              f'.model trim_sar d_cosim(simulation="ivlng" sim_args=["{image}"] delay=100p)',
              f"adac [{' '.join('d_' + name for name in OUTPUTS)}] [{' '.join(name + '_l' for name in OUTPUTS)}] to_analog",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)"]
    lines.append("* BUFFERS")
    pins = {"code0": "code0", "code1": "code1", "code2": "code2", "code3": "code3", "code4": "code4",
            "test": "test", "cmp_reset": "cmp_reset"}
    for name, pin in pins.items():
        lines.append(buffer(name, name + "_l", pin))
    lines.append(buffer("cmp", "cmp", "cmp_l"))
    names = ["valid", "done"] + [f"result{bit}" for bit in range(5)]
    probes = "\n".join(f"meas tran {name}_end find v({name}_l) at={RUN - 10e-9}" for name in names)
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {RUN} 0 40p
{probes}
meas tran done_at when v(done_l)={vdd / 2} rise=1
wrdata search.txt v(test) v(cmp_reset) v(cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.env_out) v(xdut.env_in) v(done_l) v(valid_l)
.endc""")
    return "\n".join(lines)


def read_measures(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if not found:
            raise bench.BenchError(f"search: {name} not measured (did the logic finish?)")
        values[name] = float(found.group(1))
    return values


def measure(setting):
    cutoffs = bench.cutoffs_of(bench.code_sweep(setting))
    best = bench.trimmed_code(cutoffs)
    image = compile_logic(setting)
    # make search-no-tone sets RUDLO_SEARCH_TONE=0 for the missing-tone case, which must end with valid = 0
    tone = os.environ.get("RUDLO_SEARCH_TONE", "1") != "0"
    text = whole_circuit(setting, image, tone=tone)
    log = bench.ngspice("search", bench.deck("Rudlo whole circuit trimming itself", text, setting), setting)
    names = ["valid_end", "done_end", "done_at"] + [f"result{bit}_end" for bit in range(5)]
    values = read_measures(log, names)
    bits = {name: values[name] > setting["vdd"] / 2 for name in values if name != "done_at"}
    if not bits["done_end"]:
        raise bench.BenchError("search: done never rose")
    found = sum(int(bits[f"result{bit}_end"]) << bit for bit in range(5))

    bench.figure("f3db_found_mhz", cutoffs[found] / 1e6)
    bench.figure("code_error", abs(found - best))
    bench.figure("code_found", found)
    bench.figure("code_best", best)
    bench.figure("valid", int(bits["valid_end"]))
    bench.figure("done_ns", values["done_at"] * 1e9)


if __name__ == "__main__":
    bench.main(measure)
