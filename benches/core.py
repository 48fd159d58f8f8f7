"""core: linearity of gx_core alone against the predistortion strength, at the swing the gain loop sets."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.lin_k0 import short_predistortion  # noqa: E402
from measure import core  # noqa: E402
from measure.data import MeasurementError, main, report, run_dir  # noqa: E402
from measure.netlist import edit_device, run_on_copy  # noqa: E402

# K = 1/V with Rf = 50 kOhm puts 20 uA of difference current at full scale
FULL_SCALE_CURRENT = 20e-6
TRIODE_WIDTH = r"^(XMK\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_pmos\b.*?\bw=)([0-9.]+)u(.*)$"
# the triode's width over the design's; k goes as its inverse
WIDTH_SCALES = (0.7, 0.85, 1.0, 1.2, 1.5)


def scale_triode(netlist, scale):
    return edit_device(netlist, "gx_sqcell", TRIODE_WIDTH,
                       lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.4g}u{match.group(3)}")


def error_at_loop_swing(name, edit):
    """The core's error at the swing that gives the full-scale current, from two runs of the deck."""
    folder = run_on_copy(name, "gx_core alone", edit, "benches/core.sp", {"fs": 0.3})
    swing = core.full_scale_swing(core.read_gain(folder), FULL_SCALE_CURRENT)
    folder = run_on_copy(name, "gx_core alone", edit, "benches/core.sp", {"fs": f"{swing:.5g}"})
    return core.error_pct(core.read_sweeps(folder), swing), swing, folder


def _run():
    rows = []
    for scale in WIDTH_SCALES:
        error, swing, folder = error_at_loop_swing(f"core_w{scale:g}", lambda text, scale=scale: scale_triode(text, scale))
        rows.append((1 / scale, error, swing))
        if scale == 1.0:
            overdrive = core.smallest_overdrive(folder)
    error_k0, swing_k0, _ = error_at_loop_swing("core_k0", short_predistortion)
    rows.append((0.0, error_k0, swing_k0))

    design = [row for row in rows if row[0] == 1.0]
    if len(design) != 1:
        raise MeasurementError("the sweep lost the design point")
    _, error, swing = design[0]
    with open(os.path.join(run_dir(), "core_ksweep.txt"), "w") as handle:
        handle.write("k_rel err_pct fs_v\n")
        for row in sorted(rows):
            handle.write("%.4g %.6g %.6g\n" % row)

    report("err_pct", error)
    report("err_k0_pct", error_k0)
    report("benefit_pct", error_k0 - error)
    report("fs_v", swing)
    report("vov_min_v", overdrive)
    report("best_k_rel", min(rows, key=lambda row: row[1])[0])


if __name__ == "__main__":
    main(_run)
