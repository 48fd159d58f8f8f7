v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 250 0 0 {name=p4 lab=ENB}
C {ipin.sym} -800 1300 0 0 {name=p5 lab=VREF}
C {opin.sym} 1600 200 0 0 {name=p6 lab=IBX}
C {opin.sym} 1600 140 0 0 {name=p7 lab=IBY}
C {opin.sym} 1600 80 0 0 {name=p8 lab=IBO}
C {opin.sym} 1600 20 0 0 {name=p9 lab=IBA}
C {opin.sym} 1600 1180 0 0 {name=p10 lab=IBC1}
C {opin.sym} 1600 1120 0 0 {name=p11 lab=IBC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MPA w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -220 0 0 {name=MPB w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 100 0 1 {name=MREF w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 100 0 0 {name=MK w=40u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 220 0 0 {name=RREF w=1u l=77.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -220 0 0 {name=MO1 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -220 0 0 {name=MO2 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -220 0 0 {name=MO3 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -220 0 0 {name=MO4 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MPC w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 760 0 0 {name=MPD w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1080 0 1 {name=MRC w=1.6u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1080 0 0 {name=MKC w=6.4u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 1200 0 0 {name=RTC w=5e-07 l=2.308e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1300 0 0 {name=MTC w=2.4u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 760 0 0 {name=MC1 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 760 0 0 {name=MC2 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -220 0 0 {name=MOFFP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 220 0 0 {name=MOFFN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 760 0 0 {name=MOFFQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1200 0 0 {name=MOFFM w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -220 0 0 {name=MSUP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 100 0 1 {name=MSUS w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 40 0 0 {name=MSU1 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 160 0 0 {name=MSU2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -220 0 0 {name=MSUW w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 760 0 0 {name=MSUP2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 1080 0 1 {name=MSUS2 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 1020 0 0 {name=MSU3 w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 1140 0 0 {name=MSU4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 760 0 0 {name=MSUW2 w=0.5u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 -80 0 0 {name=CWVP model=cparasitic C=1.5e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 900 0 0 {name=CWVQ model=cparasitic C=1e-14 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 110 -40 0 0 {name=CWVN model=cparasitic C=5e-15 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 110 940 0 0 {name=CWVM model=cparasitic C=5e-15 spiceprefix=X}
N -800 -420 1360 -420 {}
N -800 320 380 320 {}
N -600 -250 -600 -420 {}
N -600 -220 -580 -220 {}
N -580 -220 -580 -420 {}
N -400 -250 -400 -420 {}
N -400 -220 -380 -220 {}
N -380 -220 -380 -420 {}
N -800 -220 -640 -220 {}
N -600 -190 -600 70 {}
N -600 -120 -400 -120 {}
N -400 -120 -300 -120 {}
N -300 -120 -300 40 {}
N -300 40 -280 40 {}
N -400 -190 -400 -120 {}
N -600 130 -600 320 {}
N -600 100 -620 100 {}
N -620 100 -620 320 {}
N -240 10 -240 -150 {}
N -240 70 -240 130 {}
N -240 40 -220 40 {}
N -220 40 -220 320 {}
N -240 160 -220 160 {}
N -240 190 -240 320 {}
N -240 -150 -40 -150 {}
N -40 -150 200 -150 {}
N 200 -150 420 -150 {}
N 420 -150 1280 -150 {}
N -20 -220 -40 -220 {}
N -40 -220 -40 -150 {}
N 220 -220 200 -220 {}
N 200 -220 200 -150 {}
N 20 -250 20 -420 {}
N 20 -220 40 -220 {}
N 40 -220 40 -420 {}
N 260 -250 260 -420 {}
N 260 -220 280 -220 {}
N 280 -220 280 -420 {}
N 260 -190 260 -150 {}
N 260 -150 260 70 {}
N 20 -190 20 70 {}
N 60 100 220 100 {}
N 100 100 100 40 {}
N 100 40 20 40 {}
N 20 130 20 320 {}
N 20 100 0 100 {}
N 0 100 0 320 {}
N 260 100 280 100 {}
N 280 100 280 320 {}
N 260 130 260 160 {}
N 260 160 380 160 {}
N 380 160 380 190 {}
N 420 -190 420 -150 {}
N 420 -250 420 -420 {}
N 420 -220 440 -220 {}
N 440 -220 440 -420 {}
N 140 190 140 100 {}
N 140 250 140 320 {}
N 140 220 160 220 {}
N 160 220 160 320 {}
N 580 -220 560 -220 {}
N 560 -220 560 -150 {}
N 620 -250 620 -420 {}
N 620 -220 640 -220 {}
N 640 -220 640 -420 {}
N 620 -190 620 200 {}
N 620 200 1600 200 {}
N 820 -220 800 -220 {}
N 800 -220 800 -150 {}
N 860 -250 860 -420 {}
N 860 -220 880 -220 {}
N 880 -220 880 -420 {}
N 860 -190 860 140 {}
N 860 140 1600 140 {}
N 1060 -220 1040 -220 {}
N 1040 -220 1040 -150 {}
N 1100 -250 1100 -420 {}
N 1100 -220 1120 -220 {}
N 1120 -220 1120 -420 {}
N 1100 -190 1100 80 {}
N 1100 80 1600 80 {}
N 1300 -220 1280 -220 {}
N 1280 -220 1280 -150 {}
N 1340 -250 1340 -420 {}
N 1340 -220 1360 -220 {}
N 1360 -220 1360 -420 {}
N 1340 -190 1340 20 {}
N 1340 20 1600 20 {}
N 520 -110 520 -150 {}
N 20 -70 110 -70 {}
N 380 250 380 320 {}
N -800 560 880 560 {}
N -680 1420 400 1420 {}
N -600 730 -600 560 {}
N -600 760 -580 760 {}
N -580 760 -580 560 {}
N -400 730 -400 560 {}
N -400 760 -380 760 {}
N -380 760 -380 560 {}
N -600 790 -600 1050 {}
N -600 860 -400 860 {}
N -400 860 -300 860 {}
N -300 860 -300 1020 {}
N -300 1020 -280 1020 {}
N -400 790 -400 860 {}
N -600 1110 -600 1420 {}
N -600 1080 -620 1080 {}
N -620 1080 -620 1420 {}
N -240 990 -240 830 {}
N -240 1050 -240 1110 {}
N -240 1020 -220 1020 {}
N -220 1020 -220 1420 {}
N -240 1140 -220 1140 {}
N -240 1170 -240 1420 {}
N -240 830 -40 830 {}
N -40 830 200 830 {}
N 200 830 420 830 {}
N 420 830 800 830 {}
N -20 760 -40 760 {}
N -40 760 -40 830 {}
N 220 760 200 760 {}
N 200 760 200 830 {}
N 20 730 20 560 {}
N 20 760 40 760 {}
N 40 760 40 560 {}
N 260 730 260 560 {}
N 260 760 280 760 {}
N 280 760 280 560 {}
N 260 790 260 830 {}
N 260 830 260 1050 {}
N 20 790 20 1050 {}
N 60 1080 220 1080 {}
N 100 1080 100 1020 {}
N 100 1020 20 1020 {}
N 20 1110 20 1420 {}
N 20 1080 0 1080 {}
N 0 1080 0 1420 {}
N 260 1080 280 1080 {}
N 280 1080 280 1420 {}
N 260 1110 260 1140 {}
N 260 1140 380 1140 {}
N 380 1140 380 1170 {}
N 420 790 420 830 {}
N 420 730 420 560 {}
N 420 760 440 760 {}
N 440 760 440 560 {}
N 140 1170 140 1080 {}
N 140 1230 140 1420 {}
N 140 1200 160 1200 {}
N 160 1200 160 1420 {}
N 580 760 560 760 {}
N 560 760 560 830 {}
N 620 730 620 560 {}
N 620 760 640 760 {}
N 640 760 640 560 {}
N 620 790 620 1180 {}
N 620 1180 1600 1180 {}
N 820 760 800 760 {}
N 800 760 800 830 {}
N 860 730 860 560 {}
N 860 760 880 760 {}
N 880 760 880 560 {}
N 860 790 860 1120 {}
N 860 1120 1600 1120 {}
N 520 870 520 830 {}
N 20 910 110 910 {}
N 380 1230 380 1270 {}
N 380 1330 380 1420 {}
N 380 1300 400 1300 {}
N 400 1300 400 1420 {}
C {lab_pin.sym} -440 -220 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -560 100 0 1 {name=l2 lab=vn}
C {lab_pin.sym} -280 160 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 380 -220 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 100 220 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 520 -50 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 110 -10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -800 560 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -680 1420 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -640 760 0 0 {name=l10 lab=EN}
C {lab_pin.sym} -440 760 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} -560 1080 0 1 {name=l12 lab=vm}
C {lab_pin.sym} -280 1140 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 380 760 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 100 1200 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 520 930 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 110 970 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l18 lab=VREF}
C {lab_wire.sym} -40 -150 0 0 {name=l19 lab=vp}
C {lab_wire.sym} 20 10 0 0 {name=l20 lab=vn}
C {lab_wire.sym} 330 160 0 0 {name=l21 lab=nr}
C {lab_wire.sym} -500 -120 0 0 {name=l22 lab=kick}
C {lab_wire.sym} -240 100 0 0 {name=l23 lab=su}
C {lab_wire.sym} -40 830 0 0 {name=l24 lab=vq}
C {lab_wire.sym} 20 990 0 0 {name=l25 lab=vm}
C {lab_wire.sym} 330 1140 0 0 {name=l26 lab=nt}
C {lab_wire.sym} 380 1240 0 0 {name=l27 lab=ntr}
C {lab_wire.sym} -500 860 0 0 {name=l28 lab=kick2}
C {lab_wire.sym} -240 1080 0 0 {name=l29 lab=su2}
T {precharges kick
while disabled} -780 -330 0 0 0.2 0.2 {}
T {weak keeper on kick,
long L for a fraction
of a uA} -370 -340 0 0 0.2 0.2 {}
T {clears kick once
MREF conducts} -780 160 0 0 0.2 0.2 {}
T {weak pull, start
overshoot about 30
%} -500 0 0 0 0.2 0.2 {}
T {opens the start-up
path while
disabled} -500 200 0 0 0.2 0.2 {}
T {half an output, the
core runs at 5 uA} 50 -350 0 0 0.2 0.2 {}
T {long L, 0.4 V
overdrive at 5
uA} 295 -350 0 0 0.2 0.2 {}
T {0.2 V overdrive
at 5 uA, long L
to match MK} -130 210 0 0 0.2 0.2 {}
T {four times MREF,
K = 4} 300 28 0 0 0.2 0.2 {}
T {power-down,
mirror gates
to VDD} 452 -350 0 0 0.2 0.2 {}
T {power-down,
reference gate
to VSS} 168 264 0 0 0.2 0.2 {}
T {20 kOhm sets 5 uA,
gm of MREF = 1/R} 480 170 0 0 0.2 0.2 {}
T {MO1 to MO4: twice MPB,
long L, 0.1 % over 0.8
to 1.3 V out} 660 -330 0 0 0.2 0.2 {}
T {output
mirror gates} 535 -10 0 0 0.2 0.2 {}
T {reference
gate} 125 -130 0 0 0.2 0.2 {}
T {precharges kick2
while disabled} -780 650 0 0 0.2 0.2 {}
T {weak keeper on kick2} -370 640 0 0 0.2 0.2 {}
T {clears kick2 once
MRC conducts} -780 1140 0 0 0.2 0.2 {}
T {weak pull on the
core mirror} -500 980 0 0 0.2 0.2 {}
T {opens the start-up
path while
disabled} -500 1180 0 0 0.2 0.2 {}
T {half an output, the
core runs near 6.8 uA
at tt} 50 630 0 0 0.2 0.2 {}
T {matched to MPC} 295 630 0 0 0.2 0.2 {}
T {the followers'
current density,
so its overdrive
is theirs} -130 1190 0 0 0.2 0.2 {}
T {four times MRC,
K = 4} 300 1008 0 0 0.2 0.2 {}
T {power-down,
core mirror
gates to VDD} 452 630 0 0 0.2 0.2 {}
T {power-down,
core reference
gate to VSS} 168 1244 0 0 0.2 0.2 {}
T {poly share of the
resistor: the
overdrive falls when
cold, where the
swing is smaller and
the offset larger} 480 1090 0 0 0.2 0.2 {}
T {MC1 and MC2: twice
MPD, about 14 uA at tt
into a source buffer
and its level shifts} 660 650 0 0 0.2 0.2 {}
T {core output
mirror gates} 535 970 0 0 0.2 0.2 {}
T {core
reference
gate} 125 850 0 0 0.2 0.2 {}
T {triode with its gate at
VREF, with RTC sets the
followers' overdrive} 470 1270 0 0 0.2 0.2 {}
T {Constant-gm reference for the attenuators, the gain loop and the op-amp, and a constant-overdrive reference for the
core. The second one is a beta multiplier whose resistor is a triode NMOS with its gate at VREF, so its overdrive is
(beta_t/beta_ref)(VREF - VT) and no longer follows mobility. MSUW and MSUW2 hold the kick nodes high while the
references carry no current, so the off state is no operating point when enabled and the DC analyses start too.} -800 -600 0 0 0.25 0.25 {}
