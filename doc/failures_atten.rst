Attenuator and gain loop: design failures
=========================================

These are the failures we met while redesigning gx_atten and gx_agc. Each entry gives the cause and
the fix. Every figure is from an ngspice simulation of the schematic leaves, named by its bench and
corner. The block benches (atten, agc, agc_loop) load the attenuators with the schematic core, and
the channel benches (func, ktrack, wake, bw, supply) reach gx_core extracted from its layout, as
noted where the later entries quote them. "Scratch runs" were a bench's deck run by hand with one
device or value changed.

Loads that hang from VDD cannot be low
   The first cut fed its rppd loads from VDD and held the outputs at 2.0 V with PMOS current
   sources. The load drop is then VDD - 2.0 V, so a 10 kOhm load (for a higher output pole) would
   carry 160 uA at 3.6 V. The common-mode feedback now drives the loads' common node T through
   MTS, and the loop is Miller-compensated from CG to T because T and the outputs are both high
   impedance for common mode.

The pair compressed when the loads carried all of its current
   With 10 kOhm loads carrying the whole 50 uA of each side, the pair's current swung by 35 % of its
   bias at full scale and the attenuator's linearity error was 0.36 % FS at A = 0.31 (scratch runs,
   tt). Half of each side's 60 uA now comes from a PMOS source (MIP, MIN), so the 16 kOhm loads drop
   only 0.5 V while the swing is a quarter of the bias.

A triode gate at a fixed voltage doubles the error
   With the triode's gate held at a fixed voltage, the error was 0.50 % FS at A = 0.27, against
   0.21 % FS with the gate referred to the midpoint of the pair's sources (scratch runs, tt). The
   gate buffer (MD on the midpoint M of RMP and RMN, fed from VTUNE through MTC) keeps that.

A wide triode pinches off at the cold corner
   Mobility is high when cold, so the loop sets a low triode overdrive there, and the far end of
   an 8/8 um triode pinched off (0.94 % FS at A = 0.24, scratch runs, ss_cold). The triode is 3/6 um.

Plain replica squarers do not see the predistortion
   With plain NMOS squarers in gx_agc, about a third of K rested on the squaring cells' k, which the
   loop did not see. The replica quad is now four gx_sqrep cells, which are gx_sqcell with every W/L
   halved (k = beta_r R / 2 is kept), tied as the core ties its cells. Four full gx_sqcell copies
   took gx_agc to 169 uA (agc, tt), beyond the current budget.

The replica's follower ran on the wrong bias
   The replica's level shift copied gx_ybuf on the constant-gm bias, while gx_ybuf runs from gx_bias's
   constant-overdrive outputs. The replica squarers then idled 140 mV below the core's at ss_cold and
   37 mV above at ff_hot, and K ran from 0.88 to 1.19 over the corners (func). gx_agc now holds a
   copy of the constant-overdrive reference (MOC to MOT, at twice the length and half the current)
   for its followers and the cells' NB bias. K then ran from 0.944 (ff_hot) to 1.058 (ss_cold) (func).

The replica ran at a smaller swing than the core
   Its sense string loaded the replica outputs, so the replica gave 0.69 of the core's full-scale
   swing, and the cells' response, which grows faster than the square law at these swings, moved K
   by up to 25 % between corners (scratch runs on the func decks). The replica's gates now sit on a
   divider from VREF (0.212 VREF of step, common mode 0.175 V below the main's, which the buffered
   triode ignores), and the outputs carry the main's load at a quarter scale (800 kOhm sense and a
   1.88 MOhm return, as RCP, RCN and RD times four).

Narrow replica triode
   At a quarter of 3 um the replica's triode conducted 7.7 % less than a quarter of the main's
   (scratch runs, tt). The main's triode, buffer diode and buffer source now have four fingers of the
   replica's finger width. K now runs from 0.979 (ff_hot) to 1.010 (ss_cold) with K = 0.997 at tt (func).

Resistor strings without speed-up capacitors
   The 0.8 to 2.2 MOhm divider resistors put their own substrate capacitance into the replica's
   common-mode loop (36 deg, agc, tt) and the loop rang with the gain loop. Every divider resistor
   now has a cmim across it with the same time constant (48 ns), and RZ is 160 kOhm: 61 to 67 deg
   over the corners (agc).

The gain loop lost its operating point
   ngspice often missed the loop's operating point and fell back to a transient one with the
   replica stalled, so the ac analyses of agc and agc_loop read a dead loop. The two decks set a
   starting guess for VTUNE and a 1 TOhm shunt on every node (rshunt). 0.3 um devices in the replica
   cells did the same, which is one reason gx_sqrep scales by length.

Buffer current taken from the tails
   The triode's buffer current flows into the pair's sources and at ff_hot took 14.5 uA of each
   60 uA tail, so the pair compressed and the attenuator reached 0.28 % FS (atten, ff_hot). Replacing
   the triode, loads, divider and sources by ideal parts left 0.23 % FS, and a wider pair did not
   help (scratch runs, ff_hot), so the pair current was the cause. The buffer diode MD is now weak
   (3/8 um in four fingers), so the triode's gate needs less current through RM: 0.172 % FS (atten,
   ff_hot).

