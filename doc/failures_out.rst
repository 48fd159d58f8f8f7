Output stage design failures
============================

gx_out is gx_isub, gx_ota, Rf and Cf. Each pin of gx_isub feeds an rppd-degenerated PMOS mirror
whose input sits on a flipped voltage follower. The follower (MCP or MCN, a common-gate PMOS with a
sink on the mirror's gate node) holds the pin near u, about 1.2 V under VDD, so the pin no longer
sits one Vsg under the mirror's source and the degeneration can take 0.8 V at 100 uA. A copy of the
same size drives the summing node (ION) or a self-biased cascode NMOS mirror that turns the IOP copy
round (IOP). Both copies sit under cascodes on vc, which is the follower's bias, so their drains sit
near the pins' level. u comes from a string of R7, a replica of the follower and the sinks'
reference, so it follows VDD by a ratio of rppd values. The follower's sink current flows through
both copies and cancels in IOUT. gx_ota is a two-stage Miller op-amp whose output is class AB, held
by a floating PMOS/NMOS pair between the driver gates (A, B) and a translinear reference for the
quiescent current.

When EN is low every internal node of both leaves is parked: the pins, the mirrors' gates, the
copies' drains and vc at VDD, the sinks' bias, the NMOS mirror and its cascode sources at VSS, and in
gx_ota the tail, the load mirror and the reference stacks as well. The summing node and OUT are not
driven.

Every figure below is from the schematic, in ngspice with the PDK's models. The out and ota benches
drive each pin through two devices sized as gx_sqcell's main squarer (their gates servoed to the pin
current, their own mismatch off) and load OUT with 10 kOhm and 2 pF to the bench reference.

Results
-------

Final figures of gx_out's own rows, schematic.

============================  ========  ========  ========  ========  ==========================
row (bench)                   tt        ss_hot    ss_cold   ff_hot    limit
============================  ========  ========  ========  ========  ==========================
output_offset_share (out)     4.25                                    5 mV sigma, 30 samples, tt
output_linearity (out)        0.011     0.016     0.007     0.033     0.1 % FS
output_pin_headroom (out)               1.959               1.857     1.8 V, 3.0 V, 100 uA
output_quiescent (out)        324.5                                   350 uA
transimpedance_bandwidth      13.1      10.6      10.9      14.4      10 MHz
output_sink (ota)             15136     9258      15294     13178     150 uA
pin_follower_stability        65.3      64.8      62.6      74.9      60 deg
pin_follower_gain_margin      12.0      13.6      13.4      10.7      10 dB
============================  ========  ========  ========  ========  ==========================

The pin mirrors' offset was bound by headroom
   With a diode-connected pin mirror the pin is one Vsg under the mirror's source, and the pin
   must stay above 1.8 V at 100 uA and 3.0 V. That left 4.2 kOhm of degeneration (0.19 V at idle),
   and 30 samples of the out bench at tt gave a sigma of 7.7 mV. The same samples with mismatch on
   the four PMOS mirror devices alone gave 5.6 mV. A level-shifting NMOS source follower does not fit, because its Vgs with body
   effect (0.84 to 0.94 V) is larger than the PMOS Vsg. The flipped voltage follower holds the pin
   at u instead, and R1 to R4 are now 8 kOhm.

Length spread dominated the PMOS mirrors
   The kit spreads L by 3 nm whatever the area, and at L = 1 um that moved the current more than
   the threshold spread did. The mirrors are at L = 2 um now. With the follower, R1 to R4 at 8 kOhm
   and wider resistors, the out bench at tt gives an offset sigma of 4.25 mV (30 samples).

