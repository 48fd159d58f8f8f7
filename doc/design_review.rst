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
     - supply at ff_hot; the planted fault that parks S at VSS is next
   * - R10
     - A model of eq. 19 alone predicts about 0.1 % FS while the blocks around the core carry the
       rest, and n = 1/6 is wrong at theta = 0.3/V.
     - blocks model_linearity
     - The model wraps eq. 19 in the measured block transfer curves and keeps a and b in eq. 22.
     - model (not built yet, listed as pending)
   * - R11
     - EN came from an ideal source, so short requests and drops in mid-wake were never run with the
       bias start-up.
     - risks startup, wakeup
     - bias_start adds a 100 ns disable in mid-wake until the logic exists.
     - bias_start; logic in the channel next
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
