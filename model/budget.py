"""The channel's error budget in % of full scale, from sign-off figures and the model bench's."""

import csv
import math
import os
from dataclasses import dataclass, field

from measure.data import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FULL_SCALE_V = 1.0
# a noise line is taken at three times its rms
NOISE_PEAK = 3.0


@dataclass
class Line:
    name: str
    source: str
    values: dict = field(default_factory=dict)

    def worst(self):
        if not self.values:
            raise MeasurementError(f"the budget line '{self.name}' has no figure")
        return max(self.values.values())


def read_values(paths):
    """Row figures of signoff's values.csv files as ({row: {where: [values]}}, {row: [paths]}).

    A row may come from several runs at different corners, but a row at one corner from two runs fails,
    because each figure must name one run.
    """
    rows, origin, seen = {}, {}, {}
    for path in paths:
        if not os.path.isfile(path):
            raise MeasurementError(f"missing values file {path}")
        with open(path) as handle:
            records = list(csv.DictReader(handle))
        if not records or "row" not in records[0] or "value" not in records[0]:
            raise MeasurementError(f"{path} is not a values file")
        for record in records:
            if not record["value"]:
                continue
            name, where = record["row"], record["where"]
            if seen.setdefault((name, where), path) != path:
                raise MeasurementError(f"row {name} at {where} is in both {seen[(name, where)]} and {path}")
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasurementError(f"{path}: row {name} holds '{record['value']}'")
            rows.setdefault(name, {}).setdefault(where, []).append(value)
            if path not in origin.setdefault(name, []):
                origin[name].append(path)
    return rows, origin


def read_figures(path):
    """'name = number' lines of a model_figures.txt."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing model figures {path}")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            parts = line.split("=")
            if len(parts) != 2:
                raise MeasurementError(f"{path}:{number}: not a figure: {line.strip()}")
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    return figures


def _row(rows, name):
    if name not in rows:
        raise MeasurementError(f"the values hold no row {name}")
    return rows[name]


def _per_corner(rows, name):
    found = {}
    for where, values in _row(rows, name).items():
        # "tt" or "tt, 3sigma of 30 samples"; "ff_hot vdd=3.0" is a point off the corner
        corner = where.split(",")[0].strip()
        if corner in CORNERS:
            found.setdefault(corner, []).extend(values)
    if not found:
        raise MeasurementError(f"row {name} has no figure at a plain corner")
    return found


def offset_line(rows, source):
    """abs(mean) + 3 sigma of the output offset, from the offset row's two bounds mean -+ 3 sigma, in mV."""
    line = Line("offset, abs(mean) + 3 sigma", source)
    for corner, values in _per_corner(rows, "offset").items():
        line.values[corner] = 100 * max(abs(value) for value in values) / (1000 * FULL_SCALE_V)
    return line


def gain_line(rows, source):
    """abs(K - 1) at full scale, K in 1/V at one full-scale volt on each input."""
    line = Line("gain error, abs(K - 1)", source)
    for corner, values in _per_corner(rows, "function").items():
        line.values[corner] = 100 * max(abs(value - 1.0) for value in values)
    return line


def linearity_line(rows, source):
    line = Line("linearity, transistors", source)
    for corner, values in _per_corner(rows, "linearity").items():
        line.values[corner] = max(values)
    return line


def model_line(figures, source):
    """The model's linearity figure at each corner, from {corner: figures}."""
    line = Line("linearity, model", source)
    for corner, found in figures.items():
        if "lin_model_pct" not in found:
            raise MeasurementError(f"the model figures at {corner} hold no lin_model_pct")
        line.values[corner] = found["lin_model_pct"]
    return line


def noise_line(rows, source):
    """Three times the rms output noise over the X bandwidth, the 10 kHz density taken as white.

    The density is input-referred on X with Y at full scale, where K Y is 1, so it is also the output's.
    """
    line = Line("noise on X, 3 x rms over the X bandwidth", source)
    density = _per_corner(rows, "noise_x")
    bandwidth = _per_corner(rows, "bandwidth_x")
    for corner in density:
        if corner not in bandwidth:
            raise MeasurementError(f"the noise at {corner} has no X bandwidth beside it")
        rms = max(density[corner]) * 1e-9 * math.sqrt(math.pi / 2 * min(bandwidth[corner]) * 1e6)
        line.values[corner] = 100 * NOISE_PEAK * rms / FULL_SCALE_V
    return line


def total(lines):
    """Each line's worst, added: the budget of a channel whose errors all peak together."""
    return sum(line.worst() for line in lines)
