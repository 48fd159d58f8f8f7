"""Each block's share of the output noise power, from ngspice's noise contributions."""

import os
import re

from measure.data import MeasurementError, main, report, run_dir

LINE = re.compile(r"^(onoise_\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")


def read_contributions(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing noise contributions {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if "onoise_spectrum" not in values:
        raise MeasurementError(f"{path} has no onoise_spectrum")
    return values


def device_totals(values):
    """Contributions that are not a part of another one (a device's flicker or thermal term)."""
    names = {name for name in values if name != "onoise_spectrum"}

    def is_part(name):
        return any(name[:index] in names for index, char in enumerate(name) if char in "_ ")

    return {name: values[name] for name in names if not is_part(name)}


def block_of(name):
    match = re.match(r"onoise_\w+?\.xdut\.(\w+)\.", name)
    return match.group(1) if match else "bench"


def shares_pct(values):
    total = values["onoise_spectrum"] ** 2
    if total <= 0:
        raise MeasurementError("no output noise")
    shares = {}
    for name, density in device_totals(values).items():
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + 100.0 * density ** 2 / total
    return shares


def _run():
    for block, share in sorted(shares_pct(read_contributions(os.path.join(run_dir(), "noise_parts.txt"))).items()):
        report(f"share_{block}_pct", share)


if __name__ == "__main__":
    main(_run)
