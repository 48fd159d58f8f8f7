Design failures
===============

Each entry is a failure met while building the first channel, with its cause and the fix. Figures
come from schematic simulations in ngspice with the PDK's models.

The channel stayed disabled in every DC bench
   The top level named its internal enable ``en`` beside the port ``EN``. SPICE names are not case
   sensitive, so the level shifter's output drove its own input and the whole channel sat at 0.6 V
   of enable. The internal nets are now ``en_hv`` and ``enb_hv``.

The bias did not start in a DC analysis
   gx_bias first had a start-up that fires once on the enable edge and then floats. A DC operating
   point has no edge, so the all-off state was a valid solution and func read K = 0. A weak keeper
   (MSUW, 0.5/50 um, gate on ENB) now holds the start-up node high whenever MREF carries no current.
   It costs about 0.3 uA while enabled and nothing while disabled.

The gate current of the squaring cell was 40 nA
   T2 and the replica carry the same current only when their drains sit at the same voltage. With
   the replica's mirror diode at 2.17 V and G at 2.0 V, the difference in drain voltage put 40 nA
   into the attenuator output (sqcell bench, tt). The mirror diode was narrowed so that its drain
   sits near G, the replica and T2 went to L = 8 um and one sixteenth of the squarer, and the gate
   current is 5.5 nA at tt. The supply moves the diode's level, so the slow and fast corners still
   show 10 to 17 nA.

The triode resistor's conductance follows the X level
   With its gate at VSS, the predistortion PMOS has an overdrive of MG - VT, so its resistance moves
   by about 8 % over the X swing. That term does not cancel in the quarter-square sum. On the core
   alone at tt, an ideal 16 kOhm resistor took the linearity error from 0.17 % FS (R shorted) to
   0.04 %, while the PMOS of the same value gave 0.20 %. A gate that follows G at about 1.5 V below
   it restored 0.04 %. At ss, -40 C the PMOS already helps (0.18 % to 0.10 %). A level-tracking
   gate drive is the next step; the figures are in lin and lin_k0.

The source buffer rang and its output resistance rose to 300 Ohm
   The flipped voltage follower had no compensation, so its step response overshot by 20 % (about
   35 degrees), and at Y = +FS the sink's gate was too low to keep the follower saturated. A 0.18 pF
   cmim on the high-impedance node and a source follower between that node and the sink's gate
   (so the node sits one Vgs higher) gave 8 to 25 Ohm and no overshoot at every corner (ybuf bench).

The first channel had K = 1.58 /V
   The plan assumed a squarer beta of 320 uA/V2. The predistortion raises the small-signal drive of
   the main gate by 1 + R gm of the replica, and the sg13_hv device carries more current than the
   square law at 0.5 V of overdrive, so the core's beta came out at about 700 uA/V2. The gain loop's
   reference resistor RX was lengthened until func read 1.003 at tt.

The wake bench took 9 CPU minutes at one corner
   A 5 ns step limit over the 1 ms disable dominated the run. The step limit is now 10 us; the
   waveform is still resolved near the edge, where the truncation-error control takes small steps.
   Settling read 1.19 us against 1.13 us with the fine step.

The attenuators' output common mode fell at ff_hot
   Plain rppd loads carry the whole tail current, which follows the bias over the corners, so the
   outputs dropped towards 1.4 V. The loads now return to a switched VDD node, common-mode feedback
   supplies the rest of the tail from PMOS sources, and the reference is the input common mode. The
   outputs sit at 2.00 V within 3 mV at every corner (atten bench).

The attenuator left 0.34 % FS of error
   With 40 uA tails the pair's source common mode moved with the square of the input and changed
   the triode's overdrive. 60 uA tails with a small load current bound the swing on each side and
   gave 0.03 to 0.17 % FS over the corners, at the price of 143 uA per attenuator.

The gain loop's level shifters oscillated near 125 MHz
   Their inner loop had no compensation. 0.3 pF on the high-impedance node fixed it.

