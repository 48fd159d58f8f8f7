goomix datasheet
================

goomix is a four-quadrant analog multiplier for IHP SG13G2, made as the active-power multiplier of a
power-management chip. It multiplies a differential voltage-sense signal X by a bidirectional
current-sense signal Y and gives

    Vout - VREF = K X Y,  K = 1/V,

with each input at +-1 V differential about a 1.65 V common mode and the output at +-1 V about VREF
(1.65 V). It uses sg13_hv MOS only and runs from 3.0 to 3.6 V between -40 and 125 C. Its main figure
is a linearity error below 1 % of full scale at every corner. The monitor runs in bursts, so goomix
wakes within 3 us of its enable from a long disable (a wake that follows a short disable takes longer
at ss_hot, see `Enable and burst timing`_) and draws well under 2 uA when disabled.

How it works
------------

The channel is a quarter-square multiplier with square-law predistortion, after "A New Low Distortion
Analog Multiplier" (R. C. Tarcan and H. Kuntman, sections II to V). Two attenuators (gx_atten) scale
each input to about 0.3 V differential. Four squaring cells (gx_sqcell) have their gates on the X
attenuator's outputs and their sources on the Y attenuator's outputs, shifted down by one Vgs in two
source buffers (gx_ybuf). In square law the drain currents of the pairs (11, 22) and (12, 21) differ by
beta (X1 - X2)(Y2 - Y1), and the squares, the threshold and the common mode cancel. gx_out subtracts
the two currents in matched mirrors (gx_isub) and turns the difference into a voltage on a 50 kOhm
rppd feedback resistor around a class-AB two-stage op-amp (gx_ota), with its non-inverting input at
VREF.

Mobility degradation bends each squarer below the square law and leaves a product error that goes as
xy(x^2 + y^2). Each squaring cell therefore raises its gate by k (Vg - VT)^2: a replica of the squarer
carries the same square-law current, and a PMOS mirror returns it through a triode PMOS resistor in
series with the gate. The triode's own gate is held on the midpoint of G and the replica's gate, so
its resistance does not follow X.

K would follow electron mobility, which changes by a factor of two over temperature. gx_agc holds it
with a quarter-scale replica attenuator and four replica squaring cells (gx_sqrep, with the same
predistortion) fed from a fixed fraction of VREF. Its integrator drives VTUNE, the gate of the triode
degeneration in all three attenuators, until the replica's squared current equals VREF over an rppd
resistor. K VREF is then a ratio of rppd values, so K is 1/V at VREF = 1.65 V and goes as 1/VREF.

gx_bias holds a constant-gm reference for the attenuators, gx_agc and gx_ota, and a
constant-overdrive reference for the squaring core, both with start-up branches that turn off once
started. gx_lvlsh shifts the 1.2 V enable to the supply. When EN is low every branch is switched off,
the squarer gates are parked at VSS and their sources at VDD, and OUT rests at VREF through its load.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - ground and substrate
   * - VDDD
     - supply
     - logic supply of the enable input, 1.08 to 1.32 V
   * - EN
     - input, VDDD level
     - enable, active high; from goomix_ctrl's en
   * - XP, XN
     - analog input
     - X, +-1 V differential about 1.65 V
   * - YP, YN
     - analog input
     - Y, +-1 V differential about 1.65 V
   * - VREF
     - analog input
     - 1.65 V reference from the system; sets K = 1.65 / VREF per volt and the output's zero
   * - OUT
     - analog output
     - Vout = VREF + K X Y, for 10 kOhm to VREF and 2 pF to VSS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD (V)
     - 3.0
     - 3.3
     - 3.6
     -
   * - Logic supply VDDD (V)
     - 1.08
     - 1.2
     - 1.32
     - EN and goomix_ctrl
   * - Junction temperature (C)
     - -40
     - 27
     - 125
     -
   * - Input common mode (V)
     - 1.55
     - 1.65
     - 1.75
     - K is tested over this range, the other rows at 1.65 V
   * - Input range, differential (V)
     - -1
     -
     - 1
     - full scale; the attenuator stays linear to 1.1
   * - VREF (V)
     - 1.6
     - 1.65
     - 1.7
     - K VREF is tested constant over this range
   * - Load
     -
     - 10 kOhm, 2 pF
     -
     - 10 kOhm to VREF, 2 pF to VSS
   * - Source resistance (kOhm)
     -
     - 1
     -
     - each input pin, as in every testbench

The four corners at which every figure below was simulated are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V,
-40 C, worst-case passives), ss_hot (ss, 3.0 V, 125 C, worst-case passives) and ff_hot (ff, 3.6 V,
125 C, best-case passives).

Electrical characteristics
--------------------------

The table below is written by ``tools/datasheet_table.py`` from the whole sign-off run
(``signoff run signoff/goomix.toml``) that CI made on a fresh clone of commit 9eba0f3. Min and max are
over the corners the row is judged at, and the offset and gain rows over 30 fixed-seed mismatch
samples (mean plus and minus 3 sigma). "Schematic, core extracted" means the leaf schematics with
estimated wire loads and gx_core simulated from its extracted layout. The model row compares the
error model with that channel.

