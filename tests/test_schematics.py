import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gx_lvlsh", "gx_bias", "gx_atten", "gx_agc", "gx_isub", "gx_ota"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_what_its_script_writes(cell, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "schematic" / f"{cell}.py"), str(tmp_path)], check=True)
    assert (tmp_path / f"{cell}.sch").read_bytes() == (ROOT / "xschem" / f"{cell}.sch").read_bytes()


def test_replica_cell_is_what_its_script_writes_from_the_squaring_cell(tmp_path):
    (tmp_path / "gx_sqcell.sch").write_bytes((ROOT / "xschem" / "gx_sqcell.sch").read_bytes())
    subprocess.run([sys.executable, str(ROOT / "tools" / "schematic" / "gx_sqrep.py"), str(tmp_path)], check=True)
    assert (tmp_path / "gx_sqrep.sch").read_bytes() == (ROOT / "xschem" / "gx_sqrep.sch").read_bytes()
