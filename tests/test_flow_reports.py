import os
import shutil

import pytest

from measure.data import MeasurementError
from measure.flow_reports import flow_figures, stage_dirs

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")
PLACES = {"6_report.json": "logs", "5_2_route.json": "logs", "6_finish.rpt": "reports", "6_final.sdc": "results"}


@pytest.fixture
def work(tmp_path):
    dirs = stage_dirs(str(tmp_path))
    for name, kind in PLACES.items():
        os.makedirs(dirs[kind], exist_ok=True)
        shutil.copy(os.path.join(CASE, name), dirs[kind])
    return str(tmp_path), dirs


def edit(dirs, name, old, new):
    path = os.path.join(dirs[PLACES[name]], name)
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def test_figures_of_a_known_run(work):
    root, _ = work
    assert flow_figures(root) == {"setup_slack_ns": 61.25, "hold_slack_ns": 0.0875, "route_violations": 3}


def test_a_negative_slack_keeps_its_sign(work):
    root, dirs = work
    edit(dirs, "6_report.json", '"finish__timing__hold__ws": 0.0875', '"finish__timing__hold__ws": -0.0875')
    assert flow_figures(root)["hold_slack_ns"] == -0.0875


@pytest.mark.parametrize("name", sorted(PLACES))
def test_a_missing_report_fails(work, name):
    root, dirs = work
    os.remove(os.path.join(dirs[PLACES[name]], name))
    with pytest.raises(MeasurementError):
        flow_figures(root)


def test_a_garbled_metrics_file_fails(work):
    root, dirs = work
    edit(dirs, "6_report.json", '"finish__timing__setup__ws": 61.25,', '"finish__timing__setup__ws": 61.25')
    with pytest.raises(MeasurementError):
        flow_figures(root)


def test_a_slack_that_is_not_a_number_fails(work):
    root, dirs = work
    edit(dirs, "6_report.json", "61.25", '"N/A"')
    with pytest.raises(MeasurementError):
        flow_figures(root)


def test_a_missing_router_count_fails(work):
    root, dirs = work
    edit(dirs, "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors__iter:2": 3')
    with pytest.raises(MeasurementError):
        flow_figures(root)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_a_run_without_one_corner_fails(work, corner):
    root, dirs = work
    edit(dirs, "6_finish.rpt", f"Corner: {corner}", "Corner: typ")
    with pytest.raises(MeasurementError, match=corner):
        flow_figures(root)


@pytest.mark.parametrize("old, new", [("-late 1.0500", "-late 1.1000"), ("-early 0.9500", "-early 1.0000"),
                                      ("set_timing_derate -late 1.0500\n", "")])
def test_a_wrong_or_missing_derate_fails(work, old, new):
    root, dirs = work
    edit(dirs, "6_final.sdc", old, new)
    with pytest.raises(MeasurementError):
        flow_figures(root)
