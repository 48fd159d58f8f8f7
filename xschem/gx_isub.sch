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
T {ION path, one PMOS mirror} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=8e-6 l=61.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2k, 0.16 V at 80 uA, more would pull ION below 1.55 V at ss cold} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 w=84u l=2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ION diode 80 uA, W/L 42 keeps the pin in its window, body on source} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=ION}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=gn}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sn1}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=sn1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=8e-6 l=61.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1, wide for matching} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=sn2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 w=84u l=2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources ION into IOUT, as M1} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=IOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=sn2}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=sn2}
T {IOP path, PMOS mirror then NMOS mirror to turn the current round} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=8e-6 l=61.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1, wide for matching} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 550 0 0 {name=l14 lab=sp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=M3 w=84u l=2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP diode 80 uA, as M1} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 550 0 1 {name=l15 lab=IOP}
C {lab_pin.sym} 380 520 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 420 490 0 1 {name=l17 lab=sp1}
C {lab_pin.sym} 420 520 0 1 {name=l18 lab=sp1}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=R4 w=8e-6 l=61.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1, wide for matching} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 490 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 800 550 0 0 {name=l20 lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=M4 w=84u l=2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP copy into the NMOS mirror, as M1} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l21 lab=nd}
C {lab_pin.sym} 1180 520 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1220 490 0 1 {name=l23 lab=sp2}
C {lab_pin.sym} 1220 520 0 1 {name=l24 lab=sp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=M5 w=48u l=2u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second mirror turns IOP round, 96 um2 for matching} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 490 0 1 {name=l25 lab=nd}
C {lab_pin.sym} 1580 520 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 1620 550 0 1 {name=l27 lab=sn5}
C {lab_pin.sym} 1620 520 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=R5 w=8e-6 l=230.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.5k, 0.6 V at 80 uA, puts nd near IOUT at 1.65 V} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 490 0 0 {name=l29 lab=sn5}
C {lab_pin.sym} 2000 550 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M6 w=48u l=2u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks IOP from IOUT, as M5} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l31 lab=IOUT}
C {lab_pin.sym} -20 780 0 0 {name=l32 lab=nd}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=sn6}
C {lab_pin.sym} 20 780 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=R6 w=8e-6 l=230.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R5} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 750 0 0 {name=l35 lab=sn6}
C {lab_pin.sym} 400 810 0 0 {name=l36 lab=VSS}
T {diode switches, opened when disabled so the pins are never driven} -200 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode switch, no DC current} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l37 lab=ION}
C {lab_pin.sym} -20 1300 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 20 1330 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 20 1300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=M8 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode switch, on at high ION} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1330 0 1 {name=l41 lab=gn}
C {lab_pin.sym} 380 1300 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 420 1270 0 1 {name=l43 lab=ION}
C {lab_pin.sym} 420 1300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M9 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode switch, no DC current} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l45 lab=IOP}
C {lab_pin.sym} 780 1300 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 820 1330 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 820 1300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=M10 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode switch, on at high IOP} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1330 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 1180 1300 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1220 1270 0 1 {name=l51 lab=IOP}
C {lab_pin.sym} 1220 1300 0 1 {name=l52 lab=VDD}
T {power down} -200 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds ION gates off} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1850 0 1 {name=l53 lab=gn}
C {lab_pin.sym} -20 1820 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 20 1790 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1820 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds IOP gates off} 440 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1850 0 1 {name=l57 lab=gp}
C {lab_pin.sym} 380 1820 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 420 1790 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 420 1820 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds NMOS mirror off} 840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1790 0 1 {name=l61 lab=nd}
C {lab_pin.sym} 780 1820 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 820 1850 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 1820 0 1 {name=l64 lab=VSS}
