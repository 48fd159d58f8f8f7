* a cut of the hand-written gx_core
.subckt gx_core VDD VSS EN ENB X1 X2 Y1 Y2 IOP ION IB1 IB2
Xsq11 VDD VSS EN ENB X1 s1 IOP IB1 gx_sqcell
Xbuf1 VDD VSS EN ENB Y1 s1 IB1 gx_ybuf
.ends gx_core
