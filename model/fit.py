"""Fitting the squarer law and the predistortion to gx_sqcell's sweeps over the core's window."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.data import MeasurementError
from model.squarer import Predistortion, SquarerLaw

# the absolute current pins beta and VT; the core sees only the quarter-square combination
ABSOLUTE_WEIGHT = 0.05
GRID_POINTS = 23


@dataclass
class Window:
    """The squarers' idle gate and source levels and the half swings the core sees at full scale."""

    gate: float
    source: float
    gate_swing: float
    source_swing: float

    def grid(self, margin=1.1):
        """Half swings (a, b) over the window, margin times full scale, flattened."""
        a = np.linspace(-margin * self.gate_swing, margin * self.gate_swing, GRID_POINTS)
        b = np.linspace(-margin * self.source_swing, margin * self.source_swing, GRID_POINTS)
        a, b = np.meshgrid(a, b)
        return a.ravel(), b.ravel()


def quarter_square(current, window, a, b):
    """I(X1, S1) + I(X2, S2) - I(X1, S2) - I(X2, S1) with X1,2 = gate +- a and S1,2 = source -+ b.

    CURRENT takes (gate, source) levels. This is the core's IOP - ION ("A New Low Distortion Analog
    Multiplier", section III, eqs. 13 to 15), so it is what a fit for the core must match.
    """
    g, s = window.gate, window.source
    return current(g + a, s - b) + current(g - a, s + b) - current(g + a, s + b) - current(g - a, s - b)


@dataclass
class Fit:
    """A squarer law with its residuals: the quarter-square current in parts of its full scale, the
    absolute current in parts of itself."""

    law: object
    quarter_rms: float
    quarter_max: float
    absolute_rms: float


@dataclass
class LiftFit:
    """Eq. 7 with its residual against the measured lift, in V."""

    law: object
    rms: float
    worst: float


def fit_squarer(cells, window, thermal, full=True):
    """The main squarer's law from gx_sqcell with R shorted: eq. 2 with the body effect, or with FULL the wider law.

    The predistortion raises the main gate by the measured lift, so the law is fitted over the gate
    levels it reaches with R shorted, as drawn and at the largest strength measured. The target there
    is the shorted cell's current at G + lift(G, S), which is the main transistor's own current at that
    gate.
    """
    a, b = window.grid()
    gates = np.concatenate([window.gate + a, window.gate - a])
    sources = np.concatenate([window.source - b, window.source + b])
    strengths = (0.0, 1.0, max(cells.strengths))

    def lifted(strength):
        if strength == 0:
            return lambda g, s: g
        return lambda g, s: g + cells.lift(g, s, strength)

    targets, absolutes = [], []
    for strength in strengths:
        raise_gate = lifted(strength)
        targets.append(quarter_square(lambda g, s: cells.current(raise_gate(g, s), s, shorted=True), window, a, b))
        absolutes.append(cells.current(raise_gate(gates, sources), sources, shorted=True))
    scale_current = np.max(np.abs(targets[0]))
    if not np.isfinite(scale_current) or scale_current <= 0:
        raise MeasurementError("the cell sweeps give no quarter-square current over the window")
    if any(np.any(values <= 0) for values in absolutes):
        raise MeasurementError("a squarer is off inside the core's window")

    def residuals(law):
        parts = []
        for strength, target in zip(strengths, targets):
            raise_gate = lifted(strength)
            parts.append((quarter_square(lambda g, s: law.current(raise_gate(g, s) - s, s), window, a, b) - target)
                         / scale_current)
        for strength, absolute in zip(strengths, absolutes):
            gate = lifted(strength)(gates, sources)
            parts.append(ABSOLUTE_WEIGHT * (law.current(gate - sources, sources) - absolute) / absolute)
        return np.concatenate(parts)

    def plain(x):
        return SquarerLaw(beta=x[0], vt0=x[1], theta=x[2], gamma=x[3], thermal=thermal)

    first = _solve(residuals, [1e-4, 0.6, 0.0, 0.6], [1e-6, 0.0, -3.0, 0.0], [1e-2, 1.5, 3.0, 2.0], plain)
    if not full:
        return _summary(first, a.size, len(strengths))

    def wide(x):
        return SquarerLaw(beta=x[0], vt0=x[1], theta=x[2], gamma=x[3], slope=x[4], theta2=x[5], theta3=x[6],
                          thermal=thermal)

    # the denominator's series can settle on a pole outside the window, so a few starts are tried
    best = None
    law = first.law
    for theta, slope, theta2, theta3 in ((law.theta, 1.5, 0.0, 0.0), (-0.5, 1.7, 0.3, -0.07), (-0.3, 1.5, 0.15, 0.0)):
        start = [law.beta, law.vt0, theta, law.gamma, slope, theta2, theta3]
        result = _solve(residuals, start, [1e-6, 0.0, -3.0, 0.0, 0.5, -5.0, -5.0], [1e-2, 1.5, 3.0, 2.0, 3.0, 5.0, 5.0],
                        wide)
        if best is None or result.cost < best.cost:
            best = result
    return _summary(best, a.size, len(strengths))


def fit_predistortion(cells, window):
    """Eq. 7 with the replica's body effect, fitted to the measured lift MG - G over the window."""
    a, b = window.grid()
    gates = np.concatenate([window.gate + a, window.gate - a])
    sources = np.concatenate([window.source - b, window.source + b])
    measured = cells.lift(gates, sources)
    if np.any(measured <= 0):
        raise MeasurementError("the predistortion does not lift the gate over the whole window")

    def residuals(law):
        return law.lift(gates - sources, sources) - measured

    result = _solve(residuals, [0.2, 0.5, 0.0, 0.5], [0.0, -1.0, -3.0, 0.0], [5.0, 1.5, 3.0, 5.0],
                    lambda x: Predistortion(*x))
    return LiftFit(result.law, float(np.sqrt(np.mean(result.fun ** 2))), float(np.max(np.abs(result.fun))))


@dataclass
class _Result:
    law: object
    cost: float
    fun: np.ndarray


def _solve(residuals, start, low, high, build):
    result = least_squares(lambda x: residuals(build(x)), start, bounds=(low, high), x_scale="jac")
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise MeasurementError(f"the fit did not converge: {result.message}")
    return _Result(build(result.x), float(result.cost), result.fun)


def _summary(result, count, windows):
    quarter = result.fun[:windows * count]
    absolute = result.fun[windows * count:] / ABSOLUTE_WEIGHT
    return Fit(result.law, float(np.sqrt(np.mean(quarter ** 2))), float(np.max(np.abs(quarter))),
               float(np.sqrt(np.mean(absolute ** 2))))
