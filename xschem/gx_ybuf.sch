v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=IN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=IB}
T {bias} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 1 {name=MIB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input diode for the 8 uA from gx_bias, also biases the squaring cells' level shifts (IB)} -440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 170 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -180 200 0 1 {name=l2 lab=IB}
C {lab_pin.sym} -220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy into the PMOS diode} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=MPB l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode, long L against VDD steps} -360 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=PB}
C {lab_pin.sym} -20 -170 0 0 {name=l11 lab=PB}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPS l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias current into the follower} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=A}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
T {flipped voltage follower} 400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MF l=6u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower at the squarers' density, so their idle overdrive is its own, 0.5 V at 8 uA from the constant-overdrive bias} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=A}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MS l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink for two squarers, 130 uA at ss_hot and Y = -FS} 540 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=G2}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSS}
T {power-down} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSIB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=IB}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=A}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MSPB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=PB}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MSO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the squarer sources at VDD} 1040 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CA model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
T {loop compensation, about 0.55 pF: A dominant, unity gain near 15 MHz, below the source node pole with the 40 um2 squarers} 640 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 170 0 0 {name=l41 lab=A}
C {lab_pin.sym} 700 230 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MLS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {level shift, holds A one Vgs above the sink's gate so MF stays saturated} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l44 lab=A}
C {lab_pin.sym} 320 30 0 1 {name=l45 lab=G2}
C {lab_pin.sym} 320 0 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias current for the level shift} 240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l47 lab=G2}
C {lab_pin.sym} 280 200 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 320 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MSG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=G2}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
