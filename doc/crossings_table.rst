.. Typed out by tools/crossings_table.py from the last `make crossings` run; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_bcs
     - ff_hot_wcs
   * - function_tt
     - >= 0.9 and <= 1.1 1/V
     - 1.039 (met)
     - 0.9778 (met)
     - 1.033 (met)
     - 0.9918 (met)
   * - function
     - >= 0.8 and <= 1.2 1/V
     - 1.039 (met)
     - 0.9778 (met)
     - 1.033 (met)
     - 0.9918 (met)
   * - squarer_overdrive
     - >= 0.2 V
     - 0.303 (met)
     - 0.2882 (met)
     - 0.2939 (met)
     - 0.3098 (met)
   * - level_shift_delay
     - <= 10 ns
     - 1.894 (met)
     - 2.064 (met)
     - 2.955 (met)
     - 1.77 (met)
   * - attenuator_linearity
     - <= 0.2 % FS
     - 0.06269 (met)
     - 0.1945 (met)
     - 0.1467 (met)
     - 0.1062 (met)
   * - attenuator_tail
     - >= 50 mV
     - 355.6 (met)
     - 465.4 (met)
     - 360.3 (met)
     - 453.5 (met)
   * - attenuator_pole
     - >= 30 MHz
     - 10.61 (missed)
     - 12.61 (missed)
     - 12.61 (missed)
     - 9.457 (missed)
   * - attenuator_cm_stability
     - >= 60 deg
     - 80.48 (met)
     - 75.83 (met)
     - 76.75 (met)
     - 79.75 (met)
   * - gain_loop_settling
     - <= 0.5 us
     - 1.952 (missed)
     - 2.275 (missed)
     - 1.669 (missed)
     - 2.406 (missed)
   * - vtune_margin
     - >= 0.1 V
     - 0.4872 (met)
     - 0.1261 (met)
     - 0.5231 (met)
     - 0.3207 (met)
   * - squarer_gate_current
     - <= 10 nA
     - 5.681 (met)
     - 4.685 (met)
     - 10.17 (missed)
     - 7.55 (met)
   * - triode_gate_tracking
     - <= 6 %
     - 3.909 (met)
     - 2.811 (met)
     - 3.82 (met)
     - 2.838 (met)
   * - source_buffer_resistance
     - <= 200 Ohm
     - 27.94 (met)
     - 47.07 (met)
     - 22.04 (met)
     - 57.35 (met)
   * - output_sink
     - >= 150 uA
     - 1.821e+04 (met)
     - 1.106e+04 (met)
     - 1.529e+04 (met)
     - 1.318e+04 (met)
   * - transimpedance_bandwidth
     - >= 10 MHz
     - 10.75 (met)
     - 14.53 (met)
     - 15.44 (met)
     - 10.24 (met)
   * - replica_cm_stability
     - >= 60 deg
     - 74.1 (met)
     - 68.95 (met)
     - 67.77 (met)
     - 75.23 (met)
   * - level_shift_stability
     - >= 60 deg
     - 70.44 (met)
     - 64.25 (met)
     - 63.23 (met)
     - 69.83 (met)
   * - attenuator_cm_shift
     - <= 1 mV
     - 0.0008661 (met)
     - 8.418e-05 (met)
     - 0.0006848 (met)
     - 0.0004128 (met)
   * - predistortion_benefit
     - >= 0 % FS
     - 0.1558 (met)
     - 0.3279 (met)
     - 0.2121 (met)
     - 0.5041 (met)
   * - saturation_margin
     - >= 0.1 V
     - 0.2346 (met)
     - 0.1834 (met)
     - 0.197 (met)
     - 0.2264 (met)
