Model failures
==============

What went wrong while the error model was built, with the cause and the fix. The model and its bench
are described in doc/model.rst. Figures here come from exploratory runs of the model bench's decks at
the corner named, with the channel's lin sweep on gx_core extracted.

gx_out's grid rang near its clipped corners
-------------------------------------------

The first gx_out sweep took IOP and ION each from 15 to 75 uA, so its corners asked for 3 V of output
and the op-amp clipped there. A bicubic spline through the clipped points rang back into the used span
and put 1.1 mV of error on OUT at full scale at tt, which read as 0.05 % FS of false linearity error.
The sweep now runs over the pins' common current and their difference, and the reader keeps only the
span of the difference where OUT stays within 1.25 V at every common level. The error is now about
1 uV.

Eq. 2 alone does not describe the core
--------------------------------------

Eq. 2 of "A New Low Distortion Analog Multiplier" (section II), fitted with a body-effect threshold to
gx_sqcell with R shorted, left 1,600 to 2,700 ppm of the core's quarter-square current unexplained and
predicted the core's error at 0.36 % FS against 0.17 % FS at tt. Its theta comes out near zero or
negative (the current rises faster than a square law at these overdrives), as the single-device fit
of the first review had found. The model now fits a wider law: a cubic series in the denominator and an
overdrive smoothed into moderate inversion. Fitting the absolute current alone (0.4 % rms residual)
was not enough either, because the core keeps only the quarter-square combination of the four
currents, so the fit now targets that combination over the core's window.

The law was fitted below the gates it is used at
------------------------------------------------

The predistortion raises each main gate by 0.08 to 0.19 V above G at tt. A law fitted at the shorted
cell's own gate levels matched them to 30 ppm but left 1,000 to 1,900 ppm on the drawn cell, even with
the measured lift. The fit now also takes the shorted cell at the gate levels that the lift reaches,
as drawn and at the largest k of the core bench's sweep.

The lift does not scale with k
------------------------------

Scaling the design's lift by k over k design drew a k sweep whose slope was about half the core bench's.
With the triode 0.7 times as wide the lift is 1.405 to 1.453 times the design's over the window at
ss_cold, not 1.429 everywhere. The cell deck now carries copies of gx_sqcell with the triode at each
width of the core bench's sweep, and the model takes the measured lift at each k.

Eq. 10 as printed
-----------------

Eq. 10 of the same paper prints the numerator's linear term as theta (1 + n) Vx. Eqs. 2 and 7 give twice
that, eq. 17 uses twice that, and only the doubled term returns eq. 2 at n = 0. The model uses the
doubled term, and a test holds it to a direct evaluation of eqs. 2 and 7.

The k sweep's two runs shared a folder
--------------------------------------

tools/plot_ksweep.py ran the core bench and then the model bench into one output folder. Every run
empties its folder first, so the second run removed the first one's sweeps and the plot failed. Each
bench now gets a folder of its own under build/ksweep.
