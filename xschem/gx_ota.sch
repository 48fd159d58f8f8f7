v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1200 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -1200 400 0 0 {name=p4 lab=ENB}
C {ipin.sym} -1200 100 0 0 {name=p5 lab=INP}
C {ipin.sym} -1200 40 0 0 {name=p6 lab=INN}
C {opin.sym} 1500 40 0 0 {name=p7 lab=OUT}
C {iopin.sym} -1200 280 0 1 {name=p8 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 360 0 0 {name=M1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 360 0 0 {name=M2 w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 360 0 0 {name=M3 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -340 0 0 {name=M4 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 40 0 0 {name=M5 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 40 0 0 {name=M6 w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -340 0 1 {name=M7 w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -340 0 0 {name=M8 w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -340 0 0 {name=M9 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=M10 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 40 0 0 {name=M11 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 1 {name=M12 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 840 0 0 {name=M13 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 660 0 0 {name=M14 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 1360 0 0 {name=M15 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 660 0 0 {name=M26 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 960 0 0 {name=M16 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=M19 w=8u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -340 0 0 {name=M17 w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 360 0 0 {name=M18 w=48u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 -140 0 0 {name=R1 w=2e-6 l=107.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 -50 0 0 {name=C1 w=20.0e-6 l=20.0e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 140 2 1 {name=R2 w=2e-6 l=76.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 50 2 1 {name=C2 w=18.26e-6 l=18.26e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 360 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -340 0 0 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -340 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 660 0 0 {name=M23 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 360 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -340 0 0 {name=M27 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -80 0 0 {name=M28 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 660 0 0 {name=M29 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=M30 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 -130 0 0 {name=CWA model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 260 0 0 {name=CWB model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -460 -120 0 0 {name=CWLD model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 200 0 0 {name=CWT model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 1100 0 0 {name=CWVBP model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 760 0 0 {name=CWVBN model=cparasitic C=5e-15 spiceprefix=X}
N -1200 280 -1040 280 {}
N -1040 280 -940 280 {}
N -940 280 -880 280 {}
N -880 280 -740 280 {}
N -740 280 -280 280 {}
N -280 280 260 280 {}
N -920 360 -940 360 {}
N -940 360 -940 280 {}
N -880 330 -880 280 {}
N -1040 330 -1040 280 {}
N -720 360 -740 360 {}
N -740 360 -740 280 {}
N -1200 -340 -1080 -340 {}
N -720 -340 -740 -340 {}
N -740 -340 -740 -260 {}
N -680 -310 -680 -260 {}
N -680 -260 -680 330 {}
N -880 -310 -880 -260 {}
N -880 -260 -740 -260 {}
N -740 -260 -680 -260 {}
N -680 -260 60 -260 {}
N -880 390 -880 460 {}
N -880 360 -860 360 {}
N -860 360 -860 460 {}
N -680 390 -680 460 {}
N -680 360 -660 360 {}
N -660 360 -660 460 {}
N -1040 390 -1040 460 {}
N -1040 360 -1020 360 {}
N -1020 360 -1020 460 {}
N -680 -370 -680 -440 {}
N -680 -340 -660 -340 {}
N -660 -340 -660 -440 {}
N -880 -370 -880 -440 {}
N -880 -340 -860 -340 {}
N -860 -340 -860 -440 {}
N -320 -340 -120 -340 {}
N -220 -340 -220 -290 {}
N -220 -290 -360 -290 {}
N -360 -310 -360 10 {}
N -80 -310 -80 10 {}
N -360 70 -360 140 {}
N -360 140 -220 140 {}
N -220 140 -180 140 {}
N -180 140 -80 140 {}
N -80 70 -80 140 {}
N -220 330 -220 140 {}
N -260 360 -280 360 {}
N -280 360 -280 280 {}
N -1200 40 -400 40 {}
N -1200 100 -160 100 {}
N -160 100 -160 40 {}
N -160 40 -120 40 {}
N -1040 -310 -1040 -260 {}
N -180 -50 -180 140 {}
N -360 -370 -360 -440 {}
N -360 -340 -380 -340 {}
N -380 -340 -380 -440 {}
N -80 -370 -80 -440 {}
N -80 -340 -60 -340 {}
N -60 -340 -60 -440 {}
N -1040 -370 -1040 -440 {}
N -1040 -340 -1020 -340 {}
N -1020 -340 -1020 -440 {}
N -180 -110 -180 -440 {}
N -180 -80 -160 -80 {}
N -160 -80 -160 -440 {}
N -220 390 -220 460 {}
N -220 360 -200 360 {}
N -200 360 -200 460 {}
N -360 40 -340 40 {}
N -340 40 -340 460 {}
N -80 40 -60 40 {}
N -60 40 -60 460 {}
N 80 -340 60 -340 {}
N 60 -340 60 -260 {}
N -80 -200 120 -200 {}
N 120 -200 320 -200 {}
N 320 -200 580 -200 {}
N 580 -200 680 -200 {}
N 680 -200 820 -200 {}
N 820 -200 1040 -200 {}
N 1040 -200 1100 -200 {}
N 120 -310 120 -200 {}
N 320 10 320 -200 {}
N 320 70 320 200 {}
N 580 10 580 -200 {}
N 580 70 580 200 {}
N 320 200 580 200 {}
N 580 200 700 200 {}
N 700 200 960 200 {}
N 960 200 1100 200 {}
N 320 330 320 200 {}
N 280 360 260 360 {}
N 260 360 260 280 {}
N 320 40 340 40 {}
N 340 40 340 -440 {}
N 580 40 560 40 {}
N 560 40 560 460 {}
N 680 -310 680 -200 {}
N 700 330 700 200 {}
N 120 -370 120 -440 {}
N 120 -340 140 -340 {}
N 140 -340 140 -440 {}
N 680 -370 680 -440 {}
N 680 -340 700 -340 {}
N 700 -340 700 -440 {}
N 320 390 320 460 {}
N 320 360 340 360 {}
N 340 360 340 460 {}
N 700 390 700 460 {}
N 700 360 720 360 {}
N 720 360 720 460 {}
N 1120 -340 1100 -340 {}
N 1100 -340 1100 -200 {}
N 1120 360 1100 360 {}
N 1100 360 1100 200 {}
N 1160 -310 1160 -20 {}
N 1160 -20 1160 20 {}
N 1160 20 1160 40 {}
N 1160 40 1160 330 {}
N 1160 40 1500 40 {}
N 820 -170 820 -200 {}
N 820 -110 820 -80 {}
N 820 -20 1160 -20 {}
N 960 170 960 200 {}
N 960 110 960 80 {}
N 960 20 1160 20 {}
N 1160 -370 1160 -440 {}
N 1160 -340 1180 -340 {}
N 1180 -340 1180 -440 {}
N 1160 390 1160 460 {}
N 1160 360 1180 360 {}
N 1180 360 1180 460 {}
N 1040 -160 1040 -200 {}
N 800 230 800 200 {}
N -360 -150 -460 -150 {}
N -300 170 -300 140 {}
N -1200 -440 1180 -440 {}
N -1200 460 1180 460 {}
N -800 560 240 560 {}
N -800 1460 660 1460 {}
N -580 630 -580 560 {}
N -580 660 -560 660 {}
N -560 660 -560 560 {}
N -280 630 -280 560 {}
N -280 660 -260 660 {}
N -260 660 -260 560 {}
N -80 630 -80 560 {}
N -80 660 -60 660 {}
N -60 660 -60 560 {}
N 220 630 220 560 {}
N 220 660 240 660 {}
N 240 660 240 560 {}
N -620 660 -640 660 {}
N -640 660 -640 720 {}
N -640 720 -580 720 {}
N -580 690 -580 720 {}
N -580 720 -580 760 {}
N -580 760 -580 810 {}
N -620 840 -640 840 {}
N -640 840 -640 900 {}
N -640 900 -580 900 {}
N -580 870 -580 900 {}
N -580 900 -580 1000 {}
N -580 1000 -580 1040 {}
N -580 1040 -580 1330 {}
N -580 840 -560 840 {}
N -560 840 -560 800 {}
N -580 1390 -580 1460 {}
N -580 1360 -560 1360 {}
N -560 1360 -560 1460 {}
N -280 690 -280 760 {}
N -280 760 -580 760 {}
N -80 690 -80 1000 {}
N -80 1000 -580 1000 {}
N -580 1040 -400 1040 {}
N -400 1040 -400 1070 {}
N -400 1130 -400 1460 {}
N 220 690 220 720 {}
N 220 720 220 800 {}
N 220 800 220 930 {}
N 180 960 160 960 {}
N 160 960 160 900 {}
N 160 900 220 900 {}
N 220 990 220 1080 {}
N 220 1080 220 1140 {}
N 220 1140 220 1170 {}
N 180 1200 160 1200 {}
N 160 1200 160 1140 {}
N 160 1140 220 1140 {}
N 220 960 240 960 {}
N 240 960 240 1460 {}
N 220 1200 240 1200 {}
N 220 1230 220 1460 {}
N 440 930 440 800 {}
N 440 800 220 800 {}
N 440 990 440 1460 {}
N 440 960 460 960 {}
N 460 960 460 1460 {}
N 640 1170 640 1080 {}
N 640 1080 220 1080 {}
N 640 1230 640 1460 {}
N 640 1200 660 1200 {}
N 660 1200 660 1460 {}
N 220 720 320 720 {}
N 320 720 320 730 {}
C {lab_pin.sym} -1080 360 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -920 -340 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -1040 -260 0 0 {name=l3 lab=ld}
C {lab_pin.sym} -220 -80 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 280 40 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 620 40 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 640 -340 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 660 360 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 1040 -100 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 800 290 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -460 -90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -300 230 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -800 560 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -800 1460 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -560 800 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -620 1360 0 0 {name=l16 lab=IB}
C {lab_pin.sym} -320 660 0 0 {name=l17 lab=EN}
C {lab_pin.sym} -120 660 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 180 660 0 0 {name=l19 lab=pr}
C {lab_pin.sym} 400 960 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 600 1200 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 320 790 0 0 {name=l22 lab=VSS}
C {lab_wire.sym} -300 -260 0 0 {name=l23 lab=pr}
C {lab_wire.sym} -360 -100 0 0 {name=l24 lab=ld}
C {lab_wire.sym} -80 -120 0 0 {name=l25 lab=A}
C {lab_wire.sym} 760 200 0 0 {name=l26 lab=B}
C {lab_wire.sym} -120 140 0 0 {name=l27 lab=tail}
C {lab_wire.sym} 820 -95 0 0 {name=l28 lab=z1}
C {lab_wire.sym} 960 95 0 0 {name=l29 lab=z2}
C {lab_wire.sym} -580 740 0 0 {name=l30 lab=vp}
C {lab_wire.sym} -580 1180 0 0 {name=l31 lab=vbp}
C {lab_wire.sym} 220 760 0 0 {name=l32 lab=vbn}
C {lab_wire.sym} 220 1110 0 0 {name=l33 lab=vn}
T {bias diode
10 uA} -1000 190 0 0 0.2 0.2 {}
T {10 uA into the
PMOS reference} -660 200 0 0 0.2 0.2 {}
T {PMOS reference diode, 64
um2 because it sets the
current into A} -640 -420 0 0 0.2 0.2 {}
T {holds the PMOS
bias gates off} -1000 -200 0 0 0.2 0.2 {}
T {holds the NMOS
bias gates off} -1180 190 0 0 0.2 0.2 {}
T {parks the
load mirror} -1180 -200 0 0 0.2 0.2 {}
T {load 20 uA} -320 -432 0 0 0.2 0.2 {}
T {load mirror,
as M7} -40 -430 0 0 0.2 0.2 {}
T {input pair 20 uA each, 80 um2
for about 1 mV of offset sigma} -640 -30 0 0 0.2 0.2 {}
T {input pair,
as M5} 10 50 0 0 0.2 0.2 {}
T {tail 40 uA, 4x
bias} -175 400 0 0 0.2 0.2 {}
T {parks the tail high,
where the input pair
cannot conduct} -330 -160 0 0 0.2 0.2 {}
T {10 uA into A for the
floating pair, as M4} 160 -430 0 0 0.2 0.2 {}
T {holds the driver
off} 720 -430 0 0 0.2 0.2 {}
T {floating PMOS,
matched to M13} 200 100 0 0 0.2 0.2 {}
T {floating NMOS,
matched to M16} 600 100 0 0 0.2 0.2 {}
T {10 uA out of B, as M1; M1,
M3, M4, M9 and M10 are
long because their
mismatch unbalances the
first stage} 380 200 0 0 0.2 0.2 {}
T {holds the sink
off} 740 400 0 0 0.2 0.2 {}
T {driver, W/L 240 for
0.35 V headroom at 120
uA out} 1200 -430 0 0 0.2 0.2 {}
T {sink, several mA at
OUT 0.65 V when B
rises} 1250 370 0 0 0.2 0.2 {}
T {14k, zero near
the output pole,
keeps 60 deg
with the lighter
sink} 690 -170 0 0 0.2 0.2 {}
T {Miller cap 0.6 pF on A} 640 0 0 0 0.2 0.2 {}
T {10k, a larger
R2 costs X
bandwidth at
ss_hot} 905 240 0 0 0.2 0.2 {}
T {0.5 pF on B, damps the
floating pair's peak and
the loop with the sink
loaded} 1200 60 0 0 0.2 0.2 {}
T {driver
gate line} 1060 -80 0 0 0.2 0.2 {}
T {sink gate
line} 815 330 0 0 0.2 0.2 {}
T {load mirror
gate} -445 -70 0 0 0.2 0.2 {}
T {tail} -285 248 0 0 0.2 0.2 {}
T {1/24 of M17, the PMOS
side sets the loop's
phase margin at OUT 0.65
V} -540 568 0 0 0.2 0.2 {}
T {replica of M11
at 5 uA} -480 840 0 0 0.2 0.2 {}
T {5 uA through the
PMOS stack} -540 1290 0 0 0.2 0.2 {}
T {parks the PMOS
reference stack} -240 720 0 0 0.2 0.2 {}
T {holds the
floating PMOS
off} -40 720 0 0 0.2 0.2 {}
T {5 uA into the NMOS
stack} 260 580 0 0 0.2 0.2 {}
T {replica of
M12} 260 1020 0 0 0.2 0.2 {}
T {1/6 of M18, output
quiescent about 85
uA at tt} 260 1260 0 0 0.2 0.2 {}
T {holds the
floating NMOS
off} 480 1020 0 0 0.2 0.2 {}
T {parks the NMOS
reference stack} 680 1260 0 0 0.2 0.2 {}
T {floating
PMOS gate} -385 1170 0 0 0.2 0.2 {}
T {floating
NMOS gate} 335 820 0 0 0.2 0.2 {}
