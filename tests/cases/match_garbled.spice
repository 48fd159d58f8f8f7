** a netlist cut short in the middle of a device line
**.subckt cell VDD VSS IN OUT
*.iopin VDD
XM1 IN
XM2 OUT IN s2 VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
**.ends
.end
