import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"
CORNERS = ["slow", "cold", "fast"]

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return (CASES / name).read_text()


# slack

def slack(corner):
    return run_flow.worst_slack(case(f"flow_timing_{corner}.log"))


def test_slack_of_one_corner():
    assert slack("slow") == (0.1865, 1.0761)
    assert slack("cold") == (0.0629, 0.5799)
    assert slack("fast") == (1.3551, 0.3071)


def test_corners_from_the_config():
    assert run_flow.config_corners((ROOT / "flow" / "config.mk").read_text()) == CORNERS
    with pytest.raises(run_flow.FlowError):
        run_flow.config_corners("export CORNER = slow\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.config_corners("export CORNERS = slow fast\nexport CORNERS = slow\n")


def test_worst_corner_in_every_order():
    # setup is worst in the cold excerpt and hold in the fast one, whichever corner reads them
    excerpts = ["slow", "cold", "fast"]
    for shift in range(3):
        names = excerpts[shift:] + excerpts[:shift]
        by_corner = dict(zip(CORNERS, (slack(name) for name in names)))
        setup, hold = run_flow.worst_over_corners(by_corner, CORNERS)
        assert setup == (0.0629, CORNERS[names.index("cold")])
        assert hold == (0.3071, CORNERS[names.index("fast")])


def test_negative_slack_is_kept():
    text = case("flow_timing_slow.log").replace("max 0.1865", "max -0.0420")
    by_corner = {"slow": run_flow.worst_slack(text), "cold": slack("cold"), "fast": slack("fast")}
    assert run_flow.worst_over_corners(by_corner, CORNERS)[0] == (-0.042, "slow")


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.log", "flow_timing_cut.log"])
def test_garbled_slack_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(case(name))


def test_repeated_slack_line_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(text + text)


def test_missing_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_over_corners({"slow": (0.2, 1.0), "fast": (1.3, 0.3)}, CORNERS)


# flow metrics

def test_violations_add_drc_and_antenna():
    assert run_flow.route_violations(run_flow.read_json(CASES / "flow_route.json")) == 5


def test_violations_without_antenna_check_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(run_flow.read_json(CASES / "flow_route_no_antenna.json"))


@pytest.mark.parametrize("value", [-1, 2.5, "3", None, True])
def test_violations_that_are_no_count_fail(value):
    metrics = run_flow.read_json(CASES / "flow_route.json")
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(metrics)


def test_design_size():
    assert run_flow.design_size(run_flow.read_json(CASES / "flow_report.json")) == (498, 4610.67)


def test_cut_or_missing_report_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_json(CASES / "flow_report_cut.json")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_json(CASES / "flow_report_absent.json")


def test_report_without_cells_fails():
    metrics = run_flow.read_json(CASES / "flow_report.json")
    del metrics["finish__design__instance__count__stdcell"]
    with pytest.raises(run_flow.FlowError):
        run_flow.design_size(metrics)


# gate level

def test_gate_figures():
    assert run_flow.gate_figures(case("flow_gate.log")) == {"gate_words_checked": 190, "gate_failures": 2,
                                                            "gate_unknowns": 1}


def test_gate_figure_missing_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.gate_figures(case("flow_gate_short.log"))


def test_gate_figure_repeated_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.gate_figures(case("flow_gate.log") + "gate_failures = 0\n")


def test_gate_figure_not_a_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.gate_figures(case("flow_gate.log").replace("gate_unknowns = 1", "gate_unknowns = x"))


# command line

def test_no_run_folder_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr


# TH load

def test_th_ports_and_their_cells():
    loads = run_flow.th_port_cells(case("flow_ports.v"))
    assert loads[1] == ["sky130_fd_sc_hd__clkdlybuf4s15_1.A"]
    assert loads[3] == ["sky130_fd_sc_hd__buf_1.A", "sky130_fd_sc_hd__nand2_1.A"]
    assert loads[4] == []


def test_th_load_mismatches_name_every_other_port():
    mismatches = run_flow.th_load_mismatches(case("flow_ports.v"), "sky130_fd_sc_hd__clkdlybuf4s15_1")
    assert mismatches == [3] + list(range(4, 64))


def test_the_decks_name_one_th_cell():
    assert run_flow.deck_th_cell() == "sky130_fd_sc_hd__clkdlybuf4s15_1"
