Enable logic
============

goomix_ctrl (``rtl/goomix_ctrl.sv``) turns a request from the chip into the channel's EN and tells
the chip when the output can be used. It runs on the PDK's standard cells (sg13g2_stdcell) at 1.2 V
from a 10 MHz clock. en_req is asynchronous, so it passes a two-flop synchroniser whose second flop
is en. Once en is high, a six-bit counter counts 40 clocks (4 us) and then sets a flag, and ready is
that flag gated by en. The wake-up row gives the channel 3 us to settle within 1 %, so ready leaves
about 1 us in hand.

Ports
-----

=======  =========  =====================================================================
port     direction  function
=======  =========  =====================================================================
clk      input      10 MHz clock
rst_n    input      reset, active low, asserted asynchronously
en_req   input      enable request, asynchronous to clk
en       output     the channel's EN, en_req after the synchroniser
ready    output     high from 40 clocks after en rose until en falls
=======  =========  =====================================================================

Timing
------

en follows en_req at the second rising edge after the change, 100 to 200 ns later depending on
where en_req changes within the clock period. Counting the edge at which en rises as edge 0, ready rises at edge 40 and stays high
as long as en does. For example, with en_req rising 30 ns after edge -2, the first flop takes it at
edge -1, en rises at edge 0 (t = 0), the counter reaches 39 at edge 39 and ready rises at edge 40
(t = 4.0 us). When en_req falls, en falls at the second edge after it and ready falls a gate
delay after en.

A request shorter than a clock may be missed, and one that spans an edge gives en for one clock.
Either way ready stays low. When en_req drops before ready, en falls after the synchroniser,
ready never rises, and the counter clears on the next edge, so the next enable counts 40 clocks
again from its own edge 0. The same holds for a single clock of low en in a wake that was ready.

rst_n clears every flop at once, so en and ready fall without waiting for a clock. If en_req is
still high when rst_n is released, en rises again at the second edge after the release and ready follows after
40 more clocks, as after any other enable. The release needs no synchroniser of its own: on the
first edge after it, every flop except the first synchroniser stage takes its reset value again,
and that stage is a synchroniser anyway.

ready can show a short runt just after an edge where en and the flag change
together (en falling on the edge that would set the flag, or a one-clock low of en after ready).
It is meant for logic on clk, which never samples it there.

Verification
------------

The logic_sim bench (``benches/logic_sim.py``) runs two Icarus testbenches. ``goomix_ctrl_tb.sv``
drives en_req with directed cases (full wakes, requests of one and two clocks and shorter than a
clock, 10 ps and 1 ns from either clock edge, drops after 15 and after 38 to 43 clocks, a clock of low en after
ready, resets in mid-wake and after ready, and releases 2 ns after and 10 ps before an edge) and
then with 1500 random segments at seeds 1, 2 and 3. A separate reference model, which counts how
many rising edges en has been high for, is compared with en and ready at every falling clock edge
and 1 ns after every reset. Each directed case must occur at least once. ``goomix_ctrl_reset_tb.sv``
is the reset test. It asserts rst_n with no clock, then holds it with the clock running and en_req
high, and releases it for a whole wake, counting every output that is X or Z.

The logic_flow bench reruns ``goomix_ctrl_tb.sv`` on the routed gate netlist, with the PDK's Verilog
cell models, as logic_gates.

===============  ==================================  ======  ==========================================
row              figure                              result  run
===============  ==================================  ======  ==========================================
logic_bench      logic_sim.failures                  0       ``signoff sim ... logic_sim``, RTL
logic_reset      logic_sim.unknown_outputs           0       same run
logic_gates      logic_flow.gate_failures            0       ``signoff sim ... logic_flow``, routed gates
===============  ==================================  ======  ==========================================

The planted fault (``tests/faults/ready_not_gated.patch``, ready not gated by en) gave
logic_sim.failures = 1141 in ``signoff sim`` on a copy of the project outside the repository, and 0
on the same copy without the patch.

Stock flow
----------

``flow/goomix_ctrl/`` holds the design's configuration and constraints for the OpenROAD flow that
comes with the PDK's platform (ihp-sg13g2). ``benches/logic_flow.py`` runs it with
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/goomix_ctrl/config.mk`` in a work folder of its own
and reads the figures from its reports.

