v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -440 380 0 1 {name=p2 lab=VSS}
C {ipin.sym} -440 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -440 320 0 0 {name=p4 lab=ENB}
C {ipin.sym} -440 120 0 0 {name=p5 lab=G}
C {iopin.sym} 2000 220 0 0 {name=p6 lab=S}
C {iopin.sym} 2000 60 0 0 {name=p7 lab=D}
C {ipin.sym} -440 280 0 0 {name=p8 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -340 0 1 {name=MPD l=3u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -340 0 0 {name=MPM l=3u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -100 0 1 {name=MK l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -200 0 0 {name=MKF l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -200 0 0 {name=MKF2 l=6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 60 0 0 {name=MKB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 120 0 0 {name=MR l=12u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=MT l=12u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 120 0 0 {name=MM l=6u w=5.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -340 0 0 {name=MSP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 300 0 0 {name=MSG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MSK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 -150 0 0 {name=CWP model=cparasitic C=18f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 300 0 0 {name=CWMG model=cparasitic C=21f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CWKG model=cparasitic C=8f spiceprefix=X}
N -440 -460 1240 -460 {}
N -440 380 1680 380 {}
N -180 -370 -180 -460 {}
N 40 -370 40 -460 {}
N 440 -370 440 -460 {}
N 1240 -230 1240 -460 {}
N 880 -230 880 -460 {}
N -180 -340 -160 -340 {}
N -160 -340 -160 -460 {}
N 40 -340 20 -340 {}
N 20 -340 20 -460 {}
N 440 -340 460 -340 {}
N 460 -340 460 -460 {}
N -440 -340 -220 -340 {}
N 80 -340 400 -340 {}
N 120 -340 120 -270 {}
N 120 -270 40 -270 {}
N 40 -310 40 90 {}
N -180 -310 -180 -240 {}
N -180 -240 40 -240 {}
N 440 -310 440 -130 {}
N 440 -100 420 -100 {}
N 420 -100 420 -160 {}
N 420 -160 440 -160 {}
N 440 -70 440 90 {}
N 400 120 360 120 {}
N 360 120 360 50 {}
N 360 50 440 50 {}
N -440 120 0 120 {}
N -60 120 -60 20 {}
N -60 20 440 20 {}
N 440 0 800 0 {}
N 800 0 800 -200 {}
N 800 -200 840 -200 {}
N 440 -250 1160 -250 {}
N 1160 -250 1160 -200 {}
N 1160 -200 1200 -200 {}
N 480 -100 740 -100 {}
N 740 -100 880 -100 {}
N 880 -100 1000 -100 {}
N 1000 -100 1240 -100 {}
N 880 -170 880 -100 {}
N 1240 -170 1240 -100 {}
N 1240 30 1240 -100 {}
N 1160 -250 1540 -250 {}
N 1540 -250 1540 120 {}
N 1540 120 1620 120 {}
N 1660 90 1660 60 {}
N 1660 60 2000 60 {}
N 40 150 40 220 {}
N 40 220 440 220 {}
N 440 220 1660 220 {}
N 1660 220 2000 220 {}
N 440 150 440 220 {}
N 1660 150 1660 220 {}
N 40 120 60 120 {}
N 60 120 60 380 {}
N 440 120 460 120 {}
N 460 120 460 380 {}
N 880 -200 900 -200 {}
N 900 -200 900 380 {}
N 1240 -200 1260 -200 {}
N 1260 -200 1260 380 {}
N 1660 120 1680 120 {}
N 1680 120 1680 380 {}
N 740 300 760 300 {}
N 760 300 760 380 {}
N 1540 300 1560 300 {}
N 1560 300 1560 380 {}
N 1240 60 1260 60 {}
N 1240 90 1240 380 {}
N 740 330 740 380 {}
N 1540 330 1540 380 {}
N 740 270 740 -100 {}
N 1540 270 1540 120 {}
N 40 -200 200 -200 {}
N 200 -200 200 -180 {}
N 200 -120 200 380 {}
N 1540 180 1380 180 {}
N 1380 180 1380 270 {}
N 1380 330 1380 380 {}
N 1000 270 1000 -100 {}
N 1000 330 1000 380 {}
C {lab_pin.sym} 1500 300 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 700 300 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 1200 60 0 0 {name=l3 lab=NB}
C {lab_wire.sym} 40 -120 0 0 {name=l4 lab=P}
C {lab_wire.sym} 440 -200 0 0 {name=l5 lab=MG}
C {lab_wire.sym} 1100 -100 0 0 {name=l6 lab=KG}
T {mirror diode, small because
its pole at P is in the X path
(2 MHz at 8/12 um), L = 3 um
for matching (each mirror
error shifts its squarer's
lift)} -250 -210 0 0 0.2 0.2 {}
T {matched to MPD, sources the
replica current into MG;
W/L 1.2 keeps MR saturated
at ss, 3.0 V, 125 C (0.48 %
FS on the core there at W/L
0.8)} 530 -440 0 0 0.2 0.2 {}
T {triode R, W from the core
bench's k sweep with MR: k at
0.9 of the best at tt lowers the
MG pole and the lift that
carries the mirror's error} 500 -230 0 0 0.2 0.2 {}
T {follower from G, W/L 0.1 so KG
sits 1.3 V down and MK's
overdrive is large against the
followers' gain error; 3.6 um2
keeps G light} 910 -440 0 0 0.2 0.2 {}
T {follower from MG, matched
to MKF: KG tracks the
midpoint of MK, so its
channel stays linear} 1270 -440 0 0 0.2 0.2 {}
T {2 uA sink for both
followers, same W/L as the
buffer's bias diode over 4} 1330 30 0 0 0.2 0.2 {}
T {replica T1, a tenth of MM in
W/L, about 2 uA; its current
sets the gate current's error,
so it is kept low, L = 12 um
against its drain level} -250 150 0 0 0.2 0.2 {}
T {T2, equal to MR, returns
the R current from G to S,
so G carries under 10 nA} 530 100 0 0 0.2 0.2 {}
T {main squarer T3, 21 uA at 0.6
V overdrive, W/L sets beta_eff
for K = 1/V at 0.3 V of swing,
34 um2 for offset} 1750 80 0 0 0.2 0.2 {}
T {parks P at VDD} -420 -310 0 0 0.2 0.2 {}
T {parks MG at VSS} 1560 236 0 0 0.2 0.2 {}
T {parks KG at VSS} 750 232 0 0 0.2 0.2 {}
T {mirror gate line,
drawn 16 to 20 fF} 215 -100 0 0 0.2 0.2 {}
T {squarer gate
line, drawn 19
to 23 fF} 1272 286 0 0 0.2 0.2 {}
T {follower node} 1105 290 0 0 0.2 0.2 {}
