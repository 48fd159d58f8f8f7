Layout failures
===============

The core is drawn by ``layout/gx_core.py`` from the netlisted leaves, so a new size or device in
gx_sqcell or gx_ybuf lands in the layout with ``make layout``. Devices sit in rows of the kit's PCells,
and each row routes straight up in Metal1 to horizontal Metal2 tracks in the channel above it. A net
that several channels carry rises on a vertical Metal3 spine over the rows, placed where its tracks
need the least extra length. The rows are, from the top: the PMOS mirrors, the cells' other PMOS, the
main squarers (fingers in ABCD DCBA), the NMOS on the squarers' gate nets (MG), the cells' other NMOS,
the replicas and T2s (two point-symmetric rows), the source buffers' PMOS and NMOS, and their
capacitors. ``doc/gx_core_layout.png`` shows it (``make picture``). Every row that MG reaches sits next
to the squarer row, because MG's wiring costs the X bandwidth most (last section).

The failures below were met while the flow was brought up, in the order met. Four versions of the
leaves were drawn: the first leaves, the leaves for the 0.3 V core swing, the leaves sized for offset
(longer squarers, replicas, mirror and followers), and the current leaves resized for bandwidth.

LVS saw the wire loads
----------------------

The first ``signoff run signoff/gx_core.toml`` failed LVS because ``netlist/gx_core.spice`` holds the
estimated wire loads (cparasitic), which cannot be drawn. The Makefile now writes
``build/layout/gx_core.spice`` without them, and the configuration uses that file as the schematic.

TopMetal1 notch at the capacitor
--------------------------------

The same run failed TM1.a (1.64 um width) four times. The strip that brings gx_ybuf's MIM top plate
out to its via stack started 0.26 um outside the plate and left a narrow step. The strip now starts
on the plate's edge.

Rows ran into the spines
------------------------

After the rows were aligned on the spines, LVS reported VDD shorted to X1. The row placement added a
well gap after the last segment that the width estimate did not count, so the widest rows overlapped
the first spines by a few um. The placement now stops at the last unit.

Latch-up reach in the replica rows
----------------------------------

With the new replicas (L = 12 um), ``layout/rules.py`` found two N+ areas in a replica row farther than
20 um from every substrate tie, while the kit's deck passed (it flags an area only when no part of it is
in reach). The arrays had taps at their ends and centre only. Array taps are now spaced from the
units' pitch, at most 30 um apart, and placed symmetrically.

Minimum Metal2 area
-------------------

Narrowing the tracks to 0.2 um left the one-terminal tracks of Y1 and Y2 at 0.1 um2, under M2.d
(0.144 um2). Every track is now at least 0.8 um long.

Bench and fault set-up
----------------------

The core bench failed in ngspice with "indexing a scalar", and each ``op`` opens a new plot, so values
of the four quadrants are carried as text variables. The planted fault was first refused by signoff
because the clean run of ``layout/rules.py`` printed "LU.b" in its summary line too. The summary no
longer names the rules. One limit test of ``tests/test_rules.py`` placed the near edge of the N+ area
at 20 um instead of its far edge, and failed against a correct check. The test was corrected.

Wiring on the X path
--------------------

The wiring on the squarers' gate nets costs a large part of the X bandwidth, and it is the open
problem of this layout. ``benches/core_drawn.sp`` drives X1 and X2 through 20 kOhm and 50 fF and reads
the -3 dB frequency of IOP - ION with Y at +FS.

First leaves, 32 kOhm drive (``signoff sim signoff/gx_core.toml core --corner tt``):

================================================  =====================  ============
layout                                            X1 / MG of Xsq11 (fF)  X pole (MHz)
================================================  =====================  ============
schematic, no wire loads                          none                   5.68
buffers beside the mirrors, rows left-aligned     76 / 68                4.23
rows right-aligned on the spines                  56 / 53                not run
buffers in rows of their own, track pitch 1.0 um  36 / 33                4.72
================================================  =====================  ============

