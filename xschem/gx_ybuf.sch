v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 260 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 0 0 0 {name=p5 lab=IN}
C {opin.sym} 2060 90 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 100 0 1 {name=p7 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 1 {name=MIB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -180 0 1 {name=MPB l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MPS l=4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MF l=6u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 180 0 0 {name=MS l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 180 0 0 {name=MSIB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 20 0 0 {name=MSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -180 0 0 {name=MSPB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -40 0 0 {name=MSO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 20 0 0 {name=CA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -100 0 0 {name=MLS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 180 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 40 0 0 {name=MSG l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 20 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 40 0 0 {name=CWG2 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 140 -50 0 0 {name=CWPB model=cparasitic C=5f spiceprefix=X}
N -400 -300 1920 -300 {}
N -400 320 1780 320 {}
N -400 -180 -60 -180 {}
N -20 -210 -20 -300 {}
N -20 -180 0 -180 {}
N 0 -180 0 -300 {}
N -20 -150 -20 -100 {}
N -20 -100 220 -100 {}
N 220 -210 220 -300 {}
N 220 -180 200 -180 {}
N 200 -180 200 -300 {}
N 420 -210 420 -300 {}
N 420 -180 440 -180 {}
N 440 -180 440 -300 {}
N 260 -180 380 -180 {}
N 300 -180 300 -120 {}
N 300 -120 220 -120 {}
N 220 -150 220 150 {}
N 220 210 220 320 {}
N 220 180 240 180 {}
N 240 180 240 320 {}
N -400 100 -20 100 {}
N -20 100 -20 150 {}
N 20 180 180 180 {}
N 60 180 60 120 {}
N 60 120 -20 120 {}
N -20 210 -20 320 {}
N -20 180 -40 180 {}
N -40 180 -40 320 {}
N -240 150 -240 100 {}
N -240 210 -240 320 {}
N -240 180 -220 180 {}
N -220 180 -220 320 {}
N 220 -80 140 -80 {}
N 140 -20 140 320 {}
N -400 0 380 0 {}
N 420 -150 420 -30 {}
N 420 30 420 150 {}
N 420 0 440 0 {}
N 440 0 440 320 {}
N 420 180 440 180 {}
N 420 210 420 320 {}
N 420 90 2060 90 {}
N 420 -100 820 -100 {}
N 820 -100 1080 -100 {}
N 1080 -100 1260 -100 {}
N 1260 -100 1400 -100 {}
N 820 -10 820 -100 {}
N 820 50 820 320 {}
N 1080 -10 1080 -100 {}
N 1080 50 1080 320 {}
N 1260 -10 1260 -100 {}
N 1260 50 1260 320 {}
N 1260 20 1280 20 {}
N 1280 20 1280 70 {}
N 1280 70 1260 70 {}
N 1440 -130 1440 -300 {}
N 1440 -100 1460 -100 {}
N 1460 -100 1460 320 {}
N 1440 -70 1440 150 {}
N 1440 180 1460 180 {}
N 1440 210 1440 320 {}
N 1440 120 360 120 {}
N 360 120 360 180 {}
N 360 180 380 180 {}
N 1440 -20 1660 -20 {}
N 1660 -20 1780 -20 {}
N 1780 -20 1780 10 {}
N 1660 10 1660 -20 {}
N 1780 70 1780 320 {}
N 1660 70 1660 320 {}
N 1660 40 1680 40 {}
N 1680 40 1680 70 {}
N 1680 70 1660 70 {}
N 1920 -70 1920 -300 {}
N 1920 -40 1940 -40 {}
N 1940 -40 1940 -100 {}
N 1940 -100 1920 -100 {}
N 1920 -10 1920 90 {}
C {lab_pin.sym} -280 180 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 1220 20 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 1400 180 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 1620 40 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} 1880 -40 0 0 {name=l5 lab=EN}
C {lab_wire.sym} 220 40 0 0 {name=l6 lab=PB}
C {lab_wire.sym} 420 -70 0 0 {name=l7 lab=A}
C {lab_wire.sym} 1440 40 0 0 {name=l8 lab=G2}
T {input diode for the 8
uA from gx_bias, also
biases the squaring
cells' level shifts
(IB)} -200 228 0 0 0.2 0.2 {}
T {1:1 copy into the PMOS
diode} 250 235 0 0 0.2 0.2 {}
T {PMOS diode, long L
against VDD steps} 20 -290 0 0 0.2 0.2 {}
T {bias current into
the follower} 460 -290 0 0 0.2 0.2 {}
T {follower at the squarers'
density, so their idle
overdrive is its own, set by
gx_bias's constant-overdrive
current (about 14 uA at tt)} 530 -60 0 0 0.2 0.2 {}
T {sink for two squarers, 130
uA at ss_hot and Y = -FS;
W/L 16 keeps 0.16 V above
Vdsat there at 1.1 FS} 530 140 0 0 0.2 0.2 {}
T {holds the bias
diode off} -390 40 0 0 0.2 0.2 {}
T {parks A
at VSS} 1280 -82 0 0 0.2 0.2 {}
T {holds the PMOS
diode off} -200 -140 0 0 0.2 0.2 {}
T {parks the squarer
sources at VDD} 1810 110 0 0 0.2 0.2 {}
T {loop compensation, about 0.6
pF: A dominant, unity gain 13
to 30 MHz over the corners,
below the source node pole} 830 -90 0 0 0.2 0.2 {}
T {level shift, holds A one
Vgs above the sink's
gate so MF stays
saturated} 1530 -130 0 0 0.2 0.2 {}
T {bias current for
the level shift} 1530 180 0 0 0.2 0.2 {}
T {parks the
sink gate} 1670 100 0 0 0.2 0.2 {}
T {follower drain
and sink
driver} 1090 140 0 0 0.2 0.2 {}
T {sink
gate} 1790 -100 0 0 0.2 0.2 {}
T {source bias gate} 20 10 0 0 0.2 0.2 {}
