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
C {ipin.sym} -600 -200 0 0 {name=p11 lab=VREF}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MSN1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt switch half, few k vs 140k} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=MP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=MC}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSP1 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shunt switch half} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l13 lab=MC}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=MP}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MSN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt switch half} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=MC}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=MN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=MSP2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shunt switch half} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=MN}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=MC}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=VDD}
T {degenerated pair} -200 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MP1 w=32u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 0.16 V overdrive at 60 uA} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 780 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=SP}
C {lab_pin.sym} 20 780 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MN1 w=32u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 0.16 V overdrive at 60 uA} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 380 780 0 0 {name=l30 lab=GN}
C {lab_pin.sym} 420 810 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 420 780 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MTP w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 750 0 1 {name=l33 lab=SP}
C {lab_pin.sym} 780 780 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 820 810 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 780 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MTN w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 6x bias, 0.1 V Vdsat} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 1180 780 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1220 810 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 10 uA in} 1640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 750 0 1 {name=l41 lab=IB}
C {lab_pin.sym} 1580 780 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1620 810 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 780 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=RLP w=2e-06 l=0.0001232 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, sets the output pole} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 750 0 0 {name=l45 lab=T}
C {lab_pin.sym} 2000 810 0 0 {name=l46 lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RLN w=2e-06 l=0.0001232 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l47 lab=T}
C {lab_pin.sym} 0 1070 0 0 {name=l48 lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MNI w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the source bias, a quarter of IB} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1010 0 1 {name=l49 lab=PI}
C {lab_pin.sym} 380 1040 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 420 1070 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=MPI w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source bias diode} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 1 {name=l53 lab=PI}
C {lab_pin.sym} 780 1040 0 0 {name=l54 lab=PI}
C {lab_pin.sym} 820 1010 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 820 1040 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MIP w=24u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the pair current, 12x, long for noise} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1070 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1180 1040 0 0 {name=l58 lab=PI}
C {lab_pin.sym} 1220 1010 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MIN w=24u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the pair current, 12x} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1070 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1580 1040 0 0 {name=l62 lab=PI}
C {lab_pin.sym} 1620 1010 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1620 1040 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MT w=3.6u l=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode degeneration, small gate for a fast buffer, wide enough that its gate leaves the buffer source room at ss_hot} 2040 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1010 0 1 {name=l65 lab=SP}
C {lab_pin.sym} 1980 1040 0 0 {name=l66 lab=VG}
C {lab_pin.sym} 2020 1070 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 2020 1040 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RMP w=5e-07 l=9.704e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint, 15 % of the degeneration} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l69 lab=SP}
C {lab_pin.sym} 0 1330 0 0 {name=l70 lab=M}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RMN w=5e-07 l=9.704e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l71 lab=M}
C {lab_pin.sym} 400 1330 0 0 {name=l72 lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MD w=3u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate buffer diode, weak so that less buffer current leaves the tails} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l73 lab=VG}
C {lab_pin.sym} 780 1300 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 820 1330 0 1 {name=l75 lab=M}
C {lab_pin.sym} 820 1300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MTC w=32u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current from VTUNE, low Vdsat at ss_hot} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1330 0 1 {name=l77 lab=VG}
C {lab_pin.sym} 1180 1300 0 0 {name=l78 lab=VTUNE}
C {lab_pin.sym} 1220 1270 0 1 {name=l79 lab=CR}
C {lab_pin.sym} 1220 1300 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RTS w=1e-06 l=9.646e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source degeneration, about 2.5/gm at 20 uA, sets the gain loop's gain at ss_cold} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1270 0 0 {name=l81 lab=CS}
C {lab_pin.sym} 1600 1330 0 0 {name=l82 lab=CR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MTCS w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current switch} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1330 0 1 {name=l83 lab=CS}
C {lab_pin.sym} 1980 1300 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 2020 1270 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2020 1300 0 1 {name=l86 lab=VDD}
T {load supply and common-mode feedback} -200 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MTS w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply, 0.3 V drop at 3.0 V, ss_hot} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1850 0 1 {name=l87 lab=T}
C {lab_pin.sym} -20 1820 0 0 {name=l88 lab=CG}
C {lab_pin.sym} 20 1790 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 1820 0 0 {name=RCP w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {output common-mode sense, 5 % of the load} 440 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1790 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 400 1850 0 0 {name=l92 lab=CMS}
C {sg13g2_pr/rppd.sym} 800 1820 0 0 {name=RCN w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {output common-mode sense} 840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1790 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 800 1850 0 0 {name=l94 lab=CMS}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=RD w=5e-07 l=0.0009164 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CMS at 0.825 of the output level} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1790 0 0 {name=l95 lab=CMS}
C {lab_pin.sym} 1200 1850 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1820 0 0 {name=MC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense input} 1640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1790 0 1 {name=l97 lab=CD}
C {lab_pin.sym} 1580 1820 0 0 {name=l98 lab=CMS}
C {lab_pin.sym} 1620 1850 0 1 {name=l99 lab=CE1}
C {lab_pin.sym} 1620 1820 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1820 0 0 {name=MC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VREF as reference, as in the replica} 2040 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1790 0 1 {name=l101 lab=CG}
C {lab_pin.sym} 1980 1820 0 0 {name=l102 lab=VREF}
C {lab_pin.sym} 2020 1850 0 1 {name=l103 lab=CE2}
C {lab_pin.sym} 2020 1820 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, widens the input range} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2050 0 0 {name=l105 lab=CE1}
C {lab_pin.sym} 0 2110 0 0 {name=l106 lab=CT}
C {sg13g2_pr/rppd.sym} 400 2080 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2050 0 0 {name=l107 lab=CE2}
C {lab_pin.sym} 400 2110 0 0 {name=l108 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=MCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {amplifier tail, 5 uA} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 1 {name=l109 lab=CT}
C {lab_pin.sym} 780 2080 0 0 {name=l110 lab=IB}
C {lab_pin.sym} 820 2110 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 2080 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2080 0 0 {name=MCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2110 0 1 {name=l113 lab=CD}
C {lab_pin.sym} 1180 2080 0 0 {name=l114 lab=CD}
C {lab_pin.sym} 1220 2050 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1220 2080 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2080 0 0 {name=MCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 1640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2110 0 1 {name=l117 lab=CG}
C {lab_pin.sym} 1580 2080 0 0 {name=l118 lab=CD}
C {lab_pin.sym} 1620 2050 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1620 2080 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 2080 0 0 {name=RZ w=5e-07 l=3.865e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero for the Miller loop} 2040 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2050 0 0 {name=l121 lab=CG}
C {lab_pin.sym} 2000 2110 0 0 {name=l122 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CCM w=1.63e-05 l=1.63e-05 model=cap_cmim m=1 spiceprefix=X}
T {Miller capacitor, 0.4 pF} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2310 0 0 {name=l123 lab=CZ}
C {lab_pin.sym} 0 2370 0 0 {name=l124 lab=T}
T {power down} -200 2730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias gate off} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l125 lab=IB}
C {lab_pin.sym} -20 2860 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 20 2890 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2860 0 0 {name=MDT w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply off} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2890 0 1 {name=l129 lab=CG}
C {lab_pin.sym} 380 2860 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 420 2830 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 420 2860 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2860 0 0 {name=MDI w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {current sources off} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2890 0 1 {name=l133 lab=PI}
C {lab_pin.sym} 780 2860 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 820 2830 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 820 2860 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2860 0 0 {name=MDD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the mirror} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2890 0 1 {name=l137 lab=CD}
C {lab_pin.sym} 1180 2860 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 1220 2830 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1220 2860 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2860 0 0 {name=MDC w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the amplifier tail high, since MC2 sees VREF} 1640 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2890 0 1 {name=l141 lab=CT}
C {lab_pin.sym} 1580 2860 0 0 {name=l142 lab=EN}
C {lab_pin.sym} 1620 2830 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1620 2860 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2860 0 0 {name=MDM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the reference, switch halves off} 2040 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2830 0 1 {name=l145 lab=MC}
C {lab_pin.sym} 1980 2860 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 2020 2890 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2020 2860 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MDG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the triode gate} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3090 0 1 {name=l149 lab=VG}
C {lab_pin.sym} -20 3120 0 0 {name=l150 lab=ENB}
C {lab_pin.sym} 20 3150 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 3120 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3120 0 0 {name=MDS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the pair's sources through RM} 440 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3090 0 1 {name=l153 lab=M}
C {lab_pin.sym} 380 3120 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 420 3150 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 420 3120 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3120 0 0 {name=MDCS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the buffer source} 840 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3150 0 1 {name=l157 lab=CS}
C {lab_pin.sym} 780 3120 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 820 3090 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 820 3120 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3120 0 0 {name=MOP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks OUTP at VSS} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3090 0 1 {name=l161 lab=OUTP}
C {lab_pin.sym} 1180 3120 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} 1220 3150 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1220 3120 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3120 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks OUTN at VSS} 1640 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3090 0 1 {name=l165 lab=OUTN}
C {lab_pin.sym} 1580 3120 0 0 {name=l166 lab=ENB}
C {lab_pin.sym} 1620 3150 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1620 3120 0 1 {name=l168 lab=VSS}
T {estimated wire loads} -200 3510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=CWP model=cparasitic C=1e-14 spiceprefix=X}
T {output routing} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 0 {name=l169 lab=OUTP}
C {lab_pin.sym} 0 3670 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3640 0 0 {name=CWN model=cparasitic C=1e-14 spiceprefix=X}
T {output routing} 440 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3610 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 400 3670 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3640 0 0 {name=CWT model=cparasitic C=1e-14 spiceprefix=X}
T {load supply rail} 840 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3610 0 0 {name=l173 lab=T}
C {lab_pin.sym} 800 3670 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3640 0 0 {name=CWG model=cparasitic C=8e-15 spiceprefix=X}
T {triode gate} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3610 0 0 {name=l175 lab=VG}
C {lab_pin.sym} 1200 3670 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3640 0 0 {name=CWGP model=cparasitic C=5e-15 spiceprefix=X}
T {pair gate} 1640 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 3610 0 0 {name=l177 lab=GP}
C {lab_pin.sym} 1600 3670 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3640 0 0 {name=CWGN model=cparasitic C=5e-15 spiceprefix=X}
T {pair gate} 2040 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3610 0 0 {name=l179 lab=GN}
C {lab_pin.sym} 2000 3670 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CWC model=cparasitic C=5e-15 spiceprefix=X}
T {feedback output} 40 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3870 0 0 {name=l181 lab=CG}
C {lab_pin.sym} 0 3930 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=CWS model=cparasitic C=5e-15 spiceprefix=X}
T {sense node} 440 3830 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3870 0 0 {name=l183 lab=CMS}
C {lab_pin.sym} 400 3930 0 0 {name=l184 lab=VSS}
