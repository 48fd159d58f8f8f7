Enable logic design failures
============================

Each entry is a failure met while building goomix_ctrl and its benches, with its cause and the fix.

ready looked ahead at the synchroniser's first stage
   The first draft cleared the wake flag and the count from en_meta, the first flop of the
   synchroniser, so that a registered ready would drop on the same edge as en. That made en_meta
   drive the count logic as well as the second flop, and a metastable sample could then be read as
   1 by one and as 0 by the other. The flag and the count now clear from en, and ready is the flag
   gated by en, so it still falls with en.

The testbench changed en_req on a clock edge
   Four steps of the directed sequence set en_req or rst_n right after ``@(posedge clk)``. At RTL
   the design and the reference model read the same value, so nothing failed, but the routed gates
   under Icarus (logic_flow's gate run) sampled the other value and showed four or five mismatches
   at each seed. Every change now lands at least 10 ps from an edge, as the comment in the bench
   says, and the gate run has no failure.

The burst bench stopped on "timestep too small" at clock edges
   With the routed gates in the channel, ngspice stopped within a few microseconds, always a few
   tenths of a nanosecond into a clock edge, naming a node of the logic (clk, rst_n, en_req, ens or
   a gate's output). With reltol = 1e-3, or with trapezoidal integration, the runs that went further
   counted wrong (ready rose 36 or 44 clocks after en), so a looser relative tolerance is no cure.
   In runs of the logic alone or of the whole burst, KLU, rshunt, trtol, a sine clock squared by a
   buffer and a 1 Ohm EN feed each moved the stop without removing it, and itl4 did not move it.
   Gear at reltol = 1e-4, with vntol raised to 0.1 mV, abstol to 1 nA and the step held to 1 ns, ran
   the whole burst at tt and ss_hot but still stopped at ss_cold (6.75 us into the run). Holding the
   step to 0.5 ns ran it at ss_cold as well, and the deck now sets that. The cost is 10 to 20 CPU
   minutes a corner, because the step limit applies between edges too.
