"""Transfer curves of the blocks around the core, read from the model bench's block sweeps."""

import glob
import os
import re

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from measure.data import MeasurementError, column, read_table


def _increasing(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 4 or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what} is not a rising sweep of four points or more")
    return values


def _levels(folder, pattern, what, least=4):
    """Files PATTERN (one {} for the level) in FOLDER, sorted by the level in their names."""
    found = []
    regex = re.compile(re.escape(pattern).replace(r"\{\}", r"([-+0-9.eE]+)") + "$")
    for path in glob.glob(os.path.join(folder, pattern.replace("{}", "*"))):
        match = regex.search(os.path.basename(path))
        if match:
            found.append((float(match.group(1)), path))
    if len(found) < least:
        raise MeasurementError(f"{what}: expected {least} sweeps {pattern} or more in {folder}, found {len(found)}")
    return sorted(found)


def _inside(value, low, high, what):
    value = np.asarray(value, dtype=float)
    span = high - low
    if np.any(value < low - 1e-6 * span) or np.any(value > high + 1e-6 * span):
        raise MeasurementError(f"{what} leaves its sweep ({low:.4g} to {high:.4g})")
    return value


class Attenuator:
    """gx_atten's outputs against its differential input, from model_atten.txt."""

    def __init__(self, differential, outp, outn):
        self.input = _increasing(differential, "the attenuator sweep")
        self._outp = CubicSpline(self.input, outp)
        self._outn = CubicSpline(self.input, outn)

    @classmethod
    def read(cls, folder):
        table = read_table(os.path.join(folder, "model_atten.txt"))
        return cls(table[next(iter(table))], column(table, "outp"), column(table, "outn"))

    def __call__(self, differential):
        """(OUTP, OUTN) at the differential input."""
        differential = _inside(differential, self.input[0], self.input[-1], "the attenuator input")
        return self._outp(differential), self._outn(differential)


class SourceBuffer:
    """gx_ybuf's output against its input and load current, from model_buffer_0.txt and model_buffer_10.txt."""

    def __init__(self, level, output, load, output_more, load_more):
        self.input = _increasing(level, "the source buffer sweep")
        self._output = CubicSpline(self.input, output)
        self._bench_load = CubicSpline(self.input, load)
        extra = np.asarray(load_more) - np.asarray(load)
        if np.any(extra <= 0):
            raise MeasurementError("the source buffer's second sweep carries no extra load")
        self._resistance = CubicSpline(self.input, -(np.asarray(output_more) - np.asarray(output)) / extra)

    @classmethod
    def read(cls, folder):
        first = read_table(os.path.join(folder, "model_buffer_0.txt"))
        second = read_table(os.path.join(folder, "model_buffer_10.txt"))
        level = first[next(iter(first))]
        if not np.allclose(level, second[next(iter(second))]):
            raise MeasurementError("the source buffer's two sweeps differ in their input levels")
        return cls(level, column(first, "s"), column(first, "load"), column(second, "s"), column(second, "load"))

    def __call__(self, level, load):
        """The source level for input LEVEL with LOAD amperes from the two squarers on it."""
        level = _inside(level, self.input[0], self.input[-1], "the source buffer input")
        return self._output(level) - self._resistance(level) * (load - self._bench_load(level))

    def bench_load(self, level):
        """The load current that the sweep itself put on the buffer at input LEVEL."""
        return self._bench_load(level)

    def resistance(self, level):
        return self._resistance(level)


class OutputStage:
    """gx_out's output and pin levels over the pins' common current and difference, from model_out_c*.txt.

    The sweeps run past full scale into the op-amp's limits. Only the span of the difference where the
    output stays within OUTPUT_LIMIT at every common level is kept, because a spline across the clipped
    ends would ring inside the span.
    """

    OUTPUT_LIMIT = 1.25

    def __init__(self, common, difference, vout, pin_p, pin_n):
        self.common = _increasing(common, "the common levels")
        difference = _increasing(difference, "the IOP - ION sweep")
        vout = np.asarray(vout, dtype=float)
        inside = np.all(np.abs(vout) <= self.OUTPUT_LIMIT, axis=0)
        centre = int(np.argmin(np.abs(difference)))
        if not inside[centre]:
            raise MeasurementError("gx_out's output is beyond its limit at zero difference")
        low = high = centre
        while low > 0 and inside[low - 1]:
            low -= 1
        while high < difference.size - 1 and inside[high + 1]:
            high += 1
        if high - low < 8:
            raise MeasurementError("gx_out holds its output within range over too short a span")
        keep = slice(low, high + 1)
        self.difference = difference[keep]
        self._vout = RectBivariateSpline(self.common, self.difference, vout[:, keep])
        self._pin_p = RectBivariateSpline(self.common, self.difference, np.asarray(pin_p)[:, keep])
        self._pin_n = RectBivariateSpline(self.common, self.difference, np.asarray(pin_n)[:, keep])

    @classmethod
    def read(cls, folder):
        levels = _levels(folder, "model_out_c{}.txt", "gx_out")
        columns = {"vout": [], "vop": [], "von": []}
        difference = None
        for _, path in levels:
            table = read_table(path)
            sweep = table[next(iter(table))]
            if difference is not None and not np.allclose(sweep, difference):
                raise MeasurementError(f"{path} sweeps IOP - ION over other values")
            difference = sweep
            for name in columns:
                columns[name].append(column(table, name))
        common = np.array([level for level, _ in levels]) * 1e-6
        return cls(common, difference * 1e-6, *(np.array(columns[name]) for name in ("vout", "vop", "von")))

    def _coordinates(self, iop, ion):
        iop, ion = np.broadcast_arrays(np.asarray(iop, dtype=float), np.asarray(ion, dtype=float))
        common = _inside((iop + ion) / 2, self.common[0], self.common[-1], "the pins' common current")
        difference = _inside(iop - ion, self.difference[0], self.difference[-1], "IOP - ION")
        return common, difference

    def __call__(self, iop, ion):
        """OUT - VREF for the pin currents."""
        return self._vout.ev(*self._coordinates(iop, ion))

    def pins(self, iop, ion):
        """The IOP and ION pin voltages, which the core's drains see."""
        common, difference = self._coordinates(iop, ion)
        return self._pin_p.ev(common, difference), self._pin_n.ev(common, difference)


