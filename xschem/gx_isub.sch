v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -960 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -960 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} -960 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -960 700 0 0 {name=p4 lab=ENB}
C {iopin.sym} -960 -60 0 1 {name=p5 lab=IOP}
C {iopin.sym} -960 -20 0 1 {name=p6 lab=ION}
C {iopin.sym} 1960 260 0 0 {name=p7 lab=IOUT}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=R1 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -160 0 1 {name=M1 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -330 0 0 {name=R2 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 0 0 {name=M2 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 -330 0 0 {name=R3 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -160 0 1 {name=M3 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1500 -330 0 0 {name=R4 w=8e-06 l=0.0002461 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -160 0 0 {name=M4 w=160u l=2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 40 0 0 {name=M5 w=100u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 40 0 0 {name=M6 w=100u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 40 0 1 {name=MCP w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 220 0 0 {name=MSP w=15u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 80 340 0 0 {name=RSP w=1e-06 l=0.0002319 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 40 0 1 {name=MCN w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=MSN w=15u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1180 340 0 0 {name=RSN w=1e-06 l=0.0002319 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -330 0 0 {name=R7 w=5e-07 l=0.0004863 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -160 0 0 {name=MR w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 60 0 0 {name=M7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 300 0 0 {name=MB w=10u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -620 420 0 0 {name=RB w=5e-07 l=0.0001749 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=R9 w=2e-06 l=4.216e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 1 {name=M8 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 580 0 1 {name=M9 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 680 0 0 {name=R10 w=8e-06 l=0.0002769 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 420 0 0 {name=M10 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 580 0 0 {name=M11 w=100u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1580 700 0 0 {name=R11 w=8e-06 l=0.0002769 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -330 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -330 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -330 0 0 {name=M15 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -330 0 0 {name=M16 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -330 0 0 {name=M17 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -330 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -330 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=M19 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=M14 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 520 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 520 0 1 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 180 0 0 {name=CWDP model=cparasitic C=8e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 180 0 0 {name=CWDN model=cparasitic C=8e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 -60 0 0 {name=CWXP model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1740 -60 0 0 {name=CWXN model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 190 0 0 {name=CWA model=cparasitic C=8e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=CWB model=cparasitic C=8e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -460 -160 2 1 {name=CWVC model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -180 240 0 0 {name=CWNB model=cparasitic C=5e-15 spiceprefix=X}
N -700 -360 -700 -440 {}
N -700 -300 -700 -190 {}
N -700 -160 -680 -160 {}
N -680 -160 -680 -220 {}
N -680 -220 -700 -220 {}
N -740 -160 -760 -160 {}
N -760 -160 -760 -120 {}
N -760 -120 -700 -120 {}
N -700 -130 -700 -120 {}
N -700 -120 -700 -100 {}
N -700 -100 -700 30 {}
N -960 60 -740 60 {}
N -700 90 -700 180 {}
N -700 180 -700 240 {}
N -700 240 -700 270 {}
N -740 300 -760 300 {}
N -760 300 -760 240 {}
N -760 240 -700 240 {}
N -700 330 -700 350 {}
N -700 350 -620 350 {}
N -620 350 -620 390 {}
N -620 450 -620 800 {}
N -700 60 -680 60 {}
N -680 60 -680 800 {}
N -700 300 -680 300 {}
N 0 -360 0 -440 {}
N 0 -300 0 -190 {}
N 0 -160 -20 -160 {}
N -20 -160 -20 -220 {}
N -20 -220 0 -220 {}
N 0 -130 0 -60 {}
N 0 -60 0 10 {}
N -960 -60 -360 -60 {}
N -360 -60 0 -60 {}
N 0 40 -20 40 {}
N -20 40 -20 0 {}
N -20 0 0 0 {}
N 0 70 0 110 {}
N 0 110 0 190 {}
N 0 250 0 270 {}
N 0 270 80 270 {}
N 80 270 80 310 {}
N 80 370 80 800 {}
N 0 220 20 220 {}
N 20 220 20 800 {}
N -700 180 -480 180 {}
N -480 180 -180 180 {}
N -180 180 -60 180 {}
N -60 180 -60 220 {}
N -60 220 -40 220 {}
N 400 -360 400 -440 {}
N 400 -300 400 -190 {}
N 400 -160 420 -160 {}
N 420 -160 420 -220 {}
N 420 -220 400 -220 {}
N 40 -160 160 -160 {}
N 160 -160 220 -160 {}
N 220 -160 360 -160 {}
N 0 110 100 110 {}
N 100 110 160 110 {}
N 160 110 160 -160 {}
N 400 -130 400 -80 {}
N 400 -80 400 10 {}
N 400 40 420 40 {}
N 420 40 420 -20 {}
N 420 -20 400 -20 {}
N -700 -100 -520 -100 {}
N -520 -100 -460 -100 {}
N -460 -100 60 -100 {}
N 60 -100 340 -100 {}
N 340 -100 340 40 {}
N 340 40 360 40 {}
N 60 -100 60 40 {}
N 60 40 40 40 {}
N 400 70 400 130 {}
N 400 130 400 190 {}
N 400 130 560 130 {}
N 560 130 640 130 {}
N 640 130 800 130 {}
N 400 250 400 300 {}
N 400 300 400 390 {}
N 440 420 560 420 {}
N 560 420 1460 420 {}
N 560 130 560 420 {}
N 400 300 500 300 {}
N 500 300 500 490 {}
N 500 490 500 580 {}
N 440 580 500 580 {}
N 500 580 1460 580 {}
N 400 450 400 500 {}
N 400 500 400 550 {}
N 400 610 400 650 {}
N 400 710 400 800 {}
N 400 420 380 420 {}
N 380 420 380 800 {}
N 400 580 380 580 {}
N 1500 450 1500 500 {}
N 1500 500 1500 550 {}
N 1500 610 1500 630 {}
N 1500 630 1580 630 {}
N 1580 630 1580 670 {}
N 1580 730 1580 800 {}
N 1500 420 1520 420 {}
N 1520 420 1520 800 {}
N 1500 580 1520 580 {}
N 1100 -360 1100 -440 {}
N 1100 -300 1100 -190 {}
N 1100 -160 1080 -160 {}
N 1080 -160 1080 -220 {}
N 1080 -220 1100 -220 {}
N 1100 -130 1100 -60 {}
N 1100 -60 1100 10 {}
N 1100 40 1080 40 {}
N 1080 40 1080 0 {}
N 1080 0 1100 0 {}
N 1100 70 1100 110 {}
N 1100 110 1100 190 {}
N 1100 250 1100 270 {}
N 1100 270 1180 270 {}
N 1180 270 1180 310 {}
N 1180 370 1180 800 {}
N 1100 220 1120 220 {}
N 1120 220 1120 800 {}
N 1500 -360 1500 -440 {}
N 1500 -300 1500 -190 {}
N 1500 -160 1520 -160 {}
N 1520 -160 1520 -220 {}
N 1520 -220 1500 -220 {}
N 1140 -160 1260 -160 {}
N 1260 -160 1320 -160 {}
N 1320 -160 1460 -160 {}
N 1100 110 1200 110 {}
N 1200 110 1260 110 {}
N 1260 110 1260 -160 {}
N 1500 -130 1500 -80 {}
N 1500 -80 1500 10 {}
N 1500 40 1520 40 {}
N 1520 40 1520 -20 {}
N 1520 -20 1500 -20 {}
N 1140 40 1460 40 {}
N 1500 70 1500 260 {}
N 1500 260 1500 390 {}
N 1500 260 1960 260 {}
N -520 -360 -520 -440 {}
N -520 -330 -500 -330 {}
N -500 -330 -500 -440 {}
N -360 -360 -360 -440 {}
N -360 -330 -340 -330 {}
N -340 -330 -340 -440 {}
N 220 -360 220 -440 {}
N 220 -330 240 -330 {}
N 240 -330 240 -440 {}
N 580 -360 580 -440 {}
N 580 -330 600 -330 {}
N 600 -330 600 -440 {}
N 900 -360 900 -440 {}
N 900 -330 920 -330 {}
N 920 -330 920 -440 {}
N 1300 -360 1300 -440 {}
N 1300 -330 1320 -330 {}
N 1320 -330 1320 -440 {}
N 1660 -360 1660 -440 {}
N 1660 -330 1680 -330 {}
N 1680 -330 1680 -440 {}
N -520 -300 -520 -100 {}
N -360 -300 -360 -60 {}
N 220 -300 220 -160 {}
N 580 -300 580 -120 {}
N 580 -120 580 -80 {}
N 580 -80 400 -80 {}
N 900 -300 900 -60 {}
N 900 -60 1100 -60 {}
N 1300 -300 1300 -160 {}
N 1660 -300 1660 -120 {}
N 1660 -120 1660 -80 {}
N 1660 -80 1500 -80 {}
N -480 330 -480 800 {}
N -480 300 -460 300 {}
N -460 300 -460 800 {}
N 800 250 800 800 {}
N 800 220 820 220 {}
N 820 220 820 800 {}
N 180 550 180 800 {}
N 180 520 200 520 {}
N 200 520 200 800 {}
N 1700 550 1700 800 {}
N 1700 520 1680 520 {}
N 1680 520 1680 800 {}
N -480 270 -480 180 {}
N 800 190 800 130 {}
N 180 490 180 500 {}
N 180 500 400 500 {}
N 1700 490 1700 500 {}
N 1700 500 1500 500 {}
N 100 110 100 150 {}
N 1200 110 1200 150 {}
N 580 -120 640 -120 {}
N 640 -120 640 -90 {}
N 1660 -120 1740 -120 {}
N 1740 -120 1740 -90 {}
N 640 130 640 160 {}
N 500 490 600 490 {}
N -460 -100 -460 -130 {}
N -180 180 -180 210 {}
N -960 -440 1680 -440 {}
N -960 800 1700 800 {}
C {lab_pin.sym} 1060 220 0 0 {name=l1 lab=nb}
C {lab_wire.sym} 1380 40 0 0 {name=l2 lab=vc}
C {lab_pin.sym} -560 -330 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -400 -330 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 180 -330 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 540 -330 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 860 -330 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1260 -330 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 1620 -330 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 900 -60 0 0 {name=l10 lab=ION}
C {lab_pin.sym} -520 300 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 760 220 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 140 520 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 1740 520 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} 100 210 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1200 210 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1740 -30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 640 220 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 600 550 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -460 -190 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -180 270 0 0 {name=l22 lab=VSS}
C {lab_wire.sym} -700 -270 0 0 {name=l23 lab=u}
C {lab_wire.sym} -120 -100 0 0 {name=l24 lab=vc}
C {lab_wire.sym} -600 180 0 0 {name=l25 lab=nb}
C {lab_wire.sym} -660 350 0 0 {name=l26 lab=tb}
C {lab_wire.sym} 0 -260 0 0 {name=l27 lab=s1}
C {lab_wire.sym} 40 110 0 0 {name=l28 lab=dp}
C {lab_wire.sym} 40 270 0 0 {name=l29 lab=tp}
C {lab_wire.sym} 400 -260 0 0 {name=l30 lab=s2}
C {lab_wire.sym} 400 -40 0 0 {name=l31 lab=xp}
C {lab_wire.sym} 460 130 0 0 {name=l32 lab=A}
C {lab_wire.sym} 460 300 0 0 {name=l33 lab=B}
C {lab_wire.sym} 400 470 0 0 {name=l34 lab=y1}
C {lab_wire.sym} 400 630 0 0 {name=l35 lab=t1}
C {lab_wire.sym} 1100 -260 0 0 {name=l36 lab=s3}
C {lab_wire.sym} 1140 110 0 0 {name=l37 lab=dn}
C {lab_wire.sym} 1140 270 0 0 {name=l38 lab=tn}
C {lab_wire.sym} 1500 -260 0 0 {name=l39 lab=s4}
C {lab_wire.sym} 1500 -40 0 0 {name=l40 lab=xn}
C {lab_wire.sym} 1500 470 0 0 {name=l41 lab=y2}
C {lab_wire.sym} 1540 630 0 0 {name=l42 lab=t2}
T {250k against RB, so u
follows VDD and sits 1.2
V under it at tt} -940 -400 0 0 0.2 0.2 {}
T {replica of MCP at two
thirds of its current,
so the pins sit at u} -940 -250 0 0 0.2 0.2 {}
T {string switch,
open when disabled} -940 100 0 0 0.2 0.2 {}
T {sink reference, two
thirds of MSP, 4.7
uA at tt} -940 330 0 0 0.2 0.2 {}
T {90k, as RSP at two
thirds of its
current} -940 460 0 0 0.2 0.2 {}
T {8k, 0.42 V at 52 uA, and
M1 still saturated at 100
uA and 3.0 V} -330 -410 0 0 0.2 0.2 {}
T {IOP mirror input, L = 2 um
against length spread; 320 um2,
because its Cgd feeds the pin
loop past M1} -330 -210 0 0 0.2 0.2 {}
T {common gate on IOP, L = 0.5 um keeps
the pin pole high for 62 degrees of
loop margin} -330 -30 0 0 0.2 0.2 {}
T {7 uA sink on the IOP
mirror's gate at tt,
120 um2 for matching} -330 390 0 0 0.2 0.2 {}
T {60k, 0.43 V of
degeneration, 1
um wide because
the sinks'
mismatch reaches
IOUT whole} 100 400 0 0 0.2 0.2 {}
T {as R1} 415 -290 0 0 0.2 0.2 {}
T {as M1, one
transfer for
both pins} 440 -250 0 0 0.2 0.2 {}
T {cascode on vc,
holds the IOP
copy's drain near
the pin's level} 490 50 0 0 0.2 0.2 {}
T {5.5k, holds the
lower devices' Vds
near 0.2 V} 250 180 0 0 0.2 0.2 {}
T {input cascode,
40 um wide for
a light A node} 215 420 0 0 0.2 0.2 {}
T {input device,
200 um2 for
matching} 215 600 0 0 0.2 0.2 {}
T {9k, 0.47 V
at 52 uA} 300 740 0 0 0.2 0.2 {}
T {output cascode, as
M8} 1600 380 0 0 0.2 0.2 {}
T {sinks the IOP copy
from IOUT, as M9} 1200 600 0 0 0.2 0.2 {}
T {as R10} 1700 660 0 0 0.2 0.2 {}
T {as R1} 1115 -290 0 0 0.2 0.2 {}
T {as M1, one
transfer for
both pins} 920 -250 0 0 0.2 0.2 {}
T {as MCP, on ION} 980 85 0 0 0.2 0.2 {}
T {as MSP} 1040 266 0 0 0.2 0.2 {}
T {as RSP} 1200 290 0 0 0.2 0.2 {}
T {as R1} 1515 -290 0 0 0.2 0.2 {}
T {as M1, one
transfer for
both pins} 1540 -250 0 0 0.2 0.2 {}
T {cascode, as M5,
ION copy into IOUT} 1590 50 0 0 0.2 0.2 {}
T {holds the followers
and cascodes off} -510 -280 0 0 0.2 0.2 {}
T {parks IOP
at VDD} -350 -280 0 0 0.2 0.2 {}
T {holds the
IOP mirror
off} 250 -410 0 0 0.2 0.2 {}
T {parks the IOP
copy's drain} 610 -410 0 0 0.2 0.2 {}
T {parks ION at
VDD} 930 -410 0 0 0.2 0.2 {}
T {holds the
ION mirror
off} 1330 -410 0 0 0.2 0.2 {}
T {parks the ION
copy's drain, so
M6 stays off} 1690 -410 0 0 0.2 0.2 {}
T {holds the
sinks off} -450 360 0 0 0.2 0.2 {}
T {parks the
NMOS mirror} 850 250 0 0 0.2 0.2 {}
T {parks the
input
cascode's
source} 100 570 0 0 0.2 0.2 {}
T {parks the
output
cascode's
source} 1730 600 0 0 0.2 0.2 {}
T {IOP mirror
gates} 115 228 0 0 0.2 0.2 {}
T {ION mirror gates} 1215 228 0 0 0.2 0.2 {}
T {IOP copy
drain} 655 -10 0 0 0.2 0.2 {}
T {ION copy
drain} 1755 -10 0 0 0.2 0.2 {}
T {NMOS
mirror
line} 655 235 0 0 0.2 0.2 {}
T {NMOS mirror
gates} 700 500 0 0 0.2 0.2 {}
T {cascode and
follower
gates} -445 -225 0 0 0.2 0.2 {}
T {sink gates} -165 285 0 0 0.2 0.2 {}
T {The four pin-mirror devices share one size and one resistor, so IOP and ION see the same transfer. Each pin
sits on a flipped voltage follower (MCP or MCN, with a sink on the mirror's gate node), which holds it near u,
about 1.2 V under VDD, rather than one Vsg under the mirror's source. That leaves room for 0.8 V of
degeneration at 100 uA. The sink current flows through both copies and cancels in IOUT, so only the two sinks'
mismatch is left of it. When disabled every node is parked and IOUT is never driven.} -960 -640 0 0 0.25 0.25 {}
