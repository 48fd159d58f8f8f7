v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=S}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=D}
T {replica mirror} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 1 {name=MPD l=4u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, 0.3 V overdrive at 5 uA, L = 4u for output resistance} -360 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=P}
C {lab_pin.sym} -20 -170 0 0 {name=l3 lab=P}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPM l=4u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MPD, drains both near 2.1 V} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=P}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=MG}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {predistortion} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MK l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {triode R, about 16 kOhm so k / theta is near its best, follows hole mobility} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=MG}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=G}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=MG}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR l=8u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica T1, one eighth of MM} -360 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=P}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=G}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MT l=8u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {T2, equal to MR, returns the R current from G to S} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=G}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=G}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=S}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
T {squarer} 400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MM l=4u w=12.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {main squarer T3, 40 uA at 0.5 V overdrive, L = 4u for matching and a small theta} 540 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=D}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=MG}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=S}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSS}
