* gx_core: quarter-square core, four predistorted squarers and the two source buffers

.subckt gx_core VDD VSS EN ENB X1 X2 Y1 Y2 IOP ION IB1 IB2

* squarer ij has its gate at Xi and its source at buffered Yj; IBj also biases its cells' level shifts
Xsq11 VDD VSS EN ENB X1 s1 IOP IB1 gx_sqcell
Xsq22 VDD VSS EN ENB X2 s2 IOP IB2 gx_sqcell
Xsq12 VDD VSS EN ENB X1 s2 ION IB2 gx_sqcell
Xsq21 VDD VSS EN ENB X2 s1 ION IB1 gx_sqcell

* source buffers
Xbuf1 VDD VSS EN ENB Y1 s1 IB1 gx_ybuf
Xbuf2 VDD VSS EN ENB Y2 s2 IB2 gx_ybuf

* estimated wire loads
Xcw_x1 X1 VSS cparasitic c=15f
Xcw_x2 X2 VSS cparasitic c=15f
Xcw_s1 s1 VSS cparasitic c=20f
Xcw_s2 s2 VSS cparasitic c=20f
Xcw_iop IOP VSS cparasitic c=20f
Xcw_ion ION VSS cparasitic c=20f

.ends gx_core
