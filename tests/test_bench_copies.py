"""The func bench reads Vth and Vdsat from copies of the squarers and sinks, typed in with their sizes."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = re.compile(r"\bw=([0-9.]+u)\b.*?\bl=([0-9.]+u)\b.*?\bng=(\d+)|\bl=([0-9.]+u) w=([0-9.]+u) ng=(\d+)")


def leaf_size(cell, device):
    for line in (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines():
        if f"{{name={device} " in line:
            match = SIZES.search(line)
            if match.group(1):
                return match.group(1), match.group(2), match.group(3)
            return match.group(5), match.group(4), match.group(6)
    raise AssertionError(f"{device} is not in {cell}")


def copy_sizes(prefix):
    found = []
    for line in (ROOT / "benches" / "func.sp").read_text().splitlines():
        if re.match(rf"^X{prefix}\w* ", line):
            match = SIZES.search(line)
            found.append((match.group(1), match.group(2), match.group(3)))
    return found


@pytest.mark.parametrize("prefix, cell, device", [("q", "gx_sqcell", "MM"), ("s", "gx_ybuf", "MS")])
def test_func_copies_follow_the_leaves(prefix, cell, device):
    copies = copy_sizes(prefix)
    assert copies, f"no copies X{prefix}... in benches/func.sp"
    assert all(copy == leaf_size(cell, device) for copy in copies)
