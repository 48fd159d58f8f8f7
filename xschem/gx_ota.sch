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
T {bias and first stage} -200 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode 10 uA, L 2u as the sink it sets} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 20 uA, 2x bias} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 w=28u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair 10 uA each, 56 um2 for 1.3 mV offset sigma} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ld}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 w=28u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, as M3} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load 10 uA, W/L 8 near the density of M7} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=ld}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ld}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load mirror, as M5} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ld}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {output stage, class A} -200 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M7 w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, W/L 240 for 0.35 V headroom at 120 uA out} 40 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 550 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=A}
C {lab_pin.sym} 20 490 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=M8 w=112u l=2u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
T {class A sink, 28x bias, 150 uA at ss cold} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 380 520 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 420 550 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=R1 w=2e-6 l=53.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor 7k, zero near the output pole} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 490 0 0 {name=l33 lab=A}
C {lab_pin.sym} 800 550 0 0 {name=l34 lab=z}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C1 w=20.0e-6 l=20.0e-6 model=cap_cmim m=1 spiceprefix=X}
T {Miller cap 0.6 pF, 60 deg at OUT 0.65 V ss cold} 1240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 490 0 0 {name=l35 lab=z}
C {lab_pin.sym} 1200 550 0 0 {name=l36 lab=OUT}
T {power down} -200 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the bias gates off} 40 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 1 {name=l37 lab=IB}
C {lab_pin.sym} -20 1040 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 20 1070 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=M10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the driver off} 440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1070 0 1 {name=l41 lab=A}
C {lab_pin.sym} 380 1040 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 420 1010 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 420 1040 0 1 {name=l44 lab=VDD}
