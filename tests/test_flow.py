import os
import subprocess
import sys
from pathlib import Path

import pytest

from dinqa import flow, gates, routed
from dinqa.flow import ReportError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / routed.LIBERTY


def case(name):
    return (CASES / name).read_text()


# known answers

def test_corner_report_is_read_line_by_line():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert slacks == {("slow", "setup"): 0.0, ("slow", "hold"): 0.4592,
                      ("fast", "setup"): 1.25, ("fast", "hold"): 0.112}


def test_worst_is_taken_over_both_corners(tmp_path):
    values = figures(tmp_path, "flow_corners.rpt", "flow_route_clean.log", "")
    assert values == {"setup_slack_ns": 0.0, "hold_slack_ns": 0.112, "route_violations": 0}
    values = figures(tmp_path, "flow_corners_swapped.rpt", "flow_route_clean.log", "")
    assert values == {"setup_slack_ns": -0.3125, "hold_slack_ns": 0.1, "route_violations": 0}


def test_router_count_is_its_last_before_the_end():
    assert flow.route_violations(case("flow_route_clean.log"), "") == (0, 0)


def test_router_violations_and_antenna_nets_add_up(tmp_path):
    assert flow.route_violations(case("flow_route_left.log"), case("flow_route_drc.rpt")) == (2, 1)
    values = figures(tmp_path, "flow_corners.rpt", "flow_route_left.log", case("flow_route_drc.rpt"))
    assert values["route_violations"] == 3


def routed_run(folder, monkeypatch):
    """A flow folder whose final netlist and nominal extraction are the small cases."""
    results = folder / "results" / flow.STAGES
    results.mkdir(parents=True, exist_ok=True)
    (results / "6_final.v").write_text(case("flow_final.v"))
    (results / "6_final_nom.spef").write_text(case("flow_final.spef.txt"))
    monkeypatch.setattr(flow, "SYNTHESISED", CASES / "flow_synthesised.json")


def simulated_view(folder):
    design = routed.verilog_design(folder / "results" / flow.STAGES / "6_final.v", LIBERTY)
    return routed.routed_spice(design, ["Y", "A"], gates.load_kit(), routed.read_spef(case("flow_final.spef.txt")),
                               "6_final.v with 6_final_nom.spef")


def test_simulated_netlist_equal_to_the_routed_one_passes(tmp_path, monkeypatch):
    routed_run(tmp_path, monkeypatch)
    simulated = tmp_path / "cells.spice"
    simulated.write_text("* the bench's cells\n" + simulated_view(tmp_path))
    flow.check_simulated(simulated, tmp_path, "typ")
    assert "cwire_net1 net1 VSS 2.5f" in simulated.read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cwire_net1 net1 VSS 2.5f", "cwire_net1 net1 VSS 5f"), "line 7 is 'cwire_net1 net1 VSS 5f' against 'cwire_net1 net1 VSS 2.5f'"),
    (lambda text: text.replace("cwire_Y Y VSS 4f\n", ""), "'.ends' against 'cwire_Y Y VSS 4f'"),
    (lambda text: text.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"), "inv_2"),
    (lambda text: text.replace(".subckt dinqa_ctrl", ".subckt other"), "no .subckt dinqa_ctrl"),
    (lambda text: text + text, "twice"),
])
def test_simulated_netlist_other_than_the_routed_one_fails(tmp_path, monkeypatch, edit, message):
    routed_run(tmp_path, monkeypatch)
    simulated = tmp_path / "cells.spice"
    simulated.write_text(edit(simulated_view(tmp_path)))
    with pytest.raises(ReportError, match=message):
        flow.check_simulated(simulated, tmp_path, "typ")


def test_simulated_wiring_follows_the_capacitor_setting(tmp_path, monkeypatch):
    routed_run(tmp_path, monkeypatch)
    simulated = tmp_path / "cells.spice"
    simulated.write_text(simulated_view(tmp_path))
    with pytest.raises(ReportError, match="6_final_max.spef"):
        flow.check_simulated(simulated, tmp_path, "high")
    spef = tmp_path / "results" / flow.STAGES / "6_final_max.spef"
    spef.write_text(case("flow_final.spef.txt").replace("*D_NET *1 0.001", "*D_NET *1 0.0012"))
    with pytest.raises(ReportError, match="'cwire_A A VSS 1f' against 'cwire_A A VSS 1.2f'"):
        flow.check_simulated(simulated, tmp_path, "high")


