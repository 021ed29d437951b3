# ============================================================================
# test_flow_phase.py   tests of the flow report parsing
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_phase  # noqa: E402
from flow_phase import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_known_slacks():
    assert flow_phase.slacks(case("hold.rpt")) == [0.6850, 0.3976]
    assert flow_phase.slacks(case("setup_violated.rpt")) == [-0.4200]


def test_worst_slack_in_both_orders():
    hold, setup = case("hold.rpt"), case("setup_violated.rpt")
    assert flow_phase.worst_slack({"hold": hold, "setup": setup}) == -0.4200
    assert flow_phase.worst_slack({"setup": setup, "hold": hold}) == -0.4200
    assert flow_phase.worst_slack({"a": hold}) == 0.3976


def test_report_without_paths_fails():
    with pytest.raises(FlowError):
        flow_phase.slacks("No paths found.\n")
    with pytest.raises(FlowError):
        flow_phase.slacks("")


def test_truncated_report_fails():
    text = case("hold.rpt")
    with pytest.raises(FlowError):
        flow_phase.slacks(text[:text.rindex("slack (MET)")])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_phase.read_text(tmp_path / "hold_fast.rpt")


# ----------------------------------------------------------------------------
# Break-before-make gap
# ----------------------------------------------------------------------------
def test_known_gap():
    gap = flow_phase.gap(case("gap_ph1_fall.rpt"), case("gap_ph2_rise.rpt"), "PH1", "PH2")
    assert gap == pytest.approx(2.4201, abs=1e-6)


def test_gap_with_swapped_reports_fails():
    with pytest.raises(FlowError):
        flow_phase.gap(case("gap_ph2_rise.rpt"), case("gap_ph1_fall.rpt"), "PH1", "PH2")


def test_gap_of_wrong_phase_fails():
    with pytest.raises(FlowError):
        flow_phase.gap(case("gap_ph1_fall.rpt"), case("gap_ph2_rise.rpt"), "PH2", "PH1")


def test_gap_from_garbled_report_fails():
    rise = case("gap_ph2_rise.rpt").replace("data arrival time", "arrival")
    with pytest.raises(FlowError):
        flow_phase.gap(case("gap_ph1_fall.rpt"), rise, "PH1", "PH2")
    with pytest.raises(FlowError):
        flow_phase.gap(case("gap_ph1_fall.rpt"), "No paths found.\n", "PH1", "PH2")


# ----------------------------------------------------------------------------
# Rule counts
# ----------------------------------------------------------------------------
def test_known_rule_counts():
    assert flow_phase.rule_counts(case("rules.txt")) == 3


def test_lost_kit_cell_fails():
    text = case("rules.txt").replace("kept_cells 30 30", "kept_cells 30 29")
    with pytest.raises(FlowError):
        flow_phase.rule_counts(text)


def test_garbled_or_short_rules_fail():
    with pytest.raises(FlowError):
        flow_phase.rule_counts(case("rules.txt").replace("max_fanout 2", "max_fanout two"))
    with pytest.raises(FlowError):
        flow_phase.rule_counts(case("rules.txt").replace("antenna_nets 0\n", ""))
    with pytest.raises(FlowError):
        flow_phase.rule_counts(case("rules.txt").replace("unchecked_lines 0", "unchecked_lines 2"))


def test_known_route_errors():
    assert flow_phase.route_errors(case("route.json")) == 4


def test_route_metrics_without_count_fail():
    with pytest.raises(FlowError):
        flow_phase.route_errors('{"detailedroute__route__drc_errors__iter:0": 31}')
    with pytest.raises(FlowError):
        flow_phase.route_errors('{"detailedroute__route__drc_errors": ')


def test_known_drc_markers():
    assert flow_phase.drc_errors(case("drc.lyrdb")) == (2, 1)


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow_phase.drc_errors(case("drc.lyrdb")[:-40])
    with pytest.raises(FlowError):
        flow_phase.drc_errors(case("drc.lyrdb").replace("'M1.b'", "'M9.z'"))


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_failed_flow_prints_no_figure(monkeypatch, capsys):
    def failed_flow():
        raise FlowError("make failed (exit 2)")

    monkeypatch.setattr(flow_phase, "run_flow", failed_flow)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    assert flow_phase.main() == 1
    assert "=" not in capsys.readouterr().out


def test_unread_reports_print_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(flow_phase, "run_flow", lambda: tmp_path)
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    assert flow_phase.main() == 1
    assert "=" not in capsys.readouterr().out
