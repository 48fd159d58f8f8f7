* a cut of the cells file for the k = 0 copy
.subckt gx_sqcell VDD VSS G S D
XMPD P P VDD VDD sg13_hv_pmos w=2.6u l=4u ng=1 m=1
XMPM MG P VDD VDD sg13_hv_pmos w=2.6u l=4u ng=1 m=1
XMK G VSS MG MG sg13_hv_pmos w=3u l=2u ng=1 m=1
XMR P G S VSS sg13_hv_nmos w=1.6u l=4u ng=1 m=1
XMT G G S VSS sg13_hv_nmos w=1.6u l=4u ng=1 m=1
XMM D MG S VSS sg13_hv_nmos w=12.8u l=4u ng=2 m=1
.ends gx_sqcell
.subckt gx_ybuf VDD VSS EN ENB IN OUT IB
XMK A VSS OUT OUT sg13_hv_pmos w=3u l=2u ng=1 m=1
.ends gx_ybuf