def test_simulated_netlists_that_cannot_be_read_fail(tmp_path, monkeypatch):
    routed_run(tmp_path, monkeypatch)
    with pytest.raises(ReportError, match="includes itself"):
        flow.check_simulated(CASES / "flow_cells_loop.spice", tmp_path, "typ")
    with pytest.raises(ReportError, match="cannot read"):
        flow.check_simulated(CASES / "absent.spice", tmp_path, "typ")


def figures(folder, corners, log, drc):
    reports = folder / "reports" / flow.STAGES
    logs = folder / "logs" / flow.STAGES
    reports.mkdir(parents=True, exist_ok=True)
    logs.mkdir(parents=True, exist_ok=True)
    (reports / "6_corners.rpt").write_text(case(corners))
    (logs / "5_2_route.log").write_text(case(log))
    (reports / "5_route_drc.rpt").write_text(drc)
    return flow.figures(folder)[0]


# refusals

@pytest.mark.parametrize("text, message", [
    (case("flow_corners_missing.rpt"), "no fast hold"),
    (case("flow_corners_garbled.rpt"), "line 2"),
    ("", "no slow setup, slow hold, fast setup, fast hold"),
    (case("flow_corners.rpt") + "fast hold 0.2000\n", "fast hold twice"),
    (case("flow_corners.rpt").replace("fast", "typical"), "line 3"),
    (case("flow_corners.rpt").replace("1.2500", "1000000000000000019884624838656.0000"), "no path is timed"),
])
def test_bad_corner_reports_fail(text, message):
    with pytest.raises(ReportError, match=message):
        flow.corner_slacks(text)


@pytest.mark.parametrize("log, drc, message", [
    ("flow_route_cut.log", "", "does not reach the end"),
    ("flow_route_clean.log", case("flow_route_drc.rpt"), "counts 0 violations and its DRC report lists 2"),
    ("flow_route_left.log", "", "counts 2 violations and its DRC report lists 0"),
    ("flow_route_clean.log", "routing aborted\n", "in a form that can be read"),
])
def test_bad_router_reports_fail(log, drc, message):
    with pytest.raises(ReportError, match=message):
        flow.route_violations(case(log), drc)


def test_router_log_without_antenna_check_fails():
    text = case("flow_route_clean.log").replace("ANT-0002", "ANT-9999")
    with pytest.raises(ReportError, match="antenna"):
        flow.route_violations(text, "")


def run_command(*arguments, **environment):
    return subprocess.run([sys.executable, "-m", "dinqa.flow", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, **environment))


def test_command_prints_the_three_figures(tmp_path):
    figures(tmp_path, "flow_corners_swapped.rpt", "flow_route_left.log", case("flow_route_drc.rpt"))
    result = run_command("--out", tmp_path, "--reports-only")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["setup_slack_ns = -0.312", "hold_slack_ns = 0.100", "route_violations = 3"]


def test_command_fails_on_a_missing_report(tmp_path):
    figures(tmp_path, "flow_corners.rpt", "flow_route_clean.log", "")
    (tmp_path / "reports" / flow.STAGES / "6_corners.rpt").unlink()
    result = run_command("--out", tmp_path, "--reports-only")
    assert result.returncode == 1
    assert result.stderr.startswith("dinqa.flow:") and "6_corners.rpt" in result.stderr
    assert " = " not in result.stdout


def test_command_fails_without_the_flow(tmp_path):
    result = run_command("--out", tmp_path, FLOW_HOME=str(tmp_path / "absent"))
    assert result.returncode == 1
    assert result.stderr.startswith("dinqa.flow:")


@pytest.mark.parametrize("arguments, environment", [
    (["--cores", "0"], {}),
    (["--cores", "two"], {}),
    ([], {"NUM_CORES": "many"}),
    (["--unknown"], {}),
    (["--capacitors", "medium"], {}),
    ([], {"SIGNOFF_CAP": "None"}),
])
def test_bad_arguments_exit_with_status_2(tmp_path, arguments, environment):
    result = run_command("--out", tmp_path, "--reports-only", *arguments, **environment)
    assert result.returncode == 2


def test_the_flow_runs_without_a_parent_makes_job_server(tmp_path, monkeypatch):
    netlist, flow_home = tmp_path / "dinqa_ctrl.v", tmp_path / "orfs"
    netlist.write_text("module dinqa_ctrl; endmodule\n")
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    monkeypatch.setattr(flow, "NETLIST", netlist)
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("MAKEFLAGS", "-j4 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "2")
    seen = {}

    class Done:
        returncode = 0

    def run(command, cwd, env, stdout, stderr, stdin):
        seen.update(env)
        return Done()

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path / "out", 1)
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["NUM_CORES"] == "1" and seen["TMPDIR"] == "/tmp"
