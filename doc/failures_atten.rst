Attenuator and gain loop: design failures
========================================

These are the failures we met while redesigning gx_atten and gx_agc for a 0.3 V/V attenuator. Each
entry gives the cause and the fix. Every figure is from a schematic simulation in ngspice. "Scratch
runs" were the attenuator bench's circuit with VTUNE forced from a source, run at one corner.

Loads that hang from VDD cannot be low
   The first cut fed its rppd loads from VDD and held the outputs at 2.0 V with PMOS current
   sources. The load drop is then VDD - 2.0 V, so a 10 kOhm load (for a higher output pole) would
   carry 160 uA at 3.6 V. The common-mode feedback now drives the loads' common node T through
   MTS, and the loop is Miller-compensated from CG to T because T and the outputs are both high
   impedance for common mode.

The pair compressed when the loads carried all of its current
   With 10 kOhm loads carrying the whole 50 uA of each side, the pair's current swung by 35 % of its
   bias at full scale and the attenuator's linearity error was 0.36 % FS at A = 0.31 (scratch runs,
   tt). A poly degeneration in place of the triode still gave 0.16 % FS, so the pair was the main
   cause. Half of each side's 60 uA now comes from a PMOS source (MIP, MIN), so the 16 kOhm loads drop
   only 0.5 V while the swing is a quarter of the bias. That gave 0.047 % FS at A = 0.30 (scratch
   runs, tt, 8/8 um triode).

A triode gate at a fixed voltage doubles the error
   With the triode's gate held at a fixed voltage, the error was 0.50 % FS at A = 0.27, against
   0.21 % FS with the gate referred to the midpoint of the pair's sources (scratch runs, tt). The
   sources' common level rises with the signal squared, and a gate that follows it partly undoes
   the pair's compression. The gate buffer (MD on the midpoint M of RMP and RMN, fed from VTUNE
   through MTC) keeps that, and it also makes K independent of the input common mode: ktrack at tt
   moves K by 0.05 % for vcm at 1.55 and 1.75 V (the first cut moved it 3.5 % per 10 mV).

A wide triode pinches off at the cold corner
   Mobility is high when cold, so the loop sets a low triode overdrive there, and the far end of
   an 8/8 um triode pinched off. The error was 0.94 % FS at A = 0.24 (scratch runs, ss_cold). A 4/8
   um triode gave 0.08 % FS at ss_cold but 0.19 % FS at A = 0.38 at ss_hot, where the overdrive is
   high. The triode is now 3/6 um. The attenuator bench with the loop gives 0.085 % FS at ss_cold,
   0.13 at tt, 0.16 at ss_hot and 0.208 at ff_hot, where the row (0.2 % FS) is missed.

The replica's midpoint resistors made the gain loop ring
   With 4 x 100 kOhm midpoint resistors in the quarter-scale replica, the replica triode's gate had a
   pole near 7 MHz, mostly from the resistors' own capacitance, and the gain loop had 29 degrees of
   phase margin at 2.4 MHz (agc_loop, tt). The midpoint resistors were halved and the triode
   shortened to 3/6 um, which gives 60.5 degrees at 1.52 MHz at tt but 53.0 degrees at ss_cold, where
   the crossover rises to 1.88 MHz. Not fixed yet.

The replica ran beyond full scale
   The replica's gate step was 0.5 V, 1.43 times the main pair's full-scale step. Its triode then
   worked near pinch-off, and the main-to-replica gain ratio came out at 2.4 instead of the 1.35 set
   by the load resistors. The string now gives 0.35 V, the main's full-scale step.

The replica's common-mode loop had 49 degrees
   With the load-supply feedback copied from the main at a quarter scale, a 0.2 pF Miller capacitor
   and 20 kOhm gave 49 degrees (agc, tt). 0.4 pF and 40 kOhm give 74 degrees at tt and at least 68.5
   at the four corners.

Still open
   The gain loop settles in 0.87 us at tt and 1.35 us at ss_hot (agc, VTUNE and the replica's output
   within 1 %), against 0.5 us. VTUNE starts from VREF, the replica's outputs start from VSS, and
   the loop's crossover (0.74 to 1.9 MHz over the corners) is held down by the replica's output and
   gate poles. K VREF moves by 2.9 % for VREF at 1.60 and 1.70 V (ktrack, tt), which means K hardly
   follows 1/VREF. We suspect that the replica's plain NMOS squarers are far from square law at the
   0.2 V replica swing, which the replica gx_sqcell copies will replace. This has not been checked.