Leaves for the 0.3 V swing, 32 kOhm drive (``signoff sim`` of the bench's first version, at tt unless noted):

=====================================  ============  =======================================
layout                                 X1 / X2 (fF)  X pole (MHz)
=====================================  ============  =======================================
schematic, no wire loads               none          8.00 (tt), 7.82 (ss_hot), 7.53 (ff_hot)
floorplan above, unchanged             68 / 65       5.42 (tt), 5.29 (ss_hot), 5.18 (ff_hot)
cells' other devices grouped by input  57 / 66       5.63
spines on both sides                   59 / 55       5.56
tracks narrowed to 0.2 um              56 / 52       5.67
=====================================  ============  =======================================

Leaves for the 0.3 V swing, 20 kOhm and 50 fF as in the channel's core bench (``signoff sim`` of ``core_drawn``,
and the whole ``signoff run signoff/gx_core.toml`` for the last line):

===============================================  ============  =================================
layout                                           X1 / X2 (fF)  X pole tt / ss_hot / ff_hot (MHz)
===============================================  ============  =================================
schematic, no wire loads                         none          10.35 / 9.84 / 9.60
schematic with its estimated loads (15 fF on X)  15 / 15       10.22 / 9.72 / 9.50
extracted, tracks narrowed to 0.2 um             56 / 52       7.38 / 6.90 / 6.87
extracted, signal nets on the lowest tracks      53 / 49       7.41 / 6.96 / 6.91
===============================================  ============  =================================

The capacitances are the sums of every extracted capacitor on the net (to VSS and coupling). About
half of X1's is to VSS. Its Metal2 tracks run about 220 um, mostly along the two replica rows, whose
units are 12.7 um long and spread over the whole row by the common centroid, and its spine is 57 um
long. Each gate net behind the triode (MG) carries 31 to 39 fF, which the schematic does not estimate
at all. The drawn core therefore keeps the X pole of the core bench above 5 MHz at the three corners,
but about 28 % below the schematic.

In the channel the margin is thin. With a copy of the channel configuration that lists gx_core by its
layout in place of gx_sqcell and gx_ybuf (not committed), ``signoff sim ... bw`` gave the X bandwidth
below. The Y bandwidth fell from 7.30 to 6.59 MHz at ss_hot in the same runs.

======  ====================================  ================
corner  schematic with estimated loads (MHz)  drawn core (MHz)
======  ====================================  ================
tt      7.82                                  6.08
ss_hot  6.39                                  5.07
ff_hot  8.00                                  6.11
======  ====================================  ================

We also tried, on these leaves, one mixed row holding the cells' other PMOS and NMOS, to save a
channel on X, MG and the triode gate. It left X1 at 51 to 52 fF (against 53) because the row grew
long, and was dropped.

Leaves sized for offset
-----------------------

The leaves sized for offset drew and passed DRC, LVS and ``layout/rules.py`` unchanged, but the
core grew to 50687 um2 because the row of the cells' other NMOS (followers with L = 16 um) and the
mirror row (L = 12 um) became the widest rows. Each of them is now split into one row for each X
input. The same runs as above (``signoff run signoff/gx_core.toml`` and ``signoff extract``) gave the
lines below. The core bench fed its buffers 10 uA until the last two lines, which use the 8 uA that
gx_bias's core outputs give at tt.

==============================  ==========  ===========  ==================  =================================
layout                          area (um2)  wiring (fF)  X1 / X2 / MG (fF)   X pole tt / ss_hot / ff_hot (MHz)
==============================  ==========  ===========  ==================  =================================
schematic, no wire loads        none        none         none                2.12 / 1.95 / 1.89
previous floorplan              50687       1297         99 / 90 / 58 to 74  1.84 / 1.69 / 1.66
other NMOS split by input       39827       1145         85 / 86 / 51, 54    1.90 / 1.74 / 1.71
mirrors split by input as well  35067       1070         78 / 80 / 46 to 50  1.92 / 1.76 / 1.72
schematic, 8 uA bias            none        none         none                2.04 / 1.86 / 1.81
mirrors split, 8 uA bias        35067       1070         78 / 80 / 46 to 50  1.85 / 1.68 / 1.65
==============================  ==========  ===========  ==================  =================================

