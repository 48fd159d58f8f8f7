* a cut of the cells file for the loop-gain copy of gx_ybuf: the sink MS and the switch MSG both touch G2
.subckt gx_ybuf VDD VSS EN ENB IN OUT IB
XMF A IN OUT VSS sg13_hv_nmos w=4.2u l=4u ng=1 m=1
XMS OUT G2 VSS VSS sg13_hv_nmos w=16u l=2u ng=1 m=1
XMLS VDD A G2 VSS sg13_hv_nmos w=8u l=1u ng=1 m=1
XMLB G2 IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMSG G2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
.subckt gx_other VDD VSS G2
XMS VSS G2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
