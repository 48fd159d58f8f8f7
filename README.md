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
                gx_bias (constant-gm, start-up, power-down) --> 10 uA into each block
 VREF --------> gx_agc (replica attenuator and squarer quad, error amplifier) --> VTUNE

 XP, XN --> gx_atten --> X1, X2 ------------------------> squarer gates   \
                                                                           gx_core --> IOP, ION --> gx_out --> OUT
 YP, YN --> gx_atten --> Y1, Y2 --> 2 x gx_ybuf --------> squarer sources /   (4 x gx_sqcell)

 gx_out: gx_isub (IOUT = ION - IOP) into the summing node of gx_ota, Rf = 50 kOhm (rppd) and
 Cf = 0.2 pF (cmim) from OUT, non-inverting input at VREF
```

| block | kind | function |
|---|---|---|
| gx_lvlsh | xschem leaf | 1.2 V enable to VDD level, no static current |
| gx_bias | xschem leaf | constant-gm reference, six 10 uA outputs |
| gx_atten | xschem leaf, 2 | rppd input divider, NMOS pair with triode degeneration on VTUNE, common-mode feedback to 2.0 V |
| gx_agc | xschem leaf | gain tracking: quarter-scale replica attenuator and squarers hold beta A^2 to a ratio of rppd values |
| gx_sqcell | xschem leaf, 4 | predistorted squaring cell (main squarer, replica, T2, PMOS mirror, triode R) |
| gx_ybuf | xschem leaf, 2 | flipped voltage follower that drives two squarer sources one Vgs below Y |
| gx_isub | xschem leaf | rppd-degenerated mirrors, IOUT = ION - IOP |
| gx_ota | xschem leaf | two-stage Miller op-amp, class-A sink of at least 150 uA at ss_cold |
| gx_core | SPICE | four gx_sqcell and two gx_ybuf |
| gx_out | SPICE | gx_isub, gx_ota, Rf and Cf |
| goomix | SPICE | the channel |

## Results

RESULTS_TABLE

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
| `make` | netlists, then runs the channel benches at tt and prints their rows |
| `make test` | pytest on the measurement code, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `bash .ci/run` | what CI runs: installs the Python packages, builds from scratch and runs `make test` |
| `signoff sim signoff/goomix.toml BENCH --corner tt` | one bench at one corner while designing |

## Files

| path | contents |
|---|---|
| `xschem/` | leaf schematics; gx_sqcell and gx_ybuf are hand-written, the other six are typed out by the scripts in `tools/schematic/` (edit the script, then rerun it) |
| `netlist/` | hand-written SPICE levels: gx_core, gx_out, goomix |
| `benches/` | ngspice decks, one per bench, and the fixture `channel.inc` |
| `measure/` | measurement code the benches call: linearity fit, gain fit, THD, settling, loop margins |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code and the schematic scripts; inputs we wrote are in `tests/cases/` |
| `doc/` | the design review table and the design failures met so far |
