** the base cell with its internal nets renamed and its devices in another order
**.subckt cell VDD VSS IN OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.opin OUT
XC1 OUT VSS cparasitic C=5e-15
XR2 net7 VSS VSS rppd w=0.5u l=10u m=1 b=0
XM2 OUT IN net7 VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XM1 IN IN net3 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM3 net3 OUT net7 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 net3 VSS VSS rppd w=5e-07 l=2e-05 m=1 b=0
**.ends
.end
