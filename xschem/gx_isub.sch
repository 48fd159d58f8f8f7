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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8k, 0.42 V at 52 uA, and M1 still saturated at 100 uA and 3.0 V} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror input, L = 2 um against length spread; 320 um2, because its Cgd feeds the pin loop past M1} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=IOP}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=dp}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=s1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=s2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M3 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=ION}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=dn}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=s3}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=s3}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=M4 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, one transfer for both pins} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=s4}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=s4}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=M5 w=100u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode on vc, holds the IOP copy's drain near the pin's level} 840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=A}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M6 w=100u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, as M5, ION copy into IOUT} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=IOUT}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=vc}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=xn}
T {pin followers} -200 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MCP w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {common gate on IOP, L = 0.5 um keeps the pin pole high for 62 degrees of loop margin} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=dp}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=vc}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=IOP}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=IOP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MSP w=15u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {7 uA sink on the IOP mirror's gate at tt, 120 um2 for matching} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 380 780 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 420 810 0 1 {name=l39 lab=tp}
C {lab_pin.sym} 420 780 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=RSP w=1e-06 l=0.0002319 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {60k, 0.43 V of degeneration, 1 um wide because the sinks' mismatch reaches IOUT whole} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 750 0 0 {name=l41 lab=tp}
C {lab_pin.sym} 800 810 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MCN w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MCP, on ION} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 810 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1180 780 0 0 {name=l44 lab=vc}
C {lab_pin.sym} 1220 750 0 1 {name=l45 lab=ION}
C {lab_pin.sym} 1220 780 0 1 {name=l46 lab=ION}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MSN w=15u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MSP} 1640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 750 0 1 {name=l47 lab=dn}
C {lab_pin.sym} 1580 780 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1620 810 0 1 {name=l49 lab=tn}
C {lab_pin.sym} 1620 780 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 780 0 0 {name=RSN w=1e-06 l=0.0002319 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RSP} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 750 0 0 {name=l51 lab=tn}
C {lab_pin.sym} 2000 810 0 0 {name=l52 lab=VSS}
T {bias string} -200 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R7 w=5e-07 l=0.0004863 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {250k against RB, so u follows VDD and sits 1.2 V under it at tt} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 0 1330 0 0 {name=l54 lab=u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=MR w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of MCP at two thirds of its current, so the pins sit at u} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1330 0 1 {name=l55 lab=vc}
C {lab_pin.sym} 380 1300 0 0 {name=l56 lab=vc}
C {lab_pin.sym} 420 1270 0 1 {name=l57 lab=u}
C {lab_pin.sym} 420 1300 0 1 {name=l58 lab=u}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {string switch, open when disabled} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l59 lab=vc}
C {lab_pin.sym} 780 1300 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 820 1330 0 1 {name=l61 lab=nb}
C {lab_pin.sym} 820 1300 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MB w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink reference, two thirds of MSP, 4.7 uA at tt} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l63 lab=nb}
C {lab_pin.sym} 1180 1300 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1220 1330 0 1 {name=l65 lab=tb}
C {lab_pin.sym} 1220 1300 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RB w=5e-07 l=0.0001749 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {90k, as RSP at two thirds of its current} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1270 0 0 {name=l67 lab=tb}
C {lab_pin.sym} 1600 1330 0 0 {name=l68 lab=VSS}
T {NMOS mirror turns the IOP copy round, self-biased cascode} -200 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R9 w=2e-06 l=4.216e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.5k, holds the lower devices' Vds near 0.2 V} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 0 {name=l69 lab=A}
C {lab_pin.sym} 0 1850 0 0 {name=l70 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 0 0 {name=M8 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input cascode, 40 um wide for a light A node} 440 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1790 0 1 {name=l71 lab=B}
C {lab_pin.sym} 380 1820 0 0 {name=l72 lab=A}
C {lab_pin.sym} 420 1850 0 1 {name=l73 lab=y1}
C {lab_pin.sym} 420 1820 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=M9 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input device, 200 um2 for matching} 840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1790 0 1 {name=l75 lab=y1}
C {lab_pin.sym} 780 1820 0 0 {name=l76 lab=B}
C {lab_pin.sym} 820 1850 0 1 {name=l77 lab=t1}
C {lab_pin.sym} 820 1820 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R10 w=8e-06 l=0.0002769 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {9k, 0.47 V at 52 uA} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1790 0 0 {name=l79 lab=t1}
C {lab_pin.sym} 1200 1850 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1820 0 0 {name=M10 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode, as M8} 1640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1790 0 1 {name=l81 lab=IOUT}
C {lab_pin.sym} 1580 1820 0 0 {name=l82 lab=A}
C {lab_pin.sym} 1620 1850 0 1 {name=l83 lab=y2}
C {lab_pin.sym} 1620 1820 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1820 0 0 {name=M11 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks the IOP copy from IOUT, as M9} 2040 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1790 0 1 {name=l85 lab=y2}
C {lab_pin.sym} 1980 1820 0 0 {name=l86 lab=B}
C {lab_pin.sym} 2020 1850 0 1 {name=l87 lab=t2}
C {lab_pin.sym} 2020 1820 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R11 w=8e-06 l=0.0002769 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R10} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2050 0 0 {name=l89 lab=t2}
C {lab_pin.sym} 0 2110 0 0 {name=l90 lab=VSS}
T {parking when disabled; IOUT is never driven} -200 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks IOP at VDD} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2630 0 1 {name=l91 lab=IOP}
C {lab_pin.sym} -20 2600 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 20 2570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks ION at VDD} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2630 0 1 {name=l95 lab=ION}
C {lab_pin.sym} 380 2600 0 0 {name=l96 lab=EN}
C {lab_pin.sym} 420 2570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 420 2600 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2600 0 0 {name=M15 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the IOP mirror off} 840 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2630 0 1 {name=l99 lab=dp}
C {lab_pin.sym} 780 2600 0 0 {name=l100 lab=EN}
C {lab_pin.sym} 820 2570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 820 2600 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=M16 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the ION mirror off} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2630 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 1180 2600 0 0 {name=l104 lab=EN}
C {lab_pin.sym} 1220 2570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 2600 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2600 0 0 {name=M17 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the IOP copy's drain} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2630 0 1 {name=l107 lab=xp}
C {lab_pin.sym} 1580 2600 0 0 {name=l108 lab=EN}
C {lab_pin.sym} 1620 2570 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1620 2600 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2600 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the ION copy's drain, so M6 stays off} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2630 0 1 {name=l111 lab=xn}
C {lab_pin.sym} 1980 2600 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 2020 2570 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2020 2600 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the followers and cascodes off} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2890 0 1 {name=l115 lab=vc}
C {lab_pin.sym} -20 2860 0 0 {name=l116 lab=EN}
C {lab_pin.sym} 20 2830 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 20 2860 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2860 0 0 {name=M19 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the sinks off} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2830 0 1 {name=l119 lab=nb}
C {lab_pin.sym} 380 2860 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 420 2890 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 420 2860 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2860 0 0 {name=M14 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the NMOS mirror} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2830 0 1 {name=l123 lab=A}
C {lab_pin.sym} 780 2860 0 0 {name=l124 lab=ENB}
C {lab_pin.sym} 820 2890 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 820 2860 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the input cascode's source} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2830 0 1 {name=l127 lab=y1}
C {lab_pin.sym} 1180 2860 0 0 {name=l128 lab=ENB}
C {lab_pin.sym} 1220 2890 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1220 2860 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2860 0 0 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the output cascode's source} 1640 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2830 0 1 {name=l131 lab=y2}
C {lab_pin.sym} 1580 2860 0 0 {name=l132 lab=ENB}
C {lab_pin.sym} 1620 2890 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1620 2860 0 1 {name=l134 lab=VSS}
T {estimated wire loads} -200 3250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=CWDP model=cparasitic C=8e-15 spiceprefix=X}
T {IOP mirror gates} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3350 0 0 {name=l135 lab=dp}
C {lab_pin.sym} 0 3410 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3380 0 0 {name=CWDN model=cparasitic C=8e-15 spiceprefix=X}
T {ION mirror gates} 440 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3350 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 400 3410 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3380 0 0 {name=CWXP model=cparasitic C=5e-15 spiceprefix=X}
T {IOP copy drain} 840 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3350 0 0 {name=l139 lab=xp}
C {lab_pin.sym} 800 3410 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3380 0 0 {name=CWXN model=cparasitic C=5e-15 spiceprefix=X}
T {ION copy drain} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3350 0 0 {name=l141 lab=xn}
C {lab_pin.sym} 1200 3410 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3380 0 0 {name=CWA model=cparasitic C=8e-15 spiceprefix=X}
T {NMOS mirror line} 1640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 3350 0 0 {name=l143 lab=A}
C {lab_pin.sym} 1600 3410 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3380 0 0 {name=CWB model=cparasitic C=8e-15 spiceprefix=X}
T {NMOS mirror gates} 2040 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3350 0 0 {name=l145 lab=B}
C {lab_pin.sym} 2000 3410 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=CWVC model=cparasitic C=1e-14 spiceprefix=X}
T {cascode and follower gates} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3610 0 0 {name=l147 lab=vc}
C {lab_pin.sym} 0 3670 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3640 0 0 {name=CWNB model=cparasitic C=5e-15 spiceprefix=X}
T {sink gates} 440 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3610 0 0 {name=l149 lab=nb}
C {lab_pin.sym} 400 3670 0 0 {name=l150 lab=VSS}
