Layout failures
===============

The core is drawn by ``layout/gx_core.py`` from the netlisted leaves, so a new size or device in
gx_sqcell or gx_ybuf lands in the layout with ``make layout``. Devices sit in rows of the kit's PCells,
each row routes straight up in Metal1 to horizontal Metal2 tracks in the channel above it, and nets
that several channels carry join on vertical Metal1 spines at either side. The rows are, from the top:
the PMOS mirrors and the cells' other NMOS devices (one row for each X input, each), the cells' other
PMOS, the main squarers (fingers in ABCD DCBA), the replicas and T2s (two point-symmetric rows), the
source buffers' PMOS and NMOS, and their capacitors. ``doc/gx_core_layout.png`` shows it
(``make picture``). The buffers sit below the cells and not beside the mirrors, because that placement
gave the shorter X wiring (first table below).

The failures below were met while the flow was brought up, in the order met. Three versions of the
leaves were drawn: the first leaves, the leaves for the 0.3 V core swing, and the current leaves sized
for offset (longer squarers, replicas, mirror and followers).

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

Current leaves
--------------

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
