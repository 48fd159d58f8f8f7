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
C {ipin.sym} -600 -320 0 0 {name=p5 lab=INP}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=INN}
C {opin.sym} -600 -280 0 0 {name=p7 lab=OUTP}
C {opin.sym} -600 -260 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=VTUNE}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=IB}
T {Typed out by tools/schematic/gx_atten.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {input divider, 0.35 of the input reaches the gates} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSP w=5e-07 l=0.0002527 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series arm, 400k input resistance} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RSN w=5e-07 l=0.0002527 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series arm} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RHP w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {shunt half, ratio with series arm} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=GP}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=MP}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RHN w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {shunt half} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=GN}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=MN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MSN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens shunt when off, few k vs 140k} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=MP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=MN}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {other half of shunt switch} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l13 lab=MN}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=MP}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=VDD}
T {degenerated pair} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MP1 w=18u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 60 uA at 0.35 V overdrive} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=GP}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=SP}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MN1 w=18u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 60 uA at 0.35 V overdrive} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 380 520 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 420 550 0 1 {name=l23 lab=SN}
C {lab_pin.sym} 420 520 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MT w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode degeneration, about 60k at tt} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 780 520 0 0 {name=l26 lab=VTUNE}
C {lab_pin.sym} 820 550 0 1 {name=l27 lab=SN}
C {lab_pin.sym} 820 520 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MTP w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat for ff headroom} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 1180 520 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1220 550 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MTN w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat for ff headroom} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 490 0 1 {name=l33 lab=SN}
C {lab_pin.sym} 1580 520 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1620 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 10 uA in} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 490 0 1 {name=l37 lab=IB}
C {lab_pin.sym} 1980 520 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 2020 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l40 lab=VSS}
T {loads and common-mode feedback} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RLP w=1e-06 l=0.0001235 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, carries the tail at 3.0 V and ss} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l41 lab=T}
C {lab_pin.sym} 0 1070 0 0 {name=l42 lab=OUTP}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RLN w=1e-06 l=0.0001235 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1010 0 0 {name=l43 lab=T}
C {lab_pin.sym} 400 1070 0 0 {name=l44 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=MTS w=40u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load switch, 20 mV at 130 uA} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 1 {name=l45 lab=T}
C {lab_pin.sym} 780 1040 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 820 1010 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 820 1040 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MIP w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {common-mode current, small for the output pole} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 1180 1040 0 0 {name=l50 lab=CG}
C {lab_pin.sym} 1220 1010 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MIN w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {common-mode current, small for the output pole} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 1580 1040 0 0 {name=l54 lab=CG}
C {lab_pin.sym} 1620 1010 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1620 1040 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=RCP w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {output common-mode sense} 2040 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1010 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 2000 1070 0 0 {name=l58 lab=CMS}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RCN w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {output common-mode sense} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 0 1330 0 0 {name=l60 lab=CMS}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RD w=5e-07 l=0.000642 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CMS at 0.825 of the output level} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l61 lab=CMS}
C {lab_pin.sym} 400 1330 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense input} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l63 lab=CD}
C {lab_pin.sym} 780 1300 0 0 {name=l64 lab=CMS}
C {lab_pin.sym} 820 1330 0 1 {name=l65 lab=CE1}
C {lab_pin.sym} 820 1300 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input common mode as reference} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l67 lab=CG}
C {lab_pin.sym} 1180 1300 0 0 {name=l68 lab=MP}
C {lab_pin.sym} 1220 1330 0 1 {name=l69 lab=CE2}
C {lab_pin.sym} 1220 1300 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, slews fast at low gm} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1270 0 0 {name=l71 lab=CE1}
C {lab_pin.sym} 1600 1330 0 0 {name=l72 lab=CT}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1270 0 0 {name=l73 lab=CE2}
C {lab_pin.sym} 2000 1330 0 0 {name=l74 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MCT w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {amplifier tail, 10 uA for slew} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l75 lab=CT}
C {lab_pin.sym} -20 1560 0 0 {name=l76 lab=IB}
C {lab_pin.sym} 20 1590 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=MCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1590 0 1 {name=l79 lab=CD}
C {lab_pin.sym} 380 1560 0 0 {name=l80 lab=CD}
C {lab_pin.sym} 420 1530 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 420 1560 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1590 0 1 {name=l83 lab=CG}
C {lab_pin.sym} 780 1560 0 0 {name=l84 lab=CD}
C {lab_pin.sym} 820 1530 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 820 1560 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1560 0 0 {name=CCG w=3.65e-05 l=3.65e-05 model=cap_cmim m=1 spiceprefix=X}
T {dominant pole of the loop, 2 pF} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1530 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1200 1590 0 0 {name=l88 lab=CG}
T {power down} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias gate off} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 1 {name=l89 lab=IB}
C {lab_pin.sym} -20 2080 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 20 2110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=MDT w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply off} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2110 0 1 {name=l93 lab=CG}
C {lab_pin.sym} 380 2080 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 420 2050 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 420 2080 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=MOP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks OUTP at VSS} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 780 2080 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 820 2110 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks OUTN at VSS} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 1180 2080 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 1220 2110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l104 lab=VSS}
