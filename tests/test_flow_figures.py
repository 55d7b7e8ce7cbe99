import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402


def work_folder(tmp_path, corners="corners.rpt", metrics="route.json", drc="route_drc.rpt", log="route.log"):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "kostep_cal" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "kostep_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((corners, reports / "6_corners.rpt"), (metrics, logs / "5_2_route.json"),
                           (drc, reports / "5_route_drc.rpt"), (log, logs / "5_2_route.log")):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


def test_each_corner_gives_its_worse_of_setup_and_hold(tmp_path):
    figures = run.figures(work_folder(tmp_path))
    assert figures["slack_slow_ns"] == "0.3305"
    assert figures["slack_fast_ns"] == "0.1079"
    assert figures["violations"] == 0


def test_violations_add_drc_errors_and_the_last_antenna_check(tmp_path):
    figures = run.figures(work_folder(tmp_path, metrics="route_two_errors.json", drc="route_drc_two.rpt"))
    assert figures["drc_errors"] == 2
    assert figures["antenna_nets"] == 0
    assert figures["violations"] == 2


@pytest.mark.parametrize("files", [
    {"corners": None},
    {"corners": "corners_no_fast.rpt"},
    {"corners": "corners_garbled.rpt"},
    {"corners": "corners_unconstrained.rpt"},
    {"metrics": None},
    {"drc": None},
    {"drc": "route_drc_two.rpt"},
    {"log": "route_no_antenna.log"},
])
def test_a_missing_or_unread_report_is_an_error(tmp_path, files):
    with pytest.raises(run.FlowError):
        run.figures(work_folder(tmp_path, **files))


def test_a_failed_flow_prints_no_figure(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\texit 2\n")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--work", str(tmp_path / "work")],
                            env={**os.environ, "FLOW_HOME": str(flow_home)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "flow failed" in result.stderr
