v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -280 0 1 {name=p1 lab=VDDD}
C {iopin.sym} -360 -340 0 1 {name=p2 lab=VDD}
C {iopin.sym} -360 300 0 1 {name=p3 lab=VSS}
C {ipin.sym} -360 -40 0 0 {name=p4 lab=IN}
C {opin.sym} 1560 -40 0 0 {name=p5 lab=OUT}
C {opin.sym} 1560 760 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MINP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MINN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN1 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MN2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -180 0 1 {name=MP1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -180 0 0 {name=MP2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=MSP1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MSN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -180 0 0 {name=MDP1 w=6u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MDN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 620 0 0 {name=MSP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 900 0 0 {name=MSN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 620 0 0 {name=MDP2 w=6u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 900 0 0 {name=MDN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -180 0 1 {name=MCQB w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MCQ w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 0 0 0 {name=CWQ model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 360 2 0 {name=CWQB model=cparasitic C=5e-15 spiceprefix=X}
N -360 -340 1340 -340 {}
N -360 -280 40 -280 {}
N -360 300 1340 300 {}
N 340 460 780 460 {}
N 340 1040 780 1040 {}
N 20 -210 20 -280 {}
N 20 -180 40 -180 {}
N 40 -180 40 -280 {}
N -360 -40 -60 -40 {}
N -60 -40 -60 -180 {}
N -60 -180 -20 -180 {}
N -60 -40 -60 100 {}
N -60 100 -20 100 {}
N 20 -150 20 70 {}
N 20 130 20 300 {}
N 20 100 40 100 {}
N 40 100 40 300 {}
N -60 100 -60 200 {}
N -60 200 360 200 {}
N 360 200 360 100 {}
N 360 100 380 100 {}
N 20 -20 560 -20 {}
N 560 -20 560 100 {}
N 560 100 600 100 {}
N 420 -150 420 70 {}
N 640 -150 640 70 {}
N 420 -210 420 -340 {}
N 420 -180 400 -180 {}
N 400 -180 400 -340 {}
N 640 -210 640 -340 {}
N 640 -180 660 -180 {}
N 660 -180 660 -340 {}
N 420 130 420 300 {}
N 420 100 440 100 {}
N 440 100 440 300 {}
N 640 130 640 300 {}
N 640 100 660 100 {}
N 660 100 660 300 {}
N 460 -180 500 -180 {}
N 500 -180 500 -100 {}
N 500 -100 640 -100 {}
N 600 -180 580 -180 {}
N 580 -180 580 -60 {}
N 580 -60 420 -60 {}
N 200 -210 200 -340 {}
N 200 -180 180 -180 {}
N 180 -180 180 -340 {}
N 200 -150 200 -130 {}
N 200 -130 180 -130 {}
N 180 -130 180 -180 {}
N 240 -180 260 -180 {}
N 260 -180 260 -120 {}
N 260 -120 420 -120 {}
N 640 40 800 40 {}
N 800 40 800 200 {}
N 800 200 820 200 {}
N 860 230 860 300 {}
N 860 200 880 200 {}
N 880 200 880 300 {}
N 860 170 860 150 {}
N 860 150 880 150 {}
N 880 150 880 200 {}
N 760 -30 760 -40 {}
N 760 30 760 300 {}
N 640 -40 960 -40 {}
N 960 -40 960 -180 {}
N 960 -180 980 -180 {}
N 960 -40 960 100 {}
N 960 100 980 100 {}
N 1020 -150 1020 70 {}
N 1020 -210 1020 -340 {}
N 1020 -180 1040 -180 {}
N 1040 -180 1040 -340 {}
N 1020 130 1020 300 {}
N 1020 100 1040 100 {}
N 1040 100 1040 300 {}
N 1020 -40 1260 -40 {}
N 1260 -40 1260 -180 {}
N 1260 -180 1280 -180 {}
N 1260 -40 1260 100 {}
N 1260 100 1280 100 {}
N 1320 -150 1320 70 {}
N 1320 -210 1320 -340 {}
N 1320 -180 1340 -180 {}
N 1340 -180 1340 -340 {}
N 1320 130 1320 300 {}
N 1320 100 1340 100 {}
N 1340 100 1340 300 {}
N 1320 -40 1560 -40 {}
N 420 -60 300 -60 {}
N 300 -60 300 760 {}
N 300 760 400 760 {}
N 400 760 400 620 {}
N 400 620 420 620 {}
N 400 760 400 900 {}
N 400 900 420 900 {}
N 460 650 460 870 {}
N 460 590 460 460 {}
N 460 620 480 620 {}
N 480 620 480 460 {}
N 460 930 460 1040 {}
N 460 900 480 900 {}
N 480 900 480 1040 {}
N 460 760 700 760 {}
N 700 760 700 620 {}
N 700 620 720 620 {}
N 700 760 700 900 {}
N 700 900 720 900 {}
N 760 650 760 870 {}
N 760 590 760 460 {}
N 760 620 780 620 {}
N 780 620 780 460 {}
N 760 930 760 1040 {}
N 760 900 780 900 {}
N 780 900 780 1040 {}
N 760 760 1560 760 {}
N 240 330 240 300 {}
N 240 390 240 420 {}
N 240 420 300 420 {}
C {lab_pin.sym} 340 460 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 340 1040 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 200 -20 0 0 {name=l3 lab=inb}
C {lab_wire.sym} 640 0 0 0 {name=l4 lab=q}
C {lab_wire.sym} 300 380 0 0 {name=l5 lab=qb}
C {lab_wire.sym} 1140 -40 0 0 {name=l6 lab=outn}
C {lab_wire.sym} 580 760 0 0 {name=l7 lab=outp}
T {VDDD inverter,
drives the MN2
gate} -200 -150 0 0 0.2 0.2 {}
T {VDDD inverter
pull-down} -200 130 0 0 0.2 0.2 {}
T {wide, beats MP1 with
1.08 V of gate drive at
ss and -40 C} 460 150 0 0 0.2 0.2 {}
T {wide, beats
MP2 with 1.08
V of gate
drive at ss
and -40 C} 665 150 0 0 0.2 0.2 {}
T {weak latch load, loses
to MN1 and MN2} 240 -270 0 0 0.2 0.2 {}
T {weak latch load, loses
to MN1 and MN2} 700 -270 0 0 0.2 0.2 {}
T {trips near 1.1 V to
catch the slow rise of
q} 1050 -310 0 0 0.2 0.2 {}
T {strong pull-down
sets the low
threshold} 1060 150 0 0 0.2 0.2 {}
T {about 1 ns edges into
0.3 pF of enable gates} 1350 -310 0 0 0.2 0.2 {}
T {about 1 ns edges into
0.3 pF of enable gates} 1350 150 0 0 0.2 0.2 {}
T {trips near 1.1 V to
catch the slow rise of
qb} 490 490 0 0 0.2 0.2 {}
T {strong pull-down
sets the low
threshold} 500 950 0 0 0.2 0.2 {}
T {about 1 ns edges into
0.3 pF of enable gates} 790 490 0 0 0.2 0.2 {}
T {about 1 ns edges into
0.3 pF of enable gates} 800 950 0 0 0.2 0.2 {}
T {gate cap, lifts qb
with VDD at power-up} 40 -80 0 0 0.2 0.2 {}
T {gate cap, holds
q low at power-
up} 890 240 0 0 0.2 0.2 {}
T {latch
node} 690 5 0 0 0.2 0.2 {}
T {latch
node} 130 340 0 0 0.2 0.2 {}
T {OUT starts low at power-up. MN2 holds q low when VDDD is up, and MCQ and MCQB hold it low when VDDD is not.} -360 -460 0 0 0.25 0.25 {}
