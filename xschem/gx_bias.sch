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
C {opin.sym} -600 -300 0 0 {name=p6 lab=IBX}
C {opin.sym} -600 -280 0 0 {name=p7 lab=IBY}
C {opin.sym} -600 -260 0 0 {name=p8 lab=IBO}
C {opin.sym} -600 -240 0 0 {name=p9 lab=IBA}
C {opin.sym} -600 -220 0 0 {name=p10 lab=IBC1}
C {opin.sym} -600 -200 0 0 {name=p11 lab=IBC2}
T {Typed out by tools/schematic/gx_bias.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {Constant-gm reference for the attenuators, the gain loop and the op-amp, and a constant-overdrive reference for the core. The second one is a beta multiplier whose resistor is a triode NMOS with its gate at VREF, so its overdrive is (beta_t/beta_ref)(VREF - VT) and no longer follows mobility. MSUW and MSUW2 hold the kick nodes high while the references carry no current, so the off state is no operating point when enabled and the DC analyses start too.} -200 -460 0 0 0.3 0.3 {}
T {constant-gm core} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half an output, the core runs at 5 uA} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.4 V overdrive at 5 uA} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MREF w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.2 V overdrive at 5 uA, long L to match MK} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MK w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MREF, K = 4} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RREF w=1u l=77.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kOhm sets 5 uA, gm of MREF = 1/R} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {outputs} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MO1 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPB, long L, 0.1 % over 0.8 to 1.3 V out} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=IBX}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MO2 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPB, long L, 0.1 % over 0.8 to 1.3 V out} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 550 0 1 {name=l23 lab=IBY}
C {lab_pin.sym} 380 520 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 420 490 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MO3 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPB, long L, 0.1 % over 0.8 to 1.3 V out} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 1 {name=l27 lab=IBO}
C {lab_pin.sym} 780 520 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 820 490 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MO4 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPB, long L, 0.1 % over 0.8 to 1.3 V out} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l31 lab=IBA}
C {lab_pin.sym} 1180 520 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 1220 490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l34 lab=VDD}
T {constant-overdrive core} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPC w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half an output, the core runs near 6.8 uA at tt} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l35 lab=vm}
C {lab_pin.sym} -20 1040 0 0 {name=l36 lab=vq}
C {lab_pin.sym} 20 1010 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=MPD w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MPC} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 1 {name=l39 lab=vq}
C {lab_pin.sym} 380 1040 0 0 {name=l40 lab=vq}
C {lab_pin.sym} 420 1010 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 420 1040 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MRC w=1.6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the followers' current density, so its overdrive is theirs} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1010 0 1 {name=l43 lab=vm}
C {lab_pin.sym} 780 1040 0 0 {name=l44 lab=vm}
C {lab_pin.sym} 820 1070 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 820 1040 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MKC w=6.4u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MRC, K = 4} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l47 lab=vq}
C {lab_pin.sym} 1180 1040 0 0 {name=l48 lab=vm}
C {lab_pin.sym} 1220 1070 0 1 {name=l49 lab=nt}
C {lab_pin.sym} 1220 1040 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=RTC w=5e-07 l=2.308e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {poly share of the resistor: the overdrive falls when cold, where the swing is smaller and the offset larger} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1010 0 0 {name=l51 lab=nt}
C {lab_pin.sym} 1600 1070 0 0 {name=l52 lab=ntr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1040 0 0 {name=MTC w=2.4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode with its gate at VREF, with RTC sets the followers' overdrive} 2040 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1010 0 1 {name=l53 lab=ntr}
C {lab_pin.sym} 1980 1040 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 2020 1070 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 1040 0 1 {name=l56 lab=VSS}
T {core outputs} -200 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MC1 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPD, about 14 uA at tt into a source buffer and its level shifts} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 1 {name=l57 lab=IBC1}
C {lab_pin.sym} -20 1560 0 0 {name=l58 lab=vq}
C {lab_pin.sym} 20 1530 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=MC2 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice MPD, about 14 uA at tt into a source buffer and its level shifts} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1590 0 1 {name=l61 lab=IBC2}
C {lab_pin.sym} 380 1560 0 0 {name=l62 lab=vq}
C {lab_pin.sym} 420 1530 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 420 1560 0 1 {name=l64 lab=VDD}
T {power down} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MOFFP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, mirror gates to VDD} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 1 {name=l65 lab=vp}
C {lab_pin.sym} -20 2080 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 20 2050 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=MOFFN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down, reference gate to VSS} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2050 0 1 {name=l69 lab=vn}
C {lab_pin.sym} 380 2080 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 420 2110 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 2080 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2080 0 0 {name=MOFFQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, core mirror gates to VDD} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2110 0 1 {name=l73 lab=vq}
C {lab_pin.sym} 780 2080 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 820 2050 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 2080 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MOFFM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down, core reference gate to VSS} 1240 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l77 lab=vm}
C {lab_pin.sym} 1180 2080 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1220 2110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l80 lab=VSS}
T {start-up} -200 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MSUP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges kick while disabled} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2630 0 1 {name=l81 lab=kick}
C {lab_pin.sym} -20 2600 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 20 2570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MSUS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears kick once MREF conducts} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 1 {name=l85 lab=kick}
C {lab_pin.sym} 380 2600 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 420 2630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 2600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MSU1 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull, start overshoot about 30 %} 840 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 780 2600 0 0 {name=l90 lab=kick}
C {lab_pin.sym} 820 2630 0 1 {name=l91 lab=su}
C {lab_pin.sym} 820 2600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MSU2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the start-up path while disabled} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l93 lab=su}
C {lab_pin.sym} 1180 2600 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1220 2630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 2600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2600 0 0 {name=MSUW w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper on kick, long L for a fraction of a uA} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2630 0 1 {name=l97 lab=kick}
C {lab_pin.sym} 1580 2600 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 1620 2570 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1620 2600 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2600 0 0 {name=MSUP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges kick2 while disabled} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2630 0 1 {name=l101 lab=kick2}
C {lab_pin.sym} 1980 2600 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 2020 2570 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2020 2600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MSUS2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears kick2 once MRC conducts} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l105 lab=kick2}
C {lab_pin.sym} -20 2860 0 0 {name=l106 lab=vm}
C {lab_pin.sym} 20 2890 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2860 0 0 {name=MSU3 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull on the core mirror} 440 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2830 0 1 {name=l109 lab=vq}
C {lab_pin.sym} 380 2860 0 0 {name=l110 lab=kick2}
C {lab_pin.sym} 420 2890 0 1 {name=l111 lab=su2}
C {lab_pin.sym} 420 2860 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2860 0 0 {name=MSU4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the start-up path while disabled} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2830 0 1 {name=l113 lab=su2}
C {lab_pin.sym} 780 2860 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 820 2890 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 2860 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2860 0 0 {name=MSUW2 w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper on kick2} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2890 0 1 {name=l117 lab=kick2}
C {lab_pin.sym} 1180 2860 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 1220 2830 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1220 2860 0 1 {name=l120 lab=VDD}
T {estimated wire loads} -200 3250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=CWVP model=cparasitic C=1.5e-14 spiceprefix=X}
T {output mirror gates} 40 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3350 0 0 {name=l121 lab=vp}
C {lab_pin.sym} 0 3410 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3380 0 0 {name=CWVQ model=cparasitic C=1e-14 spiceprefix=X}
T {core output mirror gates} 440 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3350 0 0 {name=l123 lab=vq}
C {lab_pin.sym} 400 3410 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3380 0 0 {name=CWVN model=cparasitic C=5e-15 spiceprefix=X}
T {reference gate} 840 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3350 0 0 {name=l125 lab=vn}
C {lab_pin.sym} 800 3410 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3380 0 0 {name=CWVM model=cparasitic C=5e-15 spiceprefix=X}
T {core reference gate} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3350 0 0 {name=l127 lab=vm}
C {lab_pin.sym} 1200 3410 0 0 {name=l128 lab=VSS}
