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
C {opin.sym} -600 -280 0 0 {name=p7 lab=OUT}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=IB}
T {Typed out by tools/schematic/gx_ota.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {bias} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode 10 uA} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 40 uA, 4x bias} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA into the PMOS reference} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=pr}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference diode, 64 um2 because it sets the current into A} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=pr}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pr}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {first stage} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M5 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair 20 uA each, 80 um2 for about 1 mV of offset sigma} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=ld}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M6 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, as M5} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l21 lab=A}
C {lab_pin.sym} 380 520 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 420 550 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 520 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=M7 w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 20 uA} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 1 {name=l25 lab=ld}
C {lab_pin.sym} 780 520 0 0 {name=l26 lab=ld}
C {lab_pin.sym} 820 490 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=M8 w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load mirror, as M7} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l29 lab=A}
C {lab_pin.sym} 1180 520 0 0 {name=l30 lab=ld}
C {lab_pin.sym} 1220 490 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l32 lab=VDD}
T {class-AB control between A and B} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M9 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA into A for the floating pair, as M4} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l33 lab=A}
C {lab_pin.sym} -20 1040 0 0 {name=l34 lab=pr}
C {lab_pin.sym} 20 1010 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=M10 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA out of B, as M1; M1, M3, M4, M9 and M10 are long because their mismatch unbalances the first stage} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1010 0 1 {name=l37 lab=B}
C {lab_pin.sym} 380 1040 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 420 1070 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=M11 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floating PMOS, matched to M13} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 1 {name=l41 lab=B}
C {lab_pin.sym} 780 1040 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 820 1010 0 1 {name=l43 lab=A}
C {lab_pin.sym} 820 1040 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M12 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floating NMOS, matched to M16} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1180 1040 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1220 1070 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1220 1040 0 1 {name=l48 lab=VSS}
T {translinear references for the quiescent current} -200 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M13 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of M11 at 5 uA} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} -20 1560 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 1530 0 1 {name=l51 lab=vp}
C {lab_pin.sym} 20 1560 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=M14 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1/24 of M17, the PMOS side sets the loop's phase margin at OUT 0.65 V} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1590 0 1 {name=l53 lab=vp}
C {lab_pin.sym} 380 1560 0 0 {name=l54 lab=vp}
C {lab_pin.sym} 420 1530 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 420 1560 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=M15 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA through the PMOS stack} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 780 1560 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 820 1590 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 1560 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=M26 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA into the NMOS stack} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1590 0 1 {name=l61 lab=vbn}
C {lab_pin.sym} 1180 1560 0 0 {name=l62 lab=pr}
C {lab_pin.sym} 1220 1530 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 1560 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=M16 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of M12} 1640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1530 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 1580 1560 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1620 1590 0 1 {name=l67 lab=vn}
C {lab_pin.sym} 1620 1560 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=M19 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1/6 of M18, output quiescent about 85 uA at tt} 2040 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l69 lab=vn}
C {lab_pin.sym} 1980 1560 0 0 {name=l70 lab=vn}
C {lab_pin.sym} 2020 1590 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 1560 0 1 {name=l72 lab=VSS}
T {output stage, class AB} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=M17 w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, W/L 240 for 0.35 V headroom at 120 uA out} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} -20 2080 0 0 {name=l74 lab=A}
C {lab_pin.sym} 20 2050 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=M18 w=48u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink, several mA at OUT 0.65 V when B rises} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2050 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 380 2080 0 0 {name=l78 lab=B}
C {lab_pin.sym} 420 2110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 2080 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 2080 0 0 {name=R1 w=2e-6 l=107.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {14k, zero near the output pole, keeps 60 deg with the lighter sink} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2050 0 0 {name=l81 lab=A}
C {lab_pin.sym} 800 2110 0 0 {name=l82 lab=z1}
C {sg13g2_pr/cap_cmim.sym} 1200 2080 0 0 {name=C1 w=20.0e-6 l=20.0e-6 model=cap_cmim m=1 spiceprefix=X}
T {Miller cap 0.6 pF on A} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2050 0 0 {name=l83 lab=z1}
C {lab_pin.sym} 1200 2110 0 0 {name=l84 lab=OUT}
C {sg13g2_pr/rppd.sym} 1600 2080 0 0 {name=R2 w=2e-6 l=76.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10k, a larger R2 costs X bandwidth at ss_hot} 1640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2050 0 0 {name=l85 lab=B}
C {lab_pin.sym} 1600 2110 0 0 {name=l86 lab=z2}
C {sg13g2_pr/cap_cmim.sym} 2000 2080 0 0 {name=C2 w=18.26e-6 l=18.26e-6 model=cap_cmim m=1 spiceprefix=X}
T {0.5 pF on B, damps the floating pair's peak and the loop with the sink loaded} 2040 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2050 0 0 {name=l87 lab=z2}
C {lab_pin.sym} 2000 2110 0 0 {name=l88 lab=OUT}
T {power down} -200 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the NMOS bias gates off} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l89 lab=IB}
C {lab_pin.sym} -20 2600 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 20 2630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the driver off} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2630 0 1 {name=l93 lab=A}
C {lab_pin.sym} 380 2600 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 420 2570 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 420 2600 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2600 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the PMOS bias gates off} 840 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2630 0 1 {name=l97 lab=pr}
C {lab_pin.sym} 780 2600 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 820 2570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 820 2600 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=M23 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the floating PMOS off} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2630 0 1 {name=l101 lab=vbp}
C {lab_pin.sym} 1180 2600 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 1220 2570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1220 2600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2600 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the sink off} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2570 0 1 {name=l105 lab=B}
C {lab_pin.sym} 1580 2600 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 1620 2630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 2600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2600 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the floating NMOS off} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2570 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 1980 2600 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 2020 2630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 2600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=M27 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the load mirror} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2890 0 1 {name=l113 lab=ld}
C {lab_pin.sym} -20 2860 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 20 2830 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 2860 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2860 0 0 {name=M28 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the tail high, where the input pair cannot conduct} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2890 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 380 2860 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 420 2830 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 420 2860 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2860 0 0 {name=M29 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the PMOS reference stack} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2890 0 1 {name=l121 lab=vp}
C {lab_pin.sym} 780 2860 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 820 2830 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 820 2860 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=M30 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the NMOS reference stack} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2830 0 1 {name=l125 lab=vn}
C {lab_pin.sym} 1180 2860 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 1220 2890 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 2860 0 1 {name=l128 lab=VSS}
T {estimated wire loads} -200 3250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=CWA model=cparasitic C=1e-14 spiceprefix=X}
T {driver gate line} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3350 0 0 {name=l129 lab=A}
C {lab_pin.sym} 0 3410 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3380 0 0 {name=CWB model=cparasitic C=1e-14 spiceprefix=X}
T {sink gate line} 440 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3350 0 0 {name=l131 lab=B}
C {lab_pin.sym} 400 3410 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3380 0 0 {name=CWLD model=cparasitic C=5e-15 spiceprefix=X}
T {load mirror gate} 840 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3350 0 0 {name=l133 lab=ld}
C {lab_pin.sym} 800 3410 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3380 0 0 {name=CWT model=cparasitic C=5e-15 spiceprefix=X}
T {tail} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3350 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 1200 3410 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3380 0 0 {name=CWVBP model=cparasitic C=5e-15 spiceprefix=X}
T {floating PMOS gate} 1640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 3350 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 1600 3410 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3380 0 0 {name=CWVBN model=cparasitic C=5e-15 spiceprefix=X}
T {floating NMOS gate} 2040 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3350 0 0 {name=l139 lab=vbn}
C {lab_pin.sym} 2000 3410 0 0 {name=l140 lab=VSS}