The X pole of these leaves is under the 5 MHz of core_bandwidth_x on the schematic already, so that
row fails at every corner. The layout takes about 10 % of it. In the channel (the uncommitted copy of
the channel configuration above, ``bw`` bench) the X bandwidth is 1.94 / 1.63 / 1.81 MHz at tt, ss_hot
and ff_hot on the schematic and 1.74 / 1.47 / 1.64 MHz with the drawn core, and the Y bandwidth 3.48 /
2.53 / 2.89 MHz against 3.18 / 2.32 / 2.63 MHz.

Leaves resized for bandwidth
----------------------------

The leaves resized for bandwidth (MPD and MPM 3.6/2, MKF and MKF2 0.6/6, MR and MT 1.2/12, MK 2.4/4,
MM 5.6/6 in two fingers) drew and passed DRC, LVS and ``layout/rules.py`` on the floorplan above
unchanged, with side spines in Metal1. On the schematic the core bench gives 7.86, 7.40 and 7.25 MHz
at tt, ss_hot and ff_hot (``signoff sim signoff/gx_core.toml core_drawn --schematic``), but the drawn
core lost about 20 % of it, and in the channel the X bandwidth at ss_hot fell from 5.33 MHz (schematic with its
estimated loads) to 4.35 MHz.

To find which nets cost the bandwidth, we deleted the extracted capacitors of one group of nets at a
time from the netlist of a run and simulated it again at ss_hot. The core bench is the drawn core with
side spines, and the channel is the ``bw`` bench with the first Metal3 floorplan below.

=========================================  =====================  ==================
capacitors deleted                         core_drawn x_mhz       channel bw.x_mhz
=========================================  =====================  ==================
none                                       5.75                   4.69
X1 and X2                                  5.91                   4.81
s1 and s2                                  5.83                   4.71
the four MG                                7.14                   5.16
the four P (replica drains)                5.93                   4.86
MG, X and P                                not run                5.48
every wiring capacitor                     7.58                   5.48
=========================================  =====================  ==================

MG is the squarer's gate behind the triode, a high-impedance node, so each femtofarad on it costs
about ten times what one on X does. The side spines made MG run the full height of the rows between
the mirrors and the squarers and then across to the edge. We therefore moved the spines onto Metal3
over the rows and brought MG's rows together around the squarer row. The steps, with the whole
``signoff run signoff/gx_core.toml`` and ``signoff sim signoff/goomix.toml bw --corner ss_hot`` on
each (capacitances are the sums of every extracted capacitor on the net, to VSS and coupling):

================================================  ==========  ===========  =============  =============  ==========  =========================  ==============
layout                                            area (um2)  wiring (fF)  X1 / X2 (fF)   s1 / s2 (fF)   MG (fF)     core_drawn tt / ss / ff    channel ss_hot
================================================  ==========  ===========  =============  =============  ==========  =========================  ==============
schematic, no wire loads                          none        none         none           none           none        7.86 / 7.40 / 7.25         not run
schematic with its estimated loads                none        none         15 / 15        20 / 20        none        not run                    5.33
previous floorplan, side spines                   26378       828          52 / 54        39 / 46        37 to 40    6.12 / 5.75 / 5.69         4.35
Metal3 spines, MG's rows around the squarers      18188       625          41 / 43        44 / 37        23 to 26    6.52 / 6.10 / 6.04         4.69
the same, track pitch 0.6 um                      not kept    618          43 / 48        54 / 36        23 to 27    6.44 / 6.01 / 5.95         4.68
one row for the cells' other NMOS                 26876       640          38 / 43        42 / 34        21 to 27    6.56 / 6.12 / 6.06         4.77
the same, mirrors in the PMOS row                 not kept    656          40 / 49        41 / 34        26 to 30    6.35 / 5.91 / 5.87         4.70
MG's NMOS in a short row, cells in A C D B order  19165       616          40 / 41        46 / 34        19 to 23    6.57 / 6.13 / 6.07         4.79
================================================  ==========  ===========  =============  =============  ==========  =========================  ==============

