"""Reading ngspice wrdata tables and printing figures."""

import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return path


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing result file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(header)}


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasurementError(f"no column {name}; have {', '.join(table)}")


def report(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a measurement's body and turn every failure into a non-zero exit."""
    try:
        body()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
