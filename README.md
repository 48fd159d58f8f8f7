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
| gx_sqrep | xschem leaf, 4 | gx_sqcell at half W/L for gx_agc's replica, typed out from gx_sqcell by `tools/schematic/gx_sqrep.py` |
| gx_ybuf | xschem leaf, 2 | flipped voltage follower that drives two squarer sources one Vgs below Y |
| gx_isub | xschem leaf | flipped-voltage-follower pin mirrors with cascoded copies, IOUT = ION - IOP |
| gx_ota | xschem leaf | two-stage Miller op-amp with a class-AB output |
| gx_core | SPICE, drawn | four gx_sqcell and two gx_ybuf, laid out by `layout/gx_core.py` |
| gx_out | SPICE | gx_isub, gx_ota, Rf and Cf |
| goomix | SPICE | the channel |

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/goomix.toml`, of the commit that
carries this table, at the four corners of the limits file (tt, ss_cold, ss_hot, ff_hot) and with 30
fixed-seed mismatch samples where a row asks for them. All are schematic figures: the leaf cells are
netlisted from xschem and the levels above carry estimated wire loads. The core is not drawn yet, so rows
that the specification judges on extracted transistors are held to the schematic until then. Rows marked
"own" are our block rows, not the specification's. The table is printed by `tools/results_table.py` from
that run's `build/signoff/goomix/spec/values.csv`.

| row | figure | limit | at tt | worst (where) | status | from |
|---|---|---|---|---|---|---|
| function_tt | func.gain | >= 0.9 and <= 1.1 1/V | 0.9998 | 0.9998 (tt) | met | schematic |
| function | func.gain | >= 0.8 and <= 1.2 1/V | 0.9998 | 1.141 (ff_hot) | met | schematic |
| linearity | lin.err_pct | <= 1 % FS | 0.4471 | 0.7726 (ss_hot) | met | schematic |
| linearity_k0 | lin_k0.err_pct | printed only % FS | 0.2001 | 0.2273 (ss_hot) | stretch, gates nothing | schematic |
| thd | thd.thd_pct | <= 0.5 % | 0.1416 | 0.3193 (ss_hot) | met | schematic |
| thd_typical | thd.thd_pct | <= 0.25 % | 0.1416 | 0.1416 (tt) | stretch, gates nothing | schematic |
| bandwidth_x | bw.x_mhz | >= 5 MHz | 6.089 | 5.234 (ss_hot) | met | schematic |
| bandwidth_y | bw.y_mhz | >= 5 MHz | 9.553 | 6.831 (ss_hot) | met | schematic |
| wakeup | wake.settle_us | <= 3 us | 1.244 | 2.137 (ss_hot) | met | schematic |
| offset | offset.vos_mv | >= -50 and <= 50 mV | -68.05, 53.41 | -68.05 (tt, 3sigma of 30 samples) | pending | schematic |
| supply_on | supply.idd_on_ma | <= 1.2 mA | 1.143 | 1.143 (tt) | met | schematic |
| supply_off | supply.idd_off_ua | <= 2 uA |  | 0.03657 (ff_hot) | met | schematic |
| noise_x | noise.x_nv | <= 200 nV/rtHz | 2484 | 3116 (ss_hot) | stretch, gates nothing | schematic |
| model_linearity | model.lin_gap_pct | <= 0.2 | | | pending, not built | |
| stability_phase | loop.pm_deg | >= 60 deg | 67.09 | 62.73 (ff_hot) | met | schematic |
| stability_gain | loop.gm_db | >= 10 dB | 20.92 | 20.2 (ss_cold) | met | schematic |
| startup | bias_start.iref_ua | >= 2 uA | 10.08 | 7.739 (ss_cold) | met | schematic |
| logic_bench | logic_sim.failures | <= 0 | | | pending, not built | |
| logic_reset | logic_sim.unknown_outputs | <= 0 | | | pending, not built | |
| logic_setup | logic_flow.setup_slack_ns | >= 0 | | | pending, not built | |
| logic_hold | logic_flow.hold_slack_ns | >= 0 | | | pending, not built | |
| logic_route | logic_flow.route_violations | <= 0 | | | pending, not built | |
| gain_mismatch (own) | func.gain | >= 0.8 and <= 1.2  | 0.8707, 1.148 | 1.148 (tt, 3sigma of 30 samples) | met | schematic |
| squarer_overdrive (own) | func.vov_min_v | >= 0.2 V | 0.3044 | 0.2437 (ss_cold) | met | schematic |
| level_shift_delay (own) | bias.lvl_delay_ns | <= 10 ns | 1.891 | 3.051 (ss_cold) | met | schematic |
| attenuator_linearity (own) | atten.lin_pct | <= 0.2 % FS | 0.03992 | 0.1424 (ss_cold) | met | schematic |
| attenuator_tail (own) | atten.tail_mv | >= 50 mV | 251.6 | 188 (ss_hot) | met | schematic |
| attenuator_pole (own) | atten.bw_mhz | >= 30 MHz | 6.695 | 5.966 (ss_hot) | pending | schematic |
| attenuator_cm_stability (own) | atten.cm_pm_deg | >= 60 deg | 65.93 | 61.24 (ss_cold) | met | schematic |
| gain_loop_stability (own) | agc_loop.pm_deg | >= 60 deg | 82.23 | 78.34 (ss_cold) | met | schematic |
| gain_loop_gain_margin (own) | agc_loop.gm_db | >= 10 dB | 27.58 | 24.81 (ss_cold) | met | schematic |
| gain_loop_settling (own) | agc.settle_us | <= 0.5 us | 0.4884 | 1.515 (ss_hot) | pending | schematic |
| vtune_margin (own) | agc.vtune_margin_v | >= 0.1 V | 0.2705 | 0.1272 (ss_cold) | met | schematic |
| squarer_gate_current (own) | sqcell.ig_na | <= 10 nA | 5.515 | 16.86 (ss_cold) | pending | schematic |
| source_buffer_resistance (own) | ybuf.rout_ohm | <= 200 Ohm | 24.28 | 36.47 (ss_hot) | met | schematic |
| source_buffer_stability (own) | ybuf_loop.pm_deg | >= 60 deg | 88.38 | 87.12 (ff_hot) | met | schematic |
| source_buffer_gain_margin (own) | ybuf_loop.gm_db | >= 10 dB | 15.94 | 15.3 (ff_hot) | met | schematic |
| output_sink (own) | ota.sink_ua | >= 150 uA | 277.7 | 156.6 (ss_cold) | met | schematic |
| transimpedance_bandwidth (own) | ota.tz_mhz | >= 10 MHz | 14.49 | 11.36 (ss_hot) | met | schematic |
| disabled_vref_current (own) | supply.vref_off_na | <= 100 nA | 0.0742 | 6.674 (ff_hot) | met | schematic |
| disabled_input_current (own) | supply.in_off_na | <= 100 nA | 0.00429 | 0.09173 (ff_hot) | met | schematic |
| replica_cm_stability (own) | agc.cm_pm_deg | >= 60 deg | 82.03 | 79.8 (ss_cold) | met | schematic |
| level_shift_stability (own) | agc.shift_pm_deg | >= 60 deg | 64.82 | 62.19 (ff_hot) | met | schematic |

The predistortion does not pay at the typical corner yet. With the triode resistor shorted (lin_k0) the
channel's linearity error is 0.20 % FS at tt against 0.45 % FS with it. Part of that is the gain: with R
shorted K falls to about 0.63 (the slope of the lin_k0 sweeps), so the output swings less. On the core alone, the triode's gate at VSS was
seen to make its resistance follow the X level, which undoes most of the correction; the runs are in
`doc/design_failures.rst`. The block currents at tt
come from the `blocks` bench: gx_bias 81.5 uA (60 uA of it delivered), gx_agc 97 uA, each gx_atten 134.5 uA,
gx_core 76 uA besides the squarer currents, gx_isub 309 uA (the squarers' 160 uA included) and gx_ota 310 uA.

The wake bench starts from the disabled channel, whose operating point at ss_cold was found in the last
CI run only by ngspice's transient fallback (gmin and source stepping both failed there; at tt and ff_hot
gmin stepping converged; the run log of ss_hot shows no stepping). Disabled, the summing node, VREF and
the pins are not driven, which is the likely cause, but the node that fails to converge has not been traced
yet. The bench keeps EN low for 1 ms before it rises, and the settling figure is taken from EN's edge.


## Sign-off

The project needs the sign-off command `signoff` (version 1.6), which is installed on the design machines
and is the only judge of these figures. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
Today the run ends `SIGNOFF OPEN`: every row that is missed or not built yet stands in `signoff/pending`
with its reason, and CI prints that list. `signoff/goomix.limits.toml` is the specification's locked
limits file, copied unchanged; `signoff/goomix.toml` includes it and adds the cells, the benches and our
own block rows.

## Building and testing

The flow needs xschem, ngspice 45, the `signoff` command, the IHP SG13G2 PDK under `$PDK_ROOT`
(`/opt/pdk`), GNU make and Python 3.11 with numpy, scipy, matplotlib and pytest.

| command | what it does |
|---|---|
| `make netlists` | netlists the leaf schematics into `build/xschem/` |
| `make layout` | draws gx_core with the kit's PCells (`layout/gx_core.py`) into `build/layout/gx_core.gds`, and writes its LVS schematic without the estimated wire loads |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core (`layout/rules.py`) |
| `make picture` | renders the drawn core into `doc/gx_core_layout.png` |
| `make` | netlists, draws the core, then runs the channel benches at tt and prints their rows |
| `make test` | pytest on the measurement code and the layout rules, `make rules`, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make ksweep` | runs the core bench at the four corners and plots its predistortion sweep into `doc/core_ksweep.png` |
| `make crossings` | runs each block's shortest bench at the four crossings of the supply, temperature and passive ranges (outside CI) and writes `doc/crossings_table.rst` |
| `bash .ci/run` | what CI runs: installs the Python packages, builds from scratch and runs `make test` |
| `signoff sim signoff/goomix.toml BENCH --corner tt` | one bench at one corner while designing |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics; gx_sqcell and gx_ybuf are hand-written, the others are typed out by the scripts in `tools/schematic/` (edit the script, then rerun it) |
| `netlist/` | hand-written SPICE levels: gx_core, gx_out, goomix |
| `layout/` | the drawn core's KLayout script, the LU.b and wide-metal rule script and the layout picture script |
| `crossings/` | the crossing corners for `make crossings` |
| `benches/` | ngspice decks, one per bench, the fixtures `channel.inc` and `channel_open.inc`, and two command benches that run a deck on an edited copy of the netlist: `lin_k0.py` (predistortion shorted) and `loop_cut.py` (a loop inside a cell opened at a gate for Tian's method: gx_ybuf and gx_agc) |
| `measure/` | measurement code the benches call: linearity fit, gain fit, THD, settling, loop margins, and the netlist edits of the command benches |
| `tools/` | the schematic scripts, the printers of the results and crossing tables, and the k sweep plot |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code and the schematic scripts; inputs we wrote are in `tests/cases/` |
| `doc/` | the design review, each block's design failures, the current budget, the crossing runs, the core's k sweep and the layout picture |
