Current budget
==============

The channel's supply current is the sum of the blocks below, each measured on its own supply pin by
the blocks bench with the inputs idle and EN high (`signoff sim signoff/goomix.toml blocks --corner
tt,ff_hot`, schematic leaves with the drawn core extracted). supply_on allows 1.2 mA and is judged at
tt, where the channel draws 0.939 mA, 22 % below it. At ff_hot (3.6 V, 125 C, bcs passives) the
constant-gm outputs rise by about 40 %, because RREF is low there, and the channel draws 1.186 mA.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 50

   * - Block
     - tt (uA)
     - ff_hot (uA)
     - What it feeds
   * - gx_lvlsh
     - 0.0
     - 0.0
     - nothing while static
   * - gx_bias
     - 89.0
     - 111.0
     - four 10 uA constant-gm outputs and two constant-overdrive outputs of about 14 uA, with
       22 uA in the two references and their start-up
   * - gx_agc
     - 151.8
     - 177.5
     - replica attenuator, four half-width replica squarers with their buffers, its copy of the
       constant-overdrive reference, error amplifier and integrator
   * - gx_atten (X)
     - 132.5
     - 190.5
     - pair, loads, half the pair current from PMOS sources, triode-gate buffer and common-mode
       feedback
   * - gx_atten (Y)
     - 132.5
     - 190.5
     - the same
   * - gx_core
     - 96.0
     - 97.3
     - the squaring cells' replicas, followers and mirrors and both source buffers (the squarers'
       own current is drawn through gx_isub)
   * - gx_isub
     - 180.5
     - 194.9
     - pin followers and mirrors, with the squarers' current through the pins
   * - gx_ota
     - 157.0
     - 224.6
     - class-AB op-amp at idle
   * - Total
     - 939.3
     - 1186.2
     - 

The first channel drew 1.143 mA at tt. With its class-AB output gx_ota fell from 310 to 157 uA, and
that current went to gx_isub's pin followers, the attenuators' triode-gate buffers and gx_agc's
replica squarers. gx_bias draws 89 uA for 67 uA
delivered, because its second reference runs its own core and start-up. gx_agc stays at 152 uA with
four replica squarers, because they are half-width copies of the core's cell.