===========================  ==============================================================
setting                      value and reason
===========================  ==============================================================
clock                        100 ns, derated by 5 % (``set_timing_derate -early 0.95 -late 1.05``)
rst_n                        input delay 20 ns; en and ready output delay 20 ns
en_req                       false path, it enters through the synchroniser
CORNERS                      slow fast, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
HOLD_SLACK_MARGIN            0.1 ns
CTS_CLUSTER_SIZE             8, the cells' fanout limit
CTS_BUF_DISTANCE             100 um
MAKE_TRACKS                  0.48 um across and 0.42 um up on Metal1 to Metal5
FASTROUTE_TCL                layer adjustment 0.3
FILL_CELLS                   sg13g2_fill_1 and sg13g2_fill_2, without decap cells
CORE_UTILIZATION             20 %
OR_SEED, NUM_CORES           7 and 2
===========================  ==============================================================

The routed block holds 52 logic cells on a die of 96.7 um square, and fill (``6_final.v`` leaves the fill out). Run ``signoff sim signoff/goomix.toml logic_flow --corner tt``
(folder ``build/sim-logic_flow``, one minute of wall time) gave:

========================  =========  ====================================================
figure                    value      from
========================  =========  ====================================================
setup_slack_ns            78.90      worst of slow and fast, ready at the slow corner
hold_slack_ns             0.122      worst of slow and fast, en_meta to en at the fast corner
route_violations          0          detailed router
========================  =========  ====================================================

The slacks are the flow's own final figures (``6_report.json``). A separate OpenSTA run on
``6_final.odb`` with its SPEF, one corner at a time, gave the same 78.90 ns at slow and 0.12 ns at
fast.

Gate netlist in SPICE
---------------------

``make logic`` runs the flow into ``build/logic/flow`` and then ``tools/gate_spice.py``, which types
``6_final.v`` out as one ``.subckt goomix_ctrl clk rst_n en_req en ready VDD VSS`` on the PDK's
standard cells, with every cell's pins in the order of the PDK's SPICE library. The result,
``build/logic/goomix_ctrl.spice``, must equal the committed ``netlist/goomix_ctrl.spice`` (a
``[[rebuilt]]`` check). After a change to the RTL or the flow, copy the new file over the committed
one. The flow is run with a fixed seed on two cores and gave the same netlist twice. The netlist has
no wire loads, and the routed nets carry 0.1 to 6 fF each.

Burst bench
-----------

The burst bench (``benches/burst.sp``) puts the routed gates in front of the channel at every corner,
with the logic on vddd. The clock, rst_n and en_req come through 1 kOhm with 1 ns edges, en drives
the fixture's EN node, and ready drives one inverter. X and Y sit at +FS. From the operating point
with rst_n low, en_req asks for one clock, then two clocks, then a wake that it drops after 1.5 us,
and then a wake in which rst_n is pulsed low 1.48 us after en rose, so that the full wake follows
the reset. ``measure/burst.py`` checks that ready rises exactly in the full wake, 40 clocks after
en, and falls with en. It then prints the time from the output settling within 10 mV (1 % FS) of its
value at the end of the wake to ready rising, and the smaller of the two bias references 2 us after
each enable, or just before en falls for the enables of 1 to 2 us.

Each corner was run once with ``signoff sim signoff/goomix.toml burst --corner C --out
build/sim-burst-C``. The channel is schematic with gx_core extracted from its layout, and the logic
is the routed gate netlist on the PDK's transistors, without wire loads.

==========  ==================  ===============  ===============  ===========
corner      ready_margin_us     settle_max_us    iref_min_ua      CPU minutes
==========  ==================  ===============  ===============  ===========
tt          2.281               1.719            5.05             10.9
ss_cold     2.121               1.879            3.87             19.8
ss_hot      0.960               3.040            4.62             9.7
ff_hot      1.820               2.180            6.15             10.3
==========  ==================  ===============  ===============  ===========

The limits are our own rows burst_ready_margin (at least 0 us) and burst_bias_start (at least 2 uA).
The full wake follows a reset that cut the channel off for 0.42 us, and at ss_hot it settles in 3.04
us, longer than the 2.27 us that the wake bench gives at its worst corner from a long disable. ready
still comes 0.96 us later.

The run is slow because ngspice holds the step to 0.5 ns over the whole 9.6 us, which the logic's
gates need to converge at clock edges (see the enable logic design failures). It takes 10 to 20 CPU
minutes a corner, well above the 5 minutes a channel bench usually takes.
