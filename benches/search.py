"""Search bench: the whole circuit trims itself in both phases, with the search logic in d_cosim on Icarus."""

import os
import re
import subprocess

import bench
from rudlo_meas import ac

CLOCK_HZ = 4e6
# done rises at most 5250 ns after test_en, at 5400 ns, and the pins are read 40 ns later
RUN = 5.45e-6
# With the tones prewarped (source_hz), 180 ps gave the same codes at tt as 120 ps, which gave
# the same decisions as 50 ps. Keep it off divisors of the 125 ns clock half-period: at 100 ps a
# step lands on a clock breakpoint and stops. At 240 ps the logic's co-simulation saw time run
# backwards after rejected steps, and the run failed.
STEP_MAX = 180e-12
EDGE = 1e-9  # tester edges; bridges keep their own 100 ps edges
TEST_EN_AT = 150e-9

# TESTER TONES
PASSBAND_HZ = 100e6
PASSBAND_PEAK = 49.6e-3  # differential, phase G
CUTOFF_HZ = bench.TARGET_HZ
CUTOFF_PEAK = 70e-3  # differential, phase F

# LOGIC
LOGIC = ["rtl/rudlo_trim_sar_cosim.sv", "rtl/rudlo_trim_sar.sv"]
BITS = [4, 3, 2, 1, 0]
INPUTS = ([f"gfuse{bit}" for bit in BITS] + [f"fuse{bit}" for bit in BITS]
          + ["cmp_l", "test_en", "rst_n", "clk"])
OUTPUTS = (["code_edge", "valid", "done"] + [f"gresult{bit}" for bit in BITS] + [f"result{bit}" for bit in BITS]
           + ["tone_hi", "cmp_reset", "ghalf", "gain_phase", "test"]
           + [f"gcode{bit}" for bit in BITS] + [f"code{bit}" for bit in BITS])
# pins of rudlo_top that the logic drives in place of the bench's fixed sources
DRIVEN = [f"code{bit}" for bit in range(5)] + [f"gcode{bit}" for bit in range(5)] + [
    "test", "gain_phase", "ghalf", "cmp_reset"]
FIXED_SOURCES = re.compile(r"^V(code\d|gcode\d|test|gain_phase|ghalf|reset) .*\n", re.MULTILINE)
READ = ["valid", "done", "code_edge"] + [f"result{bit}" for bit in range(5)] + [f"gresult{bit}" for bit in range(5)]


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


def source_hz(frequency):
    """The tester's tone as the transient is driven: trapezoidal integration at the fixed step
    STEP_MAX answers a tone as the circuit answers a little higher (bench.warped), so the source
    runs prewarped, and the circuit answers as at the tester's frequency."""
    return bench.prewarped(frequency, STEP_MAX)


def tone_lines(tone=True):
    """The tester's pads: the passband tone while tone_sel is 0, the 264 MHz tone while it is 1.

    tone_sel follows tone_hi through the tester's own 1 ns edges and crossfades the two tones.
    """
    passband = PASSBAND_PEAK / 2 if tone else 0
    cutoff = CUTOFF_PEAK / 2 if tone else 0
    wave = (f"{passband}*(1-v(tone_sel))*sin(2*pi*{source_hz(PASSBAND_HZ):.9g}*time)"
            f" + {cutoff}*v(tone_sel)*sin(2*pi*{source_hz(CUTOFF_HZ):.9g}*time)")
    return [f"Btonep tp cm v = {wave}", f"Btonen tn cm v = -({wave})"]


