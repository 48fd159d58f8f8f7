# goomix

goomix is a four-quadrant analog multiplier IP for IHP SG13G2, built as the active-power multiplier of a
power-management chip. It multiplies a differential voltage-sense signal X by a bidirectional current-sense
signal Y and gives Vout - VREF = K X Y with K = 1/V. Each input is +-1 V differential at 1.65 V common
mode, and the output swings +-1 V about the 1.65 V reference into 10 kOhm and 2 pF. It uses sg13_hv MOS
only, on 3.0 to 3.6 V from -40 to 125 C, and draws almost nothing when disabled, because the monitor runs
in bursts.

The channel is a quarter-square multiplier with square-law predistortion, after "A New Low Distortion
Analog Multiplier" (R. C. Tarcan and H. Kuntman, sections II to V). Each squaring transistor's gate is
raised by a replica square-law current through a triode-MOS resistor, so that the product error left by
mobility degradation cancels to first order.

## Block diagram

```
 en_req --> goomix_ctrl (1.2 V standard cells, 10 MHz) --> EN, and ready 40 clocks later
 EN (1.2 V) --> gx_lvlsh --> en, enb at VDD --> every block
                gx_bias: constant-gm reference --> 10 uA into the attenuators, gx_agc and gx_ota
                         constant-overdrive reference --> IBC1, IBC2 (about 14 uA) into gx_core
 VREF --------> gx_agc (replica attenuator, four gx_sqrep replica squarers, integrator) --> VTUNE

 XP, XN --> gx_atten --> X1, X2 ------------------------> squarer gates   \
                                                                           gx_core --> IOP, ION --> gx_out --> OUT
 YP, YN --> gx_atten --> Y1, Y2 --> 2 x gx_ybuf --------> squarer sources /   (drawn: 4 x gx_sqcell, 2 x gx_ybuf)

 gx_out: gx_isub (IOUT = ION - IOP) into the summing node of gx_ota, Rf = 50 kOhm (rppd) and
 Cf = 0.16 pF (cmim) from OUT, non-inverting input at VREF
```

| block | kind | function |
|---|---|---|
| gx_lvlsh | xschem leaf | 1.2 V enable to VDD level, no static current |
| gx_bias | xschem leaf | constant-gm reference with four 10 uA outputs, and a constant-overdrive reference (beta multiplier on a triode and a poly resistor) with two outputs for the core |
| gx_atten | xschem leaf, 2 | rppd input divider, NMOS pair with triode degeneration whose gate is buffered on the pair's source midpoint, load-supply common-mode feedback to 2.0 V |
| gx_agc | xschem leaf | gain tracking: replica attenuator and four gx_sqrep squarers hold K to a ratio of rppd values |
| gx_sqcell | xschem leaf, 4 | predistorted squaring cell: main squarer, replica pair, PMOS mirror, triode R with its gate on the midpoint of G and MG |
| gx_sqrep | xschem leaf, 4 | gx_sqcell's circuit at half W/L for gx_agc's replica: every device but the park switches at twice the length |
| gx_ybuf | xschem leaf, 2 | flipped voltage follower that drives two squarer sources one Vgs below Y |
| gx_isub | xschem leaf | flipped-voltage-follower pin mirrors with cascoded copies, IOUT = ION - IOP |
| gx_ota | xschem leaf | two-stage Miller op-amp with a class-AB output |
| gx_core | SPICE, drawn | four gx_sqcell and two gx_ybuf, laid out by `layout/gx_core.py` |
| gx_out | SPICE | gx_isub, gx_ota, Rf and Cf |
| goomix | SPICE | the channel |
| goomix_ctrl | SystemVerilog, routed | two-flop enable synchroniser and wake counter on the PDK's standard cells; its routed gates are typed out into `netlist/goomix_ctrl.spice` by `tools/gate_spice.py` |

