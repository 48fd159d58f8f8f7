"""The squaring transistor and its predistortion, equation by equation.

Equations are those of "A New Low Distortion Analog Multiplier" (Tarcan and Kuntman). Voltages are in V,
currents in A, beta in A/V2 and theta in 1/V.
"""

from dataclasses import dataclass

import numpy as np

# 2 phi_F of the body-effect term, held fixed; gamma absorbs the difference
SURFACE_POTENTIAL = 0.8
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def square_law(overdrive, beta, theta):
    """Drain current with mobility degradation ("A New Low Distortion Analog Multiplier", section II, eq. 2)."""
    overdrive = np.asarray(overdrive, dtype=float)
    return beta / 2 * overdrive ** 2 / (1 + theta * overdrive)


def predistorted_gate(vg, vt, k):
    """Gate-source voltage raised by the predistortion ("A New Low Distortion Analog Multiplier", section II, eq. 1)."""
    vg = np.asarray(vg, dtype=float)
    return vg + k * (vg - vt) ** 2


def lifted_gate(vg, vt, k, theta1):
    """Eq. 1 with the replica's own mobility degradation theta1.

    "A New Low Distortion Analog Multiplier", section II, eq. 7.
    """
    vg = np.asarray(vg, dtype=float)
    return vg + k * (vg - vt) ** 2 / (1 + theta1 * (vg - vt))


def relative_error(vx, theta, n):
    """E - 1 of the predistorted squarer with k = n theta, against (beta/2) vx^2.

    "A New Low Distortion Analog Multiplier", section II, eqs. 9 and 10.

    Eq. 10 as printed has (1 + n) theta Vx as the numerator's linear term. Eqs. 2 and 7 give twice that,
    which eq. 17 also uses and which returns eq. 2 at n = 0, so the doubled term is used here.
    """
    vx = np.asarray(vx, dtype=float)
    tv = theta * vx
    numerator = 1 + 2 * (1 + n) * tv + (1 + n) ** 2 * tv ** 2
    denominator = (1 + tv) * (1 + 2 * tv + (1 + n) * tv ** 2)
    return numerator / denominator - 1


def bias_factors(theta, overdrive):
    """a and b of section III, eq. 20, where (VCX - VCY - 2 VT)/2 is the squarers' idle overdrive."""
    return 1 + theta * overdrive, 1 + 2 * theta * overdrive


def best_n(a, b):
    """n = k/theta that cancels the third-order product term.

    "A New Low Distortion Analog Multiplier", section III, eq. 22.
    """
    denominator = 8 * a ** 5 - 2 * b ** 5
    if denominator == 0:
        raise ValueError("eq. 22 has no finite n at these a and b")
    return b ** 5 / denominator


def multiplier_current(vdx, vdy, beta, theta, n, a, b):
    """Output current of the predistorted quarter-square core.

    "A New Low Distortion Analog Multiplier", section III, eqs. 19 and 20.
    """
    vdx = np.asarray(vdx, dtype=float)
    vdy = np.asarray(vdy, dtype=float)
    z = vdx ** 2 + vdy ** 2
    first = (1 + 2 * n) / (a ** 3 - a * theta ** 2 / 2 * z)
    second = 2 * n / (b ** 3 - 2 * b * theta ** 2 * z)
    return beta * vdx * vdy * (first - second)


@dataclass
class SquarerLaw:
    """Eq. 2 widened to what sg13_hv does at the core's bias.

    The threshold carries the body effect, because the sources move with Y and the body is at VSS. The
    denominator is a cubic in the overdrive (theta, theta2, theta3), and the overdrive is smoothed into
    moderate inversion as in the EKV interpolation with slope factor `slope`. With gamma, theta2, theta3
    and slope at zero this is eq. 2.
    """

    beta: float
    vt0: float
    theta: float
    theta2: float = 0.0
    theta3: float = 0.0
    gamma: float = 0.0
    slope: float = 0.0
    thermal: float = thermal_voltage(27)

    def threshold(self, vsb):
        vsb = np.asarray(vsb, dtype=float)
        return self.vt0 + self.gamma * (np.sqrt(SURFACE_POTENTIAL + vsb) - np.sqrt(SURFACE_POTENTIAL))

    def effective_overdrive(self, vgs, vsb):
        overdrive = np.asarray(vgs, dtype=float) - self.threshold(vsb)
        if self.slope <= 0:
            return overdrive
        width = 2 * self.slope * self.thermal
        return width * np.logaddexp(0, overdrive / width)

    def current(self, vgs, vsb=0.0):
        overdrive = self.effective_overdrive(vgs, vsb)
        degradation = 1 + overdrive * (self.theta + overdrive * (self.theta2 + overdrive * self.theta3))
        return self.beta / 2 * overdrive ** 2 / degradation


@dataclass
class Predistortion:
    """The lift of the main gate above G by the replica current in R (eq. 7), with the replica's body effect.

    k lumps eq. 8's terms (the replica's beta, R, and the theta of the replica and of T2).
    """

    k: float
    vt0: float
    theta1: float
    gamma: float = 0.0

    def lift(self, vgs, vsb=0.0, scale=1.0):
        """Vgs of the main squarer minus Vgs of the cell, with k multiplied by SCALE."""
        vsb = np.asarray(vsb, dtype=float)
        vt = self.vt0 + self.gamma * (np.sqrt(SURFACE_POTENTIAL + vsb) - np.sqrt(SURFACE_POTENTIAL))
        return lifted_gate(vgs, vt, scale * self.k, self.theta1) - np.asarray(vgs, dtype=float)
