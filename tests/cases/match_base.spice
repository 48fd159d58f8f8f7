** a small mirror with a degeneration resistor and a wire load
**.subckt cell VDD VSS IN OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.opin OUT
XM1 IN IN s1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 OUT IN s2 VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XR1 s1 VSS VSS rppd w=5e-07 l=2e-05 m=1 b=0
XR2 s2 VSS VSS rppd w=5e-07 l=1e-05 m=1 b=0
XM3 s1 OUT s2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XC1 OUT VSS cparasitic C=5f
**.ends
.end
