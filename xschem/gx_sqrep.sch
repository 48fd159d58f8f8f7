v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schematic/gx_sqrep.py from gx_sqcell.sch; edit the script, not this file} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=G}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=S}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=D}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=NB}
T {replica mirror} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=MPD l=6u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_sqcell's MPD at twice the length} -360 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=P}
C {lab_pin.sym} -20 -170 0 0 {name=l3 lab=P}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPM l=6u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_sqcell's MPM at twice the length} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=P}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=MG}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {predistortion} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MK l=8u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_sqcell's MK at twice the length} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=MG}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=KG}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=G}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=MG}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MKF l=12u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MKF at twice the length} 640 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=G}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=KG}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MKF2 l=12u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MKF2 at twice the length} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=MG}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=KG}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MKB l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MKB at twice the length} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=KG}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR l=24u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MR at twice the length} -360 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=P}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=G}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT l=24u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MT at twice the length} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=G}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=G}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=S}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
T {squarer} 400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MM l=12u w=5.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MM at twice the length} 540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=D}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=MG}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=S}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSS}
T {power-down} 800 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MSP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_sqcell's MSP} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=P}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MSG} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=MG}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MSK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_sqcell's MSK} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=KG}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {estimated wire loads} 0 370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWP model=cparasitic C=18f spiceprefix=X}
T {mirror gate line, drawn 16 to 20 fF} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l900 lab=P}
C {lab_pin.sym} 0 530 0 0 {name=l901 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CWMG model=cparasitic C=21f spiceprefix=X}
T {squarer gate line, drawn 19 to 23 fF} 440 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l902 lab=MG}
C {lab_pin.sym} 400 530 0 0 {name=l903 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=CWKG model=cparasitic C=8f spiceprefix=X}
T {follower node} 840 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 0 {name=l904 lab=KG}
C {lab_pin.sym} 800 530 0 0 {name=l905 lab=VSS}