.. include:: datasheet_table.rst

The curves below come from the run folders of the same run (``make datasheet``).

.. figure:: datasheet_transfer.png

   Transfer curves at tt, and the deviation from the best line of the worst sweep at each corner.

.. figure:: datasheet_thd.png

   Harmonics of the output for a 100 kHz full-scale sine on X with Y at +1 V.

.. figure:: datasheet_bandwidth.png

   Frequency response of the X and Y paths at the four corners.

.. figure:: datasheet_offset.png

   Untrimmed output offset over 30 mismatch samples at tt, with mean plus and minus 3 sigma (dotted)
   and the 50 mV limit.

.. figure:: core_ksweep.png

   Linearity error of gx_core alone (schematic leaves) against the predistortion strength, from the
   transistors and from the model, at the four corners (``make ksweep``). Dotted: R shorted.

Error budget
------------

The error budget (``make budget``, from the same run) adds the worst of each static error and three
times the rms noise, in % of the 1 V full scale:

.. list-table::
   :header-rows: 1
   :widths: 50 12 38

   * - Error
     - Worst (% FS)
     - Source
   * - offset, abs(mean) + 3 sigma
     - 3.82
     - offset, 30 samples at tt
   * - gain error, abs(K - 1)
     - 3.8
     - func at ss_cold
   * - linearity
     - 0.44
     - lin at ss_hot (model: 0.41)
   * - noise on X, 3 x rms over the X bandwidth
     - 0.89
     - .noise at tt, an estimate
   * - total
     - 8.94
     - the four lines added

Offset and gain dominate. Both can be trimmed at the system level, which this IP leaves to later work.
The linearity, which cannot be trimmed, is a twentieth of the total.

Enable and burst timing
-----------------------

The channel is meant to be driven by goomix_ctrl (``rtl/goomix_ctrl.sv``), a small block on the
PDK's standard cells at VDDD, clocked at 10 MHz. It passes the chip's asynchronous request en_req
through a two-flop synchroniser to en, which drives EN, and raises ready 40 clocks (4 us) after en.
ready falls with en. A request that drops before ready never raises it, and the count restarts on the
next enable. rst_n clears both outputs at once.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - reset, active low, asserted asynchronously
   * - en_req
     - input
     - enable request, asynchronous to clk
   * - en
     - output
     - EN of the channel, en_req after two to three clock edges
   * - ready
     - output
     - high from 40 clocks after en rose until en falls

For example, a request that rises 30 ns after a clock edge gives en two edges later. The output is
within 1 % of its final value about 1.7 us after en at tt, and ready rises at 4.0 us. The burst bench
runs the routed gate netlist of goomix_ctrl in the channel at every corner, with requests of one and
two clocks, a drop 1.5 us into a wake, a reset in mid-wake and a full wake after it. The burst rows of
the table above give its figures. The time from the output settling to ready rising is smallest at
ss_hot (0.96 us), where the wake after the reset is also the slowest of all the wakes we ran (3.04 us
against 3 us, listed as pending). Note that OUT swings to near VDD for about a microsecond in each
wake of the burst at tt before it settles (figure below), so the output must not be used
before ready.

.. figure:: datasheet_burst.png

   A burst at tt: the channel's output with en and ready from goomix_ctrl's routed gates.

goomix_ctrl passes the PDK's stock OpenROAD flow at its slow and fast corners with a 5 % derate,
with no setup, hold or routing violation (rows logic_setup, logic_hold and logic_route).

Layout
------

Only the squaring core gx_core (four gx_sqcell and two gx_ybuf) is drawn. It is a common-centroid
array of 99 um by 193 um, clean in DRC and LVS, and every channel figure above simulates it extracted.

.. figure:: gx_core_layout.png

   gx_core as drawn by ``layout/gx_core.py``.

.. figure:: gx_sqcell_schematic.png

   The predistorted squaring cell gx_sqcell (MM is the squarer, MR its replica, MK the triode
   resistor).

What is not covered
-------------------

- Only gx_core is drawn. The other blocks are schematics with estimated wire loads, and goomix_ctrl's
  figures come from its routed gates without wire loads.
- The noise figure is an estimate from .noise (899 nV/rtHz at tt against the 200 nV/rtHz stretch
  aim), and no transient noise is simulated.
- Offset is judged over mismatch at tt only, and gain under mismatch at tt and ff_hot.
- The input common mode and VREF are tested away from 1.65 V for K only (ktrack). Supply rejection,
  other loads, overload recovery and ESD are not characterised.
- Two of our own block rows are still missed and listed as pending: the attenuator's pole (about
  10 MHz against a 30 MHz aim) and the gain loop's settling (about 2 us against 0.5 us). The channel's
  bandwidth row is met without them, and so is the wake-up row from a long disable. A wake after a
  short disable, such as a reset in mid-wake, takes 3.04 us at ss_hot, above 3 us, and is listed as
  pending too (burst_wakeup).
- The crossing runs (``make crossings``) are outside CI. gx_sqcell's gate current reads 10.17 nA at
  ss, -40 C with best-case passives, against our own 10 nA bound.
- Offset trim and a gain-programmable attenuator are later work.
