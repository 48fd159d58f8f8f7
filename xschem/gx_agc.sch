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
C {ipin.sym} -600 -320 0 0 {name=p5 lab=VREF}
C {opin.sym} -600 -300 0 0 {name=p6 lab=VTUNE}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=IB}
T {Typed out by tools/schematic/gx_agc.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {bias} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPBN w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the PMOS bias, 5 uA} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode, 5 uA} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {replica attenuator, input from a string regulated to VREF} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MRP1 w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 0.16 V overdrive at 15 uA} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l9 lab=RP}
C {lab_pin.sym} -20 520 0 0 {name=l10 lab=GRP}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=SRP}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MRN1 w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 0.16 V overdrive at 15 uA} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l13 lab=RN}
C {lab_pin.sym} 380 520 0 0 {name=l14 lab=GRN}
C {lab_pin.sym} 420 550 0 1 {name=l15 lab=SRN}
C {lab_pin.sym} 420 520 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MRTP w=54u l=2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 1 {name=l17 lab=SRP}
C {lab_pin.sym} 780 520 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 820 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MRTN w=54u l=2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l21 lab=SRN}
C {lab_pin.sym} 1180 520 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1220 550 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MRB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 10 uA in} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 490 0 1 {name=l25 lab=IB}
C {lab_pin.sym} 1580 520 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1620 550 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=RRLP w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, sets the output pole} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 490 0 0 {name=l29 lab=TR}
C {lab_pin.sym} 2000 550 0 0 {name=l30 lab=RP}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RRLN w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 750 0 0 {name=l31 lab=TR}
C {lab_pin.sym} 0 810 0 0 {name=l32 lab=RN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MRNI w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the source bias, 1x} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 1 {name=l33 lab=PIR}
C {lab_pin.sym} 380 780 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 420 810 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MRPI w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source bias diode} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 810 0 1 {name=l37 lab=PIR}
C {lab_pin.sym} 780 780 0 0 {name=l38 lab=PIR}
C {lab_pin.sym} 820 750 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 820 780 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MRIP w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the pair current, 3x, long for noise} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 810 0 1 {name=l41 lab=RP}
C {lab_pin.sym} 1180 780 0 0 {name=l42 lab=PIR}
C {lab_pin.sym} 1220 750 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MRIN w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the pair current, 3x} 1640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 810 0 1 {name=l45 lab=RN}
C {lab_pin.sym} 1580 780 0 0 {name=l46 lab=PIR}
C {lab_pin.sym} 1620 750 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 780 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 780 0 0 {name=MRDG w=0.75u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode degeneration, small gate for a fast buffer} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 750 0 1 {name=l49 lab=SRP}
C {lab_pin.sym} 1980 780 0 0 {name=l50 lab=VGR}
C {lab_pin.sym} 2020 810 0 1 {name=l51 lab=SRN}
C {lab_pin.sym} 2020 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RRMP w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint, 15 % of the degeneration} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l53 lab=SRP}
C {lab_pin.sym} 0 1070 0 0 {name=l54 lab=MR}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RRMN w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1010 0 0 {name=l55 lab=MR}
C {lab_pin.sym} 400 1070 0 0 {name=l56 lab=SRN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MRD w=1.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate buffer diode, 20 MHz gate pole with RM} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1010 0 1 {name=l57 lab=VGR}
C {lab_pin.sym} 780 1040 0 0 {name=l58 lab=VGR}
C {lab_pin.sym} 820 1070 0 1 {name=l59 lab=MR}
C {lab_pin.sym} 820 1040 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MRT w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current, 2 to 30 uA from VTUNE} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l61 lab=VGR}
C {lab_pin.sym} 1180 1040 0 0 {name=l62 lab=VTUNE}
C {lab_pin.sym} 1220 1010 0 1 {name=l63 lab=CSR}
C {lab_pin.sym} 1220 1040 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MRTCS w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current switch} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 1 {name=l65 lab=CSR}
C {lab_pin.sym} 1580 1040 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1620 1010 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 1040 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=RCRP w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {common-mode sense, as in the main} 2040 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1010 0 0 {name=l69 lab=RP}
C {lab_pin.sym} 2000 1070 0 0 {name=l70 lab=GRP}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RCRN w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {common-mode sense, as in the main} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l71 lab=RN}
C {lab_pin.sym} 0 1330 0 0 {name=l72 lab=GRP}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RGP w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.175 V, the main's full-scale gate step} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l73 lab=GRP}
C {lab_pin.sym} 400 1330 0 0 {name=l74 lab=MG}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RGN w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.175 V, the main's full-scale gate step} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1270 0 0 {name=l75 lab=MG}
C {lab_pin.sym} 800 1330 0 0 {name=l76 lab=GRN}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RBA w=5e-07 l=0.0007587 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string, 2.5 uA with MG at VREF} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1270 0 0 {name=l77 lab=GRN}
C {lab_pin.sym} 1200 1330 0 0 {name=l78 lab=XT}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RBB w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {XT at 0.303 VREF} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1270 0 0 {name=l79 lab=XT}
C {lab_pin.sym} 1600 1330 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MRTS w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply, a quarter of the main's} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1330 0 1 {name=l81 lab=TR}
C {lab_pin.sym} 1980 1300 0 0 {name=l82 lab=CGR}
C {lab_pin.sym} 2020 1270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 1300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MRC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate common mode sense} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 1 {name=l85 lab=CDR}
C {lab_pin.sym} -20 1560 0 0 {name=l86 lab=MG}
C {lab_pin.sym} 20 1590 0 1 {name=l87 lab=CE1}
C {lab_pin.sym} 20 1560 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MRC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference input} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l89 lab=CGR}
C {lab_pin.sym} 380 1560 0 0 {name=l90 lab=VREF}
C {lab_pin.sym} 420 1590 0 1 {name=l91 lab=CE2}
C {lab_pin.sym} 420 1560 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1560 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, as in the main} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1530 0 0 {name=l93 lab=CE1}
C {lab_pin.sym} 800 1590 0 0 {name=l94 lab=CTR}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1530 0 0 {name=l95 lab=CE2}
C {lab_pin.sym} 1200 1590 0 0 {name=l96 lab=CTR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MRCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {amplifier tail, 5 uA} 1640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1530 0 1 {name=l97 lab=CTR}
C {lab_pin.sym} 1580 1560 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 1620 1590 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1560 0 0 {name=MRCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 2040 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1590 0 1 {name=l101 lab=CDR}
C {lab_pin.sym} 1980 1560 0 0 {name=l102 lab=CDR}
C {lab_pin.sym} 2020 1530 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2020 1560 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MRCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1850 0 1 {name=l105 lab=CGR}
C {lab_pin.sym} -20 1820 0 0 {name=l106 lab=CDR}
C {lab_pin.sym} 20 1790 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 1820 0 0 {name=RZ w=5e-07 l=7.757e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero for the Miller loop} 440 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1790 0 0 {name=l109 lab=CGR}
C {lab_pin.sym} 400 1850 0 0 {name=l110 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 800 1820 0 0 {name=CCR w=1.63e-05 l=1.63e-05 model=cap_cmim m=1 spiceprefix=X}
T {Miller capacitor, 0.4 pF} 840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1790 0 0 {name=l111 lab=CZ}
C {lab_pin.sym} 800 1850 0 0 {name=l112 lab=TR}
T {level shift of the replica outputs by one Vgs} -200 2210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=M1A w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, same Vgs as idle squarer} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 1 {name=l113 lab=AA}
C {lab_pin.sym} -20 2340 0 0 {name=l114 lab=RP}
C {lab_pin.sym} 20 2370 0 1 {name=l115 lab=S1}
C {lab_pin.sym} 20 2340 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2340 0 0 {name=MIA w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, 5 uA, long for matching} 440 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l117 lab=AA}
C {lab_pin.sym} 380 2340 0 0 {name=l118 lab=PB}
C {lab_pin.sym} 420 2310 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 420 2340 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2340 0 0 {name=M3A w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2310 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 780 2340 0 0 {name=l122 lab=AA}
C {lab_pin.sym} 820 2370 0 1 {name=l123 lab=BA}
C {lab_pin.sym} 820 2340 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=MCA w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 1 {name=l125 lab=BA}
C {lab_pin.sym} 1180 2340 0 0 {name=l126 lab=IB}
C {lab_pin.sym} 1220 2370 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 2340 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2340 0 0 {name=M2A w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the squarer currents} 1640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2310 0 1 {name=l129 lab=S1}
C {lab_pin.sym} 1580 2340 0 0 {name=l130 lab=BA}
C {lab_pin.sym} 1620 2370 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 2340 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 2340 0 0 {name=CAA w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2310 0 0 {name=l133 lab=AA}
C {lab_pin.sym} 2000 2370 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=M1B w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, same Vgs as idle squarer} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l135 lab=AB}
C {lab_pin.sym} -20 2600 0 0 {name=l136 lab=RN}
C {lab_pin.sym} 20 2630 0 1 {name=l137 lab=S2}
C {lab_pin.sym} 20 2600 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MIB w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, 5 uA, long for matching} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2630 0 1 {name=l139 lab=AB}
C {lab_pin.sym} 380 2600 0 0 {name=l140 lab=PB}
C {lab_pin.sym} 420 2570 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 420 2600 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=M3B w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 780 2600 0 0 {name=l144 lab=AB}
C {lab_pin.sym} 820 2630 0 1 {name=l145 lab=BB}
C {lab_pin.sym} 820 2600 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MCB w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l147 lab=BB}
C {lab_pin.sym} 1180 2600 0 0 {name=l148 lab=IB}
C {lab_pin.sym} 1220 2630 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1220 2600 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2600 0 0 {name=M2B w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the squarer currents} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2570 0 1 {name=l151 lab=S2}
C {lab_pin.sym} 1580 2600 0 0 {name=l152 lab=BB}
C {lab_pin.sym} 1620 2630 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1620 2600 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 2600 0 0 {name=CAB w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2570 0 0 {name=l155 lab=AB}
C {lab_pin.sym} 2000 2630 0 0 {name=l156 lab=VSS}
T {squarers, IOP - ION = beta VD^2, into VTUNE less the reference} -200 2990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MQ11 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3090 0 1 {name=l157 lab=IOPN}
C {lab_pin.sym} -20 3120 0 0 {name=l158 lab=RN}
C {lab_pin.sym} 20 3150 0 1 {name=l159 lab=S1}
C {lab_pin.sym} 20 3120 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3120 0 0 {name=MQ22 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 440 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3090 0 1 {name=l161 lab=IOPN}
C {lab_pin.sym} 380 3120 0 0 {name=l162 lab=RP}
C {lab_pin.sym} 420 3150 0 1 {name=l163 lab=S2}
C {lab_pin.sym} 420 3120 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3120 0 0 {name=MQ12 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 840 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3090 0 1 {name=l165 lab=VTUNE}
C {lab_pin.sym} 780 3120 0 0 {name=l166 lab=RN}
C {lab_pin.sym} 820 3150 0 1 {name=l167 lab=S2}
C {lab_pin.sym} 820 3120 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3120 0 0 {name=MQ21 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3090 0 1 {name=l169 lab=VTUNE}
C {lab_pin.sym} 1180 3120 0 0 {name=l170 lab=RP}
C {lab_pin.sym} 1220 3150 0 1 {name=l171 lab=S1}
C {lab_pin.sym} 1220 3120 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3120 0 0 {name=MPI1 w=24u l=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror, long for matching} 1640 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3150 0 1 {name=l173 lab=IOPN}
C {lab_pin.sym} 1580 3120 0 0 {name=l174 lab=IOPN}
C {lab_pin.sym} 1620 3090 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1620 3120 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3120 0 0 {name=MPI2 w=24u l=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror, long for matching} 2040 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3150 0 1 {name=l177 lab=VTUNE}
C {lab_pin.sym} 1980 3120 0 0 {name=l178 lab=IOPN}
C {lab_pin.sym} 2020 3090 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2020 3120 0 1 {name=l180 lab=VDD}
T {reference sink VREF/RX} -200 3510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3640 0 0 {name=MVT w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {amplifier tail, 5 uA} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3670 0 1 {name=l181 lab=VS}
C {lab_pin.sym} -20 3640 0 0 {name=l182 lab=PB}
C {lab_pin.sym} 20 3610 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 20 3640 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3640 0 0 {name=MVA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair for inputs near 0.5 V} 440 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3670 0 1 {name=l185 lab=XG}
C {lab_pin.sym} 380 3640 0 0 {name=l186 lab=X}
C {lab_pin.sym} 420 3610 0 1 {name=l187 lab=VS}
C {lab_pin.sym} 420 3640 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3640 0 0 {name=MVB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair} 840 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3670 0 1 {name=l189 lab=XD}
C {lab_pin.sym} 780 3640 0 0 {name=l190 lab=XT}
C {lab_pin.sym} 820 3610 0 1 {name=l191 lab=VS}
C {lab_pin.sym} 820 3640 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3640 0 0 {name=MVL1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3610 0 1 {name=l193 lab=XD}
C {lab_pin.sym} 1180 3640 0 0 {name=l194 lab=XD}
C {lab_pin.sym} 1220 3670 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 3640 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3640 0 0 {name=MVL2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load} 1640 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3610 0 1 {name=l197 lab=XG}
C {lab_pin.sym} 1580 3640 0 0 {name=l198 lab=XD}
C {lab_pin.sym} 1620 3670 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 3640 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3640 0 0 {name=MX w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower inside the loop, sinks from VTUNE} 2040 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3610 0 1 {name=l201 lab=VTUNE}
C {lab_pin.sym} 1980 3640 0 0 {name=l202 lab=XG}
C {lab_pin.sym} 2020 3670 0 1 {name=l203 lab=X}
C {lab_pin.sym} 2020 3640 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=RX w=5e-07 l=0.001306 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets the gain target, K = 1 at tt with the present core} 40 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3870 0 0 {name=l205 lab=X}
C {lab_pin.sym} 0 3930 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 3900 0 0 {name=CX w=1.1e-05 l=1.1e-05 model=cap_cmim m=1 spiceprefix=X}
T {dominant pole, 0.18 pF} 440 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3870 0 0 {name=l207 lab=XG}
C {lab_pin.sym} 400 3930 0 0 {name=l208 lab=VSS}
T {integrator and parking} -200 4290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4420 0 0 {name=CT w=1.63e-05 l=1.63e-05 model=cap_cmim m=1 spiceprefix=X}
T {integrator, 0.4 pF with the triode gates} 40 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4390 0 0 {name=l209 lab=VTUNE}
C {lab_pin.sym} 0 4450 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 4420 0 0 {name=RPK w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gentle on VREF while parking} 440 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4390 0 0 {name=l211 lab=VREF}
C {lab_pin.sym} 400 4450 0 0 {name=l212 lab=PK}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4420 0 0 {name=MPKN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks VTUNE at VREF when off} 840 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4390 0 1 {name=l213 lab=VTUNE}
C {lab_pin.sym} 780 4420 0 0 {name=l214 lab=ENB}
C {lab_pin.sym} 820 4450 0 1 {name=l215 lab=PK}
C {lab_pin.sym} 820 4420 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4420 0 0 {name=MPKP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks VTUNE at VREF when off} 1240 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4450 0 1 {name=l217 lab=VTUNE}
C {lab_pin.sym} 1180 4420 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 1220 4390 0 1 {name=l219 lab=PK}
C {lab_pin.sym} 1220 4420 0 1 {name=l220 lab=VDD}
T {power down} -200 4810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4940 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias gate off} 40 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4910 0 1 {name=l221 lab=IB}
C {lab_pin.sym} -20 4940 0 0 {name=l222 lab=ENB}
C {lab_pin.sym} 20 4970 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 20 4940 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4940 0 0 {name=MDPB w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias off} 440 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4970 0 1 {name=l225 lab=PB}
C {lab_pin.sym} 380 4940 0 0 {name=l226 lab=EN}
C {lab_pin.sym} 420 4910 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 420 4940 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4940 0 0 {name=MDAA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 840 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4910 0 1 {name=l229 lab=AA}
C {lab_pin.sym} 780 4940 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 820 4970 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 820 4940 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4940 0 0 {name=MDAB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 1240 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4910 0 1 {name=l233 lab=AB}
C {lab_pin.sym} 1180 4940 0 0 {name=l234 lab=ENB}
C {lab_pin.sym} 1220 4970 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1220 4940 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4940 0 0 {name=MDXG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference off} 1640 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4910 0 1 {name=l237 lab=XG}
C {lab_pin.sym} 1580 4940 0 0 {name=l238 lab=ENB}
C {lab_pin.sym} 1620 4970 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1620 4940 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4940 0 0 {name=MDIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror off} 2040 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4970 0 1 {name=l241 lab=IOPN}
C {lab_pin.sym} 1980 4940 0 0 {name=l242 lab=EN}
C {lab_pin.sym} 2020 4910 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2020 4940 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5200 0 0 {name=MDTR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica load supply off} 40 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5230 0 1 {name=l245 lab=CGR}
C {lab_pin.sym} -20 5200 0 0 {name=l246 lab=EN}
C {lab_pin.sym} 20 5170 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 20 5200 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5200 0 0 {name=MDIR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica current sources off} 440 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 5230 0 1 {name=l249 lab=PIR}
C {lab_pin.sym} 380 5200 0 0 {name=l250 lab=EN}
C {lab_pin.sym} 420 5170 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 420 5200 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 5200 0 0 {name=MDDR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the mirror} 840 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 5230 0 1 {name=l253 lab=CDR}
C {lab_pin.sym} 780 5200 0 0 {name=l254 lab=EN}
C {lab_pin.sym} 820 5170 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 820 5200 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5200 0 0 {name=MDGR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica triode gate} 1240 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 5170 0 1 {name=l257 lab=VGR}
C {lab_pin.sym} 1180 5200 0 0 {name=l258 lab=ENB}
C {lab_pin.sym} 1220 5230 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1220 5200 0 1 {name=l260 lab=VSS}
T {estimated wire loads} -200 5590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 5720 0 0 {name=CWV model=cparasitic C=2e-14 spiceprefix=X}
T {VTUNE inside the block} 40 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5690 0 0 {name=l261 lab=VTUNE}
C {lab_pin.sym} 0 5750 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 5720 0 0 {name=CWRP model=cparasitic C=1e-14 spiceprefix=X}
T {replica output to four squarers} 440 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 5690 0 0 {name=l263 lab=RP}
C {lab_pin.sym} 400 5750 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 5720 0 0 {name=CWRN model=cparasitic C=1e-14 spiceprefix=X}
T {replica output to four squarers} 840 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 5690 0 0 {name=l265 lab=RN}
C {lab_pin.sym} 800 5750 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 5720 0 0 {name=CWTR model=cparasitic C=5e-15 spiceprefix=X}
T {replica load supply} 1240 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 5690 0 0 {name=l267 lab=TR}
C {lab_pin.sym} 1200 5750 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 5720 0 0 {name=CWGR model=cparasitic C=5e-15 spiceprefix=X}
T {replica triode gate} 1640 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 5690 0 0 {name=l269 lab=VGR}
C {lab_pin.sym} 1600 5750 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 5720 0 0 {name=CWCG model=cparasitic C=5e-15 spiceprefix=X}
T {feedback output} 2040 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 5690 0 0 {name=l271 lab=CGR}
C {lab_pin.sym} 2000 5750 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5980 0 0 {name=CWXG model=cparasitic C=5e-15 spiceprefix=X}
T {reference amplifier output} 40 5910 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5950 0 0 {name=l273 lab=XG}
C {lab_pin.sym} 0 6010 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 5980 0 0 {name=CWIO model=cparasitic C=5e-15 spiceprefix=X}
T {IOP mirror gate} 440 5910 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 5950 0 0 {name=l275 lab=IOPN}
C {lab_pin.sym} 400 6010 0 0 {name=l276 lab=VSS}