def whole_circuit(setting, image, tone=True):
    vdd = setting["vdd"]
    period = 1 / CLOCK_HZ
    sources = bench.source_lines(vdd, 0, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone_lines(tone))
    lines = [FIXED_SOURCES.sub("", sources)]
    lines += [
        "* TESTER",
        f"Vclk clk 0 pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Vrst rst_n 0 pwl(0 0 50n 0 {50e-9 + EDGE} {vdd})",
        f"Vtest_en test_en 0 pwl(0 0 {TEST_EN_AT} 0 {TEST_EN_AT + EDGE} {vdd})",
    ] + [f"V{name} {name} 0 0" for name in INPUTS[:10]]
    lines += [
        "atester [d_tone_hi] [tone_sel] tester",
        f".model tester dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={EDGE} t_fall={EDGE})",
    ]

    lines += ["* LOGIC",
              f"aadc [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] to_logic",
              f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)",
              f"alogic [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] trim_sar",
              f'.model trim_sar d_cosim(simulation="ivlng" sim_args=["{image}"] delay=100p)',
              f"adac [{' '.join('d_' + name for name in OUTPUTS)}] [{' '.join(name + '_l' for name in OUTPUTS)}] to_analog",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)"]

    lines.append("* BUFFERS")
    for pin in DRIVEN:
        lines.append(buffer(pin, pin + "_l", pin))
    lines.append(buffer("cmp", "cmp", "cmp_l"))

    probes = "\n".join(f"meas tran {name}_end find v({name}_l) at={RUN - 10e-9}" for name in READ)
    saved = ["test", "gain_phase", "ghalf", "cmp_reset", "cmp", "tone_sel", "xdut.env_out", "xdut.env_in", "xdut.ref_out", "xdut.ref_in"]
    saved += [f"{name}_l" for name in READ] + [f"code{bit}" for bit in range(5)] + [f"gcode{bit}" for bit in range(5)]
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({name})' for name in saved)}
tran {STEP_MAX} {RUN} 0 {STEP_MAX}
{probes}
meas tran done_at when v(done_l)={vdd / 2} rise=1
wrdata search.txt {' '.join(f'v({name})' for name in saved)}
.endc""")
    return "\n".join(lines)


def read_measures(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        try:
            values[name] = float(found.group(1))
        except (AttributeError, ValueError):
            raise bench.BenchError(f"search: {name} not measured (see search.log)") from None
    return values


def code_of(bits, name):
    return sum(int(bits[f"{name}{bit}_end"]) << bit for bit in range(5))


def measure(setting):
    image = compile_logic(setting)
    # make search-no-tone sets RUDLO_SEARCH_TONE=0 for the missing-tone case, which must end with valid = 0
    tone = os.environ.get("RUDLO_SEARCH_TONE", "1") != "0"
    text = whole_circuit(setting, image, tone=tone)
    log = bench.ngspice("search", bench.deck("Rudlo whole circuit trimming itself", text, setting), setting)
    names = [f"{name}_end" for name in READ] + ["done_at"]
    values = read_measures(log, names)
    bits = {name: value > setting["vdd"] / 2 for name, value in values.items() if name != "done_at"}
    if not bits["done_end"]:
        raise bench.BenchError("search: done never rose")
    found = code_of(bits, "result")
    found_gain = code_of(bits, "gresult")

    # mission-mode response at the gain code found, half-LSB units on
    trim = bench.trim(setting, gcode=found_gain, also=(found,), name="found")
    best = trim["code"]
    response = trim["responses"][found]

    bench.figure("f3db_found_mhz", ac.f3db(*response) / 1e6)
    bench.figure("dc_gain_found_db", ac.dc_gain_db(*response))
    bench.figure("code_error", abs(found - best))
    bench.figure("code_found", found)
    bench.figure("code_best", best)
    bench.figure("gain_code", found_gain)
    bench.figure("valid", int(bits["valid_end"]))
    bench.figure("edge", int(bits["code_edge_end"]))
    bench.figure("done_ns", values["done_at"] * 1e9)
    bench.figure("source_passband_mhz", source_hz(PASSBAND_HZ) / 1e6, digits=7)
    bench.figure("source_cutoff_mhz", source_hz(CUTOFF_HZ) / 1e6, digits=7)


if __name__ == "__main__":
    bench.main(measure)