The op-amp's sink gave 140 uA at ss_cold
   Channel-length modulation at 0.65 V out took the sink below 150 uA with L = 1 um. A 28 times
   copy at L = 2 um gives 157 uA.

gx_isub held IOP at 1.35 V at ss_cold
   4 kOhm of degeneration left too little headroom for the squarer drains. 2 kOhm with W/L = 42
   gives 1.59 V at 115 uA.

The level shifter came up with OUT high when VDDD was absent
   Node q coupled up through the cross-coupled PMOS gate while VDD ramped. Small gate capacitors on
   q (to VSS) and qb (to VDD) set the power-up state.

K spread from 0.47 to 1.47 under mismatch
   gx_agc's replica attenuator turned its input into a signal current of about 1 uA beside 15 uA
   tails and 13 uA common-mode sources, so a 1 % current mismatch moved its output by about 10 %.
   Runs of func with mismatch left on in one group of devices at a time (30 samples at tt) gave a
   K sigma of 0.19 from the replica's tails and 0.20 from its common-mode sources, against 0.30 in
   all. The replica's triode now has the main triode's size, one PMOS feeds both outputs through
   resistors, the tails, squarers, followers and mirrors are larger, and the gate step is 0.5 V.
   K now has a sigma of 4.6 % (gain_mismatch, schematic).

A wider replica pair broke the gain tracking
   A replica pair at the main pair's W/L but a quarter of its current left the replica's sources
   0.15 V above the main ones, so VTUNE no longer meant the same gain in both and K read 1.57. The
   replica pair now runs at the main pair's current density (9/4 um).

The replica's common-mode loop had 26 degrees of margin
   It was never measured in the first cut. A zero (30 kOhm in series with the compensation
   capacitor) and less degeneration in its amplifier give 80 degrees or more (agc bench).

The attenuator bench hid the real load
   The first attenuator bench loaded each output with two NMOS gates and 50 fF and read a 60 MHz
   pole. A G pin of gx_sqcell presents about 0.35 pF (sqcell input admittance at 1 MHz, ss_hot),
   mostly the main squarer's gate behind R, and with the core as load the pole is 6.7 MHz at tt and
   6.0 MHz at ss_hot. The bench now uses the core, and the row stays pending.

The source buffer's margin read from its step was too kind
   The first stability row for gx_ybuf took the phase margin from the overshoot of a 10 mV step,
   as if the loop had two poles, and read 65 degrees at tt. Opened at the sink's gate by Tian's
   method (ybuf_loop bench, tt), the loop showed 53 degrees and 9.8 dB: a shelf between 3 and 30
   MHz and the source node's pole near 100 MHz put unity gain at 55 MHz. The compensation cmim went
   from 11 to 16 um a side (about 0.4 pF), which gives 87 to 91 degrees and 15.3 to 16.7 dB over
   the four corners (ybuf_loop, schematic) and lowers the Y bandwidth at ss_hot from 8.8 to 6.8 MHz
   (bw, schematic). The overshoot estimate is gone; both rows now come from the opened loop.

The triode gate on a follower of G made the predistortion compress
   Driving MK's gate from an NMOS follower of G keeps its resistance from following X, but MK then
   sees Vsg = Vgs + (MG - G), so its conductance rises with the lift it is meant to produce. On the
   core bench at tt (0.3 V swing, schematic) the cell with this drive gave 0.30 % FS against 0.24 %
   with R shorted, while an ideal 50 kOhm resistor gave 0.14 %. A second follower from MG, sharing
   the sink, puts KG near the midpoint of G and MG, where the triode's channel is linear to first
   order. The same run then gave 0.08 % with the ideal drive.

