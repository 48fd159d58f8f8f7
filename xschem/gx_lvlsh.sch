v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=IN}
C {opin.sym} -600 -320 0 0 {name=p5 lab=OUT}
C {opin.sym} -600 -300 0 0 {name=p6 lab=OUTB}
T {Typed out by tools/schematic/gx_lvlsh.py; edit the script, not this file} -600 -520 0 0 0.3 0.3 {}
T {OUT starts low at power-up. MN2 holds q low when VDDD is up, and MCQ and MCQB hold it low when VDDD is not.} -200 -460 0 0 0.3 0.3 {}
T {input inverter on VDDD} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MINP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VDDD inverter, drives the MN2 gate} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MINN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VDDD inverter pull-down} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {latch on VDD} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN1 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, beats MP1 with 1.08 V of gate drive at ss and -40 C} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l9 lab=qb}
C {lab_pin.sym} -20 520 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MN2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, beats MP2 with 1.08 V of gate drive at ss and -40 C} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l13 lab=q}
C {lab_pin.sym} 380 520 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 420 550 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MP1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load, loses to MN1 and MN2} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 780 520 0 0 {name=l18 lab=q}
C {lab_pin.sym} 820 490 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MP2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak latch load, loses to MN1 and MN2} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 550 0 1 {name=l21 lab=q}
C {lab_pin.sym} 1180 520 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 1220 490 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l24 lab=VDD}
T {OUT driver} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MSP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trips near 1.1 V to catch the slow rise of q} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 1040 0 0 {name=l26 lab=q}
C {lab_pin.sym} 20 1010 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MSN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong pull-down sets the low threshold} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1010 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 380 1040 0 0 {name=l30 lab=q}
C {lab_pin.sym} 420 1070 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=MDP1 w=6u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 ns edges into 0.3 pF of enable gates} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1070 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 780 1040 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 820 1010 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 1040 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MDN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 1 ns edges into 0.3 pF of enable gates} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1180 1040 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 1220 1070 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 1040 0 1 {name=l40 lab=VSS}
T {OUTB driver} -200 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MSP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trips near 1.1 V to catch the slow rise of qb} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1590 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 1560 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 20 1530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1560 0 0 {name=MSN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong pull-down sets the low threshold} 440 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 380 1560 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 420 1590 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MDP2 w=6u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 ns edges into 0.3 pF of enable gates} 840 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1590 0 1 {name=l49 lab=OUTB}
C {lab_pin.sym} 780 1560 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 820 1530 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 820 1560 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MDN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 1 ns edges into 0.3 pF of enable gates} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 1180 1560 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1220 1590 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l56 lab=VSS}
T {power-up state} -200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MCQB w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate cap, lifts qb with VDD at power-up} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 20 2050 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=MCQ w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate cap, holds q low at power-up} 440 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2050 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 380 2080 0 0 {name=l62 lab=q}
C {lab_pin.sym} 420 2110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 2080 0 1 {name=l64 lab=VSS}
T {estimated wire loads} -200 2470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CWQ model=cparasitic C=5e-15 spiceprefix=X}
T {latch node} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 0 {name=l65 lab=q}
C {lab_pin.sym} 0 2630 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2600 0 0 {name=CWQB model=cparasitic C=5e-15 spiceprefix=X}
T {latch node} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2570 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 400 2630 0 0 {name=l68 lab=VSS}
