v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=ENB}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=IOP}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ION}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=IOUT}
T {Typed out by tools/schematic/gx_isub.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {pin mirrors, IOP and ION alike} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=64.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4.2k, 0.42 V at 100 uA keeps IOP above 1.8 V at ss hot} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 w=400u l=1u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP diode, W/L 400 for a low Vsg, 400 um2 for matching} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=IOP}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=IOP}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=s1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=4e-6 l=64.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 w=400u l=1u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=IOP}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=s2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=4e-6 l=64.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M3 w=400u l=1u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=ION}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=ION}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=s3}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=s3}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4 w=4e-6 l=64.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=M4 w=400u l=1u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=ION}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=s4}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M5 w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, holds the IOP copy's drain where the ION copy's is} 840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=A}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M6 w=200u l=0.5u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, as M5, ION copy into IOUT} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=IOUT}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=vc}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=xn}
T {cascode bias at 0.47 VDD} -200 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {divider switch, off when disabled} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=vt}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=R7 w=0.5e-6 l=622.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {320k, 5 uA divider, vc near 1.4 V at 3.0 V} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 750 0 0 {name=l37 lab=vt}
C {lab_pin.sym} 400 810 0 0 {name=l38 lab=vc}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=R8 w=0.5e-6 l=544.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {280k, pulls vc low when disabled} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 750 0 0 {name=l39 lab=vc}
C {lab_pin.sym} 800 810 0 0 {name=l40 lab=VSS}
T {NMOS mirror turns the IOP copy round, self-biased cascode} -200 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R9 w=2e-6 l=26.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3.5k, sets the lower devices' Vds near 0.16 V} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l41 lab=A}
C {lab_pin.sym} 0 1330 0 0 {name=l42 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=M8 w=100u l=1u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input cascode} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 1 {name=l43 lab=B}
C {lab_pin.sym} 380 1300 0 0 {name=l44 lab=A}
C {lab_pin.sym} 420 1330 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 420 1300 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M9 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input device, 200 um2 for matching} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l47 lab=y1}
C {lab_pin.sym} 780 1300 0 0 {name=l48 lab=B}
C {lab_pin.sym} 820 1330 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 820 1300 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=R10 w=4e-6 l=92.20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6k, 0.27 V at 45 uA, as much as the cascode allows} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1270 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 1200 1330 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M10 w=100u l=1u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode, as M8} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1270 0 1 {name=l53 lab=IOUT}
C {lab_pin.sym} 1580 1300 0 0 {name=l54 lab=A}
C {lab_pin.sym} 1620 1330 0 1 {name=l55 lab=y2}
C {lab_pin.sym} 1620 1300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=M11 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the IOP copy from IOUT, as M9} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1270 0 1 {name=l57 lab=y2}
C {lab_pin.sym} 1980 1300 0 0 {name=l58 lab=B}
C {lab_pin.sym} 2020 1330 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 2020 1300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R11 w=4e-6 l=92.20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R10} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1530 0 0 {name=l61 lab=t2}
C {lab_pin.sym} 0 1590 0 0 {name=l62 lab=VSS}
T {parking when disabled; IOUT is never driven} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks IOP and the IOP mirror at VDD} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 1 {name=l63 lab=IOP}
C {lab_pin.sym} -20 2080 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 20 2050 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks ION and the ION mirror at VDD} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2110 0 1 {name=l67 lab=ION}
C {lab_pin.sym} 380 2080 0 0 {name=l68 lab=EN}
C {lab_pin.sym} 420 2050 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 420 2080 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=M14 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the NMOS mirror} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 1 {name=l71 lab=A}
C {lab_pin.sym} 780 2080 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 820 2110 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l74 lab=VSS}
