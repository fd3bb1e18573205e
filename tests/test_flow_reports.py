"""Reading the flow's reports"""
import json
import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"


def test_known_answer():
    figures = reports.read_corners(CASES / "corners.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(36.6646)
    assert figures["setup_slack_fast_ns"] == pytest.approx(38.9110)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.9159)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1383)
    assert figures["setup_slack_ns"] == pytest.approx(36.6646)
    assert figures["hold_slack_ns"] == pytest.approx(0.1383)
    assert figures["power_uw"] == pytest.approx(73.53935)
    assert figures["area_um2"] == pytest.approx(8321.09)
    assert figures["cell_area_um2"] == pytest.approx(3493.35)
    assert figures["logic_cells"] == 355


def test_worst_corner_in_other_order():
    figures = reports.read_corners(CASES / "corners_swapped.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.0420)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.0420)
    assert figures["hold_slack_ns"] == pytest.approx(0.0310)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0310)
    assert figures["power_uw"] == pytest.approx(12.001)
    assert figures["area_um2"] == pytest.approx(9000)


@pytest.mark.parametrize("case", ["corners_cut.rpt", "corners_wrong_corner.rpt",
                                  "corners_no_end.rpt", "absent.rpt"])
def test_bad_corner_report_fails(case):
    with pytest.raises(reports.ReportError):
        reports.read_corners(CASES / case)


def test_missing_corner_fails(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    start = text.index("== hold slow")
    end = text.index("== setup fast")
    (tmp_path / "c.rpt").write_text(text[:start] + text[end:])
    with pytest.raises(reports.ReportError, match="hold slow"):
        reports.read_corners(tmp_path / "c.rpt")


def test_route_counts():
    figures = reports.read_route(CASES / "route.json")
    assert figures["route_drc"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 5


@pytest.mark.parametrize("case", ["route_garbled.json", "route_cut.json", "absent.json"])
def test_bad_route_report_fails(case):
    with pytest.raises(reports.ReportError):
        reports.read_route(CASES / case)


def test_derate():
    reports.check_derate(CASES / "final.sdc")
    with pytest.raises(reports.ReportError):
        reports.check_derate(CASES / "final_cells_only.sdc")


def test_whole_run(tmp_path):
    run = tmp_path / "run"
    for folder, case, name in (("reports", "corners.rpt", "6_corners.rpt"),
                               ("logs", "route.json", "5_2_route.json"),
                               ("results", "final.sdc", "6_1_fill.sdc")):
        target = run / folder / "sky130hd" / "sar" / "base"
        target.mkdir(parents=True)
        shutil.copy(CASES / case, target / name)
    figures = reports.read_run(run, "sar")
    assert figures["violations"] == 5
    assert figures["hold_slack_ns"] == pytest.approx(0.1383)
    (run / "logs" / "sky130hd" / "sar" / "base" / "5_2_route.json").write_text(json.dumps({}))
    with pytest.raises(reports.ReportError):
        reports.read_run(run, "sar")
