Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it by hand and with the PDK's model files, and reported only faults they could show. A
second reading of the plan and the specification later added five cases (S1 to S5). Every case is listed
below with its failing case, its severity, the fix or the reason for none, and the test or run that
covers it. "Next" in the last column means the covering run belongs to the corner, mismatch and layout
work that follows the first channel.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Rf = 10 kOhm, K = 1/V needed 200 uA per squarer and 2.2 mA in all; the planned currents
       gave a full-scale IOUT of only 11 to 22 uA.
     - blocks function_tt, supply_on
     - The scale is derived from K: 40 uA per squarer at 0.5 V overdrive, 0.25 V into the core,
       IOUT = 20 uA at full scale, Rf = 50 kOhm.
     - func (function_tt), supply (supply_on)
   * - R2
     - IOUT entered the inverting input with the wrong sign, so X = Y = +1 V gave 0.65 V.
     - blocks function_tt
     - gx_isub returns IOUT = ION - IOP; the attenuator outputs are wired so that K > 0.
     - func (lower limit 0.9)
   * - R3
     - With only R between G and the main gate, the replica's mirrored current returned into the
       attenuator output and cut its load off.
     - blocks function_tt, linearity
     - The returned current is sunk at G by T2, a device equal to the replica with the same gate and
       source, so the attenuator output carries no DC current (see S2 for where R sits).
     - sqcell (own row, abs(I(G)) under 10 nA), func
   * - R4
     - A diode-loaded, degenerated attenuator left 1 to 3.7 % FS of error against 0.2 % budgeted.
     - blocks linearity, thd
     - rppd loads; the triode degeneration is the gain-tracking knob.
     - atten (own row, 0.2 % FS over +-1.1 V), lin at every corner
   * - R5
     - A class-A output sink fell to 108 uA at ss_cold, so OUT stopped near 0.75 V, and the loop
       margin fell to about 43 degrees at -FS.
     - blocks linearity, thd at ss_cold
     - gx_ota's output sinks at least 150 uA at ss_cold; its budget rises to 300 uA.
     - loop at OUT = 0.65, 1.65 and 2.65 V (worst printed), lin and thd at ss_cold, ota
   * - R6
     - Mirrors and squarers sized for offset alone put their poles at 1.2 to 5 MHz.
     - risks offset, bandwidth
     - One rppd-degenerated mirror in each path, areas stated with currents. The IOP path needs a
       second, NMOS, mirror to turn its current round; the ION path has one.
     - offset (30 samples, still over its limit and pending), bw at ss_hot; extracted core next
   * - R7
     - A gain-tracking loop that starts from its off state can break the 3 us wake-up.
     - risks wakeup
     - VTUNE parks at its typical value when disabled; the loop settles within 0.5 us at ss_cold
       and tt, but takes 1.5 us at ss_hot, where its unity-gain frequency falls to 0.4 MHz (the
       VTUNE node is mostly the triode gates, so a smaller integrator capacitor does not help).
     - wake after 1 ms disabled, agc (own row gain_loop_settling, pending at ss_hot and ff_hot),
       agc_loop (own rows gain_loop_stability and gain_loop_gain_margin, the loop opened at the
       replica triode's gate)
   * - R8
     - Pulling every gate to a rail when disabled would load the input pins, short VREF and pull the
       summing node.
     - risks supply_off
     - Only tails, loads and inner bias gates are switched; pins, VREF and the summing node are never
       driven.
     - supply at ff_hot (own rows: VREF and input currents when disabled)
   * - R9
     - The squarers' gates and sources had no defined level when disabled, and the supply bench took
       the off current before any enable.
     - risks supply_off
     - The attenuators park the squarer gates at VSS and gx_ybuf parks the sources at VDD. The supply
       bench runs enabled, disabled, enabled and takes the off current 20 us after EN falls.
     - supply at ff_hot. The planned fault that parks S at VSS was run once on a scratch copy
       (supply_off 0.062 uA at ff_hot, wakeup 2.27 us at ff_hot and 2.26 us at ss_cold, as without
       it). The gates already park at VSS, so a source at VSS leaves Vgs at zero and nothing
       conducts. It is not one of the planted faults.
   * - R10
     - A model of eq. 19 alone predicts about 0.1 % FS while the blocks around the core carry the
       rest, and n = 1/6 is wrong at theta = 0.3/V.
     - blocks model_linearity
     - The model wraps the squarer's fitted law in the measured block transfer curves (attenuator,
       source buffer, gx_out) and keeps a and b in eq. 22. Eq. 2 with theta alone does not describe
       the core (R15), so the law is widened (doc/model.rst).
     - model (row model_linearity at every corner), doc/core_ksweep.png
   * - R11
     - EN came from an ideal source, so short requests and drops in mid-wake were never run with the
       bias start-up.
     - risks startup, wakeup
     - bias_start adds a 100 ns disable in mid-wake. The burst bench drives EN from goomix_ctrl's
       routed gates through requests of one and two clocks, a drop 1.5 us into a wake and a reset
       in mid-wake.
     - bias_start; burst at every corner (burst_ready_margin, burst_bias_start, burst_wakeup). The
       wake that follows the reset settles in 3.04 us at ss_hot, above 3 us, and burst_wakeup is
       pending.
   * - R12
     - The noise budget named the attenuator as the main source.
     - minor
     - The squarers and gx_isub's mirrors dominate; the noise line was corrected.
     - noise

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Mismatch in gx_agc spreads K by tens of percent, because the sensed current is a small
       difference of large ones, and no row ran K under mismatch.
     - blocks function (held for the plan)
     - Our own row gain_mismatch holds func.gain over 30 fixed-seed samples at tt to mean +- 3 sigma
       within 0.8 to 1.2. On the first channel it confirmed the case: K spread from 0.47 to 1.47
       (func, 30 samples, schematic). Runs with mismatch in one group of devices at a time showed
       the replica attenuator's tails and common-mode sources as the cause, because its signal
       current was a fifteenth of its tail. The replica now has the main triode's size, one
       common-mode source split by resistors, and larger squarers, followers and mirrors, and its
       squarers have their sources driven as well as their gates. K is now 1.01 with a sigma of 4.6 %
       (same run after the change).
     - func with 30 samples (own row gain_mismatch)
   * - S2
     - The main squarer's gate hung on R and the 2.5 uA diode T2, so offset-sized devices would put
       its pole near 1.6 MHz and four devices' errors reached the output times 8.
     - risks offset, bandwidth (held for the plan)
     - R sits directly between G and the main gate. The replica's mirrored current is sourced into
       the main gate and T2, equal to the replica with its gate and drain at G, sinks the same current
       at G, so the attenuator drives the gate through R alone.
     - sqcell (own row, abs(I(G)) under 10 nA), bw, offset
   * - S3
     - With plain rppd loads the attenuator outputs follow the bias current, falling to 1.43 V at
       ff_hot and lower at ff, 125 C and 3.0 V, which starves the squarer sources.
     - blocks linearity at the corners (held for the plan)
     - Common-mode feedback in both attenuators and in gx_agc's replica holds the outputs at 2.00 V
       (within 3 mV at the four corners).
     - atten (own rows: common-mode margin, tail margin), func's smallest overdrive at every corner;
       the ff, 125 C, 3.0 V crossing is next
   * - S4
     - The triode's overdrive must grow as mobility to the power -1.5, so VTUNE runs out of range
       at ss_hot.
     - blocks function at ss_hot (held for the plan)
     - An rppd divider (0.35) ahead of each pair and of the replica shrinks the swing across the
       triode. VTUNE spans 1.68 to 2.38 V over the corners.
     - agc (own row vtune_margin, at least 0.1 V), func at every corner
   * - S5
     - gx_ybuf needs a local loop for its 200 Ohm, and that loop's stability was never checked.
     - risks linearity, bandwidth (held for the plan: the first cut rang with 20 % overshoot)
     - A compensation capacitor on the follower's high-impedance node and a level shift to the sink.
     - ybuf_loop (own rows source_buffer_stability and source_buffer_gain_margin: the loop opened at
       the sink's gate by Tian's method) and ybuf (source_buffer_resistance), each the worst of Y at
       -FS, 0 and +FS at every corner, loaded by two squarers and gx_isub on the schematic; the same
       with the extracted core is next

