"""Counts printed by the logic benches in Icarus."""

import re

from measure.data import MeasurementError

COUNT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_counts(text, names):
    """The non-negative integer printed once as "name = N" for each of names."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        if not value.isdigit():
            raise MeasurementError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no line for {', '.join(missing)}")
    return found
