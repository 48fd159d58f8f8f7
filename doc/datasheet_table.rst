.. Written by tools/datasheet_table.py from build/signoff/goomix/spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 7 7 7 12 9

   * - Row
     - Condition
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Corners
     - From
   * - function_tt
     - four-quadrant gain K = (Vout - Vref)/(X*Y), least squares over X, Y in {-1, 0, +1} V, transistors
     - >= 0.9 and <= 1.1 1/V
     - 1.015
     - 1.015
     - 1.015
     - tt
     - schematic, core extracted
   * - function
     - four-quadrant gain K at every corner: the full-scale product stays within the output swing, transistors
     - >= 0.8 and <= 1.2 1/V
     - 0.9842
     - 1.015
     - 1.038
     - all four
     - schematic, core extracted
   * - linearity
     - largest deviation from the best-fit line, X swept with Y at +-FS and Y swept with X at +-FS, extracted transistors
     - <= 1 % FS
     - 0.1696
     - 0.1765
     - 0.441
     - all four
     - schematic, core extracted
   * - linearity_k0 (stretch)
     - the same sweeps with the predistortion resistor shorted (k = 0), printed beside the design's; gates nothing
     - printed only % FS
     - 0.303
     - 0.3334
     - 0.4719
     - all four
     - schematic
   * - thd
     - THD of the output, 100 kHz full-scale sine on X, Y at +FS DC, transistors
     - <= 0.5 %
     - 0.1376
     - 0.1668
     - 0.3226
     - all four
     - schematic, core extracted
   * - thd_typical (stretch)
     - stretch: THD at the typical corner
     - <= 0.25 %
     - 0.1668
     - 0.1668
     - 0.1668
     - tt
     - schematic, core extracted
   * - bandwidth_x
     - -3 dB bandwidth from X to the output, Y at +FS DC, extracted transistors
     - >= 5 MHz
     - 5.638
     - 6.92
     - 6.92
     - all four
     - schematic, core extracted
   * - bandwidth_y
     - -3 dB bandwidth from Y to the output, X at +FS DC, extracted transistors
     - >= 5 MHz
     - 5.905
     - 8.051
     - 8.051
     - all four
     - schematic, core extracted
   * - wakeup
     - from the enable edge to the output within 1 % of its final value, X = Y = +FS, transistors
     - <= 3 us
     - 2.05
     - 2.05
     - 2.266
     - all four
     - schematic, core extracted
   * - offset
     - untrimmed output offset with both inputs zero, \|mean\| + 3 sigma within 5 % FS, mismatch, transistors
     - >= -50 and <= 50 mV
     - -36.5
     - 
     - 38.18
     - tt, mean +- 3 sigma
     - schematic, core extracted
   * - supply_on
     - VDD current enabled, inputs zero, taken from a transient, transistors
     - <= 1.2 mA
     - 0.9393
     - 0.9393
     - 0.9393
     - tt
     - schematic, core extracted
   * - supply_off
     - VDD current disabled, taken from a transient after a disable, transistors
     - <= 2 uA
     - 0.06224
     - 
     - 0.06224
     - ff_hot
     - schematic, core extracted
   * - noise_x (stretch)
     - stretch: input-referred noise on X at 10 kHz with Y at +FS, an estimate from .noise
     - <= 200 nV/rtHz
     - 840.5
     - 899.2
     - 914.1
     - all four
     - schematic, core extracted
   * - model_linearity
     - the model's linearity error against the transistors' at the same corner, from block simulations at that corner
     - <= 0.2 % FS
     - 0.006507
     - 0.006507
     - 0.02936
     - all four
     - model against the channel, core extracted
   * - stability_phase
     - phase margin of the transimpedance loop with its feedback network, the core's output and the 10 kOhm, 2 pF load, worst of OUT at 0.65, 1.65 and 2.65 V
     - >= 60 deg
     - 61.63
     - 66.62
     - 71.31
     - all four
     - schematic, core extracted
   * - stability_gain
     - gain margin of the same loop, worst of the same three output levels
     - >= 10 dB
     - 14.9
     - 16.2
     - 17.68
     - all four
     - schematic, core extracted
   * - startup
     - bias reference current 2 us after each enable: from a supply ramp with all nodes at zero, after a long disable and after a 100 ns disable in mid-wake
     - >= 2 uA
     - 3.874
     - 5.049
     - 6.147
     - all four
     - schematic, core extracted
   * - logic_bench
     - failed checks of the self-checking bench around the logic's reference model
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_reset
     - outputs unknown after reset in the reset test
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_setup
     - worst setup slack of the routed logic at the slow and fast corners, 5 % derate
     - >= 0 ns
     - 78.9
     - 78.9
     - 78.9
     - tt
     - routed gates, stock flow
   * - logic_hold
     - worst hold slack of the routed logic at the slow and fast corners, 5 % derate
     - >= 0 ns
     - 0.1215
     - 0.1215
     - 0.1215
     - tt
     - routed gates, stock flow
   * - logic_route
     - violations left by the stock flow's detailed router
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - routed gates, stock flow
   * - gain_mismatch (own)
     - K under mismatch, mean +- 3 sigma within the function row's bounds (gain-tracking replicas and core)
     - >= 0.8 and <= 1.2
     - 0.8782
     - 
     - 1.152
     - ff_hot, mean +- 3 sigma
     - schematic, core extracted
   * - level_shift_delay (own)
     - EN to the VDD-level enable through gx_lvlsh, worse edge
     - <= 10 ns
     - 1.822
     - 1.936
     - 3.119
     - all four
     - schematic
   * - disabled_vref_current (own)
     - VREF current 20 us after EN falls
     - <= 100 nA
     - 0.00209
     - 0.004038
     - 12.74
     - all four
     - schematic, core extracted
   * - disabled_input_current (own)
     - sum of the four input pins' currents 20 us after EN falls
     - <= 100 nA
     - 1.415e-05
     - 0.0007312
     - 1.006
     - all four
     - schematic, core extracted
   * - logic_gates (own)
     - failed checks of the logic bench on the routed gate netlist, with the kit's Verilog cell models
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - routed gates, stock flow
   * - burst_ready_margin (own)
     - time from the output settling within 1 % FS of its final value to ready rising, X = Y = +FS, in the full wake that follows requests of one and two clocks, a dropped wake and a reset in mid-wake, EN from the routed logic gates
     - >= 0 us
     - 0.9601
     - 2.281
     - 2.281
     - all four
     - schematic, core extracted
   * - burst_wakeup (own)
     - from EN rising to the output within 1 % of its final value, in the full wake of the burst that follows a reset in mid-wake, EN from the routed logic gates
     - <= 3 us
     - 1.719
     - 1.719
     - 3.04
     - all four
     - schematic, core extracted
   * - burst_bias_start (own)
     - smaller bias reference 2 us after each enable from the routed logic gates, or just before EN falls for the dropped and the reset wake
     - >= 2 uA
     - 3.874
     - 5.049
     - 6.147
     - all four
     - schematic, core extracted
