import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

SLOW = (CASES / "flow_timing_slow.log").read_text()
FAST = (CASES / "flow_timing_fast.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_slack_of_one_corner():
    assert flow.parse_slack(SLOW) == (-23.75, 31.20)
    assert flow.parse_slack(FAST) == (118.06, 8.45)


def test_worst_corner_in_either_order():
    assert flow.worst_slacks([SLOW, FAST]) == (-23.75, 8.45)
    assert flow.worst_slacks([FAST, SLOW]) == (-23.75, 8.45)


def test_route_and_antenna_counts():
    assert flow.drc_count(DRC) == 2
    assert flow.route_violations(ROUTE) == 2
    assert flow.antenna_count(ROUTE) == 1


def test_tns_and_area():
    assert flow.parse_tns(SLOW) == -152.40
    assert flow.parse_area(SLOW) == 1620


def test_missing_slack_section_fails():
    text = SLOW.replace("worst slack min 31.20\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks([FAST, text])


@pytest.mark.parametrize("line", ["worst slack max -23.75ps", "worst slack max", "worst slack max INF",
                                  "worst slack setup -23.75"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(SLOW.replace("worst slack max -23.75", line))


def test_missing_or_garbled_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_count(ROUTE.replace("Found 1 net violations", "Found one net violations"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def routed_run(folder):
    base = ("asap7", "obeliq", "base")
    for kind, name, text in (("reports", "5_route_drc.rpt", DRC), ("logs", "5_2_route.log", ROUTE)):
        path = folder.joinpath("orfs", kind, *base, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_figures_of_a_routed_run(tmp_path, monkeypatch, capsys):
    routed_run(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "time_corner", lambda folder, results, corner, cores: {"slow": SLOW,
                                                                                      "fast": FAST}[corner])
    flow.main([str(tmp_path), "--reuse"])
    lines = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert lines == ["setup_slack_ps = -23.75", "hold_slack_ps = 8.45", "violations = 3"]


def test_a_run_without_drc_report_fails(tmp_path, monkeypatch):
    routed_run(tmp_path)
    (tmp_path / "orfs" / "reports" / "asap7" / "obeliq" / "base" / "5_route_drc.rpt").unlink()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "time_corner", lambda folder, results, corner, cores: SLOW)
    with pytest.raises(flow.FlowError):
        flow.main([str(tmp_path), "--reuse"])


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError):
        flow.main([])


def test_the_flow_runs_lowered_with_sleeping_threads(tmp_path, monkeypatch):
    calls = []

    def run(command, **options):
        calls.append((command, options))
        return flow.subprocess.CompletedProcess(command, 0)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path, 3)
    command, options = calls[0]
    assert "NUM_CORES=3" in command
    assert options["env"]["OMP_WAIT_POLICY"] == "PASSIVE"
    assert options["preexec_fn"] is flow.lowered
