import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# SLACK REPORT

def test_slacks_of_a_known_report():
    slacks = flow.corner_slacks(text("corner_slack.rpt"))
    assert slacks == {("slow", "setup"): 71.1430, ("slow", "hold"): 0.6811,
                      ("fast", "setup"): 73.8307, ("fast", "hold"): 0.2073}
    assert flow.worst(slacks, "setup") == 71.1430
    assert flow.worst(slacks, "hold") == 0.2073


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(text("corner_slack_hold_miss.rpt"))
    assert flow.worst(slacks, "hold") == -0.0420
    assert flow.worst(slacks, "setup") == 71.1430


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (0, 3, 4, 1, 2), (0, 4, 3, 2, 1), (4, 2, 0, 3, 1)])
def test_worst_whatever_the_order(order):
    lines = text("corner_slack.rpt").splitlines()
    slacks = flow.corner_slacks("\n".join(lines[index] for index in order) + "\n")
    assert flow.worst(slacks, "setup") == 71.1430
    assert flow.worst(slacks, "hold") == 0.2073


@pytest.mark.parametrize("slow, fast", [(-0.5, 0.25), (0.25, -0.5), (3.0, 1.5), (1.5, 3.0)])
def test_worst_of_unequal_corners(slow, fast):
    report = f"period 250.0000\nslow setup {slow:.4f}\nslow hold {slow + 1:.4f}\n" \
             f"fast setup {fast:.4f}\nfast hold {fast + 1:.4f}\n"
    slacks = flow.corner_slacks(report)
    assert flow.worst(slacks, "setup") == min(slow, fast)
    assert flow.worst(slacks, "hold") == min(slow, fast) + 1


@pytest.mark.parametrize("case", ["corner_slack_cut.rpt", "corner_slack_no_path.rpt"])
def test_incomplete_slack_report_fails(case):
    with pytest.raises(BenchError):
        flow.corner_slacks(text(case))


@pytest.mark.parametrize("report", [
    "",
    "period 250.0000\nslow setup 71.1430\nslow hold 0.6811\nfast setup 73.8307\nfast hold 0.2073\nfast hold 0.3000\n",
    "period 250.0000\nslow setup 71.1430\nslow hold 0.6811\nfast setup 73.8307\nfast hold nan\n",
    "period 250.0000\nslow setup 71.1430\nslow hold 0.6811\ntypical setup 73.8307\ntypical hold 0.2073\n",
    "period 100.0000\nslow setup 21.1430\nslow hold 0.6811\nfast setup 23.8307\nfast hold 0.2073\n",
    "slow setup 71.1430\nslow hold 0.6811\nfast setup 73.8307\nfast hold 0.2073\n",
    "period 250.0000\nslow setup 71.1430\n\nslow hold 0.6811\nfast setup 73.8307\nfast hold 0.2073\n",
    "Error: unknown scene slow\n",
])
def test_garbled_slack_report_fails(report):
    with pytest.raises(BenchError):
        flow.corner_slacks(report)


# ROUTE DRC AND ANTENNA

def test_three_markers_counted():
    assert flow.route_drc_count(text("route_drc_three.rpt"), text("route_three.log")) == 3


def test_route_cut_after_two_iterations():
    assert flow.route_drc_count(text("route_drc_cut.rpt"), text("route_cut.log")) == 28
    assert flow.antenna_count(text("route_cut.log")) == 0


def test_clean_route():
    assert flow.route_drc_count(text("route_drc_clean.rpt"), text("route_clean.log")) == 0
    assert flow.antenna_count(text("route_clean.log")) == 0


def test_antenna_nets_counted():
    assert flow.antenna_count(text("route_three.log")) == 2


def test_antenna_nets_and_pins_must_agree():
    with pytest.raises(BenchError):
        flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    with pytest.raises(BenchError):
        flow.antenna_count("[INFO ANT-0002] Found 2 net violations.\n")


def test_report_and_log_must_agree():
    with pytest.raises(BenchError):
        flow.route_drc_count(text("route_drc_clean.rpt"), text("route_three.log"))
    with pytest.raises(BenchError):
        flow.route_drc_count(text("route_drc_three.rpt"), text("route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(BenchError):
        flow.route_drc_count(text("route_drc_garbled.rpt"), text("route_three.log"))
    with pytest.raises(BenchError):
        flow.drc_markers("Segmentation fault\n")
    with pytest.raises(BenchError):
        flow.drc_markers(text("route_drc_three.rpt").replace(" on Layer met2", ""))


def test_log_without_counts_fails():
    with pytest.raises(BenchError):
        flow.route_drc_count(text("route_drc_clean.rpt"), "")
    with pytest.raises(BenchError):
        flow.antenna_count("")


# THE BENCH ON A RUN FOLDER

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder laid out as the flow leaves it, with the clean case reports."""
    run = tmp_path / "flow"
    placed = {
        "drc": (run / "reports" / flow.DESIGN / "5_route_drc.rpt", "route_drc_clean.rpt"),
        "route": (run / "logs" / flow.DESIGN / "5_2_route.log", "route_clean.log"),
        "slack": (run / "reports" / flow.DESIGN / "6_corner_slack.rpt", "corner_slack.rpt"),
        "sdc": (run / "results" / flow.DESIGN / "6_final.sdc", "final.sdc"),
    }
    for path, case in placed.values():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    monkeypatch.setattr(flow, "RUN", str(run))
    monkeypatch.setattr(flow, "run_flow", lambda folder: None)
    out = tmp_path / "out"
    out.mkdir()
    return placed, str(out)


def test_bench_reads_a_clean_run(run_folder):
    _, out = run_folder
    violations, slacks = flow.measure(out)
    assert violations == 0
    assert flow.worst(slacks, "setup") == 71.1430
    assert flow.worst(slacks, "hold") == 0.2073


def test_bench_adds_markers_and_antenna_nets(run_folder):
    placed, out = run_folder
    shutil.copy(CASES / "route_drc_three.rpt", placed["drc"][0])
    shutil.copy(CASES / "route_three.log", placed["route"][0])
    violations, _ = flow.measure(out)
    assert violations == 5


@pytest.mark.parametrize("name", ["drc", "route", "slack", "sdc"])
def test_missing_report_fails(run_folder, name):
    placed, out = run_folder
    placed[name][0].unlink()
    with pytest.raises(BenchError):
        flow.measure(out)


def test_constraints_without_derate_fail(run_folder):
    placed, out = run_folder
    sdc = placed["sdc"][0]
    sdc.write_text("".join(line for line in sdc.read_text().splitlines(keepends=True)
                           if not line.startswith("set_timing_derate -late")))
    with pytest.raises(BenchError):
        flow.measure(out)
