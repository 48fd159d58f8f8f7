* a cut of an extracted gx_core
.subckt gx_core VDD VSS EN ENB X1 X2 Y1 Y2 IOP ION IB1 IB2
X14 ION xsq21_mg s1 VSS sg13_hv_nmos ad=0.952p pd=6.28u as=0.952p ps=6.28u w=2.8u l=6u pre_layout=0
X23 IOP xsq22_mg s2 VSS sg13_hv_nmos ad=0.952p pd=6.28u as=0.952p ps=6.28u w=2.8u l=6u pre_layout=0
Cw0 EN ENB 7.119e-17
.ends
