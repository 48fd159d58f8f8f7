* ctrl_small gates, written by tools/gate_spice.py from gates_small.v
.subckt ctrl_small clk rst_n d q VDD VSS
Xinput1 net1 d VDD VSS sg13g2_buf_1
Xstate_0___DFF_PN0_ state_0_ clk net1 rst_n VDD VSS sg13g2_dfrbpq_1
Xclkload0 open_clkload0_Y clk VDD VSS sg13g2_inv_1
Xoutput2 q state_0_ VDD VSS sg13g2_buf_1
* 1 physical cells without a SPICE subcircuit left out
.ends ctrl_small