Gain loop too fast at the cold corner
   With the weak buffer diode, the loop's crossover ran from 0.4 MHz at ss_hot to 3.5 MHz at ss_cold
   (35 deg, agc_loop). A longer MTC put 1 pF of gate on VTUNE and cost more phase, so MTC keeps 4 um
   and gets a 15 kOhm source resistor (RTS) that halves its transconductance, and VTUNE carries an
   8 pF integrator with a 13.2 kOhm zero: 63.5 deg at ss_cold and at least 70 deg elsewhere.

Replica mismatch
   K varied by 11 % per sigma (func, tt, 30 samples) with half-width replica cells and a
   quarter-scale replica attenuator. Mismatch applied to one group at a time (8 samples each)
   showed the replica attenuator's tails and pair and the replica cells first. The replica's pair,
   tails and PMOS sources now run at four times the quarter area (same W/L and finger width), and
   gx_sqrep scales by length. That gives 7.1 % per sigma at tt and 5.3 % at ff_hot, so
   gain_mismatch is met at ff_hot and missed at tt (0.778 against 0.8).

Replica tails
   To rank single devices, we stepped each gx_agc and replica-cell device's gate by 5 mV, one at a
   time, on the operating point of the agc deck at tt, and scaled each VTUNE step by the kit's Vt
   sigma for that device and by the VTUNE step that a 1 % change of the reference current gives
   (scratch runs). Vt mismatch in gx_agc then makes 4.5 % of K per sigma, and the replica's two
   tails carry two thirds of it, 2.6 % each. A tail mismatch flows through the triode and shifts
   the replica's output at its one working point, while the main attenuators are judged by slope
   and do not see it. The reference amplifier's mirror load came next (0.9 % each at 2/2 um). The
   replica tails now run at four times the quarter width and length (216/8 um, twelve fingers) and
   the mirror load at 4/4 um. gain_mismatch is then 0.882 to 1.147 at tt and 0.886 to 1.088 at ff_hot (func,
   30 samples, extracted core). K rose by about 2 % with this change (func: 1.015 at tt, 1.038 at
   ss_cold, 0.994 at ss_hot and 0.984 at ff_hot, extracted core).

Disabled nodes left floating
   The pair's sources, the buffer sources, the level shift's sink gates and sources, and the
   reference and replica amplifier tails floated when disabled (operating point with EN low,
   agc, ff_hot). Each now has a switch. The replica amplifier's tail parks at VDD, because its
   reference input sits at VREF and a tail at VSS would draw current.

Main outputs referred to the input common mode
   The main attenuators' common-mode feedback compared its sense node with MC, the midpoint of the
   input divider's switch, so their outputs sat at 1.21 times the input common mode and the whole core
   moved 121 mV for each 100 mV of it. The replica sits at VREF / 0.825, so the loop never saw the
   core's beta move with its common mode, and K moved by 3.2 % at tt and 4.35 % at ss_cold (ktrack,
   extracted core). gx_atten now has a VREF pin, and MC2 takes its gate from it, as MRC2 does in the
   replica. Its amplifier tail parks at VDD when disabled, because a tail at VSS would draw current
   through MC2. ktrack is then 0.66 % at tt, 0.83 % at ss_cold, 0.65 % at ss_hot and 0.37 % at ff_hot
   (ktrack, extracted core).

The buffer source ran out of room at ss_hot
   VTUNE's margin at ss_hot fell to 0.076 V against 0.1 V (agc), set by the gate buffers' current
   sources MTC in the main attenuators, because the triode needs a high gate there. A wider MTC, a
   smaller RTS or a weaker buffer diode each gave the room back but raised the gain loop's gain, so
   its margin at ss_cold fell to 49 to 57 degrees (agc_loop). A larger integrator restored the
   margin but made the wake-up 4.4 us at ss_hot (wake). The triode is now 3.6 um wide, so its gate
   sits lower, and RTS is 25 kOhm. VTUNE keeps 0.26 V at ss_hot, the loop keeps 63.9 degrees at
   ss_cold and the wake-up takes 2.3 us at ss_hot (agc, agc_loop, wake; channel with the extracted
   core).

Still open
   The gain loop settles in 1.8 us at tt, 2.6 us at ss_cold, 2.4 us at ss_hot and 2.1 us at ff_hot
   (agc), against 0.5 us. At enable the replica's output starts from zero, so the reference current
   pulls VTUNE down by about 0.8 V before the replica answers, and the loop then slews back with a
   small error current into 8 pF. Three rounds aimed at it are recorded. The first channel parked
   VTUNE at its typical value (1.52 us at ss_hot). The triode-gate buffers took the triode gates off
   VTUNE and VTUNE was parked at VDD (1.35 us at ss_hot, before the replica squarers carried the
   predistortion). With gx_sqrep in the replica and the larger replica tails it is 2.4 us at ss_hot.
   The loop's crossover at ss_hot is 0.29 MHz (agc_loop), and raising it costs the margin at ss_cold,
   where the crossover is four times higher.

   The attenuator pole is 11.2 MHz at tt, 10.6 MHz at ss_cold, 10.0 MHz at ss_hot and 12.6 MHz at
   ff_hot (atten) against 30 MHz. The first channel had 6.0 MHz at ss_hot with 32 kOhm loads, 16 kOhm
   loads with half the pair current from sources gave 11.9 MHz, and the wider triode of this round
   gives 10.0 MHz. A lower load for the same gain raises the pair's swing and the ff_hot linearity
   error, and the current budget has no room for more pair current.
