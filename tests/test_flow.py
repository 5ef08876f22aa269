# ============================================================================
# test_flow.py
# Known answers for the flow script's report reading
# ============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

from flow import run_flow

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack figures
# ----------------------------------------------------------------------------

def test_known_figures():
    slack, antenna = run_flow.parse_figures(case("flow_figures_known.txt"))
    assert slack[("setup_slack", "slow")] == pytest.approx(7.4453)
    assert slack[("hold_slack", "slow")] == pytest.approx(0.6587)
    assert slack[("setup_slack", "fast")] == pytest.approx(7.4233)
    assert slack[("hold_slack", "fast")] == pytest.approx(0.2123)
    assert antenna == 0
    assert run_flow.worst_slack(slack, "setup_slack") == (pytest.approx(7.4233), "fast")
    assert run_flow.worst_slack(slack, "hold_slack") == (pytest.approx(0.2123), "fast")


def test_worst_at_slow():
    slack, antenna = run_flow.parse_figures(case("flow_figures_slow_worse.txt"))
    assert run_flow.worst_slack(slack, "setup_slack") == (pytest.approx(-0.312), "slow")
    assert run_flow.worst_slack(slack, "hold_slack") == (pytest.approx(0.045), "slow")
    assert antenna == 2


def test_worst_at_fast():
    slack, antenna = run_flow.parse_figures(case("flow_figures_fast_worse.txt"))
    assert run_flow.worst_slack(slack, "setup_slack") == (pytest.approx(-0.312), "fast")
    assert run_flow.worst_slack(slack, "hold_slack") == (pytest.approx(-0.045), "fast")
    assert antenna == 1


@pytest.mark.parametrize("name, message", [
    ("flow_figures_no_hold.txt", "hold_slack at fast"),
    ("flow_figures_no_antenna.txt", "antenna"),
    ("flow_figures_garbled.txt", "line 2"),
    ("flow_figures_twice.txt", "twice"),
    ("flow_figures_unconstrained.txt", "no path was timed"),
])
def test_bad_figures_fail(name, message):
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.parse_figures(case(name))


def test_empty_figures_fail():
    with pytest.raises(run_flow.FlowError, match="lack"):
        run_flow.parse_figures("")


# ----------------------------------------------------------------------------
# Route metrics and constraint check
# ----------------------------------------------------------------------------

def test_known_route_count():
    assert run_flow.route_drc_errors(case("flow_route_known.json")) == 2


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(run_flow.FlowError, match="route metrics"):
        run_flow.route_drc_errors(case(name))


def test_constraint_gaps():
    assert run_flow.constraint_warnings("") == []
    assert len(run_flow.constraint_warnings(case("flow_constraints_gap.txt"))) == 2


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="not found"):
        run_flow.read_text(tmp_path / "figures.txt", "slack figures")


# ----------------------------------------------------------------------------
# Whole script with the flow steps replaced
# ----------------------------------------------------------------------------

def fake_steps(figures, route, constraints=""):
    """Stand-in for the flow steps, leaving the given reports in the work folder."""
    def run_step(command, log_path, environment):
        work = pathlib.Path(log_path).parent
        log_path.write_text("")
        if command[-1] != "run":
            return
        if route is not None:
            metrics = work / "logs" / "ihp-sg13g2" / "adc_correct" / "base"
            metrics.mkdir(parents=True)
            (metrics / "5_2_route.json").write_text(case(route))
        if figures is not None:
            (work / "figures.txt").write_text(case(figures))
        (work / "constraints.txt").write_text(constraints)
    return run_step


@pytest.fixture
def flow_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs_home"))
    monkeypatch.setattr(run_flow, "check_tools", lambda: None)
    return monkeypatch


def test_script_prints_worst(flow_run, capsys):
    flow_run.setattr(run_flow, "run_step", fake_steps("flow_figures_slow_worse.txt", "flow_route_known.json"))
    run_flow.main()
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.312" in printed
    assert "hold_slack_ns = 0.045" in printed
    assert "violations = 4" in printed


@pytest.mark.parametrize("figures, route, constraints, message", [
    (None, "flow_route_known.json", "", "slack figures not found"),
    ("flow_figures_known.txt", None, "", "route metrics not found"),
    ("flow_figures_known.txt", "flow_route_known.json", case("flow_constraints_gap.txt"), "constraint check"),
])
def test_script_fails_without_reports(flow_run, capsys, figures, route, constraints, message):
    flow_run.setattr(run_flow, "run_step", fake_steps(figures, route, constraints))
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.main()
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_work_folder_outside_sources(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(ROOT / "flow"))
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(run_flow.FlowError, match="outside its build folder"):
        run_flow.work_folder()


def test_work_folder_outside_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(run_flow.FlowError, match="inside"):
        run_flow.work_folder()


def test_work_folder_in_build(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(ROOT / "build" / "signoff" / "adc" / "spec" / "flow" / "tt"))
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    assert run_flow.work_folder().name == "orfs"


def test_script_exits_non_zero_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["FLOW_HOME"] = "/nonexistent/flow"
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "setup_slack_ns" not in result.stdout
