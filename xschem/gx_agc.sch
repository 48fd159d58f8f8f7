v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1400 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1400 200 0 0 {name=p3 lab=EN}
C {ipin.sym} -1400 680 0 0 {name=p4 lab=ENB}
C {ipin.sym} -1400 -160 0 0 {name=p5 lab=VREF}
C {opin.sym} 2860 1280 0 0 {name=p6 lab=VTUNE}
C {ipin.sym} -1400 720 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3520 0 0 {name=MPBN w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3200 0 0 {name=MPB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MOC w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3200 0 0 {name=MOD w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3520 0 1 {name=MOR w=1.6u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3520 0 0 {name=MOK w=6.4u l=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 3640 0 0 {name=RTO w=5e-07 l=4.644e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3740 0 0 {name=MOT w=2.4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 3200 0 0 {name=MOSP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 3520 0 1 {name=MOSS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 3460 0 0 {name=MOS1 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 3580 0 0 {name=MOS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 3200 0 0 {name=MOSW w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRP1 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 1 {name=MRN1 w=16u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MRTP w=216u l=8u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 1 {name=MRTN w=216u l=8u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 580 0 0 {name=MRB w=36u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -420 0 0 {name=RRLP w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 -420 0 0 {name=RRLN w=2e-06 l=0.0004935 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 580 0 0 {name=MRNI w=2.25u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -600 0 0 {name=MRPI w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -600 0 0 {name=MRIP w=12u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -600 0 1 {name=MRIN w=12u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 270 0 1 {name=MRDG w=0.9u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RRMP w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 340 0 0 {name=RRMN w=5e-07 l=0.000389 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 240 0 0 {name=MRD w=0.75u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=MRT w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 -290 0 0 {name=RRTS w=1e-06 l=0.0003867 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -600 0 0 {name=MRTCS w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1000 -130 0 0 {name=RGN w=5e-07 l=0.001362 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 -20 0 0 {name=RBA w=5e-07 l=0.003114 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1000 70 0 0 {name=RBB w=5e-07 l=0.001946 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 160 0 0 {name=MXB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -180 0 0 {name=RCRP w=5e-07 l=0.001557 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1780 -180 0 0 {name=RCRN w=5e-07 l=0.001557 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -40 0 0 {name=RDR w=5e-07 l=0.003666 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -780 -130 0 0 {name=CGN w=6.8e-06 l=6.8e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 -20 0 0 {name=CBA w=4.5e-06 l=4.5e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 70 0 0 {name=CBB w=5.6e-06 l=5.6e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -180 0 0 {name=CCRP w=6.3e-06 l=6.3e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 -180 0 0 {name=CCRN w=6.3e-06 l=6.3e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -40 0 0 {name=CDR w=4.1e-06 l=4.1e-06 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -600 0 1 {name=MRTS w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -140 0 0 {name=MRC1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -140 0 1 {name=MRC2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 -40 0 0 {name=RE1 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2480 -40 0 0 {name=RE2 w=5e-07 l=0.0001457 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MRCT w=18u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -600 0 1 {name=MRCL1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -600 0 0 {name=MRCL2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -420 0 0 {name=RZ w=5e-07 l=0.0003111 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 -330 0 0 {name=CCR w=2e-05 l=2e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1300 0 0 {name=M1A w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1120 0 0 {name=MIA w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1240 0 0 {name=M3A w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1560 0 0 {name=MCA w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1560 0 0 {name=M2A w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -840 1240 0 0 {name=CAA w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1300 0 0 {name=M1B w=4.8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1120 0 0 {name=MIB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1240 0 0 {name=M3B w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1560 0 0 {name=MCB w=9u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1560 0 0 {name=M2B w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -240 1240 0 0 {name=CAB w=1.83e-05 l=1.83e-05 model=cap_cmim m=1 spiceprefix=X}
C {xschem/gx_sqrep.sym} 700 1400 0 1 {name=Q11 spiceprefix=X}
C {xschem/gx_sqrep.sym} 700 1600 0 1 {name=Q22 spiceprefix=X}
C {xschem/gx_sqrep.sym} 700 1800 0 1 {name=Q12 spiceprefix=X}
C {xschem/gx_sqrep.sym} 700 2000 0 1 {name=Q21 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3200 0 0 {name=MPNB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3520 0 0 {name=MNB w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1120 0 1 {name=MPI1 w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1120 0 0 {name=MPI2 w=12u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1060 0 0 {name=MVT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1360 0 1 {name=MVA w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1360 0 0 {name=MVB w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1520 0 1 {name=MVL1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1520 0 0 {name=MVL2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1600 0 0 {name=MX w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 1720 0 0 {name=RX w=5e-07 l=0.0001001 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 1480 0 0 {name=CX w=1.1e-05 l=1.1e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 1510 0 0 {name=CT w=7.3e-05 l=7.3e-05 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=RTZ w=2e-06 l=0.0001016 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1120 1080 0 0 {name=RPK w=5e-07 l=0.000136 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 2 1 {name=MPKN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1200 0 0 {name=MPKP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 680 0 0 {name=MDB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3200 0 0 {name=MDPB w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 2520 0 0 {name=MDAA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 2520 0 0 {name=MDAB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2520 0 0 {name=MDXG w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1120 0 0 {name=MDIO w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -600 0 0 {name=MDTR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -600 0 0 {name=MDIR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -600 0 0 {name=MDDR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -60 0 0 {name=MDGR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MDRP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -180 0 0 {name=MDRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 320 0 0 {name=MDMR w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MDCR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -60 0 0 {name=MDCT w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 2520 0 0 {name=MDBA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 2520 0 0 {name=MDBB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 2520 0 0 {name=MDS1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MDS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2520 0 0 {name=MDVS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2520 0 0 {name=MDNB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3200 0 0 {name=MDQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 3640 0 0 {name=MDM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1900 1340 0 0 {name=CWV model=cparasitic C=2e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -170 0 0 {name=CWRP model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -340 2 1 {name=CWRN model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 -440 0 0 {name=CWTR model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 540 40 0 0 {name=CWGR model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2400 -420 0 0 {name=CWCG model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 2520 0 0 {name=CWXG model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 2520 0 0 {name=CWIO model=cparasitic C=5e-15 spiceprefix=X}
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
N 1120 -240 1460 -240 {}
N 1460 -240 1560 -240 {}
N 1560 -240 2660 -240 {}
N 1020 -280 1280 -280 {}
N 1280 -280 1440 -280 {}
N 1440 -280 1780 -280 {}
N 1780 -280 1920 -280 {}
N 1920 -280 2660 -280 {}
N 1120 -210 1120 -240 {}
N 1120 -150 1120 760 {}
N 1120 -180 1140 -180 {}
N 1140 -180 1140 760 {}
N 1280 -210 1280 -280 {}
N 1280 -150 1280 760 {}
N 1280 -180 1300 -180 {}
N 1300 -180 1300 760 {}
N 1460 -210 1460 -240 {}
N 1460 -150 1460 -120 {}
N 1460 -120 1560 -120 {}
N 1920 -210 1920 -280 {}
N 1920 -150 1920 -120 {}
N 1600 -70 1600 -120 {}
N 1600 -10 1600 10 {}
N 1600 10 1700 10 {}
N -1400 -160 -1000 -160 {}
N -1000 -160 -780 -160 {}
N -780 -160 -60 -160 {}
N -60 -160 -60 0 {}
N -60 0 -20 0 {}
N -1000 -100 -1000 -80 {}
N -1000 -80 -1000 -50 {}
N -780 -100 -780 -80 {}
N -780 -80 -780 -50 {}
N -1000 -80 -780 -80 {}
N -1000 10 -1000 25 {}
N -1000 25 -1000 40 {}
N -780 10 -780 25 {}
N -780 25 -780 40 {}
N -1000 25 -780 25 {}
N -1000 100 -1000 115 {}
N -1000 115 -1000 130 {}
N -780 100 -780 115 {}
N -780 115 -1000 115 {}
N -1000 190 -1000 760 {}
N -1000 160 -980 160 {}
N -980 160 -980 760 {}
N -1400 200 -1060 200 {}
N -1060 200 -1060 160 {}
N -1060 160 -1040 160 {}
N -1000 -80 -1080 -80 {}
N -1080 -80 -1120 -80 {}
N -1000 25 -1080 25 {}
N -1080 25 -1120 25 {}
N -100 650 -100 480 {}
N -100 710 -100 760 {}
N -100 680 -80 680 {}
N -80 680 -80 760 {}
N -1400 720 -560 720 {}
N -560 720 -560 480 {}
N -560 480 -440 480 {}
N 900 -240 900 -200 {}
N 1440 -280 1440 -310 {}
N 200 -500 200 -470 {}
N 480 10 540 10 {}
N 2400 -480 2400 -450 {}
N -680 1090 -680 1000 {}
N -680 1120 -660 1120 {}
N -660 1120 -660 1000 {}
N -680 1150 -680 1200 {}
N -680 1200 -680 1270 {}
N -680 1330 -680 1460 {}
N -680 1460 -680 1530 {}
N -680 1300 -660 1300 {}
N -660 1300 -660 2300 {}
N -680 1590 -680 2300 {}
N -680 1560 -660 1560 {}
N -660 1560 -660 2300 {}
N -480 1210 -480 1000 {}
N -680 1200 -540 1200 {}
N -540 1200 -540 1240 {}
N -540 1240 -520 1240 {}
N -480 1270 -480 1400 {}
N -480 1400 -480 1530 {}
N -480 1240 -460 1240 {}
N -460 1240 -460 2300 {}
N -480 1560 -460 1560 {}
N -480 1590 -480 2300 {}
N -480 1400 -760 1400 {}
N -760 1400 -760 1560 {}
N -760 1560 -720 1560 {}
N -680 1180 -840 1180 {}
N -840 1180 -840 1210 {}
N -80 1090 -80 1000 {}
N -80 1120 -60 1120 {}
N -60 1120 -60 1000 {}
N -80 1150 -80 1200 {}
N -80 1200 -80 1270 {}
N -80 1330 -80 1500 {}
N -80 1500 -80 1530 {}
N -80 1300 -60 1300 {}
N -60 1300 -60 2300 {}
N -80 1590 -80 2300 {}
N -80 1560 -60 1560 {}
N -60 1560 -60 2300 {}
N 120 1210 120 1000 {}
N -80 1200 60 1200 {}
N 60 1200 60 1240 {}
N 60 1240 80 1240 {}
N 120 1270 120 1400 {}
N 120 1400 120 1530 {}
N 120 1240 140 1240 {}
N 140 1240 140 2300 {}
N 120 1560 140 1560 {}
N 120 1590 120 2300 {}
N 120 1400 -160 1400 {}
N -160 1400 -160 1560 {}
N -160 1560 -120 1560 {}
N -80 1180 -240 1180 {}
N -240 1180 -240 1210 {}
N -680 1460 440 1460 {}
N 440 1460 540 1460 {}
N 540 1380 540 1460 {}
N 540 1460 540 1980 {}
N 640 1380 540 1380 {}
N 640 1980 540 1980 {}
N -80 1500 500 1500 {}
N 500 1500 500 1580 {}
N 500 1580 500 1780 {}
N 640 1580 500 1580 {}
N 640 1780 500 1780 {}
N 640 1400 600 1400 {}
N 640 1600 600 1600 {}
N 600 1250 600 1290 {}
N 600 1290 600 1400 {}
N 600 1400 600 1600 {}
N 640 1800 580 1800 {}
N 640 2000 580 2000 {}
N 580 1280 580 1800 {}
N 580 1800 580 2000 {}
N 600 1090 600 1000 {}
N 600 1120 580 1120 {}
N 580 1120 580 1000 {}
N 820 1090 820 1000 {}
N 820 1120 840 1120 {}
N 840 1120 840 1000 {}
N 640 1120 780 1120 {}
N 700 1120 700 1170 {}
N 700 1170 600 1170 {}
N 600 1150 600 1170 {}
N 600 1170 600 1250 {}
N 580 1280 820 1280 {}
N 820 1150 820 1280 {}
N 420 1090 420 1000 {}
N 420 1120 440 1120 {}
N 440 1120 440 1000 {}
N 420 1150 420 1250 {}
N 420 1250 600 1250 {}
N 820 1280 1000 1280 {}
N 1000 1280 1120 1280 {}
N 1120 1280 1320 1280 {}
N 1320 1280 1780 1280 {}
N 1780 1280 1900 1280 {}
N 1900 1280 2860 1280 {}
N 1000 1370 1000 1280 {}
N 1000 1430 1000 1480 {}
N 1000 1540 1000 2300 {}
N 1120 1050 1120 1000 {}
N 1120 1110 1120 1140 {}
N 1120 1140 1120 1170 {}
N 1120 1140 1320 1140 {}
N 1320 1140 1320 1170 {}
N 1120 1230 1120 1280 {}
N 1320 1230 1320 1280 {}
N 1120 1200 1140 1200 {}
N 1140 1200 1140 1160 {}
N 1320 1200 1340 1200 {}
N 1340 1200 1340 1160 {}
N 1440 1030 1440 1000 {}
N 1440 1060 1460 1060 {}
N 1460 1060 1460 1000 {}
N 1440 1090 1440 1300 {}
N 1300 1330 1300 1300 {}
N 1300 1300 1440 1300 {}
N 1440 1300 1580 1300 {}
N 1580 1300 1580 1330 {}
N 1300 1360 1320 1360 {}
N 1320 1360 1320 1320 {}
N 1580 1360 1560 1360 {}
N 1560 1360 1560 1320 {}
N 1300 1390 1300 1460 {}
N 1300 1460 1300 1490 {}
N 1580 1390 1580 1420 {}
N 1580 1420 1580 1490 {}
N 1340 1520 1540 1520 {}
N 1440 1520 1440 1460 {}
N 1440 1460 1300 1460 {}
N 1300 1550 1300 2300 {}
N 1300 1520 1280 1520 {}
N 1280 1520 1280 2300 {}
N 1580 1550 1580 2300 {}
N 1580 1520 1600 1520 {}
N 1600 1520 1600 2300 {}
N 1580 1420 1720 1420 {}
N 1720 1420 1720 1450 {}
N 1720 1450 1720 1600 {}
N 1720 1600 1740 1600 {}
N 1720 1450 1800 1450 {}
N 1780 1280 1780 1570 {}
N 1780 1630 1780 1660 {}
N 1780 1660 1780 1690 {}
N 1780 1750 1780 2300 {}
N 1780 1660 1680 1660 {}
N 1680 1660 1680 1360 {}
N 1680 1360 1620 1360 {}
N 1780 1600 1800 1600 {}
N 1800 1600 1800 2300 {}
N 1900 1310 1900 1280 {}
N -1280 2490 -1280 2460 {}
N -1280 2550 -1280 2620 {}
N -1280 2520 -1260 2520 {}
N -1260 2520 -1260 2620 {}
N -1020 2490 -1020 2460 {}
N -1020 2550 -1020 2620 {}
N -1020 2520 -1000 2520 {}
N -1000 2520 -1000 2620 {}
N -760 2490 -760 2460 {}
N -760 2550 -760 2620 {}
N -760 2520 -740 2520 {}
N -740 2520 -740 2620 {}
N -500 2490 -500 2460 {}
N -500 2550 -500 2620 {}
N -500 2520 -480 2520 {}
N -480 2520 -480 2620 {}
N -240 2490 -240 2460 {}
N -240 2550 -240 2620 {}
N -240 2520 -220 2520 {}
N -220 2520 -220 2620 {}
N 20 2490 20 2460 {}
N 20 2550 20 2620 {}
N 20 2520 40 2520 {}
N 40 2520 40 2620 {}
N 280 2490 280 2460 {}
N 280 2550 280 2620 {}
N 280 2520 300 2520 {}
N 300 2520 300 2620 {}
N 540 2490 540 2460 {}
N 540 2550 540 2620 {}
N 540 2520 560 2520 {}
N 560 2520 560 2620 {}
N 800 2490 800 2460 {}
N 800 2550 800 2620 {}
N 800 2520 820 2520 {}
N 820 2520 820 2620 {}
N 1100 2490 1100 2460 {}
N 1100 2550 1100 2620 {}
N 1300 2490 1300 2460 {}
N 1300 2550 1300 2620 {}
N -1400 2620 1300 2620 {}
N -600 3170 -600 3000 {}
N -600 3200 -580 3200 {}
N -580 3200 -580 3000 {}
N -400 3170 -400 3000 {}
N -400 3200 -380 3200 {}
N -380 3200 -380 3000 {}
N 20 3170 20 3000 {}
N 20 3200 40 3200 {}
N 40 3200 40 3000 {}
N 260 3170 260 3000 {}
N 260 3200 280 3200 {}
N 280 3200 280 3000 {}
N 420 3170 420 3000 {}
N 420 3200 440 3200 {}
N 440 3200 440 3000 {}
N -600 3550 -600 3860 {}
N -600 3520 -620 3520 {}
N -620 3520 -620 3860 {}
N 20 3550 20 3860 {}
N 20 3520 0 3520 {}
N 0 3520 0 3860 {}
N 140 3670 140 3860 {}
N 140 3640 160 3640 {}
N 160 3640 160 3860 {}
N 380 3770 380 3860 {}
N 380 3740 400 3740 {}
N 400 3740 400 3860 {}
N -600 3230 -600 3490 {}
N -600 3300 -400 3300 {}
N -400 3300 -300 3300 {}
N -300 3300 -300 3460 {}
N -300 3460 -280 3460 {}
N -400 3230 -400 3300 {}
N -240 3430 -240 3270 {}
N -240 3490 -240 3550 {}
N -240 3460 -220 3460 {}
N -220 3460 -220 3860 {}
N -240 3580 -220 3580 {}
N -240 3610 -240 3860 {}
N -240 3270 -40 3270 {}
N -40 3270 200 3270 {}
N 200 3270 420 3270 {}
N 420 3270 560 3270 {}
N -20 3200 -40 3200 {}
N -40 3200 -40 3270 {}
N 220 3200 200 3200 {}
N 200 3200 200 3270 {}
N 260 3230 260 3270 {}
N 260 3270 260 3490 {}
N 20 3230 20 3490 {}
N 60 3520 220 3520 {}
N 100 3520 100 3460 {}
N 100 3460 20 3460 {}
N 260 3520 280 3520 {}
N 280 3520 280 3860 {}
N 260 3550 260 3580 {}
N 260 3580 380 3580 {}
N 380 3580 380 3610 {}
N 380 3670 380 3710 {}
N 420 3230 420 3270 {}
N 140 3610 140 3520 {}
N 620 3170 620 3000 {}
N 620 3200 640 3200 {}
N 640 3200 640 3000 {}
N 620 3550 620 3860 {}
N 620 3520 640 3520 {}
N 640 3520 640 3860 {}
N 920 3170 920 3000 {}
N 920 3200 940 3200 {}
N 940 3200 940 3000 {}
N 920 3550 920 3860 {}
N 920 3520 940 3520 {}
N 940 3520 940 3860 {}
N 1120 3170 1120 3000 {}
N 1120 3200 1140 3200 {}
N 1140 3200 1140 3000 {}
N 580 3200 560 3200 {}
N 560 3200 560 3270 {}
N 620 3230 620 3380 {}
N 620 3380 620 3490 {}
N 580 3520 560 3520 {}
N 560 3520 560 3460 {}
N 560 3460 620 3460 {}
N 620 3380 700 3380 {}
N 880 3200 860 3200 {}
N 860 3200 860 3260 {}
N 860 3260 920 3260 {}
N 920 3230 920 3260 {}
N 920 3260 920 3300 {}
N 920 3300 920 3490 {}
N 1120 3230 1120 3300 {}
N 1120 3300 920 3300 {}
N 920 3380 1000 3380 {}
N -1400 -700 2500 -700 {}
N -1400 760 2340 760 {}
N -1400 1000 1460 1000 {}
N -1400 2300 1800 2300 {}
N -1400 3000 1140 3000 {}
N -1400 3860 940 3860 {}
C {lab_pin.sym} -1400 1000 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1400 3000 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -1400 2300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -1400 3860 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 360 230 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -200 0 0 {name=l8 lab=VTUNE}
C {lab_pin.sym} 440 -600 0 0 {name=l9 lab=ENB}
C {lab_wire.sym} 200 100 0 0 {name=l10 lab=SRP}
C {lab_wire.sym} 860 440 0 0 {name=l11 lab=SRN}
C {lab_wire.sym} 400 -500 0 0 {name=l12 lab=TR}
C {lab_wire.sym} -300 -540 0 0 {name=l13 lab=PIR}
C {lab_wire.sym} 480 60 0 0 {name=l14 lab=VGR}
C {lab_wire.sym} 700 250 0 0 {name=l15 lab=MR}
C {lab_wire.sym} 480 -400 0 0 {name=l16 lab=CSR}
C {lab_wire.sym} 480 -250 0 0 {name=l17 lab=CRR}
C {lab_pin.sym} 280 -600 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 640 -60 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 680 -10 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 860 320 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} -620 -600 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1420 -600 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 1960 -600 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 2280 100 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 2340 -60 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2380 -110 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2520 -140 0 1 {name=l28 lab=VREF}
C {lab_pin.sym} 2220 -180 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2460 -180 0 0 {name=l30 lab=VSS}
C {lab_wire.sym} 1460 -300 0 0 {name=l31 lab=TR}
C {lab_wire.sym} 2280 -480 0 0 {name=l32 lab=CGR}
C {lab_wire.sym} 1560 -375 0 0 {name=l33 lab=CZ}
C {lab_wire.sym} 2200 -300 0 0 {name=l34 lab=CDR}
C {lab_wire.sym} 2200 -90 0 0 {name=l35 lab=CE1}
C {lab_wire.sym} 2480 -90 0 0 {name=l36 lab=CE2}
C {lab_wire.sym} 2260 20 0 0 {name=l37 lab=CTR}
C {lab_wire.sym} 1760 -120 0 0 {name=l38 lab=CMR}
C {lab_pin.sym} 1060 0 0 1 {name=l39 lab=GRN}
C {lab_pin.sym} 2660 -240 0 1 {name=l40 lab=RP}
C {lab_pin.sym} 2660 -280 0 1 {name=l41 lab=RN}
C {lab_pin.sym} 1080 -180 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1240 -180 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} -1120 -80 0 0 {name=l44 lab=GRN}
C {lab_pin.sym} -1120 25 0 0 {name=l45 lab=XT}
C {lab_pin.sym} -140 680 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 900 -140 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1440 -370 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 200 -410 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 540 70 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2400 -390 0 0 {name=l51 lab=VSS}
C {lab_wire.sym} -1000 122 0 0 {name=l52 lab=XB}
C {lab_pin.sym} -720 1120 0 0 {name=l53 lab=VQ}
C {lab_pin.sym} -720 1300 0 0 {name=l54 lab=RP}
C {lab_pin.sym} -520 1560 0 0 {name=l55 lab=IB}
C {lab_pin.sym} -840 1270 0 0 {name=l56 lab=VSS}
C {lab_wire.sym} -680 1240 0 0 {name=l57 lab=AA}
C {lab_wire.sym} -480 1340 0 0 {name=l58 lab=BA}
C {lab_wire.sym} -680 1500 0 0 {name=l59 lab=S1}
C {lab_pin.sym} -120 1120 0 0 {name=l60 lab=VQ}
C {lab_pin.sym} -120 1300 0 0 {name=l61 lab=RN}
C {lab_pin.sym} 80 1560 0 0 {name=l62 lab=IB}
C {lab_pin.sym} -240 1270 0 0 {name=l63 lab=VSS}
C {lab_wire.sym} -80 1240 0 0 {name=l64 lab=AB}
C {lab_wire.sym} 120 1340 0 0 {name=l65 lab=BB}
C {lab_wire.sym} -80 1500 0 0 {name=l66 lab=S2}
C {lab_pin.sym} 640 1360 0 1 {name=l67 lab=RN}
C {lab_pin.sym} 640 1420 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 760 1360 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 760 1380 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 760 1400 0 1 {name=l71 lab=EN}
C {lab_pin.sym} 760 1420 0 1 {name=l72 lab=ENB}
C {lab_pin.sym} 640 1560 0 1 {name=l73 lab=RP}
C {lab_pin.sym} 640 1620 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 760 1560 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 760 1580 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 760 1600 0 1 {name=l77 lab=EN}
C {lab_pin.sym} 760 1620 0 1 {name=l78 lab=ENB}
C {lab_pin.sym} 640 1760 0 1 {name=l79 lab=RN}
C {lab_pin.sym} 640 1820 0 0 {name=l80 lab=NB}
C {lab_pin.sym} 760 1760 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 760 1780 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 760 1800 0 1 {name=l83 lab=EN}
C {lab_pin.sym} 760 1820 0 1 {name=l84 lab=ENB}
C {lab_pin.sym} 640 1960 0 1 {name=l85 lab=RP}
C {lab_pin.sym} 640 2020 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 760 1960 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 760 1980 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 760 2000 0 1 {name=l89 lab=EN}
C {lab_pin.sym} 760 2020 0 1 {name=l90 lab=ENB}
C {lab_pin.sym} 380 1120 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 1080 1200 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 1280 1200 0 1 {name=l93 lab=ENB}
C {lab_pin.sym} 1140 1160 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1340 1160 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1400 1060 0 0 {name=l96 lab=PB}
C {lab_pin.sym} 1260 1360 0 0 {name=l97 lab=XT}
C {lab_pin.sym} 1320 1320 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1560 1320 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1800 1510 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1900 1370 0 0 {name=l101 lab=VSS}
C {lab_wire.sym} 600 1330 0 0 {name=l102 lab=IOPN}
C {lab_wire.sym} 1370 1300 0 0 {name=l103 lab=VS}
C {lab_wire.sym} 1300 1490 0 0 {name=l104 lab=XD}
C {lab_wire.sym} 1650 1420 0 0 {name=l105 lab=XG}
C {lab_wire.sym} 1730 1660 0 0 {name=l106 lab=X}
C {lab_wire.sym} 1000 1450 0 0 {name=l107 lab=VTZ}
C {lab_wire.sym} 1220 1140 0 0 {name=l108 lab=PK}
C {lab_pin.sym} -1280 2460 0 0 {name=l109 lab=AA}
C {lab_pin.sym} -1320 2520 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} -1020 2460 0 0 {name=l111 lab=BA}
C {lab_pin.sym} -1060 2520 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} -760 2460 0 0 {name=l113 lab=S1}
C {lab_pin.sym} -800 2520 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} -500 2460 0 0 {name=l115 lab=AB}
C {lab_pin.sym} -540 2520 0 0 {name=l116 lab=ENB}
C {lab_pin.sym} -240 2460 0 0 {name=l117 lab=BB}
C {lab_pin.sym} -280 2520 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 20 2460 0 0 {name=l119 lab=S2}
C {lab_pin.sym} -20 2520 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 280 2460 0 0 {name=l121 lab=NB}
C {lab_pin.sym} 240 2520 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 540 2460 0 0 {name=l123 lab=XG}
C {lab_pin.sym} 500 2520 0 0 {name=l124 lab=ENB}
C {lab_pin.sym} 800 2460 0 0 {name=l125 lab=VS}
C {lab_pin.sym} 760 2520 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 1100 2460 0 0 {name=l127 lab=IOPN}
C {lab_pin.sym} 1300 2460 0 0 {name=l128 lab=XG}
C {lab_pin.sym} -1400 2620 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} -640 3200 0 0 {name=l130 lab=EN}
C {lab_pin.sym} -440 3200 0 0 {name=l131 lab=ENB}
C {lab_pin.sym} -560 3520 0 1 {name=l132 lab=VM}
C {lab_pin.sym} -280 3580 0 0 {name=l133 lab=EN}
C {lab_pin.sym} 340 3740 0 0 {name=l134 lab=VREF}
C {lab_pin.sym} 380 3200 0 0 {name=l135 lab=EN}
C {lab_pin.sym} 100 3640 0 0 {name=l136 lab=ENB}
C {lab_pin.sym} 700 3380 0 1 {name=l137 lab=NB}
C {lab_pin.sym} 880 3520 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 1080 3200 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 1000 3380 0 1 {name=l140 lab=PB}
C {lab_wire.sym} -140 3270 0 0 {name=l141 lab=VQ}
C {lab_wire.sym} 20 3430 0 0 {name=l142 lab=VM}
C {lab_wire.sym} 330 3580 0 0 {name=l143 lab=NT}
C {lab_wire.sym} 380 3690 0 0 {name=l144 lab=NTR}
C {lab_wire.sym} -500 3300 0 0 {name=l145 lab=KICK}
C {lab_wire.sym} -240 3520 0 0 {name=l146 lab=SU}
T {load, sets the
output pole} 40 -492 0 0 0.2 0.2 {}
T {load} 1110 -440 0 0 0.2 0.2 {}
T {at twice the
length, pair,
0.16 V
overdrive at
15 uA} 60 -90 0 0 0.2 0.2 {}
T {at twice the
length, pair,
0.16 V
overdrive at
15 uA} 880 -90 0 0 0.2 0.2 {}
T {at 4 times the
length, tail, 6x
bias, 0.1 V
Vdsat} 60 600 0 0 0.2 0.2 {}
T {at 4 times the
length, tail, 6x
bias, 0.1 V
Vdsat} 880 600 0 0 0.2 0.2 {}
T {bias diode,
10 uA in} -300 630 0 0 0.2 0.2 {}
T {feeds the
source bias,
a quarter of
IB} -480 630 0 0 0.2 0.2 {}
T {source bias
diode} -560 -520 0 0 0.2 0.2 {}
T {at twice the
length, half the
pair current,
12x, long for
noise} -300 -440 0 0 0.2 0.2 {}
T {at twice the
length, half the
pair current,
12x} 1180 -520 0 0 0.2 0.2 {}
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
replica buffer
source} 180 -690 0 0 0.2 0.2 {}
T {parks the replica
triode gate} 640 -150 0 0 0.2 0.2 {}
T {parks the
replica pair's
sources} 840 230 0 0 0.2 0.2 {}
T {replica
current
sources off} -760 -520 0 0 0.2 0.2 {}
T {load supply, a
quarter of the
main's} 1180 -690 0 0 0.2 0.2 {}
T {replica
load
supply off} 1400 -690 0 0 0.2 0.2 {}
T {parks the
mirror} 2020 -690 0 0 0.2 0.2 {}
T {mirror
load} 2120 -690 0 0 0.2 0.2 {}
T {mirror
load} 2520 -690 0 0 0.2 0.2 {}
T {output
common
mode sense} 2130 -230 0 0 0.2 0.2 {}
T {reference
input} 2540 -230 0 0 0.2 0.2 {}
T {degeneration,
as in the main} 2060 -30 0 0 0.2 0.2 {}
T {degeneration} 2580 -30 0 0 0.2 0.2 {}
T {amplifier
tail, 5 uA} 2360 150 0 0 0.2 0.2 {}
T {parks the replica
amplifier tail high,
since MRC2 sees VREF} 2400 30 0 0 0.2 0.2 {}
T {Miller capacitor,
0.6 pF, for 60
degrees at ss, 3.0
V, -40 C with bcs
capacitors} 1670 -360 0 0 0.2 0.2 {}
T {zero for the
Miller loop,
well below the
output pole} 1670 -450 0 0 0.2 0.2 {}
T {sense, 4x the
main's, so
both outputs
see the same
load} 1440 -60 0 0 0.2 0.2 {}
T {sense, 4x
the
main's, so
both
outputs
see the
same load} 1800 -250 0 0 0.2 0.2 {}
T {CMR at 0.825 of
the output
level, as in the
main} 1720 60 0 0 0.2 0.2 {}
T {parks the
replica
output} 1060 -100 0 0 0.2 0.2 {}
T {parks the
replica
output} 1220 -100 0 0 0.2 0.2 {}
T {60 fF, 48 ns
with RCRP} 1330 -30 0 0 0.2 0.2 {}
T {60 fF, 48
ns with
RCRN} 1935 -250 0 0 0.2 0.2 {}
T {25 fF, 48
ns with
RDR} 1500 80 0 0 0.2 0.2 {}
T {0.35 V, the
main's full-
scale gate
step} -1180 -130 0 0 0.2 0.2 {}
T {string, 0.5
uA from VREF} -1180 -30 0 0 0.2 0.2 {}
T {XT at 0.303
VREF} -1180 60 0 0 0.2 0.2 {}
T {opens the string
when off, 1 k
against 3.3 M} -1200 190 0 0 0.2 0.2 {}
T {69 fF, 48 ns
with RGN} -765 -190 0 0 0.2 0.2 {}
T {30 fF, 48
ns with
RBA} -680 -40 0 0 0.2 0.2 {}
T {48 fF, 48
ns with
RBB} -680 50 0 0 0.2 0.2 {}
T {bias gate
off} -60 700 0 0 0.2 0.2 {}
T {replica
output to
two cells
and a
follower} 915 -120 0 0 0.2 0.2 {}
T {replica
output to
two cells
and a
follower} 1455 -410 0 0 0.2 0.2 {}
T {replica
load
supply} 215 -390 0 0 0.2 0.2 {}
T {replica
triode
gate} 555 90 0 0 0.2 0.2 {}
T {feedback
output} 2320 -400 0 0 0.2 0.2 {}
T {follower current, half
of gx_ybuf's, twice
MOD's W/L} -640 1040 0 0 0.2 0.2 {}
T {follower, gx_ybuf's
at half its W/L and
current, long for
matching} -980 1260 0 0 0.2 0.2 {}
T {sinks two
replica cells} -980 1620 0 0 0.2 0.2 {}
T {shifts the loop
node down} -440 1170 0 0 0.2 0.2 {}
T {shift current,
2.5 uA} -440 1620 0 0 0.2 0.2 {}
T {loop pole, 0.5
pF for the
larger squarers} -1000 1150 0 0 0.2 0.2 {}
T {follower current, half
of gx_ybuf's, twice
MOD's W/L} -40 1040 0 0 0.2 0.2 {}
T {follower, gx_ybuf's
at half its W/L and
current, long for
matching} -380 1260 0 0 0.2 0.2 {}
T {sinks two
replica cells} -380 1620 0 0 0.2 0.2 {}
T {shifts the loop
node down} 160 1170 0 0 0.2 0.2 {}
T {shift current,
2.5 uA} 160 1620 0 0 0.2 0.2 {}
T {loop pole, 0.5
pF for the
larger squarers} -400 1150 0 0 0.2 0.2 {}
T {gx_sqcell at half its
W/L, so the loop holds
its predistortion too} 840 1380 0 0 0.2 0.2 {}
T {IOP mirror, 0.9 % of
K per sigma, pole
near 30 MHz} 380 1040 0 0 0.2 0.2 {}
T {IOP mirror} 860 1040 0 0 0.2 0.2 {}
T {IOP mirror off} 300 1200 0 0 0.2 0.2 {}
T {zero near 1.5 MHz,
phase for the cold
corner's crossover} 1020 1440 0 0 0.2 0.2 {}
T {integrator, 8
pF, crossover
0.3 to 1.4 MHz
over the corners} 880 1560 0 0 0.2 0.2 {}
T {limits the
park current} 1000 1110 0 0 0.2 0.2 {}
T {parks
VTUNE at
VDD when
off} 1040 1240 0 0 0.2 0.2 {}
T {parks
VTUNE at
VDD when
off} 1360 1230 0 0 0.2 0.2 {}
T {amplifier tail,
2.5 uA} 1480 1150 0 0 0.2 0.2 {}
T {PMOS pair} 1330 1418 0 0 0.2 0.2 {}
T {PMOS pair for inputs
near 0.5 V, 32 um2 for
matching} 1440 1600 0 0 0.2 0.2 {}
T {mirror load, 16 um2,
0.9 % of K per sigma
at 4 um2} 1160 1600 0 0 0.2 0.2 {}
T {mirror
load} 1620 1700 0 0 0.2 0.2 {}
T {follower inside the
loop, sinks from VTUNE} 1820 1660 0 0 0.2 0.2 {}
T {sets the gain
target, K = 1 at
tt} 1880 1760 0 0 0.2 0.2 {}
T {dominant pole,
0.18 pF} 1860 1460 0 0 0.2 0.2 {}
T {VTUNE inside
the block} 1915 1390 0 0 0.2 0.2 {}
T {follower
loop off} -1190 2490 0 0 0.2 0.2 {}
T {parks the
sink gate} -930 2490 0 0 0.2 0.2 {}
T {parks the
replica
cells'
sources} -670 2490 0 0 0.2 0.2 {}
T {follower
loop off} -410 2490 0 0 0.2 0.2 {}
T {parks the
sink gate} -150 2490 0 0 0.2 0.2 {}
T {parks the
replica
cells'
sources} 110 2490 0 0 0.2 0.2 {}
T {cell sinks
off} 370 2490 0 0 0.2 0.2 {}
T {reference
off} 630 2490 0 0 0.2 0.2 {}
T {parks the
reference 
amplifier'
s tail} 890 2490 0 0 0.2 0.2 {}
T {IOP mirror
gate} 1115 2570 0 0 0.2 0.2 {}
T {reference
amplifier
output} 1315 2570 0 0 0.2 0.2 {}
T {start-up, kick
node high while
off} -780 3090 0 0 0.2 0.2 {}
T {start-up, weak hold
against a stall} -370 3080 0 0 0.2 0.2 {}
T {start-up, released
once VM rises} -780 3580 0 0 0.2 0.2 {}
T {start-up, weak
pull on the mirror} -500 3420 0 0 0.2 0.2 {}
T {start-up, only
while enabled} -500 3620 0 0 0.2 0.2 {}
T {gx_bias MPC at twice
the length, half the
current} 50 3070 0 0 0.2 0.2 {}
T {gx_bias MPD at
twice the length} 295 3070 0 0 0.2 0.2 {}
T {gx_bias MRC at
twice the length,
the follower's
density} -130 3630 0 0 0.2 0.2 {}
T {gx_bias MKC at
twice the length} 300 3448 0 0 0.2 0.2 {}
T {constant-
overdrive
mirror off} 452 3070 0 0 0.2 0.2 {}
T {constant-
overdrive diode
off} 168 3684 0 0 0.2 0.2 {}
T {gx_bias RTC at twice
the value} 480 3530 0 0 0.2 0.2 {}
T {gx_bias MTC at twice the
length, triode with its
gate at VREF} 470 3710 0 0 0.2 0.2 {}
T {cell sink bias, half
of gx_ybuf's} 660 3070 0 0 0.2 0.2 {}
T {gx_ybuf's bias diode
at half width and
current} 660 3570 0 0 0.2 0.2 {}
T {PMOS bias diode,
2.5 uA} 960 3070 0 0 0.2 0.2 {}
T {feeds the PMOS
bias, 2.5 uA} 960 3570 0 0 0.2 0.2 {}
T {PMOS bias
off} 1160 3070 0 0 0.2 0.2 {}
T {replica attenuator, input from a divider on VREF} -1400 -880 0 0 0.3 0.3 {}
T {level shift of the replica outputs by one Vgs, squarers into VTUNE less the reference, reference sink VREF/RX, integrator and parking} -1400 880 0 0 0.3 0.3 {}
T {power down} -1300 2380 0 0 0.3 0.3 {}
T {constant-overdrive bias, a copy of gx_bias's, and the cell sink and reference tail bias} -1400 2760 0 0 0.3 0.3 {}
T {The replica is gx_atten's gain stage at a quarter of its current: widths divide by four and resistors multiply by four, so both share one
gain law and K rests on ratios of like devices. The triode, its buffer diode and the buffer source have four fingers in gx_atten and one
here, so both have the same finger width and the narrow-channel shift cancels between them. The devices that set the replica's gain run at a
multiple of the main's quarter width and the same multiple of its length, so their W/L and finger width are kept. At a quarter of the main's
area they set 8 % of K per sigma. A tail mismatch flows through the triode and shifts the replica's output at its one working point, so the
tails get four times the others' stretch (2.6 % of K per sigma each at twice the length, from Vt steps on the agc deck at tt). The replica's
gates sit at VREF and 0.212 VREF below it, a common mode 0.175 V under the main's. The triode's gate buffer follows the sources, so the gain
does not depend on it. Each divider resistor has a capacitor of the same time constant across it, so the dividers stay flat where the
resistors' own substrate capacitance would add poles.} -1400 -1200 0 0 0.25 0.25 {}
T {VTUNE parks at VDD, above its working range. The loop pulls it down by about 0.8
V while the replica wakes, and it then lands near its final value instead of far
below it.} 1000 940 0 0 0.25 0.25 {}
T {The core's source buffers run from gx_bias's constant-overdrive outputs, which gx_agc does not get. We copy
that reference here, since a follower on the constant-gm bias set the replica squarers' idle Vgs 140 mV below
the core's at ss_cold and 37 mV above it at ff_hot.} -1400 2820 0 0 0.25 0.25 {}
