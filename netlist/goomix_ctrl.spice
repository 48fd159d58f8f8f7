* goomix_ctrl gates, written by tools/gate_spice.py from 6_final.v
.subckt goomix_ctrl clk rst_n en_req en ready VDD VSS
X_32_ net4 net9 settled VDD VSS sg13g2_and2_1
X_33_ _07_ count_4_ count_5_ VDD VSS sg13g2_nand2b_1
X_34_ _08_ net9 count_2_ VDD VSS sg13g2_nand2_1
X_35_ _09_ count_1_ count_0_ VDD VSS sg13g2_nand2_1
X_36_ _10_ count_3_ _07_ _08_ _09_ VDD VSS sg13g2_nor4_1
X_37_ _00_ net4 _10_ VDD VSS sg13g2_or2_1
X_38_ _11_ count_0_ settled VDD VSS sg13g2_xnor2_1
X_39_ _01_ net9 _11_ _10_ VDD VSS sg13g2_a21o_1
X_40_ _12_ count_4_ net3 VDD VSS sg13g2_and2_1
X_41_ _13_ net3 VDD VSS sg13g2_inv_1
X_42_ _14_ count_4_ _13_ VDD VSS sg13g2_nor2_1
X_43_ _15_ count_3_ VDD VSS sg13g2_inv_1
X_44_ _16_ count_2_ VDD VSS sg13g2_inv_1
X_45_ _17_ settled count_0_ count_1_ VDD VSS sg13g2_nand3b_1
X_46_ _18_ _15_ _16_ _17_ VDD VSS sg13g2_nor3_1
X_47_ _02_ _12_ _14_ _18_ VDD VSS sg13g2_mux2_1
X_48_ _19_ count_4_ count_5_ VDD VSS sg13g2_nor2b_1
X_49_ _20_ count_3_ _16_ _19_ _17_ VDD VSS sg13g2_or4_1
X_50_ _21_ _16_ _17_ count_3_ VDD VSS sg13g2_o21ai_1
X_51_ _03_ _20_ _21_ _13_ VDD VSS sg13g2_a21oi_1
X_52_ _22_ _15_ _19_ _17_ VDD VSS sg13g2_a21oi_1
X_53_ _23_ _16_ _17_ _13_ VDD VSS sg13g2_a21o_1
X_54_ _04_ count_2_ _22_ _23_ VDD VSS sg13g2_a21oi_1
X_55_ _24_ net3 count_5_ VDD VSS sg13g2_and2_1
X_56_ _25_ _13_ count_5_ VDD VSS sg13g2_nor2_1
X_57_ _26_ count_3_ count_4_ VDD VSS sg13g2_nand2_1
X_58_ _27_ _16_ _17_ _26_ VDD VSS sg13g2_nor3_1
X_59_ _05_ _24_ _25_ _27_ VDD VSS sg13g2_mux2_1
X_60_ _28_ _15_ net9 count_2_ _19_ VDD VSS sg13g2_nand4_1
X_61_ _29_ settled _09_ VDD VSS sg13g2_nor2_1
X_62_ _30_ settled count_0_ VDD VSS sg13g2_nor2b_1
X_63_ _31_ count_1_ _30_ net9 VDD VSS sg13g2_o21ai_1
X_64_ _06_ _28_ _29_ _31_ VDD VSS sg13g2_a21oi_1
Xclkbuf_0_clk clknet_0_clk clk VDD VSS sg13g2_buf_2
Xclkbuf_1_0__f_clk clknet_1_0__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_2
Xclkbuf_1_1__f_clk clknet_1_1__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_2
Xclkload0 open_clkload0_Y clknet_1_1__leaf_clk VDD VSS sg13g2_inv_1
Xcount_0___DFFE_PN0P_ count_0_ clknet_1_1__leaf_clk _01_ net10 VDD VSS sg13g2_dfrbpq_1
Xcount_1___DFFE_PN0P_ count_1_ clknet_1_1__leaf_clk _06_ net10 VDD VSS sg13g2_dfrbpq_1
Xcount_2___DFFE_PN0P_ count_2_ clknet_1_0__leaf_clk _04_ net2 VDD VSS sg13g2_dfrbpq_1
Xcount_3___DFFE_PN0P_ count_3_ clknet_1_0__leaf_clk _03_ net2 VDD VSS sg13g2_dfrbpq_1
Xcount_4___DFFE_PN0P_ count_4_ clknet_1_0__leaf_clk _02_ net2 VDD VSS sg13g2_dfrbpq_1
Xcount_5___DFFE_PN0P_ count_5_ clknet_1_0__leaf_clk _05_ net2 VDD VSS sg13g2_dfrbpq_1
Xen__DFF_PN0_ net3 clknet_1_1__leaf_clk en_meta net10 VDD VSS sg13g2_dfrbpq_1
Xen_meta__DFF_PN0_ en_meta clknet_1_0__leaf_clk net1 net10 VDD VSS sg13g2_dfrbpq_1
Xinput1 net1 en_req VDD VSS sg13g2_buf_1
Xinput2 net2 rst_n VDD VSS sg13g2_buf_1
Xoutput3 en net9 VDD VSS sg13g2_buf_1
Xoutput4 ready net4 VDD VSS sg13g2_buf_1
Xplace10 net10 net2 VDD VSS sg13g2_buf_1
Xplace9 net9 net3 VDD VSS sg13g2_buf_1
Xsettled__DFF_PN0_ settled clknet_1_1__leaf_clk _00_ net10 VDD VSS sg13g2_dfrbpq_1
.ends goomix_ctrl
