# ============================================================================
# test_logic_flow.py       tests of the flow report reading
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from subrail import logic_flow

CASES = Path(__file__).parent / "cases" / "logic_flow"
TAIL = Path("ihp-sg13g2") / "subrail_logic" / "base"
FINISH = CASES / "work" / "reports" / TAIL / "6_finish.rpt"


@pytest.fixture
def work(tmp_path):
    """A copy of the hand-made work folder, to be damaged."""
    copy = tmp_path / "work"
    shutil.copytree(CASES / "work", copy)
    return copy


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_figures_of_a_clean_run():
    figures = logic_flow.figures(CASES / "work")
    assert figures["setup_slack_ns"] == pytest.approx(74.2770, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1047, abs=1e-6)
    assert figures["derate_percent"] == pytest.approx(5.0, abs=1e-9)
    assert figures["route_violations"] == 0
    assert figures["cell_count"] == 1679
    assert figures["core_area_um2"] == pytest.approx(54121.7)
    assert figures["logic_leakage_slow_uw"] == pytest.approx(1.21)
    assert figures["logic_leakage_fast_uw"] == pytest.approx(0.34)
    assert figures["logic_leakage_uw"] == pytest.approx(1.21)
    # the slow corner's power is computed at 1.08 V
    assert figures["logic_pd_current_ua"] == pytest.approx(1.21 / 1.08)


def test_route_violations_are_counted(work):
    path = work / "logs" / TAIL / "5_2_route.json"
    values = json.loads(path.read_text())
    values["detailedroute__route__drc_errors"] = 3
    path.write_text(json.dumps(values))
    assert logic_flow.figures(work)["route_violations"] == 3


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

def test_worst_setup_at_slow_and_hold_at_fast():
    text = (CASES / "work" / "reports" / TAIL / "6_corner_slack.rpt").read_text()
    assert logic_flow.worst_slacks(logic_flow.corner_slacks(text)) == (74.2770, 0.1047)


def test_worst_setup_at_fast_and_hold_at_slow():
    text = (CASES / "corner_slack_fast_setup.rpt").read_text()
    assert logic_flow.worst_slacks(logic_flow.corner_slacks(text)) == (12.5, 0.08)


def test_negative_slack_keeps_its_sign():
    text = "slow setup -0.2500 ns\nslow hold 0.0100 ns\nfast setup 3.0000 ns\nfast hold -0.0300 ns\n"
    assert logic_flow.worst_slacks(logic_flow.corner_slacks(text)) == (-0.25, -0.03)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_smaller_derate_is_taken():
    assert logic_flow.derate_percent((CASES / "derate_split.sdc").read_text()) == pytest.approx(2.0)


def test_swapped_derate_is_negative():
    assert logic_flow.derate_percent((CASES / "derate_swapped.sdc").read_text()) == pytest.approx(-5.0)


def test_derate_needs_early_and_late():
    with pytest.raises(logic_flow.FlowError, match="early or a late"):
        logic_flow.derate_percent((CASES / "derate_late_only.sdc").read_text())


def test_garbled_derate_fails():
    with pytest.raises(logic_flow.FlowError, match="not understood"):
        logic_flow.derate_percent((CASES / "derate_garbled.sdc").read_text())


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_leakage_of_each_corner():
    assert logic_flow.leakage_watts(FINISH.read_text()) == {"slow": 1.21e-06, "fast": 3.40e-07}


def edit_finish(work, *replacements):
    """The work folder's figures after each (old, new) replacement in its power report."""
    path = work / "reports" / TAIL / "6_finish.rpt"
    text = path.read_text()
    for old, new in replacements:
        text = text.replace(old, new)
    path.write_text(text)
    return logic_flow.figures(work)


def test_larger_leakage_is_taken_at_fast(work):
    figures = edit_finish(work, ("1.21e-06", "2.00e-07"), ("3.40e-07", "4.80e-06"))
    assert figures["logic_leakage_uw"] == pytest.approx(4.8)
    assert figures["logic_pd_current_ua"] == pytest.approx(4.8 / 1.32)


def test_larger_current_is_taken_where_the_supply_is_lower(work):
    # 1.30 uW at 1.32 V is 0.985 uA, less than 1.10 uW at 1.08 V, 1.019 uA
    figures = edit_finish(work, ("1.21e-06", "1.10e-06"), ("3.40e-07", "1.30e-06"))
    assert figures["logic_leakage_uw"] == pytest.approx(1.30)
    assert figures["logic_pd_current_ua"] == pytest.approx(1.10 / 1.08)


def test_corner_without_a_supply_fails(work):
    with pytest.raises(logic_flow.FlowError):
        edit_finish(work, ("Corner: fast", "Corner: nominal"))


def test_garbled_power_total_fails():
    text = FINISH.read_text().replace("1.21e-06", "1.21e-O6")
    with pytest.raises(logic_flow.FlowError, match="line 85 not understood"):
        logic_flow.leakage_watts(text)


