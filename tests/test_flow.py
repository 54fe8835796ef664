import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
from flow import FlowError, figures, read_report, route_counts  # noqa: E402


def write(tmp_path, text, name="report.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


# TIMING REPORT
def test_known_report_is_read():
    values = read_report(CASES / "flow_timing.log")
    assert values == {"setup_slack_slow_ns": 0.125, "hold_slack_slow_ns": 0.25, "setup_slack_fast_ns": 2.0,
                      "hold_slack_fast_ns": 0.1, "setup_violations": 0, "hold_violations": 0,
                      "max_slew_violations": 2, "max_cap_violations": 1}


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_report(tmp_path / "absent.log")


@pytest.mark.parametrize("damage", [
    ("setup_slack_slow_ns = 0.1250", "setup_slack_slow_ns = 0.12x0"),      # not a number
    ("hold_slack_fast_ns = 0.1000\n", ""),                                 # one figure gone
    ("max_cap_violations = 1", "max_cap_violations = 1.5"),                # not a count
    ("hold_violations = 0", "hold_violations = -1"),                       # not a count
    ("setup_slack_fast_ns = 2.0000", "setup_slack_fast_ns = 1.0000e+30"),  # nothing timed
    ("setup_slack_fast_ns = 2.0000", "setup_slack_fast_ns = inf"),
    ("max_slew_violations = 2\n", "max_slew_violations = 2\nmax_slew_violations = 0\n"),  # given twice
])
def test_garbled_report_fails(tmp_path, damage):
    text = (CASES / "flow_timing.log").read_text()
    assert damage[0] in text
    with pytest.raises(FlowError):
        read_report(write(tmp_path, text.replace(damage[0], damage[1])))


def test_empty_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no setup_slack_slow_ns"):
        read_report(write(tmp_path, ""))


# ROUTE LOG
def test_route_log_gives_the_last_counts():
    assert route_counts(CASES / "route.log") == {"routing_violations": 0, "antenna_nets": 1}


def test_route_log_counts_in_the_other_order(tmp_path):
    text = (CASES / "route.log").read_text()
    text = text.replace("= 0.", "= 7.").replace("Found 1 net", "Found 0 net")
    assert route_counts(write(tmp_path, text)) == {"routing_violations": 7, "antenna_nets": 0}


def test_unfinished_routing_fails(tmp_path):
    text = (CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="no finished"):
        route_counts(write(tmp_path, text))


def test_route_log_without_antenna_check_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "route.log").read_text().splitlines() if "ANT-" not in line)
    with pytest.raises(FlowError, match="antenna"):
        route_counts(write(tmp_path, text))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        route_counts(tmp_path / "5_2_route.log")


# FIGURES
def values(setup_slow, setup_fast, hold_slow, hold_fast):
    found = read_report(CASES / "flow_timing.log")
    found.update(setup_slack_slow_ns=setup_slow, setup_slack_fast_ns=setup_fast, hold_slack_slow_ns=hold_slow,
                 hold_slack_fast_ns=hold_fast, routing_violations=4, antenna_nets=8)
    return found


def test_worst_slack_is_taken_over_both_corners_in_either_order():
    printed = figures(values(-0.3, 0.2, 0.05, 0.4))
    assert (printed["setup_slack_ns"], printed["hold_slack_ns"]) == (-0.3, 0.05)
    printed = figures(values(0.2, -0.3, 0.4, 0.05))
    assert (printed["setup_slack_ns"], printed["hold_slack_ns"]) == (-0.3, 0.05)


def test_violations_add_every_count():
    # slew 2, capacitance 1, routing 4, antennas 8
    assert figures(values(0.1, 0.1, 0.1, 0.1))["violations"] == 15


# REUSE
@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project whose flow script only counts its runs and leaves a marker of the sources it saw."""
    root = tmp_path / "project"
    (root / "rtl").mkdir(parents=True)
    (root / "flow").mkdir()
    (root / "rtl" / "counter.sv").write_text("module counter; endmodule\n")
    (root / "flow" / "config.mk").write_text("export DESIGN_NAME = counter\n")
    (root / "flow" / "constraint.sdc").write_text("create_clock -period 4 clk\n")
    (root / "flow" / "run.sh").write_text('mkdir -p "$1" && echo run >> "$(dirname "$1")/runs.log"\n')
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setattr(flow, "FLOW", root / "flow")
    return root


def runs(root):
    log = root / "signoff" / "runs.log"
    return len(log.read_text().splitlines()) if log.exists() else 0


def test_a_run_from_the_same_sources_is_reused(project):
    work = project / "signoff" / "flow"
    flow.routed_design(work)
    flow.routed_design(work)
    assert runs(project) == 1


def test_a_changed_source_runs_the_flow_again(project):
    work = project / "signoff" / "flow"
    flow.routed_design(work)
    (project / "rtl" / "counter.sv").write_text("module counter (input clk); endmodule\n")
    flow.routed_design(work)
    (project / "flow" / "constraint.sdc").write_text("create_clock -period 5 clk\n")
    flow.routed_design(work)
    assert runs(project) == 3


def test_a_failed_flow_fails_and_is_not_run_again_for_the_same_sources(project):
    (project / "flow" / "run.sh").write_text('mkdir -p "$1" && echo run >> "$(dirname "$1")/runs.log"; exit 1\n')
    work = project / "signoff" / "flow"
    for _ in range(2):
        with pytest.raises(FlowError, match="failed"):
            flow.routed_design(work)
    assert runs(project) == 1
    (project / "rtl" / "counter.sv").write_text("module counter (input clk); endmodule\n")
    with pytest.raises(FlowError, match="failed"):
        flow.routed_design(work)
    assert runs(project) == 2


def test_the_flow_folder_is_in_the_signoff_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "yellow_ramp" / "spec" / "flow" / "tt"))
    assert flow.work_folder() == (tmp_path / "yellow_ramp" / "logic_flow").resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    with pytest.raises(FlowError, match="no signoff run folder"):
        flow.work_folder()
