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
    ["reset_unknowns", "fuse_code_passthrough"]
    + [f"threshold_k{k:02d}" for k in range(32)]
    + ["stuck_low", "stuck_high"]
    + ["late_tone_k09", "late_tone_k16", "late_tone_k20", "late_tone_k31"]
    + ["tone_after_search_k01", "tone_after_search_k20"]
    + [f"marginal_{side}_k{k:02d}" for k in (1, 5, 16, 30) for side in ("high", "low")]
    + ["marginal_low_k00", "marginal_high_k31", "marginal_high_k00"]
    + ["done_edge_count_early", "done_edge_count_late"]
    + ["reset_mid_sequence", "return_to_idle", "abort_mid_search"]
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
    assert figures["test_rise"] == pytest.approx(875e-9, abs=1e-9)
    assert figures["first_reset"] == pytest.approx(1375e-9, abs=1e-9)
    assert figures["last_reset"] == pytest.approx(2875e-9, abs=1e-9)
    assert figures["done_rise"] == pytest.approx(3125e-9, abs=1e-9)
    assert figures["code_idle"] == pytest.approx(21)
    assert figures["code_msb"] == pytest.approx(16)
    assert figures["code_end"] == pytest.approx(19)
    assert figures["result_end"] == pytest.approx(19)
    assert figures["valid_end"] == pytest.approx(1.8)
