import re
import sys
import subprocess
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rudlo_trim_sar.sv"
SMOKE_DECK = ROOT / "tests" / "logic" / "cosim_smoke.cir"

CASES = (
    ["reset_unknowns", "mission_mode"]
    + [f"grid_g{g:02d}" for g in range(32)]
    + ["cutoff_end_n00", "cutoff_end_n31", "missing_tone", "stuck_low", "stuck_high"]
    + [f"late_tone_{delay}ns_n{n:02d}" for delay in (450, 600) for n in (0, 1, 5, 16, 29, 30, 31)]
    + ["tone_after_wait_n09", "tone_after_wait_n20", "gain_tone_late_g09", "gain_tone_late_g20"]
    + [f"hysteresis_gain_{side}_g{g:02d}" for g in (0, 1, 2, 5, 16, 30, 31) for side in ("high", "low")]
    + [f"hysteresis_cutoff_{side}_n{n:02d}" for n in (0, 1, 5, 16, 29, 30, 31) for side in ("high", "low")]
    + ["done_edge_count_early", "done_edge_count_late", "reset_mid_sequence", "return_to_idle"]
    + ["abort_at_edge_8", "abort_at_edge_17"]
)

# Cases that fail today stay listed here with the reason, never removed.
MISSES = {}


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return logic.run_testbench(str(tmp_path_factory.mktemp("logic")))


def case_results(log):
    return dict(re.findall(r"^case (\S+): (passed|failed)$", log, re.MULTILINE))


def test_case_list_matches_bench(bench_log):
    assert list(case_results(bench_log)) == CASES


@pytest.mark.parametrize(
    "name",
    [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True))
     if name in MISSES else name for name in CASES],
)
def test_case(bench_log, name):
    failures = [line for line in bench_log.splitlines() if line.startswith(f"FAIL {name}:")]
    assert case_results(bench_log).get(name) == "passed", "\n".join(failures)


@pytest.mark.xfail(bool(MISSES), reason="listed misses: " + ", ".join(MISSES), strict=True)
def test_no_failures(bench_log):
    summary = re.findall(r"^logic: (\d+) passed, (\d+) failed$", bench_log, re.MULTILINE)
    assert len(summary) == 1, "no summary line"
    passed, failed = map(int, summary[0])
    assert passed > 0
    assert failed == 0


def test_no_unknown_outputs_after_reset(bench_log):
    unknowns = re.findall(r"^reset unknowns: (\d+)$", bench_log, re.MULTILINE)
    assert unknowns == ["0"]


def test_synthesis(tmp_path):
    script = f"read_slang {RTL}; synth -top rudlo_trim_sar; check -assert; stat"
    synthesised = run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script], tmp_path)
    log = (tmp_path / "yosys.log").read_text()
    assert synthesised.returncode == 0, synthesised.stderr + log[-2000:]
    assert "$_DLATCH" not in log and "$dlatch" not in log, "latch inferred"
    assert "$_DFF_NN0_" in log, "no falling-edge flop for cmp_reset"


def test_cosim_smoke(tmp_path):
    built = run(["make", "-f", "rtl/cosim.mk", f"BUILD={tmp_path}", "cosim"], ROOT)
    assert built.returncode == 0, built.stdout + built.stderr
    simulated = run(["ngspice", "-b", str(SMOKE_DECK)], tmp_path)
    assert simulated.returncode == 0, simulated.stdout[-2000:] + simulated.stderr
    assert "failed" not in simulated.stdout
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+(\S+)", simulated.stdout, re.MULTILINE)}

    # edges at 125 ns + 250 ns * n, test_en at 300 ns, bridges add 0.27 ns
    def edge(n):
        return (125 + 250 * n + 0.27) * 1e-9

    for name, n in [("test_rise", 3), ("gain_phase_rise", 3), ("ghalf_fall", 3), ("first_reset", 5),
                    ("gain_last_reset", 11), ("gain_phase_fall", 12), ("ghalf_rise", 12),
                    ("tone_hi_rise", 12), ("cutoff_first_reset", 14), ("last_reset", 20),
                    ("done_rise", 21)]:
        assert figures[name] == pytest.approx(edge(n), abs=1e-9), name
    expected = {"code_idle": 21, "gcode_idle": 6, "ghalf_idle": 1.8, "code_gain": 0, "gcode_gain": 16,
                "gcode_held": 11, "code_msb": 16, "code_end": 19, "gcode_end": 11, "result_end": 19,
                "gresult_end": 11, "valid_end": 1.8, "edge_end": 0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value), name
