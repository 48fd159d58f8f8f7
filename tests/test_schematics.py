"""Each drawn leaf netlists, device by device, to the circuit it had before it was drawn."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tools.netlist_match import differences

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gx_lvlsh", "gx_bias", "gx_atten", "gx_agc", "gx_sqrep", "gx_sqcell", "gx_ybuf", "gx_isub", "gx_ota"]


def netlist(cell, folder):
    """xschem's netlist of CELL, judged by the written file because xschem can exit 10 after a good one."""
    assert shutil.which("xschem"), "xschem is not installed"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"
    env = dict(os.environ)
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(folder / "home")
    (Path(env["HOME"]) / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
                    "-o", str(folder), str(ROOT / "xschem" / f"{cell}.sch")],
                   cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    written = folder / f"{cell}.spice"
    assert written.is_file(), f"xschem wrote no netlist of {cell}"
    return written.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_leaf_is_the_same_circuit(cell, tmp_path):
    before = (ROOT / "tests" / "cases" / f"{cell}_before.spice").read_text()
    assert differences(before, netlist(cell, tmp_path)) == []
