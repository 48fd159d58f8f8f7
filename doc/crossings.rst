Crossing runs
=============

The sign-off corners pair the slow process with cold or hot at 3.0 V and the fast process with
125 C at 3.6 V. The specification's ranges allow four more crossings, which we run outside CI
because each adds a whole set of corners:

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 16

   * - Name
     - Process
     - VDD
     - Temperature
     - Passives
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs

`make crossings` runs each block's shortest bench once at each crossing (bias, atten, agc, sqcell,
ybuf, ota, core and the channel's func), with the corners defined in `crossings/goomix_crossings.toml`.
It runs `signoff sim crossings/goomix_crossings.toml bias atten agc sqcell ybuf ota core func --corner
ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs --samples 0 --out build/crossings`, and
`tools/crossings_table.py` types the rows out below. Every bench that instantiates gx_core simulates
it extracted from its layout, and the leaves are schematic.

Every block works at every crossing: K stays within 0.978 to 1.039, the squarers keep at least
0.288 V of overdrive and 0.183 V of saturation margin, and the predistortion pays on the core alone
at every crossing. Three rows are missed:

- attenuator_pole and gain_loop_settling miss at every crossing, as they do at the sign-off corners,
  and both are listed in the pending list with their records.
- squarer_gate_current reads 10.17 nA at ss_cold_bcs against 10 nA. The current into G is the
  difference between the mirrored replica current and T2's current, and at the cold crossing the
  replica mirror's output and T2 both drift with their drain levels. The attenuator drives G through
  16 kOhm, so 10 nA is 0.16 mV at the gate. We list the miss here and did not mend it, because the
  replica pair was just narrowed for this row at ss_cold and a further cut costs the core's X
  bandwidth.

Two earlier misses were mended. In the first crossing run gx_agc's replica common-mode loop had
59.1 degrees at ss_cold_bcs, and its Miller capacitor went from 0.4 to 0.6 pF. In the outside
reading's run gx_atten's own error was 0.235 % FS at ff_hot_3v0, and it is 0.194 % FS with the wider
triode.

.. include:: crossings_table.rst
