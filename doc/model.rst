Error model
===========

The model predicts the channel's linearity at one corner from simulations of its blocks, and the
model bench compares that prediction with the transistors. It fits a law to the squaring transistor
of gx_sqcell, builds the quarter-square core from four such cells on two source buffers, and wraps the
core in the transfer curves of gx_atten and gx_out measured at the same corner. From the predicted
output it takes the lin bench's figure, with the lin bench's own code (measure/linearity.py). The row
model_linearity holds the difference between the two figures to 0.2 % FS at every corner.

The code is the package model/ and the command bench benches/model.py (``[[bench]] name = "model"``
in signoff/goomix.toml). At each corner the bench runs its own decks on the sign-off netlist, two at a
time, and prints its figures as ``model.NAME``. One corner took 31 to 55 s of CPU here.

Block sweeps
------------

Every sweep below runs at the corner that signoff sets, with gx_bias feeding each block as in the
channel. The leaves are schematic. gx_core appears only where it is a load, and there it is the
extracted one, as in every channel bench.

.. list-table::
   :header-rows: 1
   :widths: 14 34 26 26

   * - deck
     - block and its surroundings
     - sweep
     - taken as
   * - model_out.sp
     - gx_out, OUT into 10 kOhm and 2 pF
     - IOP - ION from -30 to 30 uA at common levels of 20 to 70 uA
     - OUT - VREF and both pin levels, over the span where OUT stays within 1.25 V
   * - model_atten.sp
     - gx_atten at the gain loop's VTUNE (gx_agc), the Y attenuator beside it, gx_core and gx_isub as
       its load
     - X from -1.1 to 1.1 V
     - OUTP and OUTN against X, used for Y too
   * - model_cell.sp
     - gx_sqcell as drawn, with R shorted, and with the triode 0.7, 0.85, 1.2 and 1.5 times as wide,
       drain at gx_out's pin level
     - G from 1.5 to 2.7 V at S from 0.35 to 1.0 V
     - drain current with R and with R shorted, lift MG - G at each triode width
   * - model_cell.sp
     - the same cell
     - drain from 1.8 to 2.8 V at three gate levels
     - relative slope of the current against the drain level
   * - model_cell.sp
     - gx_ybuf loaded by two gx_sqcell into gx_isub
     - input from 1.7 to 2.3 V, then with 10 uA more load
     - source level and output resistance
   * - lin.sp
     - the channel, gx_core extracted
     - the lin bench's four sweeps
     - the transistors' figure

Equations
---------

The equations are those of "A New Low Distortion Analog Multiplier" (Tarcan and Kuntman). Each
function in model/squarer.py names its equation.

The squarer follows eq. 2 (section II), I = (beta/2) Vov^2 / (1 + theta Vov). On sg13_hv at the core's
bias this is not enough. The sources move with Y while the body sits at VSS, and at 0.3 to 0.9 V of
overdrive the current rises faster than a square law, so a fit of eq. 2 alone returns a theta near
zero and leaves about 2,700 ppm of the core's output unexplained. The model therefore widens eq. 2 in
three ways: the threshold carries the body effect, VT = VT0 + gamma (sqrt(0.8 V + Vsb) - sqrt(0.8 V)),
the denominator becomes 1 + theta Vov + theta2 Vov^2 + theta3 Vov^3, and the overdrive is smoothed
into moderate inversion with a slope factor, as in the EKV interpolation. With gamma, theta2, theta3
and the slope factor at zero it is eq. 2 again.

The fit does not chase the absolute current. The core keeps only the quarter-square combination
I(X1, S1) + I(X2, S2) - I(X1, S2) - I(X2, S1) (section III, eqs. 13 to 15), so the fit matches that
combination over the core's window, which the attenuator and buffer curves give, and takes the current
itself at a weight of 0.05. It uses gx_sqcell with R shorted at its own gate levels and at the gate
levels that the predistortion lifts it to, as drawn and at 1.43 times the design's k.

The predistortion raises the main gate by k (Vg - VT)^2 (eq. 1), or with the replica's own theta1 by
eq. 7, where k lumps R, the replica's beta and the thetas of eq. 8. The model takes the lift MG - G as
gx_sqcell measures it over G and S, and reports k, VT and theta1 from a fit of eq. 7 with the replica's
body effect to that lift. The fit leaves 0.2 to 0.3 mV rms, which is too coarse for the core's error,
so the prediction uses the measured lift.

The core is the quarter-square of Figure 3 (section III): squarer ij has its gate at Xi and its
source at Sj, IOP = I11 + I22 and ION = I12 + I21. Each source follows its buffer's measured curve,
corrected by the buffer's output resistance for the load that the model's own squarers put on it.
Each cell current is corrected for its drain level, which gx_out's measured pin curves give. The
channel takes X1 = OUTN and X2 = OUTP of the X attenuator and Y1 = OUTP, Y2 = OUTN of the Y attenuator,
as the channel netlist does, and gx_out's measured curve gives OUT - VREF from IOP and ION.

