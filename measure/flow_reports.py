"""Figures of goomix_ctrl's stock-flow run, read from its reports."""

import json
import math
import os
import re

from measure.data import MeasurementError

PLATFORM = "ihp-sg13g2"
DESIGN = "goomix_ctrl"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}


def stage_dirs(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return {kind: os.path.join(work, kind, tail) for kind in ("logs", "reports", "results")}


def _read(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing flow report {path}")
    with open(path) as handle:
        return handle.read()


def _metric(path, key):
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}")
    if key not in metrics:
        raise MeasurementError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{key} in {path} is not a number: {value!r}")
    return value


def check_corners(finish_report):
    """The final timing report must have timed paths at both library corners."""
    seen = set(re.findall(r"^Corner:\s*(\w+)\s*$", finish_report, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise MeasurementError(f"the final report has no path at corner {', '.join(missing)}")


def check_derate(sdc):
    """The final constraints must carry the 5 % derate on early and late delays."""
    for side, factor in DERATE.items():
        match = re.search(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", sdc, re.MULTILINE)
        if not match:
            raise MeasurementError(f"the final constraints have no -{side} derate")
        if abs(float(match.group(1)) - factor) > 1e-6:
            raise MeasurementError(f"the -{side} derate is {match.group(1)}, not {factor}")


def flow_figures(work):
    """Worst setup and hold slack over both corners in ns, and the detailed router's violations."""
    dirs = stage_dirs(work)
    check_corners(_read(os.path.join(dirs["reports"], "6_finish.rpt")))
    check_derate(_read(os.path.join(dirs["results"], "6_final.sdc")))
    final = os.path.join(dirs["logs"], "6_report.json")
    route = os.path.join(dirs["logs"], "5_2_route.json")
    violations = _metric(route, "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise MeasurementError(f"the router's violation count is not a count: {violations}")
    return {
        "setup_slack_ns": float(_metric(final, "finish__timing__setup__ws")),
        "hold_slack_ns": float(_metric(final, "finish__timing__hold__ws")),
        "route_violations": int(violations),
    }
