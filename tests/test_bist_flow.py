"""Self-test flow report tests."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("bist_flow", os.path.join(ROOT, "flow", "bist_flow.py"))
bist_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bist_flow)
FlowError = bist_flow.FlowError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack reports

def test_setup_report_gives_the_worst_group():
    print("slow setup report, recovery 4.0907 ns and clk 2.1772 ns")
    assert bist_flow.report_slack(case("setup_slow.rpt")) == pytest.approx(2.1772, abs=1e-4)


def test_hold_report_gives_the_worst_group():
    print("fast hold report, removal 9.9414 ns and clk 0.1273 ns")
    assert bist_flow.report_slack(case("hold_fast.rpt")) == pytest.approx(0.1273, abs=1e-4)


def test_violated_report_keeps_its_sign():
    print("setup report at an 8 ns clock, dout path violated")
    assert bist_flow.report_slack(case("setup_violated.rpt")) == pytest.approx(-3.8228, abs=1e-4)


def test_report_and_log_agree():
    print("slow corner, report against report_worst_slack")
    log = case("timing_slow.log")
    assert bist_flow.corner_slack(case("setup_slow.rpt"), log, "max", "slow") == pytest.approx(2.1772, abs=1e-4)
    assert bist_flow.logged_slack(log, "min") == pytest.approx(0.3683, abs=1e-4)


def test_report_and_log_that_differ_fail():
    print("fast log against the slow report")
    with pytest.raises(FlowError, match="log gives 3.1449"):
        bist_flow.corner_slack(case("setup_slow.rpt"), case("timing_fast.log"), "max", "slow")


def test_sign_against_its_status_fails():
    print("negative slack marked MET")
    text = case("setup_slow.rpt").replace("2.1772   slack (MET)", "-2.1772   slack (MET)")
    with pytest.raises(FlowError, match="does not agree"):
        bist_flow.report_slack(text)


def test_empty_report_fails():
    print("report with no path")
    with pytest.raises(FlowError, match="0 slacks for 0 paths"):
        bist_flow.report_slack("No paths found.\n")


def test_cut_report_fails():
    print("report cut before its last slack")
    text = case("setup_slow.rpt")
    with pytest.raises(FlowError, match="1 slacks for 2 paths"):
        bist_flow.report_slack(text[:text.rindex("2.1772")])


def test_garbled_slack_line_fails():
    print("slack line without a number")
    text = case("setup_slow.rpt").replace("2.1772   slack (MET)", "2.17x   slack (MET)")
    with pytest.raises(FlowError, match="unreadable slack line"):
        bist_flow.report_slack(text)


def test_unbounded_worst_slack_fails():
    print("worst slack INF, with no path constrained")
    with pytest.raises(FlowError, match="no number"):
        bist_flow.logged_slack("worst slack max INF\nworst slack min 0.5\n", "max")


def test_missing_worst_slack_fails():
    print("log without worst slack lines")
    with pytest.raises(FlowError, match="0 worst max"):
        bist_flow.logged_slack(case("drc_clean.log"), "max")


# corners

def test_worst_corner_either_order():
    print("worst of two corners, each order")
    assert bist_flow.worst({"slow": 2.1772, "fast": 3.1449}) == ("slow", 2.1772)
    assert bist_flow.worst({"fast": 3.1449, "slow": 2.1772}) == ("slow", 2.1772)
    assert bist_flow.worst({"slow": 0.3683, "fast": 0.1273}) == ("fast", 0.1273)
    assert bist_flow.worst({"fast": 0.1273, "slow": 0.3683}) == ("fast", 0.1273)
    assert bist_flow.worst({"slow": -0.5, "fast": 0.2}) == ("slow", -0.5)


def test_no_corner_fails():
    print("worst of no corner")
    with pytest.raises(FlowError, match="no corner"):
        bist_flow.worst({})


# routing checks

def test_drc_markers_are_counted():
    print("four router markers")
    assert bist_flow.drc_count(case("drc_markers.rpt")) == 4
    assert bist_flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    print("router report with a foreign line")
    with pytest.raises(FlowError, match="unreadable line"):
        bist_flow.drc_count(case("drc_markers.rpt") + "4 violations\n")


def test_antenna_summary():
    print("antenna summaries, clean and with three nets")
    assert bist_flow.antenna_nets(case("drc_clean.log")) == 0
    assert bist_flow.antenna_nets(case("antenna_violations.log")) == 3


def test_missing_antenna_summary_fails():
    print("log without an antenna summary")
    with pytest.raises(FlowError, match="0 antenna summaries"):
        bist_flow.antenna_nets(case("timing_slow.log"))


def test_constraints_that_match_nothing_fail():
    print("port missing from the design, then a port without a delay")
    with pytest.raises(FlowError, match="not found"):
        bist_flow.check_constraints("", "[WARNING STA-0366] port 'strobe' not found.\n", "slow")
    with pytest.raises(FlowError, match="missing set_input_delay"):
        bist_flow.check_constraints("Warning: There are 1 input ports missing set_input_delay.\n  start\n", "", "slow")
    bist_flow.check_constraints("", case("timing_slow.log"), "slow")


# script

def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    print("flow stage that fails")

    def fail(*args, **kwargs):
        raise FlowError("synth exited with 2")

    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist_flow, "run", fail)
    assert bist_flow.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "synth exited with 2" in captured.err


def test_missing_final_layout_fails(tmp_path):
    print("timing without a routed design")
    with pytest.raises(FlowError, match="6_final.odb is missing"):
        bist_flow.time_corners([], tmp_path, {})


def test_missing_report_fails(tmp_path):
    print("hold report never written")
    with pytest.raises(FlowError, match="hold.rpt is missing"):
        bist_flow.read(tmp_path / "hold.rpt")


def test_failing_command_fails(tmp_path):
    print("subprocess that exits with 3")
    with pytest.raises(FlowError, match="exited with 3"):
        bist_flow.run(["sh", "-c", "exit 3"], tmp_path / "exit.log")


def test_flow_home_unset_fails(tmp_path, monkeypatch, capsys):
    print("flow with FLOW_HOME unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bist_flow.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "FLOW_HOME is not set" in captured.err


def test_flow_home_without_flow_fails(tmp_path, monkeypatch, capsys):
    print("flow with FLOW_HOME at an empty folder")
    empty = tmp_path / "noflow"
    empty.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(empty))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bist_flow.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert f"FLOW_HOME ({empty}) holds no flow Makefile" in captured.err