The paper's error and best n come from the plain eq. 2 fit. E - 1 is eq. 10 (section II) over the
squarers' overdrive range. Eq. 10 as printed has theta (1 + n) Vx as its numerator's linear term;
eqs. 2 and 7 give twice that, as eq. 17 uses, and the model takes the doubled term. The best n is eq.
22 (section III) with a = 1 + theta Vov and b = 1 + 2 theta Vov kept (eq. 20), where Vov is the idle
overdrive. At theta = 0.3/V and 0.5 V this gives 0.43, not the small-theta 1/6, and a test holds it
there. On sg13_hv the fitted theta is small, so eq. 22 returns about 0.15, near 1/6. This n says
little about the design, because the benefit of the predistortion comes from the terms that eq. 2
leaves out. The model's own best k comes from its k sweep below.

Results
-------

One run of ``signoff sim signoff/goomix.toml model --corner C --out build/sim-model-C`` at each
corner, on commit "Model: the lift measured at the core bench's k values". The leaves are schematic
and the transistor sweep simulates gx_core extracted (``model.core_extracted = 1`` at every corner).
signoff prints the row as "on the schematic" because the other blocks have no layout.

========================================== ========= ========= ========= =========
figure                                     tt        ss_cold   ss_hot    ff_hot
========================================== ========= ========= ========= =========
linearity, model (% FS)                    0.170     0.156     0.412     0.304
linearity, transistors (% FS)              0.176     0.170     0.441     0.296
gap, row model_linearity (% FS, <= 0.2)    0.0065    0.0132    0.0294    0.0075
K, model (1/V)                             1.015     1.037     0.996     0.983
beta (uA/V2)                               58.5      64.6      39.4      46.5
VT0 (V)                                    0.545     0.644     0.479     0.404
theta (1/V)                                -0.544    -0.657    -0.433    -0.396
theta2 (1/V2)                              0.292     0.355     0.228     0.194
theta3 (1/V3)                              -0.056    -0.071    -0.040    -0.032
gamma (V^0.5)                              0.607     0.611     0.656     0.610
slope factor                               1.88      2.35      1.46      1.52
fit residual, quarter-square (ppm rms)     99        150       126       126
eq. 2 alone: beta (uA/V2)                  97.6      111.4     59.1      71.6
eq. 2 alone: theta (1/V)                   -0.021    -0.090    0.006     0.019
eq. 2 alone: residual (ppm rms)            2,696     2,416     3,330     2,935
eq. 7: k (1/V)                             0.162     0.161     0.145     0.147
eq. 7: theta1 (1/V)                        -0.194    -0.275    -0.105    -0.114
idle overdrive (V)                         0.544     0.489     0.612     0.646
n, eq. 22                                  0.154     0.123     0.171     0.181
worst E - 1 at n = 0 (%)                   1.81      7.12      0.54      1.85
worst E - 1 at eq. 22's n (%)              1.24      5.19      0.36      1.20
========================================== ========= ========= ========= =========

The runs are build/sim-model-tt, build/sim-model-ss_cold, build/sim-model-ss_hot and
build/sim-model-ff_hot. Each run folder also holds model_figures.txt and model_ksweep.txt.

The k sweep
-----------

The model predicts the core bench's k sweep from the same fitted law, with the lift measured at each
triode width. ``make ksweep`` runs the core bench and the model bench at the four corners and draws
both into doc/core_ksweep.png (runs in build/ksweep/core and build/ksweep/model). The core's error in
% of its own full scale, at the swing the gain loop sets:

=========== =============== =============== ===============
corner      R shorted       design k        best of the sweep
=========== =============== =============== ===============
tt          0.478 / 0.450   0.097 / 0.086   k x 1: 0.097 / 0.086
ss_cold     0.437 / 0.414   0.251 / 0.245   k x 0.67: 0.113 / 0.090
ss_hot      0.752 / 0.726   0.397 / 0.349   k x 1.43: 0.226 / 0.173
ff_hot      0.638 / 0.600   0.200 / 0.209   k x 1.43: 0.092 / 0.081
=========== =============== =============== ===============

Each cell is transistors / model. The two agree within 0.06 % FS at every point, and both find the
same best k at every corner.

Planted fault
-------------

tests/faults/squarer_source_copy.patch puts squarer 22's source on s1, a copy slip in
netlist/gx_core.spice. The core is drawn from that netlist, so layout and LVS follow the slip, but
the core no longer multiplies. Applied to a scratch clone and built with the fault's build command,
``signoff sim signoff/goomix.toml model`` gave a gap of 10.0, 31.6, 24.3 and 5.0 % FS at tt, ss_cold,
ss_hot and ff_hot, against the clean figures above. The ``[[fault]]`` entry squarer_source_copy asks
that it fail spec:model_linearity.

Limits of the model
-------------------

The model reads each block at DC, so it says nothing about bandwidth, settling or noise. The lift and
the source buffer are measured curves, not laws. A sweep that does not cover the core's window, or a
fit that does not converge, stops the bench with a message, and the row then fails. What went wrong
while the model was built is in doc/failures_model.rst, and the error budget that uses the model's
figures is doc/error_budget.rst.
