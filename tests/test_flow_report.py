import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_route_has_no_violations():
    assert flow_report.route_violations(case("route_clean.txt"), "") == 0
    assert flow_report.antenna_violations(case("route_clean.txt")) == 0


def test_last_route_count_is_taken():
    assert flow_report.route_violations(case("route_dirty.txt"), case("route_dirty_drc.rpt")) == 2


def test_antennas_count_nets_and_pins():
    assert flow_report.antenna_violations(case("route_dirty.txt")) == 4


def test_route_log_and_report_must_agree():
    with pytest.raises(flow_report.ReportError, match="counts 0 violations and its report 2"):
        flow_report.route_violations(case("route_clean.txt"), case("route_dirty_drc.rpt"))


def test_garbled_route_report_fails():
    with pytest.raises(flow_report.ReportError, match="cannot read"):
        flow_report.route_violations(case("route_dirty.txt"), case("route_garbled_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow_report.ReportError, match="no line"):
        flow_report.route_violations(case("route_no_count.txt"), "")


def test_drc_items_are_counted():
    assert flow_report.drc_violations(case("drc_clean.lyrdb")) == 0
    assert flow_report.drc_violations(case("drc_two.lyrdb")) == 2


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_items.lyrdb"])
def test_broken_drc_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case(name))


def test_setup_and_hold_both_orders():
    setup_worse = flow_report.corner_slack(case("sta_setup_worse.rpt"), "slow")
    hold_worse = flow_report.corner_slack(case("sta_hold_worse.rpt"), "fast")
    assert setup_worse == {"setup": 0.928, "hold": 1.276}
    assert hold_worse == {"setup": 5.864, "hold": 0.199}
    assert flow_report.corner_slack(case("sta_negative.rpt"), "slow")["setup"] == -0.312


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_error.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slack(case(name), "slow")


def make_work(tmp_path, sta_slow="sta_setup_worse.rpt", sta_fast="sta_hold_worse.rpt"):
    logs = tmp_path / "logs" / "sky130hd" / "selftest_seq" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "selftest_seq" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_dirty.txt", logs / "5_2_route.log")
    shutil.copy(CASES / "route_dirty_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "drc_two.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / sta_slow, tmp_path / "sta_slow.rpt")
    if sta_fast:
        shutil.copy(CASES / sta_fast, tmp_path / "sta_fast.rpt")
    return tmp_path


def test_known_run(tmp_path):
    result = flow_report.figures(make_work(tmp_path))
    assert result["violations"] == 2 + 4 + 2
    assert result["slack_slow_ns"] == 0.928
    assert result["slack_fast_ns"] == 0.199


def test_corners_are_not_exchanged(tmp_path):
    result = flow_report.figures(make_work(tmp_path, "sta_hold_worse.rpt", "sta_setup_worse.rpt"))
    assert result["slack_slow_ns"] == 0.199
    assert result["slack_fast_ns"] == 0.928


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="missing report"):
        flow_report.figures(make_work(tmp_path, sta_fast=None))


def test_command_fails_on_missing_report(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"), "--work",
                          str(make_work(tmp_path, sta_fast=None))], capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing report" in run.stderr
    assert "slack_fast_ns" not in run.stdout