class CellSweeps:
    """gx_sqcell's drain current and gate lift over G and S, from model_cell_s*.txt.

    The current is taken with R as drawn and with R shorted. The lift MG - G is taken as drawn and, in
    columns lift_wNN, for copies whose triode is NN % as wide, whose predistortion strength k is
    100/NN times the design's.
    """

    def __init__(self, gate, source, current, current_k0, lift, scaled=None):
        self.gate = _increasing(gate, "the cell's gate sweep")
        self.source = _increasing(source, "the cell's source levels")
        lifts = {1.0: lift, **(scaled or {})}
        shape = (self.source.size, self.gate.size)
        for name, values in [("current", current), ("current with R shorted", current_k0)] + \
                [(f"lift at k x {strength:.3g}", values) for strength, values in lifts.items()]:
            if np.shape(values) != shape:
                raise MeasurementError(f"the cell's {name} does not fill its grid")
        self._current = RectBivariateSpline(self.source, self.gate, current)
        self._current_k0 = RectBivariateSpline(self.source, self.gate, current_k0)
        self._lifts = {strength: RectBivariateSpline(self.source, self.gate, values)
                       for strength, values in lifts.items()}

    @classmethod
    def read(cls, folder):
        levels = _levels(folder, "model_cell_s{}.txt", "gx_sqcell")
        gate = None
        rows = {}
        for level, path in levels:
            table = read_table(path)
            sweep = table[next(iter(table))]
            if gate is not None and not np.allclose(sweep, gate):
                raise MeasurementError(f"{path} sweeps G over other values")
            if not np.allclose(column(table, "vsb"), level, atol=1e-6):
                raise MeasurementError(f"{path} does not hold S at {level}")
            names = ["id", "id_k0", "lift"] + [name for name in table if re.fullmatch(r"lift_w\d+", name)]
            if rows and sorted(rows) != sorted(names):
                raise MeasurementError(f"{path} holds other columns than the first sweep")
            gate = sweep
            for name in names:
                rows.setdefault(name, []).append(column(table, name))
        grids = {name: np.array(values) for name, values in rows.items()}
        scaled = {100 / int(name[6:]): grids[name] for name in grids if name.startswith("lift_w")}
        return cls(gate, np.array([level for level, _ in levels]), grids["id"], grids["id_k0"], grids["lift"], scaled)

    @property
    def strengths(self):
        """The predistortion strengths, over the design's, at which the lift was measured."""
        return sorted(self._lifts)

    def window(self, gate, source):
        _inside(gate, self.gate[0], self.gate[-1], "the squarer gate")
        _inside(source, self.source[0], self.source[-1], "the squarer source")

    def current(self, gate, source, shorted=False):
        self.window(gate, source)
        return (self._current_k0 if shorted else self._current).ev(source, gate)

    def lift(self, gate, source, strength=1.0):
        """MG - G at STRENGTH times the design's k, as measured."""
        self.window(gate, source)
        found = [key for key in self._lifts if abs(key - strength) < 1e-3]
        if not found:
            raise MeasurementError(f"no lift was measured at {strength:.3g} times the design's k")
        return self._lifts[found[0]].ev(source, gate)


class DrainEffect:
    """The squarer current's relative slope against its drain level, from model_cell_d*.txt.

    Each sweep holds G and S and moves the drain. The slope is taken at LEVEL, where the cell sweeps
    hold their drains, and is interpolated over the cell's gate-source voltage.
    """

    def __init__(self, vgs, slopes, level):
        order = np.argsort(vgs)
        self.vgs = np.asarray(vgs, dtype=float)[order]
        self.slopes = np.asarray(slopes, dtype=float)[order]
        if self.vgs.size < 2 or np.any(np.diff(self.vgs) <= 0):
            raise MeasurementError("the drain sweeps need two gate levels or more")
        self.level = level

    @classmethod
    def read(cls, folder, level):
        vgs, slopes = [], []
        for _, path in _levels(folder, "model_cell_d{}.txt", "the drain sweeps", least=2):
            table = read_table(path)
            drain = table[next(iter(table))]
            current = column(table, "id")
            inside = np.abs(drain - level) <= 0.1
            if np.count_nonzero(inside) < 3:
                raise MeasurementError(f"{path} does not reach the pins' level {level:.3f} V")
            slope, value = np.polyfit(drain[inside] - level, current[inside], 1)
            vgs.append(float(np.mean(column(table, "vgs"))))
            slopes.append(slope / value)
        return cls(vgs, slopes, level)

    def factor(self, vgs, drain):
        """Current at DRAIN over the current at the sweeps' drain level."""
        slope = np.interp(vgs, self.vgs, self.slopes)
        return 1 + slope * (np.asarray(drain, dtype=float) - self.level)
