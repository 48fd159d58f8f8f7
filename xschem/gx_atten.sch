v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1300 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1300 180 0 0 {name=p3 lab=EN}
C {ipin.sym} -1300 620 0 0 {name=p4 lab=ENB}
C {ipin.sym} -1300 -160 0 0 {name=p5 lab=INP}
C {ipin.sym} -1300 570 0 0 {name=p6 lab=INN}
C {opin.sym} 2760 -240 0 0 {name=p7 lab=OUTP}
C {opin.sym} 2760 -280 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -1300 -240 0 0 {name=p9 lab=VTUNE}
C {ipin.sym} -1300 650 0 0 {name=p10 lab=IB}
C {ipin.sym} -1300 -300 0 0 {name=p11 lab=VREF}
C {sg13g2_pr/rppd.sym} -1000 -130 0 0 {name=RSP w=5e-07 l=0.0002527 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 540 2 1 {name=RSN w=5e-07 l=0.0002527 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 60 0 0 {name=RHP w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 420 2 1 {name=RHN w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 180 0 0 {name=MSN1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 180 0 1 {name=MSP1 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 300 0 0 {name=MSN2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 300 0 1 {name=MSP2 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MP1 w=32u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 1 {name=MN1 w=32u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MTP w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 1 {name=MTN w=216u l=2u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 580 0 0 {name=MB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -420 0 0 {name=RLP w=2e-06 l=0.0001232 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 -420 0 0 {name=RLN w=2e-06 l=0.0001232 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 580 0 0 {name=MNI w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -600 0 0 {name=MPI w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -600 0 0 {name=MIP w=24u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -600 0 1 {name=MIN w=24u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 270 0 1 {name=MT w=3.6u l=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RMP w=5e-07 l=9.704e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 340 0 0 {name=RMN w=5e-07 l=9.704e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 240 0 0 {name=MD w=3u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=MTC w=32u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 -290 0 0 {name=RTS w=1e-06 l=9.646e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -600 0 0 {name=MTCS w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -600 0 1 {name=MTS w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -180 0 0 {name=RCP w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1780 -180 0 0 {name=RCN w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -40 0 0 {name=RD w=5e-07 l=0.0009164 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -140 0 0 {name=MC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -140 0 1 {name=MC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 -40 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2480 -40 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -600 0 1 {name=MCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -600 0 0 {name=MCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -420 0 0 {name=RZ w=5e-07 l=3.865e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 -330 0 0 {name=CCM w=1.63e-05 l=1.63e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 680 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -600 0 0 {name=MDT w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -600 0 0 {name=MDI w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -600 0 0 {name=MDD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -60 0 0 {name=MDC w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 270 0 0 {name=MDM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -60 0 0 {name=MDG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 320 0 0 {name=MDS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MDCS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MOP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -180 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -170 0 0 {name=CWP model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -340 2 1 {name=CWN model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 -440 0 0 {name=CWT model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 40 0 0 {name=CWG model=cparasitic C=8e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -560 60 0 0 {name=CWGP model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -860 560 0 0 {name=CWGN model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2400 -420 0 0 {name=CWC model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2060 -60 0 0 {name=CWS model=cparasitic C=5e-15 spiceprefix=X}
N -1300 -160 -1000 -160 {}
N -1000 -100 -1000 0 {}
N -1000 0 -1000 30 {}
N -1000 90 -1000 120 {}
N -1000 120 -1000 150 {}
N -1000 120 -800 120 {}
N -800 120 -800 150 {}
N -1000 210 -1000 240 {}
N -1000 240 -1000 270 {}
N -800 210 -800 240 {}
N -800 240 -800 270 {}
N -1000 240 -800 240 {}
N -800 240 -620 240 {}
N -1000 330 -1000 360 {}
N -1000 360 -1000 390 {}
N -1000 360 -800 360 {}
N -800 360 -800 330 {}
N -1000 450 -1000 480 {}
N -1000 480 -1000 510 {}
N -1300 570 -1000 570 {}
N -1300 180 -1060 180 {}
N -1060 180 -1040 180 {}
N -1060 180 -1060 300 {}
N -1060 300 -1040 300 {}
N -1000 180 -980 180 {}
N -1000 300 -980 300 {}
N -800 180 -820 180 {}
N -800 300 -820 300 {}
N -620 300 -620 760 {}
N -620 270 -600 270 {}
N -600 270 -600 760 {}
N -1000 480 -860 480 {}
N -860 480 -800 480 {}
N -860 530 -860 480 {}
N -860 590 -860 760 {}
N -380 -630 -380 -700 {}
N -380 -600 -360 -600 {}
N -360 -600 -360 -700 {}
N -120 -630 -120 -700 {}
N -120 -600 -100 -600 {}
N -100 -600 -100 -700 {}
N 480 -630 480 -700 {}
N 480 -600 500 -600 {}
N 500 -600 500 -700 {}
N 1140 -630 1140 -700 {}
N 1140 -600 1120 -600 {}
N 1120 -600 1120 -700 {}
N 20 590 20 760 {}
N 20 560 40 560 {}
N 40 560 40 760 {}
N 1020 590 1020 760 {}
N 1020 560 1000 560 {}
N 1000 560 1000 760 {}
N -220 610 -220 760 {}
N -220 580 -200 580 {}
N -200 580 -200 760 {}
N -380 610 -380 760 {}
N -380 580 -360 580 {}
N -360 580 -360 760 {}
N 20 0 40 0 {}
N 40 0 40 760 {}
N 1020 0 1000 0 {}
N 1000 0 1000 760 {}
N 20 -500 1020 -500 {}
N 20 -450 20 -500 {}
N 1020 -450 1020 -500 {}
N 20 -390 20 -360 {}
N 20 -360 20 -240 {}
N 20 -240 20 -30 {}
N 1020 -390 1020 -360 {}
N 1020 -360 1020 -280 {}
N 1020 -280 1020 -30 {}
N -120 -570 -120 -360 {}
N -120 -360 20 -360 {}
N 1140 -570 1140 -360 {}
N 1140 -360 1020 -360 {}
N -380 -570 -380 -540 {}
N -380 -540 -380 -520 {}
N -380 -520 -380 -480 {}
N -380 -480 -380 550 {}
N -420 -600 -440 -600 {}
N -440 -600 -440 -520 {}
N -440 -520 -380 -520 {}
N -380 -540 -180 -540 {}
N -180 -540 1200 -540 {}
N -160 -600 -180 -600 {}
N -180 -600 -180 -540 {}
N 1180 -600 1200 -600 {}
N 1200 -600 1200 -540 {}
N 20 30 20 100 {}
N 20 100 20 530 {}
N 1020 30 1020 440 {}
N 1020 440 1020 530 {}
N 20 100 380 100 {}
N 380 100 700 100 {}
N 700 100 700 170 {}
N 380 100 380 240 {}
N 380 300 380 440 {}
N 380 440 700 440 {}
N 700 440 1020 440 {}
N 700 370 700 440 {}
N 700 230 700 270 {}
N 700 270 700 310 {}
N 600 270 700 270 {}
N 600 210 600 180 {}
N 600 180 540 180 {}
N 540 180 480 180 {}
N 560 240 540 240 {}
N 540 240 540 180 {}
N 480 180 480 270 {}
N 480 270 420 270 {}
N 380 270 360 270 {}
N 360 270 360 230 {}
N 600 240 620 240 {}
N 620 240 620 200 {}
N 480 -170 480 180 {}
N 480 -260 480 -230 {}
N 480 -570 480 -320 {}
N 480 -200 500 -200 {}
N -440 480 -280 480 {}
N -280 480 -220 480 {}
N -220 480 -100 480 {}
N -100 480 -40 480 {}
N -40 480 1080 480 {}
N -420 580 -440 580 {}
N -440 580 -440 480 {}
N -260 580 -280 580 {}
N -280 580 -280 480 {}
N -20 560 -40 560 {}
N -40 560 -40 480 {}
N 1060 560 1080 560 {}
N 1080 560 1080 480 {}
N -220 550 -220 480 {}
N 320 -630 320 -700 {}
N 320 -600 340 -600 {}
N 340 -600 340 -700 {}
N 320 -570 320 -380 {}
N 320 -380 480 -380 {}
N 680 -90 680 -100 {}
N 680 -100 480 -100 {}
N 680 -60 700 -60 {}
N 700 -60 700 -30 {}
N 700 -30 680 -30 {}
N 680 -30 680 -10 {}
N 900 290 700 290 {}
N 900 350 900 760 {}
N 900 320 920 320 {}
N 920 320 920 760 {}
N -580 -630 -580 -700 {}
N -580 -600 -560 -600 {}
N -560 -600 -560 -700 {}
N -580 -570 -580 -480 {}
N -580 -480 -380 -480 {}
N -1000 0 -560 0 {}
N -560 0 -20 0 {}
N -100 650 -100 480 {}
N -100 710 -100 760 {}
N -100 680 -80 680 {}
N -80 680 -80 760 {}
N -1300 650 -560 650 {}
N -560 650 -560 480 {}
N -560 480 -440 480 {}
N 1320 -630 1320 -700 {}
N 1320 -600 1300 -600 {}
N 1300 -600 1300 -700 {}
N 1460 -630 1460 -700 {}
N 1460 -600 1480 -600 {}
N 1480 -600 1480 -700 {}
N 2000 -630 2000 -700 {}
N 2000 -600 2020 -600 {}
N 2020 -600 2020 -700 {}
N 2200 -630 2200 -700 {}
N 2200 -600 2180 -600 {}
N 2180 -600 2180 -700 {}
N 2480 -630 2480 -700 {}
N 2480 -600 2500 -600 {}
N 2500 -600 2500 -700 {}
N 1020 -500 1320 -500 {}
N 1320 -500 1360 -500 {}
N 1360 -500 1360 -300 {}
N 1360 -300 1560 -300 {}
N 1320 -570 1320 -500 {}
N 2480 -480 2240 -480 {}
N 2240 -480 1560 -480 {}
N 1560 -480 1460 -480 {}
N 1460 -480 1380 -480 {}
N 1380 -480 1380 -600 {}
N 1380 -600 1360 -600 {}
N 1460 -570 1460 -480 {}
N 1560 -360 1560 -390 {}
N 1560 -450 1560 -480 {}
N 2240 -600 2440 -600 {}
N 2340 -600 2340 -540 {}
N 2340 -540 2200 -540 {}
N 2200 -570 2200 -540 {}
N 2200 -540 2200 -520 {}
N 2200 -520 2200 -170 {}
N 2480 -570 2480 -480 {}
N 2480 -480 2480 -170 {}
N 2000 -570 2000 -520 {}
N 2000 -520 2200 -520 {}
N 2200 -110 2200 -70 {}
N 2480 -110 2480 -70 {}
N 2200 -10 2200 20 {}
N 2200 20 2320 20 {}
N 2320 20 2380 20 {}
N 2380 20 2480 20 {}
N 2480 20 2480 -10 {}
N 2320 70 2320 20 {}
N 2320 130 2320 760 {}
N 2320 100 2340 100 {}
N 2340 100 2340 760 {}
N 2380 -30 2380 20 {}
N 2380 -60 2400 -60 {}
N 2400 -60 2400 -90 {}
N 2400 -90 2380 -90 {}
N 2380 -90 2380 -110 {}
N 2200 -140 2220 -140 {}
N 2220 -140 2220 -180 {}
N 2480 -140 2460 -140 {}
N 2460 -140 2460 -180 {}
N 1560 -210 1560 -240 {}
N 1780 -210 1780 -280 {}
N 1560 -150 1560 -120 {}
N 1560 -120 1700 -120 {}
N 1700 -120 1780 -120 {}
N 1780 -120 1780 -150 {}
N 1780 -120 1920 -120 {}
N 1920 -120 2060 -120 {}
N 2060 -120 2140 -120 {}
N 2140 -120 2140 -140 {}
N 2140 -140 2160 -140 {}
N 1700 -70 1700 -120 {}
N 1700 -10 1700 760 {}
N 20 -240 900 -240 {}
N 900 -240 1120 -240 {}
N 1120 -240 1560 -240 {}
N 1560 -240 2760 -240 {}
N 1020 -280 1280 -280 {}
N 1280 -280 1440 -280 {}
N 1440 -280 1780 -280 {}
N 1780 -280 2760 -280 {}
N 1120 -210 1120 -240 {}
N 1120 -150 1120 760 {}
N 1120 -180 1140 -180 {}
N 1140 -180 1140 760 {}
N 1280 -210 1280 -280 {}
N 1280 -150 1280 760 {}
N 1280 -180 1300 -180 {}
N 1300 -180 1300 760 {}
N 900 -240 900 -200 {}
N 1440 -280 1440 -310 {}
N 200 -500 200 -470 {}
N 480 10 540 10 {}
N -560 0 -560 30 {}
N 2400 -480 2400 -450 {}
N 2060 -120 2060 -90 {}
N -1300 -700 2500 -700 {}
N -1300 760 2340 760 {}
C {lab_pin.sym} -760 180 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -760 300 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -980 180 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -980 300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -820 180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -820 300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -660 270 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} -800 480 0 1 {name=l8 lab=GN}
C {lab_pin.sym} 360 230 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 440 -200 0 0 {name=l12 lab=VTUNE}
C {lab_pin.sym} 440 -600 0 0 {name=l13 lab=ENB}
C {lab_wire.sym} 200 100 0 0 {name=l14 lab=SP}
C {lab_wire.sym} 860 440 0 0 {name=l15 lab=SN}
C {lab_wire.sym} 400 -500 0 0 {name=l16 lab=T}
C {lab_wire.sym} -300 -540 0 0 {name=l17 lab=PI}
C {lab_wire.sym} 480 60 0 0 {name=l18 lab=VG}
C {lab_wire.sym} 700 250 0 0 {name=l19 lab=M}
C {lab_wire.sym} 480 -400 0 0 {name=l20 lab=CS}
C {lab_wire.sym} 480 -250 0 0 {name=l21 lab=CR}
C {lab_pin.sym} 280 -600 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 640 -60 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 680 -10 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 860 320 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} -620 -600 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1060 0 0 1 {name=l27 lab=GN}
C {lab_pin.sym} -140 680 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 1420 -600 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 1960 -600 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 2280 100 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 2340 -60 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 2380 -110 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 2520 -140 0 1 {name=l34 lab=VREF}
C {lab_pin.sym} 2220 -180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2460 -180 0 0 {name=l36 lab=VSS}
C {lab_wire.sym} 1460 -300 0 0 {name=l37 lab=T}
C {lab_wire.sym} 2280 -480 0 0 {name=l38 lab=CG}
C {lab_wire.sym} 1560 -375 0 0 {name=l39 lab=CZ}
C {lab_wire.sym} 2200 -300 0 0 {name=l40 lab=CD}
C {lab_wire.sym} 2200 -90 0 0 {name=l41 lab=CE1}
C {lab_wire.sym} 2480 -90 0 0 {name=l42 lab=CE2}
C {lab_wire.sym} 2260 20 0 0 {name=l43 lab=CT}
C {lab_wire.sym} 1760 -120 0 0 {name=l44 lab=CMS}
C {lab_pin.sym} 1080 -180 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1240 -180 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 900 -140 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1440 -370 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 200 -410 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 540 70 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -560 90 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2400 -390 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 2060 -30 0 0 {name=l53 lab=VSS}
C {lab_wire.sym} -800 0 0 0 {name=l54 lab=GP}
C {lab_wire.sym} -920 120 0 0 {name=l55 lab=MP}
C {lab_wire.sym} -920 240 0 0 {name=l56 lab=MC}
C {lab_wire.sym} -920 360 0 0 {name=l57 lab=MN}
C {lab_wire.sym} 100 -240 0 0 {name=l58 lab=OUTP}
C {lab_wire.sym} 1100 -280 0 0 {name=l59 lab=OUTN}
T {series arm, 400k input
resistance} -980 -250 0 0 0.2 0.2 {}
T {shunt half, ratio
with series arm} -900 10 0 0 0.2 0.2 {}
T {shunt switch
half, few k vs
140k} -1280 140 0 0 0.2 0.2 {}
T {shunt
switch
half} -760 120 0 0 0.2 0.2 {}
T {shunt switch
half} -1280 260 0 0 0.2 0.2 {}
T {shunt
switch
half} -760 330 0 0 0.2 0.2 {}
T {shunt half} -1200 400 0 0 0.2 0.2 {}
T {series arm} -1200 520 0 0 0.2 0.2 {}
T {parks the
reference,
switch halves
off} -600 190 0 0 0.2 0.2 {}
T {pair gate} -845 610 0 0 0.2 0.2 {}
T {load, sets the
output pole} 40 -492 0 0 0.2 0.2 {}
T {load} 1110 -440 0 0 0.2 0.2 {}
T {pair, 0.16 V
overdrive at
60 uA} 60 -90 0 0 0.2 0.2 {}
T {pair, 0.16 V
overdrive at
60 uA} 880 -90 0 0 0.2 0.2 {}
T {tail, 6x bias,
0.1 V Vdsat} 60 600 0 0 0.2 0.2 {}
T {tail, 6x bias,
0.1 V Vdsat} 880 600 0 0 0.2 0.2 {}
T {bias diode,
10 uA in} -300 630 0 0 0.2 0.2 {}
T {feeds the
source bias,
a quarter of
IB} -480 630 0 0 0.2 0.2 {}
T {source bias
diode} -560 -520 0 0 0.2 0.2 {}
T {half the pair
current, 12x,
long for noise} -300 -440 0 0 0.2 0.2 {}
T {half the pair
current, 12x} 1180 -520 0 0 0.2 0.2 {}
T {triode degeneration, small
gate for a fast buffer, wide
enough that its gate leaves
the buffer source room at
ss_hot} 50 290 0 0 0.2 0.2 {}
T {source
midpoint, 15
% of the
degeneration} 720 130 0 0 0.2 0.2 {}
T {source
midpoint} 790 360 0 0 0.2 0.2 {}
T {gate buffer diode, weak so
that less buffer current
leaves the tails} 450 322 0 0 0.2 0.2 {}
T {buffer current
from VTUNE, low
Vdsat at ss_hot} 560 -210 0 0 0.2 0.2 {}
T {source
degeneration,
about 2.5/gm at 20
uA, sets the gain
loop's gain at
ss_cold} 560 -330 0 0 0.2 0.2 {}
T {buffer
current
switch} 520 -690 0 0 0.2 0.2 {}
T {parks the
buffer source} 180 -690 0 0 0.2 0.2 {}
T {parks the triode
gate} 640 -150 0 0 0.2 0.2 {}
T {parks the
pair's sources
through RM} 840 230 0 0 0.2 0.2 {}
T {current
sources off} -760 -520 0 0 0.2 0.2 {}
T {bias gate
off} -60 700 0 0 0.2 0.2 {}
T {load supply, 0.3 V
drop at 3.0 V,
ss_hot} 1180 -690 0 0 0.2 0.2 {}
T {load
supply off} 1400 -690 0 0 0.2 0.2 {}
T {parks the
mirror} 2020 -690 0 0 0.2 0.2 {}
T {mirror
load} 2120 -690 0 0 0.2 0.2 {}
T {mirror
load} 2520 -690 0 0 0.2 0.2 {}
T {sense
input} 2130 -230 0 0 0.2 0.2 {}
T {VREF as
reference, as
in the replica} 2540 -230 0 0 0.2 0.2 {}
T {degeneration,
widens the
input range} 2060 -30 0 0 0.2 0.2 {}
T {degeneration} 2580 -30 0 0 0.2 0.2 {}
T {amplifier
tail, 5 uA} 2360 150 0 0 0.2 0.2 {}
T {parks the amplifier
tail high, since MC2
sees VREF} 2400 30 0 0 0.2 0.2 {}
T {Miller capacitor,
0.4 pF} 1670 -360 0 0 0.2 0.2 {}
T {zero for the
Miller loop} 1670 -450 0 0 0.2 0.2 {}
T {output common-
mode sense, 5
% of the load} 1440 -60 0 0 0.2 0.2 {}
T {output
common-
mode sense} 1800 -250 0 0 0.2 0.2 {}
T {CMS at 0.825 of
the output level} 1720 60 0 0 0.2 0.2 {}
T {parks OUTP
at VSS} 1060 -100 0 0 0.2 0.2 {}
T {parks OUTN
at VSS} 1220 -100 0 0 0.2 0.2 {}
T {output
routing} 915 -120 0 0 0.2 0.2 {}
T {output
routing} 1455 -410 0 0 0.2 0.2 {}
T {load
supply
rail} 215 -390 0 0 0.2 0.2 {}
T {triode
gate} 555 90 0 0 0.2 0.2 {}
T {pair gate} -545 100 0 0 0.2 0.2 {}
T {feedback
output} 2320 -400 0 0 0.2 0.2 {}
T {sense node} 2075 -10 0 0 0.2 0.2 {}
T {The outputs are held at VREF / 0.825, the replica's level, and not at the input common mode, since K moved by 3 % per 0.1 V of
input common mode when the core followed it. Half of each pair current comes from a current source, so the loads drop only 0.5 V
while the pair's current swing stays a quarter of its bias at full scale. The diode MD stands on the midpoint of SP and SN, so the
triode's overdrive follows only its own current and never the input common mode. RTS halves MTC's transconductance, which sets the
gain loop's gain, without the gate area that a longer MTC would put on VTUNE. The shunt switch is split, so its midpoint MC stays
at the input common mode.} -1300 -900 0 0 0.25 0.25 {}