The datasheet is `doc/datasheet.rst`: pins, operating conditions, the electrical characteristics
over the corners, the error budget, the enable timing with goomix_ctrl and what is not covered. The
error model is described in `doc/model.rst` and the enable logic in `doc/logic.rst`.

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/goomix.toml`, made by CI
(`.ci/run` on a fresh clone, commit 9eba0f3) at the four corners of the limits file (tt, ss_cold,
ss_hot, ff_hot), with 30 fixed-seed mismatch samples where a row asks for them. The leaf cells are
netlisted from xschem with estimated wire loads, and every bench that instantiates gx_core simulates it
extracted from its layout ("schematic, core extracted"). The sign-off tool itself prints such rows as
schematic, because the other blocks have no layout. The model row compares the error model, built
from block sweeps at each corner, with the channel. The logic rows come from Icarus and from the stock
OpenROAD flow, which times its own slow and fast corners. Rows marked "own" are our block rows, not
the specification's. The table is printed by `tools/results_table.py` from that run's
`build/signoff/goomix/spec/values.csv`.

| row | figure | limit | at tt | worst (where) | status | from |
|---|---|---|---|---|---|---|
| function_tt | func.gain | >= 0.9 and <= 1.1 1/V | 1.015 | 1.015 (tt) | met | schematic, core extracted |
| function | func.gain | >= 0.8 and <= 1.2 1/V | 1.015 | 1.038 (ss_cold) | met | schematic, core extracted |
| linearity | lin.err_pct | <= 1 % FS | 0.1765 | 0.441 (ss_hot) | met | schematic, core extracted |
| linearity_k0 | lin_k0.err_pct | printed only % FS | 0.3334 | 0.4719 (ss_hot) | stretch, gates nothing | schematic |
| thd | thd.thd_pct | <= 0.5 % | 0.1668 | 0.3226 (ss_hot) | met | schematic, core extracted |
| thd_typical | thd.thd_pct | <= 0.25 % | 0.1668 | 0.1668 (tt) | stretch, gates nothing | schematic, core extracted |
| bandwidth_x | bw.x_mhz | >= 5 MHz | 6.92 | 5.638 (ss_hot) | met | schematic, core extracted |
| bandwidth_y | bw.y_mhz | >= 5 MHz | 8.051 | 5.905 (ss_hot) | met | schematic, core extracted |
| wakeup | wake.settle_us | <= 3 us | 2.05 | 2.266 (ff_hot) | met | schematic, core extracted |
| offset | offset.vos_mv | >= -50 and <= 50 mV | -36.5, 38.18 | 38.18 (tt, 3sigma of 30 samples) | met | schematic, core extracted |
| supply_on | supply.idd_on_ma | <= 1.2 mA | 0.9393 | 0.9393 (tt) | met | schematic, core extracted |
| supply_off | supply.idd_off_ua | <= 2 uA |  | 0.06224 (ff_hot) | met | schematic, core extracted |
| noise_x | noise.x_nv | <= 200 nV/rtHz | 899.2 | 914.1 (ss_cold) | stretch, gates nothing | schematic, core extracted |
| model_linearity | model.lin_gap_pct | <= 0.2 % FS | 0.006507 | 0.02936 (ss_hot) | met | model against the channel, core extracted |
| stability_phase | loop.pm_deg | >= 60 deg | 66.62 | 61.63 (ff_hot) | met | schematic, core extracted |
| stability_gain | loop.gm_db | >= 10 dB | 16.2 | 14.9 (ss_cold) | met | schematic, core extracted |
| startup | bias_start.iref_ua | >= 2 uA | 5.049 | 3.874 (ss_cold) | met | schematic, core extracted |
| logic_bench | logic_sim.failures | <= 0  | 0 | 0 (tt) | met | RTL in Icarus |
| logic_reset | logic_sim.unknown_outputs | <= 0  | 0 | 0 (tt) | met | RTL in Icarus |
| logic_setup | logic_flow.setup_slack_ns | >= 0 ns | 78.9 | 78.9 (tt) | met | routed gates, stock flow |
| logic_hold | logic_flow.hold_slack_ns | >= 0 ns | 0.1215 | 0.1215 (tt) | met | routed gates, stock flow |
| logic_route | logic_flow.route_violations | <= 0  | 0 | 0 (tt) | met | routed gates, stock flow |
| gain_mismatch (own) | func.gain | >= 0.8 and <= 1.2  | 0.8782, 1.152 | 1.152 (tt, 3sigma of 30 samples) | met | schematic, core extracted |
| squarer_overdrive (own) | func.vov_min_v | >= 0.2 V | 0.2967 | 0.232 (ss_hot) | met | schematic, core extracted |
| level_shift_delay (own) | bias.lvl_delay_ns | <= 10 ns | 1.936 | 3.119 (ss_cold) | met | schematic |
| attenuator_linearity (own) | atten.lin_pct | <= 0.2 % FS | 0.1195 | 0.1814 (ff_hot) | met | schematic, core extracted |
| attenuator_tail (own) | atten.tail_mv | >= 50 mV | 403.5 | 355.1 (ss_cold) | met | schematic, core extracted |
| attenuator_pole (own) | atten.bw_mhz | >= 30 MHz | 11.24 | 10.02 (ss_hot) | pending | schematic, core extracted |
| attenuator_cm_stability (own) | atten.cm_pm_deg | >= 60 deg | 78.44 | 75.78 (ff_hot) | met | schematic, core extracted |
| gain_loop_stability (own) | agc_loop.pm_deg | >= 60 deg | 70.22 | 63.91 (ss_cold) | met | schematic |
| gain_loop_gain_margin (own) | agc_loop.gm_db | >= 10 dB | 17.6 | 13.15 (ss_cold) | met | schematic |
| gain_loop_settling (own) | agc.settle_us | <= 0.5 us | 1.914 | 2.46 (ss_cold) | pending | schematic |
| vtune_margin (own) | agc.vtune_margin_v | >= 0.1 V | 0.4079 | 0.2614 (ss_hot) | met | schematic |
| squarer_gate_current (own) | sqcell.ig_na | <= 10 nA | 4.163 | 9.116 (ss_cold) | met | schematic |
| triode_gate_tracking (own) | sqcell.r_track_pct | <= 6 % | 3.363 | 3.928 (ss_cold) | met | schematic |
| source_buffer_resistance (own) | ybuf.rout_ohm | <= 200 Ohm | 30.07 | 68.54 (ss_hot) | met | schematic |
| source_buffer_stability (own) | ybuf_loop.pm_deg | >= 60 deg | 68.98 | 66.04 (ff_hot) | met | schematic |
| source_buffer_gain_margin (own) | ybuf_loop.gm_db | >= 10 dB | 13.79 | 13 (ff_hot) | met | schematic |
| output_sink (own) | ota.sink_ua | >= 150 uA | 1.514e+04 | 9258 (ss_hot) | met | schematic |
| transimpedance_bandwidth (own) | ota.tz_mhz | >= 10 MHz | 12.96 | 10.45 (ss_hot) | met | schematic |
| disabled_vref_current (own) | supply.vref_off_na | <= 100 nA | 0.004038 | 12.74 (ff_hot) | met | schematic, core extracted |
| disabled_input_current (own) | supply.in_off_na | <= 100 nA | 0.0007312 | 1.006 (ff_hot) | met | schematic, core extracted |
| replica_cm_stability (own) | agc.cm_pm_deg | >= 60 deg | 71.8 | 69.72 (ff_hot) | met | schematic |
| level_shift_stability (own) | agc.shift_pm_deg | >= 60 deg | 65.66 | 64.8 (ff_hot) | met | schematic |
| attenuator_cm_shift (own) | atten.cm_shift_mv | <= 1 mV | 0.0005241 | 0.0008487 (ss_cold) | met | schematic, core extracted |
| gain_reference_tracking (own) | ktrack.dk_pct | <= 2 % | 0.6791 | 0.8289 (ss_cold) | met | schematic, core extracted |
| predistortion_benefit (own) | core.benefit_pct | >= 0 % FS | 0.3814 | 0.1859 (ss_cold) | met | schematic |
| saturation_margin (own) | func.sat_margin_v | >= 0.1 V | 0.228 | 0.1664 (ss_hot) | met | schematic, core extracted |
| output_linearity (own) | out.lin_pct | <= 0.1 % FS | 0.008272 | 0.03011 (ff_hot) | met | schematic |
| output_offset_share (own) | out.vos_mv | <= 5 mV | 4.253 | 4.253 (tt, sigma of 30 samples) | met | schematic |
| output_pin_headroom (own) | out.pin_v | >= 1.8 V |  | 1.857 (ff_hot vdd=3.0) | met | schematic |
| output_quiescent (own) | out.idd_ua | <= 350 uA | 288.9 | 288.9 (tt) | met | schematic |
| pin_follower_stability (own) | pin_loop.pm_deg | >= 60 deg | 65.57 | 63.05 (ss_cold) | met | schematic |
| pin_follower_gain_margin (own) | pin_loop.gm_db | >= 10 dB | 12.11 | 10.86 (ff_hot) | met | schematic |
| logic_gates (own) | logic_flow.gate_failures | <= 0  | 0 | 0 (tt) | met | routed gates, stock flow |
| burst_ready_margin (own) | burst.ready_margin_us | >= 0 us | 2.281 | 0.9601 (ss_hot) | met | schematic, core extracted |
| burst_wakeup (own) | burst.settle_max_us | <= 3 us | 1.719 | 3.04 (ss_hot) | pending | schematic, core extracted |
| burst_bias_start (own) | burst.iref_min_ua | >= 2 uA | 5.049 | 3.874 (ss_cold) | met | schematic, core extracted |

Every row of the specification is met except wake-up after a short disable: the wake that follows a
reset in mid-wake settles in 3.04 us at ss_hot (burst_wakeup, pending), while a wake from a long
disable settles in 2.27 us at worst (wakeup). ready still rises 0.96 us after that slow wake has
settled. The run ends `SIGNOFF OPEN` on three of our own rows, each in `signoff/pending`:
burst_wakeup, the attenuator's pole (10.0 MHz at ss_hot against our 30 MHz aim) and the gain loop's
settling (2.46 us at ss_cold against 0.5 us), the last two still missed after three recorded rounds
(`doc/failures_atten.rst`). The same run signs off the drawn core, `signoff run
signoff/gx_core.toml`, with `SIGNOFF PASS`.

The predistortion pays at every corner: the channel's linearity error is 0.18, 0.17, 0.44 and
0.30 % FS at tt, ss_cold, ss_hot and ff_hot, against 0.33, 0.30, 0.47 and 0.46 % FS with the triode
resistor shorted (lin_k0, each in % of its own full-scale swing). On the core alone the gain is larger
(core bench, `doc/core_ksweep.png`). The error model follows the transistors within 0.03 % FS at
every corner (`doc/model.rst`), and the error budget (`doc/error_budget.rst`) adds to 8.9 % FS at
worst, mostly offset and the gain's spread over the corners. The X bandwidth at ss_hot is 5.64 MHz
with the drawn core, below the 6.5 MHz we aimed for. The block currents and their budget are in
`doc/current_budget.rst`, each review case with its covering run in `doc/design_review.rst`, and
each block's design failures in `doc/`.

The crossing runs (`make crossings`, outside CI) and their misses are in `doc/crossings.rst`. CI took
29 minutes on 8 cores, most of it in the burst bench at ss_cold, whose run with the routed logic gates
needs a 0.5 ns step limit (`doc/failures_logic.rst`).

## Sign-off

The project needs the sign-off command `signoff` (version 1.6), which is installed on the design machines
and is the only judge of these figures. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
Today the run of `signoff/goomix.toml` ends `SIGNOFF OPEN`: every row that is missed stands in
`signoff/pending` with its reason, and CI prints that list. `signoff/goomix.limits.toml` is the
specification's locked limits file, copied unchanged; `signoff/goomix.toml` includes it and adds the
cells, the benches, the planted faults and our own block rows.

## Planted faults

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project; the
run must show the named check failing on the copy and passing without it.

| fault | slip | caught by |
|---|---|---|
| `array_tap_pitch` | the core's array taps spaced by the finger width in place of the length | `make rules` (LU.b), in `signoff/gx_core.toml` |
| `cf_exponent` | Cf's length typed with the wrong exponent, 1.6 pF in place of 0.16 pF | bandwidth_x (bw) |
| `squarer_source_copy` | squarer 22's source on s1 in place of s2 in gx_core | model_linearity (model) |
| `ready_not_gated` | goomix_ctrl's ready taken from the wake flag without gating by en | logic_bench (logic_sim) |

## Not covered

Only gx_core is drawn; the other blocks are schematics with estimated wire loads, and goomix_ctrl runs
in the channel as routed gates without wire loads. Noise is an estimate from .noise. Offset is judged
over mismatch at tt only and gain at tt and ff_hot. The input common mode and VREF are varied for K
only, and supply rejection, other loads, overload recovery and ESD are not characterised. The crossing
runs are outside CI. The rows still open are listed in `signoff/pending`, which CI prints.

## Building and testing

The flow needs xschem, ngspice 45, the `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT`
(`/opt/pdk`), Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (`/opt/orfs/flow`, platform ihp-sg13g2), KLayout, GNU make and Python 3.11 with numpy,
scipy, matplotlib and pytest. `make schematic_picture` also needs Xvfb and ImageMagick.

| command | what it does |
|---|---|
| `make netlists` | netlists the leaf schematics into `build/xschem/` |
| `make layout` | draws gx_core with the kit's PCells (`layout/gx_core.py`) into `build/layout/gx_core.gds`, and writes its LVS schematic without the estimated wire loads |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core (`layout/rules.py`) |
| `make picture` | renders the drawn core into `doc/gx_core_layout.png` |
| `make` | netlists, draws the core, then runs the channel benches at tt and prints their rows |
| `make test` | pytest on the measurement code, the model, the logic's report readers and the layout rules, `make rules`, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make logic` | takes goomix_ctrl through the stock OpenROAD flow into `build/logic/flow` and types its routed gates out into `build/logic/goomix_ctrl.spice` (about a minute on 2 cores); after an RTL or flow change, copy that file over `netlist/goomix_ctrl.spice`, which sign-off holds equal to it |
| `make ksweep` | runs the core and model benches at the four corners and plots the core's predistortion sweep beside the model's into `doc/core_ksweep.png` |
| `make budget` | writes the error budget `doc/error_budget.rst` from a whole sign-off run (`BUDGET_RUNS=build/signoff/goomix` by default) |
| `make datasheet` | after `make signoff`, draws the datasheet's curves from that run's folders, writes `doc/datasheet_table.rst` and the budget, and renders the layout and gx_sqcell's schematic |
| `make crossings` | runs each block's shortest bench at the four crossings of the supply, temperature and passive ranges (outside CI) and writes `doc/crossings_table.rst` |
| `bash .ci/run` | what CI runs: installs the Python packages, checks for the tools, builds from scratch (netlists, layout, the logic through the flow) and runs `make test` |
| `signoff sim signoff/goomix.toml BENCH --corner tt` | one bench at one corner while designing |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics, each drawn with wires in xschem and edited there; `make schematic_picture` renders gx_sqcell into `doc/gx_sqcell_schematic.png` |
| `netlist/` | hand-written SPICE levels (gx_core, gx_out, goomix) and `goomix_ctrl.spice`, the routed logic typed out by `tools/gate_spice.py` |
| `rtl/` | goomix_ctrl in SystemVerilog |
| `flow/` | goomix_ctrl's configuration and constraints for the stock OpenROAD flow |
| `layout/` | the drawn core's KLayout script, the LU.b and wide-metal rule script and the layout picture script |
| `model/` | the error model: the squarer law and its fit, the block curves, the channel prediction and the error budget |
| `crossings/` | the crossing corners for `make crossings` |
| `benches/` | ngspice decks, one per bench, with the fixtures `channel.inc` and `channel_open.inc`; the command benches `lin_k0.py` (predistortion shorted), `loop_cut.py` (a loop inside a cell opened at a gate for Tian's method), `core.py` (the core's k sweep), `model.py` (the model against the transistors), `logic_sim.py` (the Icarus testbench and reset test around goomix_ctrl) and `logic_flow.py` (the stock flow); `burst.sp` runs the channel with EN from goomix_ctrl's routed gates |
| `measure/` | measurement code the benches call: linearity fit, gain fit, THD, settling, loop margins, the burst's timing, the logic and flow report readers, and the netlist edits of the command benches |
| `tools/` | the netlist match, the schematic picture script, the gate netlist writer, the printers of the results, crossing and datasheet tables, the error budget, the k sweep and the datasheet curves |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code, the model, the netlist match, the gate netlist writer and the leaf schematics (each netlisted by xschem and matched device by device to its netlist from before the redraw, `tests/cases/*_before.spice`); inputs we wrote are in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves, the design review, the model and logic notes, each block's design failures, the current budget, the error budget, the crossing runs, the core's k sweep and the layout and schematic pictures |
