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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 10 uA in} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MPBN w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the PMOS bias, 5 uA} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode, 5 uA} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {replica attenuator, input from a string regulated to VREF} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MRP w=9u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, main density at a quarter of its current} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=RP}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=GRP}
C {lab_pin.sym} 20 550 0 1 {name=l15 lab=SRP}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MRN w=9u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, main density at a quarter of its current} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l17 lab=RN}
C {lab_pin.sym} 380 520 0 0 {name=l18 lab=GRN}
C {lab_pin.sym} 420 550 0 1 {name=l19 lab=SRN}
C {lab_pin.sym} 420 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MRT w=4u l=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode, same size as the main} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 1 {name=l21 lab=SRP}
C {lab_pin.sym} 780 520 0 0 {name=l22 lab=VTUNE}
C {lab_pin.sym} 820 550 0 1 {name=l23 lab=SRN}
C {lab_pin.sym} 820 520 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MRTP w=54u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 15 uA, large for matching} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l25 lab=SRP}
C {lab_pin.sym} 1180 520 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1220 550 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MRTN w=54u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 15 uA, large for matching} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 490 0 1 {name=l29 lab=SRN}
C {lab_pin.sym} 1580 520 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 1620 550 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=MRTS w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load switch} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 550 0 1 {name=l33 lab=TR}
C {lab_pin.sym} 1980 520 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 2020 490 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2020 520 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RLRP w=1e-06 l=0.0003867 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, carries most of the tail at tt} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=TR}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=RP}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=RLRN w=1e-06 l=0.0003867 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, carries most of the tail at tt} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 750 0 0 {name=l39 lab=TR}
C {lab_pin.sym} 400 810 0 0 {name=l40 lab=RN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=MRI w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {common-mode current for both outputs} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 810 0 1 {name=l41 lab=CI}
C {lab_pin.sym} 780 780 0 0 {name=l42 lab=CGR}
C {lab_pin.sym} 820 750 0 1 {name=l43 lab=TR}
C {lab_pin.sym} 820 780 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=RCIP w=1e-06 l=0.0001816 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {splits the common-mode current} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 750 0 0 {name=l45 lab=CI}
C {lab_pin.sym} 1200 810 0 0 {name=l46 lab=RP}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=RCIN w=1e-06 l=0.0001816 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {splits the common-mode current} 1640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 750 0 0 {name=l47 lab=CI}
C {lab_pin.sym} 1600 810 0 0 {name=l48 lab=RN}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=RCRP w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {common-mode sense, as in the main} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 750 0 0 {name=l49 lab=RP}
C {lab_pin.sym} 2000 810 0 0 {name=l50 lab=GRP}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RCRN w=5e-07 l=0.0002722 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {common-mode sense, as in the main} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l51 lab=RN}
C {lab_pin.sym} 0 1070 0 0 {name=l52 lab=GRP}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RGP w=5e-07 l=0.0001943 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.25 V, 1.4x the full-scale gate step} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1010 0 0 {name=l53 lab=GRP}
C {lab_pin.sym} 400 1070 0 0 {name=l54 lab=MG}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=RGN w=5e-07 l=0.0001943 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.25 V, 1.4x the full-scale gate step} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1010 0 0 {name=l55 lab=MG}
C {lab_pin.sym} 800 1070 0 0 {name=l56 lab=GRN}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RBA w=5e-07 l=0.0007003 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string, 2.5 uA with MG at VREF} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1010 0 0 {name=l57 lab=GRN}
C {lab_pin.sym} 1200 1070 0 0 {name=l58 lab=XT}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RBB w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {XT at 0.303 VREF} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1010 0 0 {name=l59 lab=XT}
C {lab_pin.sym} 1600 1070 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MRC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate common mode sense} 2040 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1010 0 1 {name=l61 lab=CDR}
C {lab_pin.sym} 1980 1040 0 0 {name=l62 lab=MG}
C {lab_pin.sym} 2020 1070 0 1 {name=l63 lab=CE1}
C {lab_pin.sym} 2020 1040 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MRC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference input} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=CGR}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=VREF}
C {lab_pin.sym} 20 1330 0 1 {name=l67 lab=CE2}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RE1 w=5e-07 l=4.838e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, 2.8 MHz loop at tt} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l69 lab=CE1}
C {lab_pin.sym} 400 1330 0 0 {name=l70 lab=CTR}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RE2 w=5e-07 l=4.838e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1270 0 0 {name=l71 lab=CE2}
C {lab_pin.sym} 800 1330 0 0 {name=l72 lab=CTR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MRCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {amplifier tail, 10 uA for slew} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l73 lab=CTR}
C {lab_pin.sym} 1180 1300 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 1220 1330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MRCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1330 0 1 {name=l77 lab=CDR}
C {lab_pin.sym} 1580 1300 0 0 {name=l78 lab=CDR}
C {lab_pin.sym} 1620 1270 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1620 1300 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MRCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1330 0 1 {name=l81 lab=CGR}
C {lab_pin.sym} 1980 1300 0 0 {name=l82 lab=CDR}
C {lab_pin.sym} 2020 1270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 1300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CCR w=3.65e-05 l=3.65e-05 model=cap_cmim m=1 spiceprefix=X}
T {dominant pole, 2 pF as in the main} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1530 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=l86 lab=CZ}
C {sg13g2_pr/rppd.sym} 400 1560 0 0 {name=RZ w=5e-07 l=5.811e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero on the replica output pole, 2.6 MHz} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1530 0 0 {name=l87 lab=CZ}
C {lab_pin.sym} 400 1590 0 0 {name=l88 lab=CGR}
T {level shift of the replica outputs by one Vgs} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M1A w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, same Vgs as idle squarer} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 1 {name=l89 lab=AA}
C {lab_pin.sym} -20 2080 0 0 {name=l90 lab=RP}
C {lab_pin.sym} 20 2110 0 1 {name=l91 lab=S1}
C {lab_pin.sym} 20 2080 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=MIA w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, 5 uA, long for matching} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2110 0 1 {name=l93 lab=AA}
C {lab_pin.sym} 380 2080 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 420 2050 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 420 2080 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=M3A w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 2080 0 0 {name=l98 lab=AA}
C {lab_pin.sym} 820 2110 0 1 {name=l99 lab=BA}
C {lab_pin.sym} 820 2080 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MCA w=4.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l101 lab=BA}
C {lab_pin.sym} 1180 2080 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 1220 2110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2080 0 0 {name=M2A w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the squarer currents} 1640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2050 0 1 {name=l105 lab=S1}
C {lab_pin.sym} 1580 2080 0 0 {name=l106 lab=BA}
C {lab_pin.sym} 1620 2110 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 2080 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 2080 0 0 {name=CAA w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2050 0 0 {name=l109 lab=AA}
C {lab_pin.sym} 2000 2110 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=M1B w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, same Vgs as idle squarer} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 1 {name=l111 lab=AB}
C {lab_pin.sym} -20 2340 0 0 {name=l112 lab=RN}
C {lab_pin.sym} 20 2370 0 1 {name=l113 lab=S2}
C {lab_pin.sym} 20 2340 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2340 0 0 {name=MIB w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, 5 uA, long for matching} 440 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l115 lab=AB}
C {lab_pin.sym} 380 2340 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 420 2310 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 420 2340 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2340 0 0 {name=M3B w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2310 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 780 2340 0 0 {name=l120 lab=AB}
C {lab_pin.sym} 820 2370 0 1 {name=l121 lab=BB}
C {lab_pin.sym} 820 2340 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=MCB w=4.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2310 0 1 {name=l123 lab=BB}
C {lab_pin.sym} 1180 2340 0 0 {name=l124 lab=IB}
C {lab_pin.sym} 1220 2370 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 2340 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2340 0 0 {name=M2B w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the squarer currents} 1640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2310 0 1 {name=l127 lab=S2}
C {lab_pin.sym} 1580 2340 0 0 {name=l128 lab=BB}
C {lab_pin.sym} 1620 2370 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1620 2340 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 2340 0 0 {name=CAB w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2310 0 0 {name=l131 lab=AB}
C {lab_pin.sym} 2000 2370 0 0 {name=l132 lab=VSS}
T {squarers, IOP - ION = beta VD^2} -200 2730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MQ11 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l133 lab=VTUNE}
C {lab_pin.sym} -20 2860 0 0 {name=l134 lab=RN}
C {lab_pin.sym} 20 2890 0 1 {name=l135 lab=S1}
C {lab_pin.sym} 20 2860 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2860 0 0 {name=MQ22 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2830 0 1 {name=l137 lab=VTUNE}
C {lab_pin.sym} 380 2860 0 0 {name=l138 lab=RP}
C {lab_pin.sym} 420 2890 0 1 {name=l139 lab=S2}
C {lab_pin.sym} 420 2860 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2860 0 0 {name=MQ12 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2830 0 1 {name=l141 lab=IONN}
C {lab_pin.sym} 780 2860 0 0 {name=l142 lab=RN}
C {lab_pin.sym} 820 2890 0 1 {name=l143 lab=S2}
C {lab_pin.sym} 820 2860 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=MQ21 w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core squarer shape, 9x area for matching} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2830 0 1 {name=l145 lab=IONN}
C {lab_pin.sym} 1180 2860 0 0 {name=l146 lab=RP}
C {lab_pin.sym} 1220 2890 0 1 {name=l147 lab=S1}
C {lab_pin.sym} 1220 2860 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2860 0 0 {name=MPI1 w=24u l=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ION mirror, long for matching} 1640 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2890 0 1 {name=l149 lab=IONN}
C {lab_pin.sym} 1580 2860 0 0 {name=l150 lab=IONN}
C {lab_pin.sym} 1620 2830 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1620 2860 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2860 0 0 {name=MPI2 w=24u l=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ION mirror, long for matching} 2040 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2890 0 1 {name=l153 lab=VTUNE}
C {lab_pin.sym} 1980 2860 0 0 {name=l154 lab=IONN}
C {lab_pin.sym} 2020 2830 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2020 2860 0 1 {name=l156 lab=VDD}
T {reference current VREF/RX} -200 3250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MVT w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {amplifier tail, 5 uA} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3410 0 1 {name=l157 lab=VS}
C {lab_pin.sym} -20 3380 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 20 3350 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 20 3380 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3380 0 0 {name=MVA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair for inputs near 0.5 V} 440 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3410 0 1 {name=l161 lab=XG}
C {lab_pin.sym} 380 3380 0 0 {name=l162 lab=X}
C {lab_pin.sym} 420 3350 0 1 {name=l163 lab=VS}
C {lab_pin.sym} 420 3380 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3380 0 0 {name=MVB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair} 840 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3410 0 1 {name=l165 lab=XD}
C {lab_pin.sym} 780 3380 0 0 {name=l166 lab=XT}
C {lab_pin.sym} 820 3350 0 1 {name=l167 lab=VS}
C {lab_pin.sym} 820 3380 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3380 0 0 {name=MVL1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3350 0 1 {name=l169 lab=XD}
C {lab_pin.sym} 1180 3380 0 0 {name=l170 lab=XD}
C {lab_pin.sym} 1220 3410 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 3380 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3380 0 0 {name=MVL2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load} 1640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3350 0 1 {name=l173 lab=XG}
C {lab_pin.sym} 1580 3380 0 0 {name=l174 lab=XD}
C {lab_pin.sym} 1620 3410 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 3380 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3380 0 0 {name=MX w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower inside the loop} 2040 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3350 0 1 {name=l177 lab=IRG}
C {lab_pin.sym} 1980 3380 0 0 {name=l178 lab=XG}
C {lab_pin.sym} 2020 3410 0 1 {name=l179 lab=X}
C {lab_pin.sym} 2020 3380 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=RX w=5e-07 l=0.0005108 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets the gain target, K = 1.00 at tt} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 0 {name=l181 lab=X}
C {lab_pin.sym} 0 3670 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 3640 0 0 {name=CX w=1.1e-05 l=1.1e-05 model=cap_cmim m=1 spiceprefix=X}
T {dominant pole, 0.18 pF} 440 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3610 0 0 {name=l183 lab=XG}
C {lab_pin.sym} 400 3670 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3640 0 0 {name=MPR1 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference mirror, 2.5 uA, long for matching} 840 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3670 0 1 {name=l185 lab=IRG}
C {lab_pin.sym} 780 3640 0 0 {name=l186 lab=IRG}
C {lab_pin.sym} 820 3610 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 820 3640 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3640 0 0 {name=MPR2 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference mirror, 2.5 uA, long for matching} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3670 0 1 {name=l189 lab=VTUNE}
C {lab_pin.sym} 1180 3640 0 0 {name=l190 lab=IRG}
C {lab_pin.sym} 1220 3610 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1220 3640 0 1 {name=l192 lab=VDD}
T {integrator and parking} -200 4030 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=CT w=1.63e-05 l=1.63e-05 model=cap_cmim m=1 spiceprefix=X}
T {integrator, 0.4 pF with the triode gates} 40 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4130 0 0 {name=l193 lab=VTUNE}
C {lab_pin.sym} 0 4190 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 4160 0 0 {name=RPK w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gentle on VREF while parking} 440 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 4130 0 0 {name=l195 lab=VREF}
C {lab_pin.sym} 400 4190 0 0 {name=l196 lab=PK}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4160 0 0 {name=MPKN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks VTUNE at VREF when off} 840 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4130 0 1 {name=l197 lab=VTUNE}
C {lab_pin.sym} 780 4160 0 0 {name=l198 lab=ENB}
C {lab_pin.sym} 820 4190 0 1 {name=l199 lab=PK}
C {lab_pin.sym} 820 4160 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4160 0 0 {name=MPKP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks VTUNE at VREF when off} 1240 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4190 0 1 {name=l201 lab=VTUNE}
C {lab_pin.sym} 1180 4160 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 1220 4130 0 1 {name=l203 lab=PK}
C {lab_pin.sym} 1220 4160 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4160 0 0 {name=MPCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks CGR near its level at ss_cold} 1640 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4130 0 1 {name=l205 lab=CGR}
C {lab_pin.sym} 1580 4160 0 0 {name=l206 lab=ENB}
C {lab_pin.sym} 1620 4190 0 1 {name=l207 lab=PK}
C {lab_pin.sym} 1620 4160 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4160 0 0 {name=MPCP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks CGR near its level at ss_cold} 2040 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4190 0 1 {name=l209 lab=CGR}
C {lab_pin.sym} 1980 4160 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 2020 4130 0 1 {name=l211 lab=PK}
C {lab_pin.sym} 2020 4160 0 1 {name=l212 lab=VDD}
T {power down} -200 4550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias gate off} 40 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4650 0 1 {name=l213 lab=IB}
C {lab_pin.sym} -20 4680 0 0 {name=l214 lab=ENB}
C {lab_pin.sym} 20 4710 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 20 4680 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4680 0 0 {name=MDPB w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias off} 440 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4710 0 1 {name=l217 lab=PB}
C {lab_pin.sym} 380 4680 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 420 4650 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 420 4680 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4680 0 0 {name=MDAA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 840 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4650 0 1 {name=l221 lab=AA}
C {lab_pin.sym} 780 4680 0 0 {name=l222 lab=ENB}
C {lab_pin.sym} 820 4710 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 820 4680 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4680 0 0 {name=MDAB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 1240 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4650 0 1 {name=l225 lab=AB}
C {lab_pin.sym} 1180 4680 0 0 {name=l226 lab=ENB}
C {lab_pin.sym} 1220 4710 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1220 4680 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4680 0 0 {name=MDXG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference off} 1640 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4650 0 1 {name=l229 lab=XG}
C {lab_pin.sym} 1580 4680 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 1620 4710 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1620 4680 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4680 0 0 {name=MDIR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference mirror off} 2040 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4710 0 1 {name=l233 lab=IRG}
C {lab_pin.sym} 1980 4680 0 0 {name=l234 lab=EN}
C {lab_pin.sym} 2020 4650 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2020 4680 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4940 0 0 {name=MDIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ION mirror off} 40 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4970 0 1 {name=l237 lab=IONN}
C {lab_pin.sym} -20 4940 0 0 {name=l238 lab=EN}
C {lab_pin.sym} 20 4910 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 20 4940 0 1 {name=l240 lab=VDD}