def test_power_in_other_unit_fails():
    text = FINISH.read_text().replace("(Watts)", "(mW)", 1)
    with pytest.raises(logic_flow.FlowError, match="watts"):
        logic_flow.leakage_watts(text)


def test_missing_power_corner_fails():
    text = FINISH.read_text()
    text = text[:text.rindex("Corner: fast")]
    with pytest.raises(logic_flow.FlowError, match="total at fast"):
        logic_flow.leakage_watts(text)


def test_repeated_power_corner_fails():
    text = FINISH.read_text().replace("Corner: fast", "Corner: slow")
    with pytest.raises(logic_flow.FlowError, match="slow twice"):
        logic_flow.leakage_watts(text)


def test_timing_corners_are_not_power_tables():
    # the report's timing paths carry "Corner: fast" lines ahead of the power section
    assert "Corner: fast" in FINISH.read_text().split("report_power")[0]
    assert logic_flow.leakage_watts(FINISH.read_text())["fast"] == 3.40e-07


def test_missing_power_section_fails():
    text = FINISH.read_text().replace("finish report_power", "finish report_energy")
    with pytest.raises(logic_flow.FlowError, match="0 report_power sections"):
        logic_flow.leakage_watts(text)


def test_corner_without_power_table_fails():
    text = FINISH.read_text().replace("Corner: fast\n", "Corner: fast\nno power data\n")
    with pytest.raises(logic_flow.FlowError, match="no power table under corner fast"):
        logic_flow.leakage_watts(text)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_missing_corner_fails():
    text = (CASES / "corner_slack_one_corner.rpt").read_text()
    with pytest.raises(logic_flow.FlowError, match="setup at fast, hold at fast"):
        logic_flow.worst_slacks(logic_flow.corner_slacks(text))


def test_garbled_corner_line_fails():
    with pytest.raises(logic_flow.FlowError, match="line 2"):
        logic_flow.corner_slacks((CASES / "corner_slack_garbled.rpt").read_text())


def test_other_time_unit_fails():
    with pytest.raises(logic_flow.FlowError, match="not understood"):
        logic_flow.corner_slacks("slow setup 74277.0 ps\n")


def test_repeated_corner_fails():
    with pytest.raises(logic_flow.FlowError, match="twice"):
        logic_flow.corner_slacks("slow setup 1.0000 ns\nslow setup 2.0000 ns\n")


@pytest.mark.parametrize("name", ["logs/{}/6_report.json", "logs/{}/5_2_route.json",
                                  "reports/{}/6_corner_slack.rpt", "reports/{}/6_finish.rpt",
                                  "results/{}/6_final.sdc"])
def test_missing_report_fails(work, name):
    (work / name.format(TAIL)).unlink()
    with pytest.raises(logic_flow.FlowError, match="was not written"):
        logic_flow.figures(work)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__count__stdcell"])
def test_missing_metric_fails(work, key):
    path = work / "logs" / TAIL / "6_report.json"
    values = json.loads(path.read_text())
    del values[key]
    path.write_text(json.dumps(values))
    with pytest.raises(logic_flow.FlowError, match=key):
        logic_flow.figures(work)


def test_missing_route_count_fails(work):
    path = work / "logs" / TAIL / "5_2_route.json"
    values = json.loads(path.read_text())
    del values["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(values))
    with pytest.raises(logic_flow.FlowError, match="drc_errors"):
        logic_flow.figures(work)


def test_truncated_metrics_fail(work):
    path = work / "logs" / TAIL / "6_report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(logic_flow.FlowError, match="6_report.json"):
        logic_flow.figures(work)


def test_repeated_metric_fails(work):
    path = work / "logs" / TAIL / "6_report.json"
    path.write_text(path.read_text().replace('"finish__flow__errors__count": 0',
                                             '"finish__timing__hold__ws": 0.2'))
    with pytest.raises(logic_flow.FlowError, match="2 times"):
        logic_flow.figures(work)


def test_corners_against_metrics(work):
    path = work / "logs" / TAIL / "6_report.json"
    values = json.loads(path.read_text())
    values["finish__timing__setup__ws"] = 37.1385
    path.write_text(json.dumps(values))
    with pytest.raises(logic_flow.FlowError, match="flow's metrics"):
        logic_flow.figures(work)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic_flow.FlowError, match="SIGNOFF_DIR"):
        logic_flow.main()


def test_unset_flow_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(logic_flow.FlowError, match="FLOW_HOME"):
        logic_flow.run_flow(tmp_path, tmp_path / "flow.log")


def test_failed_flow_fails(monkeypatch, tmp_path):
    # a flow folder without a Makefile makes make exit non-zero
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(logic_flow.FlowError, match="exit code"):
        logic_flow.run_flow(tmp_path / "work", tmp_path / "flow.log")


def test_flow_past_its_time_fails(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("finish:\n\tsleep 30\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(logic_flow, "MINUTES", 0.02)
    with pytest.raises(logic_flow.FlowError, match="ran past"):
        logic_flow.run_flow(tmp_path / "work", tmp_path / "flow.log")