The last line is the drawn core. The narrower track pitch added coupling and saved little spine, and
with it the planted fault was no longer caught, so it was dropped. Moving the mirrors into the PMOS row
made that row the widest, and its tracks grew. What is left on MG is mostly the squarer track of the
outer cell (its fingers lie at both ends of the ABCD DCBA row, 59 um apart) and a 54 um spine, and
neither can shrink without giving up the common centroid. core_bandwidth_x is met at the three corners,
but the channel's bandwidth_x is not met at ss_hot with the drawn core. Even with every wiring
capacitor of the core deleted, the channel reaches only 5.48 MHz there, so the X path of the leaves
needs more margin than the layout can give back.

Leaf benches without their leaves
---------------------------------

With gx_core listed by its layout in place of gx_sqcell and gx_ybuf, the leaf benches failed with
"unknown subckt gx_ybuf". A cell's schematic list is used for its own LVS and is not handed to other
benches. The channel configuration therefore lists gx_sqcell and gx_ybuf as schematic cells as well.
A deck that instantiates gx_core reaches neither of them, because signoff drops the deck's own copy
of gx_core with its children, so the channel benches simulate the extracted core, and the leaf
benches (sqcell, ybuf, ybuf_loop, core, lin_k0) keep the schematics.

Device probes in the channel
----------------------------

The func bench read the squarers' and sinks' Vth and Vdsat from the devices inside the core, which
the extracted netlist renumbers. The bench now reads them from copies of those devices held at the
same drain, gate and source voltages, and probes the extracted core's nets by name (xsq11_mg). On
the extracted core the copies gave the figures that the device probes give on the schematic (func at
tt: vov_min_v 0.4808 V and sat_margin_v 0.1709 V on both).

The channel with the drawn core
-------------------------------

Each channel bench was run once at tt (``signoff sim signoff/goomix.toml BENCH --corner tt --samples 0``)
with the drawn core, and on the schematic with its estimated loads (the same command in a clean copy
of commit 71d0185, whose configuration lists gx_sqcell and gx_ybuf in place of gx_core and whose func
bench reads the devices). bw was also run at ss_hot.
Figures that rest on DC operating points do not move. The lin_k0 bench shorts the triode in the
schematic of gx_sqcell, so it simulates the schematic core in both columns.

============================  =========  ==================  ============
figure                        corner     schematic core      drawn core
============================  =========  ==================  ============
func.gain (1/V)               tt         0.3959              0.3959
func.vov_min_v (V)            tt         0.4808              0.4808
func.sat_margin_v (V)         tt         0.1709              0.1709
lin.err_pct (% FS)            tt         0.0905              0.0905
lin_k0.err_pct (% FS)         tt         0.1805              0.1805
thd.thd_pct (%)               tt         0.1915              0.1922
bw.x_mhz                      tt         6.498               5.757
bw.y_mhz                      tt         9.001               8.493
bw.x_mhz                      ss_hot     5.334               4.785
bw.y_mhz                      ss_hot     5.923               5.639
wake.settle_us                tt         1.181               1.203
offset.vos_mv (no mismatch)   tt         0.2870              0.2870
supply.idd_on_ma              tt         0.9494              0.9494
supply.idd_off_ua             tt         0.000620            0.000615
supply.vref_off_na            tt         0.01942             0.01942
supply.in_off_na              tt         0.004292            0.004289
noise.x_nv (nV/rtHz)          tt         2988                2988
loop.pm_deg                   tt         70.38               70.37
loop.gm_db                    tt         19.94               19.95
bias_start.iref_ua            tt         5.049               5.049
============================  =========  ==================  ============

func.gain is far below the function rows on the schematic as well, so the drawn core is not its
cause.