Small bias devices in gx_ota unbalanced the first stage
   The 10 uA that M9 puts into A must equal the 10 uA that M10 takes out of B, and the small
   devices behind them (M1, M3, M4, M9, M10 at 8 to 16 um2) gave 1.2 mV of gx_ota's 2.0 mV offset
   sigma (out, tt, 30 samples with mismatch on gx_ota's devices only). They are four times larger
   at L = 4 um, and the input pair is 80 um2, which gives 1.35 mV in the same run.

The pin follower's loop had too little phase margin
   The loop through MCP, the mirror's gate and M1 closes at 17 to 22 MHz, and its second pole is
   the pin itself. At 4 uA in the follower the phase margin was 56 to 58 degrees (pin_loop, tt,
   ss_hot and ss_cold). 7 uA, MCP at L = 0.5 um and a narrower M1 give 62.6 degrees or more. M1 is 160 um
   wide because its Cgd feeds the gate straight to the pin, which held the gain margin under 10 dB
   at ff_hot with 240 um. A capacitor across MCP raised the phase margin further, but the loop gain's
   phase then never crossed -180 degrees below 5 GHz, so the gain margin could not be measured.

A fixed vc put M1 in triode at ss_cold
   With vc one NMOS Vgs and an IR drop above VSS, the pin carried the temperature coefficient of
   two thresholds and stood at 2.36 V at ss_cold, 3.0 V, which took M1 to the edge of triode at
   full scale. The out bench's linearity was 0.94 % FS there. u is now VDD less the drop on R7, set against RB,
   with a replica of MCP between u and vc, and the linearity at ss_cold is 0.007 % FS.

Narrow sink resistors added to the offset
   The sink current reaches IOUT through both copies, so the sinks' mismatch appears whole. By the
   kit's mismatch model a pair of 60 kOhm rppd resistors 0.5 um wide differs by 0.3 % (one sigma),
   which we estimate at 0.8 mV of output offset sigma at 7 uA. At 1 um wide it is about 0.4 mV.

The disabled gx_out had floating nodes
   The tail, the load mirror and the reference stacks of gx_ota and the copies' drains and cascode
   sources of gx_isub floated with EN low, and the out bench's transient at ss_cold failed to find an
   operating point. Every one of them is parked now. The out bench runs at all four corners, and the
   wake bench at tt and ss_cold starts without gmin or source stepping failing.

The bench's 300 kOhm pins were not the core
   The pins used to be driven by ideal sources with 300 kOhm and 60 fF. Two squarer drains at L =
   6 um give about 4 MOhm and 0.1 pF (offset, tt). In an early version of the follower the 300 kOhm
   estimate alone made 0.085 % FS of nonlinearity at ss_hot (out), most of the 0.1 % allowed. The
   benches drive the pins through squarer-sized devices now.

The follower cost channel bandwidth at the core's current
   At ss_hot the core's pins idle near 30 uA, not 45. There the follower with 400 um mirror devices
   made the ION path 16 MHz against 30 MHz before (gx_isub alone, AC at ss_hot), and bw.x fell
   from 5.33 to 5.02 MHz (bw, ss_hot). Narrower mirror devices (160 um) and Cf at 0.16 pF bring it to 5.38 MHz. The loop
   bench's fixture writes gx_out's parts out and carries Cf of its own (0.2 pF), so we checked the
   loop margins once with a copy of that deck at 0.16 pF: 62.3 degrees at ff_hot is the worst
   (loop, ff_hot).

The cascode bias rose with the pin current
   The first vc came from 1/20 copies of both pins into an NMOS diode and 120 kOhm. At 100 uA per pin
   vc rose to 2.1 to 2.3 V and pushed the PMOS copies into triode (offset 19 mV at 100 uA, ss_hot).
   A stack of two NMOS diodes moved 0.5 V over the corners with VT and left the ION cascode in triode
   at ff_hot (7 mV of systematic offset). A 600 kOhm divider at 0.47 VDD replaced it, and the
   follower's replica string replaced that in turn.

The NMOS mirror's lower devices sat in triode
   With 3 kOhm between the self-biased cascode's gates the input device had 0.14 V of Vds against
   0.17 V of Vdsat. Once the cascodes were narrowed for a lighter A node, 3.5 kOhm left 0.11 V at
   ff_hot and 5.7 mV of systematic offset (out, ff_hot, 3.0 V). R9 is 5.5 kOhm, and M9 now has
   0.19 to 0.23 V over the four corners.

The class-AB stage peaked near 90 MHz at OUT = 0.65 V
   With the Miller capacitor on A alone, the floating pair and the sink's gate B formed a resonance,
   and the loop gain rose back above unity (gain margin -8 dB at ss_cold, ota bench). A second
   compensation branch from B (0.3 pF with 12 kOhm) damps it: 16 to 18 dB of gain margin.

The transimpedance loop had too little phase margin at the fast corners
   The loop bench opens the whole channel's loop at OUT, with the core extracted from its layout.
   With C2 at 0.3 pF and R2 at 12 kOhm its phase margin was 62.4 degrees at ff_hot, 61.2 at the
   ff_hot_3v0 crossing and 61.9 at ss_cold_bcs, always worst at OUT = 0.65 V, where the sink
   carries the load and the PMOS driver is light. At ss_cold and ss_hot it was 71 to 72 degrees.
   Cf sets the transimpedance pole, so we left it alone and worked on gx_ota's compensation.
   Every change that bought phase margin also cost X bandwidth at ss_hot, because the flatter
   transimpedance response no longer makes up for the roll-off of the front of the channel. A
   16 kOhm R1 gave 66.5 degrees at the worst corner but took bw.x at ss_hot from 4.82 to 4.72 MHz,
   and a smaller input pair lightened the summing node and did the same. More capacitance on B with
   less resistance in series was the cheapest trade, so C2 is 0.5 pF and R2 is 10 kOhm now. The
   gain margin rose by about 1 dB at every corner.

   ==========================  ======  =======  ======  ======  ==========  ===========
   figure (bench, extracted)   tt      ss_cold  ss_hot  ff_hot  ff_hot_3v0  ss_cold_bcs
   ==========================  ======  =======  ======  ======  ==========  ===========
   loop.pm_deg, before         67.4    71.4     72.0    62.4    61.2        61.9
   loop.pm_deg, after          69.6    72.9     74.1    65.1    63.8        64.2
   loop.gm_db, after           19.2    18.1     19.7    20.1    20.6        18.9
   loop.ugf_mhz, after         17.0    14.7     14.1    19.3    18.8        19.9
   ==========================  ======  =======  ======  ======  ==========  ===========

   The X bandwidth at ss_hot (bw) went from 4.82 to 4.80 MHz with the extracted core and from 5.33
   to 5.29 MHz with the core's schematic. Note that the extracted figure is under the
   specification's 5 MHz before and after this change. The transimpedance bandwidth in the table
   above (ota, schematic) fell by 0.6 to 1.2 MHz and keeps 0.56 MHz over its limit at ss_hot.

The class-AB quiescent current pushed the channel over its supply limit at ff_hot
   The channel drew 1.251 mA at ff_hot (supply, extracted core) against the specification's 1.2 mA.
   gx_ota's share went from 193 uA at tt to 292 uA at ff_hot (blocks). Its bias input from gx_bias
   is 10.1 uA at tt and 14.5 uA at ff_hot in the channel, so most of that rise is the bias itself,
   and the output pair's current follows it at 24 times the reference stacks' 5 uA. The ratio also
   drifts by about 9 % at ff_hot because the output devices see 2 V of Vds and the diodes 0.6 V.

   A smaller ratio on both sides costs phase margin at OUT = 0.65 V, where the sink carries the
   load and the PMOS driver runs light. M14 and M19 at 1/13 of the output devices gave 1.177 mA but
   56.6 degrees (loop, ff_hot). The PMOS side alone sets that margin, so we left M14 at 1/24 and
   widened M19 to 8 um, which makes the NMOS loop ask for 1/6 of M18 and pulls the quiescent current
   down to about 85 uA at tt. R1 went from 12 to 14 kOhm to win back the margin. It costs 0.02 MHz
   of X bandwidth at ss_hot (bw, 5.75 to 5.73 MHz).

   ==========================  ======  =======  ======  ======  ==========  ===========
   figure (bench, extracted)   tt      ss_cold  ss_hot  ff_hot  ff_hot_3v0  ss_cold_bcs
   ==========================  ======  =======  ======  ======  ==========  ===========
   supply.idd_on_ma            0.938   0.783    0.873   1.184
   blocks.idd_ota_ua           157                      225
   loop.pm_deg                 67.1    71.8     70.8    62.0    60.4        62.7
   loop.gm_db                  16.5    15.2     17.4    17.9    18.6        16.5
   ==========================  ======  =======  ======  ======  ==========  ===========

   Note that 1.184 mA meets the specification but is not the 1.15 mA we wanted as a margin. With
   R1 at 14 kOhm, M14 at 1/20 and M19 at 1/4 gave 1.159 mA and 59.9 degrees (loop, ff_hot). Going
   further needs more phase margin at OUT = 0.65 V than the compensation gives without costing X
   bandwidth at ss_hot.
