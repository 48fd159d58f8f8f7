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
C {opin.sym} -600 -320 0 0 {name=p5 lab=IBX}
C {opin.sym} -600 -300 0 0 {name=p6 lab=IBY}
C {opin.sym} -600 -280 0 0 {name=p7 lab=IBC1}
C {opin.sym} -600 -260 0 0 {name=p8 lab=IBC2}
C {opin.sym} -600 -240 0 0 {name=p9 lab=IBO}
C {opin.sym} -600 -220 0 0 {name=p10 lab=IBA}
T {Typed out by tools/schematic/gx_bias.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {Constant-gm reference. MSUW holds kick high while MREF carries no current, so the off state is no operating point when enabled and the DC analyses start too. It draws about 0.3 uA through MSUS once the reference runs, and nothing when disabled.} -200 -460 0 0 0.3 0.3 {}
T {constant-gm core} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, same size as the outputs} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.4 V overdrive at 10 uA} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MREF w=20u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.2 V overdrive at 10 uA, long L to match MK} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MK w=80u l=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MREF, K = 4} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RREF w=1u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kOhm sets 10 uA, gm of MREF = 1/R} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {outputs} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MO1 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=IBX}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MO2 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 550 0 1 {name=l23 lab=IBY}
C {lab_pin.sym} 380 520 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 420 490 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MO3 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 1 {name=l27 lab=IBC1}
C {lab_pin.sym} 780 520 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 820 490 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MO4 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l31 lab=IBC2}
C {lab_pin.sym} 1180 520 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 1220 490 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MO5 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 550 0 1 {name=l35 lab=IBO}
C {lab_pin.sym} 1580 520 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 1620 490 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=MO6 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L, 0.1 % change over 0.8 to 1.3 V out} 2040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 550 0 1 {name=l39 lab=IBA}
C {lab_pin.sym} 1980 520 0 0 {name=l40 lab=vp}
C {lab_pin.sym} 2020 490 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2020 520 0 1 {name=l42 lab=VDD}
T {power down} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MOFFP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down, mirror gates to VDD} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l43 lab=vp}
C {lab_pin.sym} -20 1040 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 20 1010 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MOFFN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down, reference gate to VSS} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1010 0 1 {name=l47 lab=vn}
C {lab_pin.sym} 380 1040 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 420 1070 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l50 lab=VSS}
T {start-up} -200 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MSUP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges kick while disabled} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 1 {name=l51 lab=kick}
C {lab_pin.sym} -20 1560 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 20 1530 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MSUS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears kick once MREF conducts} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l55 lab=kick}
C {lab_pin.sym} 380 1560 0 0 {name=l56 lab=vn}
C {lab_pin.sym} 420 1590 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=MSU1 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak pull, start overshoot about 30 %} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 1 {name=l59 lab=vp}
C {lab_pin.sym} 780 1560 0 0 {name=l60 lab=kick}
C {lab_pin.sym} 820 1590 0 1 {name=l61 lab=su}
C {lab_pin.sym} 820 1560 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MSU2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the start-up path while disabled} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l63 lab=su}
C {lab_pin.sym} 1180 1560 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 1220 1590 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=MSUW w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper on kick, long L for a fraction of a uA} 1640 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1590 0 1 {name=l67 lab=kick}
C {lab_pin.sym} 1580 1560 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 1620 1530 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 1560 0 1 {name=l70 lab=VDD}
