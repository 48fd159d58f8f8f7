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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPBN w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the PMOS bias, 2.5 uA} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode, 2.5 uA} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {constant-overdrive bias, a copy of gx_bias's} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MOC w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_bias MPC at twice the length, half the current} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 1 {name=l9 lab=VM}
C {lab_pin.sym} -20 520 0 0 {name=l10 lab=VQ}
C {lab_pin.sym} 20 490 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MOD w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gx_bias MPD at twice the length} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 550 0 1 {name=l13 lab=VQ}
C {lab_pin.sym} 380 520 0 0 {name=l14 lab=VQ}
C {lab_pin.sym} 420 490 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MOR w=1.6u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_bias MRC at twice the length, the follower's density} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 1 {name=l17 lab=VM}
C {lab_pin.sym} 780 520 0 0 {name=l18 lab=VM}
C {lab_pin.sym} 820 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MOK w=6.4u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_bias MKC at twice the length} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 1 {name=l21 lab=VQ}
C {lab_pin.sym} 1180 520 0 0 {name=l22 lab=VM}
C {lab_pin.sym} 1220 550 0 1 {name=l23 lab=NT}
C {lab_pin.sym} 1220 520 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RTO w=5e-07 l=4.644e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gx_bias RTC at twice the value} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 490 0 0 {name=l25 lab=NT}
C {lab_pin.sym} 1600 550 0 0 {name=l26 lab=NTR}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MOT w=2.4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_bias MTC at twice the length, triode with its gate at VREF} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 490 0 1 {name=l27 lab=NTR}
C {lab_pin.sym} 1980 520 0 0 {name=l28 lab=VREF}
C {lab_pin.sym} 2020 550 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2020 520 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MOSP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up, kick node high while off} 40 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 810 0 1 {name=l31 lab=KICK}
C {lab_pin.sym} -20 780 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 750 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MOSS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, released once VM rises} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 1 {name=l35 lab=KICK}
C {lab_pin.sym} 380 780 0 0 {name=l36 lab=VM}
C {lab_pin.sym} 420 810 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MOS1 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, weak pull on the mirror} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 750 0 1 {name=l39 lab=VQ}
C {lab_pin.sym} 780 780 0 0 {name=l40 lab=KICK}
C {lab_pin.sym} 820 810 0 1 {name=l41 lab=SU}
C {lab_pin.sym} 820 780 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MOS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, only while enabled} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 1 {name=l43 lab=SU}
C {lab_pin.sym} 1180 780 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 1220 810 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MOSW w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up, weak hold against a stall} 1640 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 810 0 1 {name=l47 lab=KICK}
C {lab_pin.sym} 1580 780 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1620 750 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1620 780 0 1 {name=l50 lab=VDD}
T {replica attenuator, input from a divider on VREF} -200 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MRP1 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {at twice the length, pair, 0.16 V overdrive at 15 uA} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 1 {name=l51 lab=RP}
C {lab_pin.sym} -20 1300 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 20 1330 0 1 {name=l53 lab=SRP}
C {lab_pin.sym} 20 1300 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MRN1 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {at twice the length, pair, 0.16 V overdrive at 15 uA} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 1 {name=l55 lab=RN}
C {lab_pin.sym} 380 1300 0 0 {name=l56 lab=GRN}
C {lab_pin.sym} 420 1330 0 1 {name=l57 lab=SRN}
C {lab_pin.sym} 420 1300 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MRTP w=216u l=8u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {at 4 times the length, tail, 6x bias, 0.1 V Vdsat} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1270 0 1 {name=l59 lab=SRP}
C {lab_pin.sym} 780 1300 0 0 {name=l60 lab=IB}
C {lab_pin.sym} 820 1330 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MRTN w=216u l=8u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {at 4 times the length, tail, 6x bias, 0.1 V Vdsat} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1270 0 1 {name=l63 lab=SRN}
C {lab_pin.sym} 1180 1300 0 0 {name=l64 lab=IB}
C {lab_pin.sym} 1220 1330 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MRB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode, 10 uA in} 1640 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1270 0 1 {name=l67 lab=IB}
C {lab_pin.sym} 1580 1300 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 1620 1330 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=RRLP w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load, sets the output pole} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1270 0 0 {name=l71 lab=TR}
C {lab_pin.sym} 2000 1330 0 0 {name=l72 lab=RP}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RRLN w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1530 0 0 {name=l73 lab=TR}
C {lab_pin.sym} 0 1590 0 0 {name=l74 lab=RN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MRNI w=2.25u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {feeds the source bias, a quarter of IB} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l75 lab=PIR}
C {lab_pin.sym} 380 1560 0 0 {name=l76 lab=IB}
C {lab_pin.sym} 420 1590 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MRPI w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source bias diode} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1590 0 1 {name=l79 lab=PIR}
C {lab_pin.sym} 780 1560 0 0 {name=l80 lab=PIR}
C {lab_pin.sym} 820 1530 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 820 1560 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MRIP w=12u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {at twice the length, half the pair current, 12x, long for noise} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1590 0 1 {name=l83 lab=RP}
C {lab_pin.sym} 1180 1560 0 0 {name=l84 lab=PIR}
C {lab_pin.sym} 1220 1530 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1220 1560 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=MRIN w=12u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {at twice the length, half the pair current, 12x} 1640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1590 0 1 {name=l87 lab=RN}
C {lab_pin.sym} 1580 1560 0 0 {name=l88 lab=PIR}
C {lab_pin.sym} 1620 1530 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 1560 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=MRDG w=0.9u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode degeneration, small gate for a fast buffer, wide enough that its gate leaves the buffer source room at ss_hot} 2040 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l91 lab=SRP}
C {lab_pin.sym} 1980 1560 0 0 {name=l92 lab=VGR}
C {lab_pin.sym} 2020 1590 0 1 {name=l93 lab=SRN}
C {lab_pin.sym} 2020 1560 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RRMP w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint, 15 % of the degeneration} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 0 {name=l95 lab=SRP}
C {lab_pin.sym} 0 1850 0 0 {name=l96 lab=MR}
C {sg13g2_pr/rppd.sym} 400 1820 0 0 {name=RRMN w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source midpoint} 440 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1790 0 0 {name=l97 lab=MR}
C {lab_pin.sym} 400 1850 0 0 {name=l98 lab=SRN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=MRD w=0.75u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate buffer diode, weak so that less buffer current leaves the tails} 840 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1790 0 1 {name=l99 lab=VGR}
C {lab_pin.sym} 780 1820 0 0 {name=l100 lab=VGR}
C {lab_pin.sym} 820 1850 0 1 {name=l101 lab=MR}
C {lab_pin.sym} 820 1820 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=MRT w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current from VTUNE, low Vdsat at ss_hot} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1850 0 1 {name=l103 lab=VGR}
C {lab_pin.sym} 1180 1820 0 0 {name=l104 lab=VTUNE}
C {lab_pin.sym} 1220 1790 0 1 {name=l105 lab=CRR}
C {lab_pin.sym} 1220 1820 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 1820 0 0 {name=RRTS w=1e-06 l=0.0003867 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {source degeneration, about 2.5/gm at 20 uA, sets the gain loop's gain at ss_cold} 1640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1790 0 0 {name=l107 lab=CSR}
C {lab_pin.sym} 1600 1850 0 0 {name=l108 lab=CRR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1820 0 0 {name=MRTCS w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer current switch} 2040 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1850 0 1 {name=l109 lab=CSR}
C {lab_pin.sym} 1980 1820 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 2020 1790 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2020 1820 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RGN w=5e-07 l=0.001362 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.35 V, the main's full-scale gate step} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2050 0 0 {name=l113 lab=VREF}
C {lab_pin.sym} 0 2110 0 0 {name=l114 lab=GRN}
C {sg13g2_pr/rppd.sym} 400 2080 0 0 {name=RBA w=5e-07 l=0.003114 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {string, 0.5 uA from VREF} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2050 0 0 {name=l115 lab=GRN}
C {lab_pin.sym} 400 2110 0 0 {name=l116 lab=XT}
C {sg13g2_pr/rppd.sym} 800 2080 0 0 {name=RBB w=5e-07 l=0.001946 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {XT at 0.303 VREF} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2050 0 0 {name=l117 lab=XT}
C {lab_pin.sym} 800 2110 0 0 {name=l118 lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MXB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the string when off, 1 k against 3.3 M} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l119 lab=XB}
C {lab_pin.sym} 1180 2080 0 0 {name=l120 lab=EN}
C {lab_pin.sym} 1220 2110 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 2080 0 0 {name=RCRP w=5e-07 l=0.001557 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sense, 4x the main's, so both outputs see the same load} 1640 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2050 0 0 {name=l123 lab=RP}
C {lab_pin.sym} 1600 2110 0 0 {name=l124 lab=CMR}
C {sg13g2_pr/rppd.sym} 2000 2080 0 0 {name=RCRN w=5e-07 l=0.001557 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sense, 4x the main's, so both outputs see the same load} 2040 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2050 0 0 {name=l125 lab=RN}
C {lab_pin.sym} 2000 2110 0 0 {name=l126 lab=CMR}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RDR w=5e-07 l=0.003666 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CMR at 0.825 of the output level, as in the main} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2310 0 0 {name=l127 lab=CMR}
C {lab_pin.sym} 0 2370 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2340 0 0 {name=CGN w=6.8e-06 l=6.8e-06 model=cap_cmim m=1 spiceprefix=X}
T {69 fF, 48 ns with RGN} 440 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2310 0 0 {name=l129 lab=VREF}
C {lab_pin.sym} 400 2370 0 0 {name=l130 lab=GRN}
C {sg13g2_pr/cap_cmim.sym} 800 2340 0 0 {name=CBA w=4.5e-06 l=4.5e-06 model=cap_cmim m=1 spiceprefix=X}
T {30 fF, 48 ns with RBA} 840 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2310 0 0 {name=l131 lab=GRN}
C {lab_pin.sym} 800 2370 0 0 {name=l132 lab=XT}
C {sg13g2_pr/cap_cmim.sym} 1200 2340 0 0 {name=CBB w=5.6e-06 l=5.6e-06 model=cap_cmim m=1 spiceprefix=X}
T {48 fF, 48 ns with RBB} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2310 0 0 {name=l133 lab=XT}
C {lab_pin.sym} 1200 2370 0 0 {name=l134 lab=XB}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=CCRP w=6.3e-06 l=6.3e-06 model=cap_cmim m=1 spiceprefix=X}
T {60 fF, 48 ns with RCRP} 1640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2310 0 0 {name=l135 lab=RP}
C {lab_pin.sym} 1600 2370 0 0 {name=l136 lab=CMR}
C {sg13g2_pr/cap_cmim.sym} 2000 2340 0 0 {name=CCRN w=6.3e-06 l=6.3e-06 model=cap_cmim m=1 spiceprefix=X}
T {60 fF, 48 ns with RCRN} 2040 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2310 0 0 {name=l137 lab=RN}
C {lab_pin.sym} 2000 2370 0 0 {name=l138 lab=CMR}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CDR w=4.1e-06 l=4.1e-06 model=cap_cmim m=1 spiceprefix=X}
T {25 fF, 48 ns with RDR} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 0 {name=l139 lab=CMR}
C {lab_pin.sym} 0 2630 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MRTS w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load supply, a quarter of the main's} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2630 0 1 {name=l141 lab=TR}
C {lab_pin.sym} 380 2600 0 0 {name=l142 lab=CGR}
C {lab_pin.sym} 420 2570 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 420 2600 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MRC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output common mode sense} 840 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 1 {name=l145 lab=CDR}
C {lab_pin.sym} 780 2600 0 0 {name=l146 lab=CMR}
C {lab_pin.sym} 820 2630 0 1 {name=l147 lab=CE1}
C {lab_pin.sym} 820 2600 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MRC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference input} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l149 lab=CGR}
C {lab_pin.sym} 1180 2600 0 0 {name=l150 lab=VREF}
C {lab_pin.sym} 1220 2630 0 1 {name=l151 lab=CE2}
C {lab_pin.sym} 1220 2600 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 2600 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, as in the main} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2570 0 0 {name=l153 lab=CE1}
C {lab_pin.sym} 1600 2630 0 0 {name=l154 lab=CTR}
C {sg13g2_pr/rppd.sym} 2000 2600 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2570 0 0 {name=l155 lab=CE2}
C {lab_pin.sym} 2000 2630 0 0 {name=l156 lab=CTR}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MRCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {amplifier tail, 5 uA} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l157 lab=CTR}
C {lab_pin.sym} -20 2860 0 0 {name=l158 lab=IB}
C {lab_pin.sym} 20 2890 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2860 0 0 {name=MRCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2890 0 1 {name=l161 lab=CDR}
C {lab_pin.sym} 380 2860 0 0 {name=l162 lab=CDR}
C {lab_pin.sym} 420 2830 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 420 2860 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2860 0 0 {name=MRCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2890 0 1 {name=l165 lab=CGR}
C {lab_pin.sym} 780 2860 0 0 {name=l166 lab=CDR}
C {lab_pin.sym} 820 2830 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 820 2860 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 2860 0 0 {name=RZ w=5e-07 l=0.0003111 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero for the Miller loop, well below the output pole} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2830 0 0 {name=l169 lab=CGR}
C {lab_pin.sym} 1200 2890 0 0 {name=l170 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1600 2860 0 0 {name=CCR w=2e-05 l=2e-05 model=cap_cmim m=1 spiceprefix=X}
T {Miller capacitor, 0.6 pF, for 60 degrees at ss, 3.0 V, -40 C with bcs capacitors} 1640 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2830 0 0 {name=l171 lab=CZ}
C {lab_pin.sym} 1600 2890 0 0 {name=l172 lab=TR}
T {level shift of the replica outputs by one Vgs} -200 3250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3380 0 0 {name=M1A w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, gx_ybuf's at half its W/L and current, long for matching} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3350 0 1 {name=l173 lab=AA}
C {lab_pin.sym} -20 3380 0 0 {name=l174 lab=RP}
C {lab_pin.sym} 20 3410 0 1 {name=l175 lab=S1}
C {lab_pin.sym} 20 3380 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3380 0 0 {name=MIA w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, half of gx_ybuf's, twice MOD's W/L} 440 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3410 0 1 {name=l177 lab=AA}
C {lab_pin.sym} 380 3380 0 0 {name=l178 lab=VQ}
C {lab_pin.sym} 420 3350 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 420 3380 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3380 0 0 {name=M3A w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3350 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 780 3380 0 0 {name=l182 lab=AA}
C {lab_pin.sym} 820 3410 0 1 {name=l183 lab=BA}
C {lab_pin.sym} 820 3380 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3380 0 0 {name=MCA w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3350 0 1 {name=l185 lab=BA}
C {lab_pin.sym} 1180 3380 0 0 {name=l186 lab=IB}
C {lab_pin.sym} 1220 3410 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 3380 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3380 0 0 {name=M2A w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks two replica cells} 1640 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3350 0 1 {name=l189 lab=S1}
C {lab_pin.sym} 1580 3380 0 0 {name=l190 lab=BA}
C {lab_pin.sym} 1620 3410 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1620 3380 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 3380 0 0 {name=CAA w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3350 0 0 {name=l193 lab=AA}
C {lab_pin.sym} 2000 3410 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=M1B w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower, gx_ybuf's at half its W/L and current, long for matching} 40 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3610 0 1 {name=l195 lab=AB}
C {lab_pin.sym} -20 3640 0 0 {name=l196 lab=RN}
C {lab_pin.sym} 20 3670 0 1 {name=l197 lab=S2}
C {lab_pin.sym} 20 3640 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3640 0 0 {name=MIB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower current, half of gx_ybuf's, twice MOD's W/L} 440 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3670 0 1 {name=l199 lab=AB}
C {lab_pin.sym} 380 3640 0 0 {name=l200 lab=VQ}
C {lab_pin.sym} 420 3610 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 420 3640 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3640 0 0 {name=M3B w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifts the loop node down} 840 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3610 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 780 3640 0 0 {name=l204 lab=AB}
C {lab_pin.sym} 820 3670 0 1 {name=l205 lab=BB}
C {lab_pin.sym} 820 3640 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3640 0 0 {name=MCB w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shift current, 2.5 uA} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3610 0 1 {name=l207 lab=BB}
C {lab_pin.sym} 1180 3640 0 0 {name=l208 lab=IB}
C {lab_pin.sym} 1220 3670 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1220 3640 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3640 0 0 {name=M2B w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks two replica cells} 1640 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3610 0 1 {name=l211 lab=S2}
C {lab_pin.sym} 1580 3640 0 0 {name=l212 lab=BB}
C {lab_pin.sym} 1620 3670 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1620 3640 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 3640 0 0 {name=CAB w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
T {loop pole, 0.5 pF for the larger squarers} 2040 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3610 0 0 {name=l215 lab=AB}
C {lab_pin.sym} 2000 3670 0 0 {name=l216 lab=VSS}
T {squarers, IOP - ION = beta VD^2, into VTUNE less the reference} -200 4030 0 0 0.3 0.3 {}
C {xschem/gx_sqrep.sym} 0 4160 0 0 {name=Q11 spiceprefix=X}
T {gx_sqcell at half its W/L, so the loop holds its predistortion too} 40 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 4120 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} -60 4140 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} -60 4160 0 0 {name=l219 lab=EN}
C {lab_pin.sym} -60 4180 0 0 {name=l220 lab=ENB}
C {lab_pin.sym} 60 4120 0 1 {name=l221 lab=RN}
C {lab_pin.sym} 60 4140 0 1 {name=l222 lab=S1}
C {lab_pin.sym} 60 4160 0 1 {name=l223 lab=IOPN}
C {lab_pin.sym} 60 4180 0 1 {name=l224 lab=NB}
C {xschem/gx_sqrep.sym} 400 4160 0 0 {name=Q22 spiceprefix=X}
T {gx_sqcell at half its W/L, so the loop holds its predistortion too} 440 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 4120 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 340 4140 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 340 4160 0 0 {name=l227 lab=EN}
C {lab_pin.sym} 340 4180 0 0 {name=l228 lab=ENB}
C {lab_pin.sym} 460 4120 0 1 {name=l229 lab=RP}
C {lab_pin.sym} 460 4140 0 1 {name=l230 lab=S2}
C {lab_pin.sym} 460 4160 0 1 {name=l231 lab=IOPN}
C {lab_pin.sym} 460 4180 0 1 {name=l232 lab=NB}
C {xschem/gx_sqrep.sym} 800 4160 0 0 {name=Q12 spiceprefix=X}
T {gx_sqcell at half its W/L, so the loop holds its predistortion too} 840 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 4120 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 740 4140 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 740 4160 0 0 {name=l235 lab=EN}
C {lab_pin.sym} 740 4180 0 0 {name=l236 lab=ENB}
C {lab_pin.sym} 860 4120 0 1 {name=l237 lab=RN}
C {lab_pin.sym} 860 4140 0 1 {name=l238 lab=S2}
C {lab_pin.sym} 860 4160 0 1 {name=l239 lab=VTUNE}
C {lab_pin.sym} 860 4180 0 1 {name=l240 lab=NB}
C {xschem/gx_sqrep.sym} 1200 4160 0 0 {name=Q21 spiceprefix=X}
T {gx_sqcell at half its W/L, so the loop holds its predistortion too} 1240 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 4120 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1140 4140 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1140 4160 0 0 {name=l243 lab=EN}
C {lab_pin.sym} 1140 4180 0 0 {name=l244 lab=ENB}
C {lab_pin.sym} 1260 4120 0 1 {name=l245 lab=RP}
C {lab_pin.sym} 1260 4140 0 1 {name=l246 lab=S1}
C {lab_pin.sym} 1260 4160 0 1 {name=l247 lab=VTUNE}
C {lab_pin.sym} 1260 4180 0 1 {name=l248 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4160 0 0 {name=MPNB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cell sink bias, half of gx_ybuf's} 1640 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4190 0 1 {name=l249 lab=NB}
C {lab_pin.sym} 1580 4160 0 0 {name=l250 lab=VQ}
C {lab_pin.sym} 1620 4130 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1620 4160 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4160 0 0 {name=MNB w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gx_ybuf's bias diode at half width and current} 2040 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4130 0 1 {name=l253 lab=NB}
C {lab_pin.sym} 1980 4160 0 0 {name=l254 lab=NB}
C {lab_pin.sym} 2020 4190 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2020 4160 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4420 0 0 {name=MPI1 w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror, 0.9 % of K per sigma, pole near 30 MHz} 40 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4450 0 1 {name=l257 lab=IOPN}
C {lab_pin.sym} -20 4420 0 0 {name=l258 lab=IOPN}
C {lab_pin.sym} 20 4390 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 20 4420 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4420 0 0 {name=MPI2 w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror} 440 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4450 0 1 {name=l261 lab=VTUNE}
C {lab_pin.sym} 380 4420 0 0 {name=l262 lab=IOPN}
C {lab_pin.sym} 420 4390 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 420 4420 0 1 {name=l264 lab=VDD}
T {reference sink VREF/RX} -200 4810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4940 0 0 {name=MVT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {amplifier tail, 2.5 uA} 40 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4970 0 1 {name=l265 lab=VS}
C {lab_pin.sym} -20 4940 0 0 {name=l266 lab=PB}
C {lab_pin.sym} 20 4910 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 20 4940 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4940 0 0 {name=MVA w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair for inputs near 0.5 V, 32 um2 for matching} 440 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4970 0 1 {name=l269 lab=XG}
C {lab_pin.sym} 380 4940 0 0 {name=l270 lab=X}
C {lab_pin.sym} 420 4910 0 1 {name=l271 lab=VS}
C {lab_pin.sym} 420 4940 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4940 0 0 {name=MVB w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair} 840 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4970 0 1 {name=l273 lab=XD}
C {lab_pin.sym} 780 4940 0 0 {name=l274 lab=XT}
C {lab_pin.sym} 820 4910 0 1 {name=l275 lab=VS}
C {lab_pin.sym} 820 4940 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4940 0 0 {name=MVL1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load, 16 um2, 0.9 % of K per sigma at 4 um2} 1240 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4910 0 1 {name=l277 lab=XD}
C {lab_pin.sym} 1180 4940 0 0 {name=l278 lab=XD}
C {lab_pin.sym} 1220 4970 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1220 4940 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4940 0 0 {name=MVL2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load} 1640 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4910 0 1 {name=l281 lab=XG}
C {lab_pin.sym} 1580 4940 0 0 {name=l282 lab=XD}
C {lab_pin.sym} 1620 4970 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1620 4940 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4940 0 0 {name=MX w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower inside the loop, sinks from VTUNE} 2040 4870 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 4910 0 1 {name=l285 lab=VTUNE}
C {lab_pin.sym} 1980 4940 0 0 {name=l286 lab=XG}
C {lab_pin.sym} 2020 4970 0 1 {name=l287 lab=X}
C {lab_pin.sym} 2020 4940 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 5200 0 0 {name=RX w=5e-07 l=0.0001001 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets the gain target, K = 1 at tt} 40 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5170 0 0 {name=l289 lab=X}
C {lab_pin.sym} 0 5230 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 5200 0 0 {name=CX w=1.1e-05 l=1.1e-05 model=cap_cmim m=1 spiceprefix=X}
T {dominant pole, 0.18 pF} 440 5130 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 5170 0 0 {name=l291 lab=XG}
C {lab_pin.sym} 400 5230 0 0 {name=l292 lab=VSS}
T {integrator and parking} -200 5590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 5720 0 0 {name=CT w=7.3e-05 l=7.3e-05 model=cap_cmim m=1 spiceprefix=X}
T {integrator, 8 pF, crossover 0.3 to 1.4 MHz over the corners} 40 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 5690 0 0 {name=l293 lab=VTZ}
C {lab_pin.sym} 0 5750 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 5720 0 0 {name=RTZ w=2e-06 l=0.0001016 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {zero near 1.5 MHz, phase for the cold corner's crossover} 440 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 5690 0 0 {name=l295 lab=VTUNE}
C {lab_pin.sym} 400 5750 0 0 {name=l296 lab=VTZ}
C {sg13g2_pr/rppd.sym} 800 5720 0 0 {name=RPK w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {limits the park current} 840 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 5690 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 800 5750 0 0 {name=l298 lab=PK}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5720 0 0 {name=MPKN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks VTUNE at VDD when off} 1240 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 5690 0 1 {name=l299 lab=VTUNE}
C {lab_pin.sym} 1180 5720 0 0 {name=l300 lab=ENB}
C {lab_pin.sym} 1220 5750 0 1 {name=l301 lab=PK}
C {lab_pin.sym} 1220 5720 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 5720 0 0 {name=MPKP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks VTUNE at VDD when off} 1640 5650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 5750 0 1 {name=l303 lab=VTUNE}
C {lab_pin.sym} 1580 5720 0 0 {name=l304 lab=EN}
C {lab_pin.sym} 1620 5690 0 1 {name=l305 lab=PK}
C {lab_pin.sym} 1620 5720 0 1 {name=l306 lab=VDD}
T {power down} -200 6110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6240 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias gate off} 40 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6210 0 1 {name=l307 lab=IB}
C {lab_pin.sym} -20 6240 0 0 {name=l308 lab=ENB}
C {lab_pin.sym} 20 6270 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 20 6240 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 6240 0 0 {name=MDPB w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias off} 440 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6270 0 1 {name=l311 lab=PB}
C {lab_pin.sym} 380 6240 0 0 {name=l312 lab=EN}
C {lab_pin.sym} 420 6210 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 420 6240 0 1 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 6240 0 0 {name=MDAA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 840 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6210 0 1 {name=l315 lab=AA}
C {lab_pin.sym} 780 6240 0 0 {name=l316 lab=ENB}
C {lab_pin.sym} 820 6270 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 820 6240 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6240 0 0 {name=MDAB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower loop off} 1240 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6210 0 1 {name=l319 lab=AB}
C {lab_pin.sym} 1180 6240 0 0 {name=l320 lab=ENB}
C {lab_pin.sym} 1220 6270 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 1220 6240 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 6240 0 0 {name=MDXG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference off} 1640 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6210 0 1 {name=l323 lab=XG}
C {lab_pin.sym} 1580 6240 0 0 {name=l324 lab=ENB}
C {lab_pin.sym} 1620 6270 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1620 6240 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 6240 0 0 {name=MDIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IOP mirror off} 2040 6170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 6270 0 1 {name=l327 lab=IOPN}
C {lab_pin.sym} 1980 6240 0 0 {name=l328 lab=EN}
C {lab_pin.sym} 2020 6210 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2020 6240 0 1 {name=l330 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6500 0 0 {name=MDTR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica load supply off} 40 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6530 0 1 {name=l331 lab=CGR}
C {lab_pin.sym} -20 6500 0 0 {name=l332 lab=EN}
C {lab_pin.sym} 20 6470 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 20 6500 0 1 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 6500 0 0 {name=MDIR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica current sources off} 440 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6530 0 1 {name=l335 lab=PIR}
C {lab_pin.sym} 380 6500 0 0 {name=l336 lab=EN}
C {lab_pin.sym} 420 6470 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 420 6500 0 1 {name=l338 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 6500 0 0 {name=MDDR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the mirror} 840 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6530 0 1 {name=l339 lab=CDR}
C {lab_pin.sym} 780 6500 0 0 {name=l340 lab=EN}
C {lab_pin.sym} 820 6470 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 820 6500 0 1 {name=l342 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6500 0 0 {name=MDGR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica triode gate} 1240 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6470 0 1 {name=l343 lab=VGR}
C {lab_pin.sym} 1180 6500 0 0 {name=l344 lab=ENB}
C {lab_pin.sym} 1220 6530 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 1220 6500 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 6500 0 0 {name=MDRP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica output} 1640 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6470 0 1 {name=l347 lab=RP}
C {lab_pin.sym} 1580 6500 0 0 {name=l348 lab=ENB}
C {lab_pin.sym} 1620 6530 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 1620 6500 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6500 0 0 {name=MDRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica output} 2040 6430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 6470 0 1 {name=l351 lab=RN}
C {lab_pin.sym} 1980 6500 0 0 {name=l352 lab=ENB}
C {lab_pin.sym} 2020 6530 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 2020 6500 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6760 0 0 {name=MDMR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica pair's sources} 40 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6730 0 1 {name=l355 lab=MR}
C {lab_pin.sym} -20 6760 0 0 {name=l356 lab=ENB}
C {lab_pin.sym} 20 6790 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 20 6760 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 6760 0 0 {name=MDCR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the replica buffer source} 440 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6790 0 1 {name=l359 lab=CSR}
C {lab_pin.sym} 380 6760 0 0 {name=l360 lab=EN}
C {lab_pin.sym} 420 6730 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 420 6760 0 1 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 6760 0 0 {name=MDCT w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the replica amplifier tail high, since MRC2 sees VREF} 840 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6790 0 1 {name=l363 lab=CTR}
C {lab_pin.sym} 780 6760 0 0 {name=l364 lab=EN}
C {lab_pin.sym} 820 6730 0 1 {name=l365 lab=VDD}
C {lab_pin.sym} 820 6760 0 1 {name=l366 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 6760 0 0 {name=MDBA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the sink gate} 1240 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6730 0 1 {name=l367 lab=BA}
C {lab_pin.sym} 1180 6760 0 0 {name=l368 lab=ENB}
C {lab_pin.sym} 1220 6790 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} 1220 6760 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 6760 0 0 {name=MDBB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the sink gate} 1640 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6730 0 1 {name=l371 lab=BB}
C {lab_pin.sym} 1580 6760 0 0 {name=l372 lab=ENB}
C {lab_pin.sym} 1620 6790 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 1620 6760 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6760 0 0 {name=MDS1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica cells' sources} 2040 6690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 6730 0 1 {name=l375 lab=S1}
C {lab_pin.sym} 1980 6760 0 0 {name=l376 lab=ENB}
C {lab_pin.sym} 2020 6790 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 2020 6760 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 7020 0 0 {name=MDS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the replica cells' sources} 40 6950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6990 0 1 {name=l379 lab=S2}
C {lab_pin.sym} -20 7020 0 0 {name=l380 lab=ENB}
C {lab_pin.sym} 20 7050 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 20 7020 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 7020 0 0 {name=MDVS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the reference amplifier's tail} 440 6950 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6990 0 1 {name=l383 lab=VS}
C {lab_pin.sym} 380 7020 0 0 {name=l384 lab=ENB}
C {lab_pin.sym} 420 7050 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 420 7020 0 1 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 7020 0 0 {name=MDNB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cell sinks off} 840 6950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6990 0 1 {name=l387 lab=NB}
C {lab_pin.sym} 780 7020 0 0 {name=l388 lab=ENB}
C {lab_pin.sym} 820 7050 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 820 7020 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 7020 0 0 {name=MDQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {constant-overdrive mirror off} 1240 6950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 7050 0 1 {name=l391 lab=VQ}
C {lab_pin.sym} 1180 7020 0 0 {name=l392 lab=EN}
C {lab_pin.sym} 1220 6990 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 1220 7020 0 1 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 7020 0 0 {name=MDM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {constant-overdrive diode off} 1640 6950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6990 0 1 {name=l395 lab=VM}
C {lab_pin.sym} 1580 7020 0 0 {name=l396 lab=ENB}
C {lab_pin.sym} 1620 7050 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 1620 7020 0 1 {name=l398 lab=VSS}
T {estimated wire loads} -200 7410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 7540 0 0 {name=CWV model=cparasitic C=2e-14 spiceprefix=X}
T {VTUNE inside the block} 40 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 7510 0 0 {name=l399 lab=VTUNE}
C {lab_pin.sym} 0 7570 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 7540 0 0 {name=CWRP model=cparasitic C=1e-14 spiceprefix=X}
T {replica output to two cells and a follower} 440 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 7510 0 0 {name=l401 lab=RP}
C {lab_pin.sym} 400 7570 0 0 {name=l402 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 7540 0 0 {name=CWRN model=cparasitic C=1e-14 spiceprefix=X}
T {replica output to two cells and a follower} 840 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 7510 0 0 {name=l403 lab=RN}
C {lab_pin.sym} 800 7570 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 7540 0 0 {name=CWTR model=cparasitic C=5e-15 spiceprefix=X}
T {replica load supply} 1240 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 7510 0 0 {name=l405 lab=TR}
C {lab_pin.sym} 1200 7570 0 0 {name=l406 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 7540 0 0 {name=CWGR model=cparasitic C=5e-15 spiceprefix=X}
T {replica triode gate} 1640 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 7510 0 0 {name=l407 lab=VGR}
C {lab_pin.sym} 1600 7570 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 7540 0 0 {name=CWCG model=cparasitic C=5e-15 spiceprefix=X}
T {feedback output} 2040 7470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 7510 0 0 {name=l409 lab=CGR}
C {lab_pin.sym} 2000 7570 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 7800 0 0 {name=CWXG model=cparasitic C=5e-15 spiceprefix=X}
T {reference amplifier output} 40 7730 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 7770 0 0 {name=l411 lab=XG}
C {lab_pin.sym} 0 7830 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 7800 0 0 {name=CWIO model=cparasitic C=5e-15 spiceprefix=X}
T {IOP mirror gate} 440 7730 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 7770 0 0 {name=l413 lab=IOPN}
C {lab_pin.sym} 400 7830 0 0 {name=l414 lab=VSS}