Review of the first channel
---------------------------

An outside reader took the landed first channel apart with short single-bench runs (R13 to R23),
and a second reader checked the plan's changes by hand (R24 to R28). The figures in the last two
columns come from the runs named there, on the schematic leaves with the drawn core extracted
unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The attenuators' common-mode reference sat on one side of the enable shunt switch, so the
       outputs' common mode moved 2.06 mV per full scale and spoiled the predistorted core.
     - blocks linearity margin
     - The shunt switch is split and the reference taken at its midpoint, and the common-mode
       feedback drives the loads' supply node. The outputs' common mode moves at most 0.001 mV from zero to full scale (atten, four corners).
     - atten (own row attenuator_cm_shift, at most 1 mV), lin
   * - R14
     - The triode's gate sat at VSS, so its resistance ran from 27.3 to 22.2 kOhm over the X range.
     - blocks the technique
     - Two matched followers from G and MG put the triode's gate on the midpoint of G and MG, so
       its channel stays linear and its gate drive follows G. R with G moved differs from R with S
       moved by 2.8 to 3.7 % over the corners (sqcell), against about 10 % for a gate at a fixed
       level.
     - sqcell (own row triode_gate_tracking, at most 6 %), core
   * - R15
     - The predistortion was never measured on the core, and lin_k0 was taken at another K in % of
       a fixed 1 V.
     - blocks the technique
     - The core bench sweeps k from 0.67 to 1.43 times the design at each corner, with R shorted as
       the reference (doc/core_ksweep.png). k sits at 0.9 of the best at tt. The core's error is
       0.11, 0.17, 0.40 and 0.19 % FS at tt, ss_cold, ss_hot and ff_hot against 0.45, 0.40, 0.76 and
       0.65 % FS with R shorted. lin_k0 now reports in % of its own full-scale swing.
     - core (own row predistortion_benefit, at least 0), lin and lin_k0 at every corner
   * - R16
     - gx_agc's replica squarers were plain NMOS, so the loop missed the predistortion's share of K,
       and K under mismatch reached 1.238 at ff_hot.
     - blocks function under mismatch
     - The replica squarers are gx_sqrep, gx_sqcell at half width with the same lengths, so they
       carry the same k. K is 0.984 to 1.038 over the corners (func), and mean plus and minus 3 sigma of 30 samples spans 0.878 to 1.152 at tt and 0.884 to 1.092 at ff_hot (func under mismatch).
     - func, gain_mismatch (30 samples, tt and ff_hot)
   * - R17
     - K followed the input common mode at about 3.5 % per 10 mV, and VREF four times more than
       1/VREF.
     - serious
     - Each attenuator's triode gate is driven by a buffer referred to its pair's source midpoint,
       and the replica gates sit on a VREF divider. The attenuators also refer their output common mode to VREF (C7). K VREF moves at most 0.83 % for the input common mode at 1.55 and 1.75 V or VREF at 1.60 and 1.70 V (ktrack, four corners).
     - ktrack (own row gain_reference_tracking, at most 2 %)
   * - R18
     - Offset was 68 mV against 50, because the core's swing was 0.19 V.
     - blocks offset
     - The core's swing is 0.31 V differential at tt (0.27 at ss_cold, 0.43 at ss_hot, core bench),
       with the squarers held near 0.6 V of idle overdrive by a constant-overdrive reference.
       The mean plus and minus 3 sigma of 30 samples spans -38.1 to 36.7 mV at tt, -43.5 to
       41.6 mV at ss_cold, -25.0 to 29.1 mV at ss_hot and -29.0 to 30.9 mV at ff_hot (offset). The
       aim of 40 mV is missed at ss_cold. The squarers and the replica mirrors dominate, and both
       trade against the X bandwidth (design failures notes).
     - offset, squarer_overdrive, lin
   * - R19
     - X bandwidth had about 70 fF of headroom per node, and no leaf carried wire loads.
     - blocks bandwidth_x once extracted
     - Every leaf carries estimated wire loads on its high-impedance nodes, and the channel benches
       simulate the drawn core extracted. The channel's X bandwidth at ss_hot is 5.64 MHz (bw) against 5.23 MHz in the first channel, so the aim of 6.5 MHz is missed. The core alone gives 6.24 MHz at ss_hot extracted and 7.7 MHz on the schematic (core_drawn).
     - bw at every corner; gx_core's own row core_bandwidth_x on the extracted core alone
   * - R20
     - gx_isub and gx_ota added an even-order error of 0.12 % FS at tt and 0.32 % at ss_hot, and the
       class-A sink took 310 uA.
     - serious
     - Each pin is a flipped voltage follower over a degenerated PMOS mirror, and both copies sit
       under cascodes on one gate, so the two paths share one PMOS transfer. gx_ota's output is
       class AB. gx_out alone is 0.007 to 0.033 % FS over the corners (out).
     - out (own rows output_linearity, output_offset_share, output_pin_headroom, output_quiescent)
   * - R21
     - Disabled, the squaring cells' P nodes and IOP and ION floated, and the operating point at
       ss_cold fell back to a transient.
     - minor
     - Every internal node of every block is parked on EN or ENB. The wake bench starts from a converged operating point at every corner, with no transient fallback in its logs, and the disabled channel draws 0.062 uA at ff_hot (supply).
     - wake and supply at every corner
   * - R22
     - The gx_ota and gx_sqcell benches drove their blocks from ideal sources in place of the next
       stage.
     - minor
     - The out and ota benches drive the pins through two squarer-sized transistors and load OUT
       with 10 kOhm and 2 pF. The sqcell, ybuf and ybuf_loop benches take their bias from gx_bias
       (13.7 uA at tt, not the 8 uA the ideal source gave) and load the cell with its neighbours
       and gx_isub.
     - out, ota, sqcell, ybuf, ybuf_loop
   * - R23
     - The X attenuator was 81 % of the output noise.
     - stretch row only
     - Not addressed in this round. The noise row is a stretch row and gates nothing.
     - noise (printed)
   * - R24
     - 0.4 V of core swing does not fit at ss_hot, where the squarers would leave saturation.
     - blocks linearity, thd at ss_hot
     - The swing is 0.31 V at tt on a constant idle overdrive. The smallest Vds - Vdsat of the four
       squarers and both sinks is 0.166 V at ss_hot and 0.183 V at ff, 3.0 V, 125 C (func) at 1.1 FS, set by the source buffer's sink, which is now
       16/1 um.
     - func (own row saturation_margin, at least 0.1 V at full scale and 1.1 FS, every corner),
       the crossing runs
   * - R25
     - Without the input divider the attenuator tails fall into triode at -1.1 FS.
     - blocks attenuator_tail
     - The divider stays. The tail keeps 355 mV or more at -1.1 FS at the four corners (atten).
     - atten (own row attenuator_tail)
   * - R26
     - A lower triode resistance pushes VTUNE out of range or slows the gain loop past the wake-up.
     - blocks wakeup or function at ss_hot
     - Each attenuator's triode gates are driven by a buffer of its own, so VTUNE carries only the
       integrator's capacitor. VTUNE keeps 0.26 V of margin at ss_hot (agc) and the wake-up takes at most 2.28 us (wake). The gain loop itself settles in 1.9 to 2.5 us against 0.5 us (agc), so gain_loop_settling stays pending with its records in the attenuator notes.
     - agc (own rows gain_loop_settling, vtune_margin), agc_loop, wake
   * - R27
     - A higher overdrive at equal area halves the squarer's gate pole.
     - blocks bandwidth_x
     - The squarer was narrowed at its length (5.6/6 um, two fingers). The replica mirror's P node
       and the triode-to-squarer gate (MG) set the core's X pole: 7.8 MHz at ss_hot for the core
       alone on the schematic and 6.24 MHz extracted (core_drawn).
     - core_drawn (gx_core's own row), bw
   * - R28
     - The channel drew 1.143 mA at tt against 1.2 mA with no room for the new branches.
     - blocks supply_on
     - The budget is redone from the measured block currents (doc/current_budget.rst). The channel draws 0.939 mA at tt and 1.186 mA at ff_hot (supply).
     - supply, blocks

Review of the core changes
--------------------------

Before the core was rebuilt, an outside reader worked concrete cases through the planned core changes
(the triode's gate on a follower of G, a constant idle overdrive, the matched subtraction and the
replica squarers). Its four cases follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A single follower from G on the triode's gate still let R follow X, because the follower's
       gain is 0.88 from body effect and MK's source is MG, not G.
     - risks the technique
     - A second, matched follower from MG puts the gate on the midpoint of G and MG, and the
       followers run at a tenth of their W/L so that MK's overdrive is large against their gain
       error. R follows its gate level alone within 2.8 to 3.9 % over the corners (sqcell).
     - sqcell (own row triode_gate_tracking), core
   * - C2
     - At 0.5 V of constant idle overdrive the smallest squarer overdrive at full scale fell to
       0.13 V at ss_hot, where the gain loop raises the swing.
     - blocks squarer_overdrive at ss_hot
     - The idle overdrive rose to about 0.6 V at tt. The smallest overdrive is 0.236 V at ss_hot and
       0.30 V at the other corners (func).
     - func (own row squarer_overdrive)
   * - C3
     - A subtraction whose two paths match has no form without a second mirror in the IOP path
       within the pins' headroom.
     - serious
     - The IOP path keeps its NMOS mirror but both PMOS copies share one transfer under cascodes on
       one gate, and the NMOS mirror is a self-biased cascode. gx_out alone stays within 0.033 % FS.
     - out (own row output_linearity)
   * - C4
     - Four full gx_sqcell replicas take gx_atten and gx_agc about 78 uA over their 420 uA.
     - blocks supply_on
     - gx_sqrep is gx_sqcell at half W/L (each width kept and each length doubled, because 0.3 um
       followers left ngspice without an operating point). gx_agc draws 149 uA at tt.
     - blocks, supply

Review of the built channel
---------------------------

A second outside reader read the built channel with the drawn core and ran single benches at the
corners and the crossings. Its five cases follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - The transimpedance loop had 59.98 degrees of margin at ff_hot with OUT at 0.65 V, where the
       class-AB sink carries the load, and 58.3 at ff, 3.0 V, 125 C.
     - blocks stability_phase
     - gx_ota's sink-side compensation branch rose from 0.3 to 0.5 pF with 10 kOhm. The worst margin is now 61.6 degrees at ff_hot (loop), and 60.4 degrees at ff, 3.0 V, 125 C.
     - loop at the four corners, loop at the crossings
   * - C6
     - The offset reached 55.5 mV (mean plus 3 sigma, 30 samples) at ss_cold, because the gain loop
       shrinks the swing where beta is high while the squarers' overdrive stays.
     - blocks offset at ss_cold
     - The constant-overdrive reference got a 12 kOhm poly share in its resistor, so the overdrive
       falls when cold. The offset at ss_cold is now -43.5 to 41.6 mV, and the smallest squarer
       overdrive at ss_hot rose from 0.230 to 0.236 V because the triode was widened with it.
     - offset with 30 samples at the four corners
   * - C7
     - K moved 3.2 % at tt for 100 mV of input common mode, because the attenuators referred their
       output common mode to the input's while the replica sat at a level set by VREF.
     - serious
     - gx_atten has a VREF port and takes its common-mode reference from it, so the core and the replica both sit at levels set by VREF. K VREF moves at most 0.83 % (ktrack, four corners).
     - ktrack (own row gain_reference_tracking)
   * - C8
     - The gain loop settled in 1.4 to 2.0 us, and the triode-gate buffer's source kept 0.033 V over
       Vdsat at ff, 3.0 V, 125 C.
     - risks wakeup at ss_hot
     - The triode was widened to 3.6 um and the buffer source degenerated with 25 kOhm, so VTUNE keeps 0.26 V at ss_hot and 0.126 V at ff, 3.0 V, 125 C (agc). The settling is still 1.9 to 2.5 us and stays pending, and the wake-up takes at most 2.28 us (wake).
     - agc (own rows gain_loop_settling, vtune_margin), wake
   * - C9
     - The attenuator's own error was 0.235 % FS at ff, 3.0 V, 125 C against its 0.2 % row.
     - risks linearity at hot corners
     - With the wider triode it is 0.194 % FS at that crossing (atten, crossing runs), within its row.
     - atten at the crossings (doc/crossings.rst), lin