The predistortion did not pay at ss_hot on a constant-gm bias
   With the source buffers on the constant-gm current the squarers idled at 0.62 V of overdrive at
   tt and about 0.75 V at ss_hot, and every strength of k made the core's error at ss_hot worse than
   R shorted (0.24 % against 0.17 % at 0.3 V of swing, core bench, schematic). The larger overdrive
   brings more mobility degradation than the replica's lift can follow. A second reference in
   gx_bias, a beta multiplier whose resistor is a triode NMOS with its gate at VREF, holds the
   follower's overdrive within 5 % over the four corners, and the predistortion then pays at every
   corner.

The squarers' smallest overdrive fell under 0.2 V at ss_hot
   The gain loop raises the core's swing as mobility falls, to about 0.4 V at ss_hot against 0.3 V
   at tt, while a constant-overdrive bias holds the idle overdrive. At 0.52 V of idle overdrive the
   smallest overdrive at the full-scale corners was 0.16 V at ss_hot (core bench, schematic). The
   triode of the second reference was widened from 1.3 to 1.9 um, so the squarers idle near 0.6 V,
   and the squarers were narrowed from 5.2 to 4.4 um to keep beta_eff. The smallest overdrive is
   now 0.24 V at ss_hot.

The best k moves with temperature
   On the core bench the error is smallest at about 0.83 times the design's k at ss_cold and above
   1.4 times at ss_hot, because the mobility degradation that the lift cancels grows with the
   overdrive and the swing. Making the level-shift followers work near weak inversion, so that MK's
   gate drive falls when hot, did not move the optimum and needed a 3.6 times wider MK. The design
   takes the k that is best at tt and ff_hot. Its error against R shorted at each corner is in the
   core bench's k sweep.

The core's X bandwidth was 2 MHz with offset-sized replica mirrors
   With 8/12 um PMOS mirrors, a 1.7/17 um replica pair and 1.6/16 um followers, the core alone
   reached about 2 MHz from X (core_drawn, schematic, tt). The replica's lift passes the P node, whose
   pole goes as the mirror's gm over its gate area. Mirrors of 2.4/3 um, a 1.2/12 um replica pair and
   0.6/6 um followers give 7.6 MHz at ss_hot on the same bench. A 1/4 um mirror was as fast but left
   MR in triode at ss_hot (3.6 % FS on the core bench).

The small mirror doubled the channel's offset
   The faster 3.6/2 um mirrors gave an output offset sigma of 17.9 mV (offset, 30 samples, tt,
   schematic). Runs with mismatch on one device group at a time gave 11.8 mV for the four mirrors
   and 10.2 mV for the four squarers. A mirror's current error moves its squarer's lift, so it acts
   like a threshold error on the squarer. That error falls as 1/L at a given current, while the P
   pole falls faster with W than with L. At 2.4/3 um the mirrors gave 8.3 mV for 0.25 MHz of
   bandwidth. Lowering k to 0.9 of its best at tt lowers the lift and gives 7.2 mV, and the wider
   triode also lifts the MG pole.

The level-shift sinks ran on a bias the benches did not use
   The sqcell, ybuf and ybuf_loop benches fed the cells from an ideal 8 uA source, while gx_bias's
   constant-overdrive outputs give 13.7 uA at tt. The benches now take the current from gx_bias. The
   source buffer's rows did not change much (72.6 degrees of margin at tt), but the gate current of
   the squaring cell at ss_cold rose from 8.5 to 16.3 nA (sqcell, schematic).

The wake after a reset in mid-wake took 3.04 us at ss_hot
   The burst bench (EN from goomix_ctrl's routed gates, schematic leaves with gx_core extracted, one
   CI run) resets the logic for 0.42 us in the middle of a wake and then lets the channel wake fully.
   That wake settles within 1 % in 3.04 us at ss_hot, against 2.27 us for a wake from a long disable
   (wake bench), and 1.72 to 2.18 us at the other corners. The cause is not run down yet. We expect
   the slow gain loop (attenuator notes, Still open), which a short disable leaves part-way between
   its parked and working levels, but no run has probed VTUNE in this wake. Not mended yet. The row
   burst_wakeup is pending, and ready still rises 0.96 us after the output has settled.
