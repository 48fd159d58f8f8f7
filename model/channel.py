"""The channel's transfer from the fitted squarer law, wrapped in the measured curves of the other blocks."""

import numpy as np

from measure import core as core_measure
from measure.data import MeasurementError
from measure.linearity import worst_deviation_pct

# passes over the buffers' load and the drains' level, which settle to well under a nanoampere in three
PASSES = 4
# the lin bench's sweeps: -1 to 1 V in 50 mV steps, the other input at +-FS
SWEEP = np.linspace(-1.0, 1.0, 41)
# the core bench's drive level and full-scale current (K = 1/V with Rf = 50 kOhm)
CORE_LEVEL = 2.0
CORE_FULL_SCALE = 20e-6


class Core:
    """gx_core: four squaring cells on two source buffers, drains into gx_out's pins.

    Squarer ij has its gate at Xi and its source at Sj, IOP = I11 + I22 and ION = I12 + I21 ("A New Low
    Distortion Analog Multiplier", section III, Figure 3). The cell current is the squarer law at the gate
    raised by LIFT(gate, source) (section II, eq. 1), or not raised where LIFT is None, corrected for the
    drain level that gx_out's pins hold at that current.
    """

    def __init__(self, squarer, lift, buffer, drain, pins):
        self.squarer = squarer
        self.lift = lift
        self.buffer = buffer
        self.drain = drain
        self.pins = pins

    def cell(self, gate, source, drain):
        vgs = gate - source
        lifted = vgs if self.lift is None else vgs + self.lift(gate, source)
        return self.squarer.current(lifted, source) * self.drain.factor(vgs, drain)

    def currents(self, x1, x2, y1, y2):
        """(IOP, ION) for the gate levels X1, X2 and the buffer inputs Y1, Y2."""
        x1, x2, y1, y2 = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (x1, x2, y1, y2)))
        load1 = load2 = None
        drain_p = drain_n = np.full(x1.shape, self.drain.level)
        for _ in range(PASSES):
            s1 = self.buffer(y1, self.buffer.bench_load(y1) if load1 is None else load1)
            s2 = self.buffer(y2, self.buffer.bench_load(y2) if load2 is None else load2)
            i11 = self.cell(x1, s1, drain_p)
            i22 = self.cell(x2, s2, drain_p)
            i12 = self.cell(x1, s2, drain_n)
            i21 = self.cell(x2, s1, drain_n)
            load1, load2 = i11 + i21, i22 + i12
            iop, ion = i11 + i22, i12 + i21
            drain_p, drain_n = self.pins(iop, ion)
        if not (np.all(np.isfinite(iop)) and np.all(np.isfinite(ion))):
            raise MeasurementError("the core model gave a current that is not finite")
        return iop, ion

    def product_error(self):
        """Linearity error of the core alone, as the core bench takes it: (error % of own FS, swing V)."""
        small = np.array([-0.05, 0.05])
        vx, vy = (grid.ravel() for grid in np.meshgrid(small, small))
        gain = core_measure.product_gain(vx, vy, self._difference(vx, vy))
        swing = core_measure.full_scale_swing(gain, CORE_FULL_SCALE)
        sweep = np.linspace(-swing, swing, 41)
        sweeps = []
        for held in (swing, -swing):
            sweeps.append((sweep, self._difference(sweep, held)))
            sweeps.append((sweep, self._difference(held, sweep)))
        return core_measure.error_pct(sweeps, swing), swing

    def _difference(self, vx, vy):
        vx, vy = np.broadcast_arrays(np.asarray(vx, dtype=float), np.asarray(vy, dtype=float))
        iop, ion = self.currents(CORE_LEVEL + vx / 2, CORE_LEVEL - vx / 2, CORE_LEVEL + vy / 2, CORE_LEVEL - vy / 2)
        return iop - ion


class Channel:
    """X and Y through gx_atten, the core, and gx_out into the 10 kOhm, 2 pF load."""

    def __init__(self, attenuator, core, output):
        self.attenuator = attenuator
        self.core = core
        self.output = output

    def __call__(self, x, y):
        """OUT - VREF for the differential inputs X and Y."""
        outp_x, outn_x = self.attenuator(x)
        outp_y, outn_y = self.attenuator(y)
        # X1 = OUTN of the X attenuator and Y1 = OUTP of the Y attenuator, as in the channel netlist
        iop, ion = self.core.currents(outn_x, outp_x, outp_y, outn_y)
        return self.output(iop, ion)

    def sweeps(self):
        """The lin bench's four sweeps: X with Y at +-FS, then Y with X at +-FS."""
        found = []
        for held in (1.0, -1.0):
            found.append((SWEEP, self(SWEEP, held)))
        for held in (1.0, -1.0):
            found.append((SWEEP, self(held, SWEEP)))
        return found

    def linearity_pct(self):
        """The lin bench's figure: worst deviation from the best line, in % of the 1 V full scale."""
        return worst_deviation_pct(self.sweeps())

    def gain(self):
        """K by least squares over the func bench's 3 x 3 grid."""
        levels = np.array([-1.0, 0.0, 1.0])
        x, y = (grid.ravel() for grid in np.meshgrid(levels, levels))
        return core_measure.product_gain(x, y, self(x, y))
