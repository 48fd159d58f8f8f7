* goomix: four-quadrant multiplier channel

.include netlist/gx_core.spice
.include netlist/gx_out.spice

.subckt goomix VDD VSS VDDD EN XP XN YP YN VREF OUT

* enable and bias
Xls VDDD VDD VSS EN en_hv enb_hv gx_lvlsh
Xbias VDD VSS en_hv enb_hv VREF ibx iby ibo iba ibc1 ibc2 gx_bias
Xagc VDD VSS en_hv enb_hv VREF vtune iba gx_agc

* attenuators; OUTN rises with the input, so X1 = OUTN of X and Y2 = OUTN of Y give K > 0
Xattx VDD VSS en_hv enb_hv XP XN x2 x1 vtune ibx VREF gx_atten
Xatty VDD VSS en_hv enb_hv YP YN y1 y2 vtune iby VREF gx_atten

Xcore VDD VSS en_hv enb_hv x1 x2 y1 y2 iop ion ibc1 ibc2 gx_core
Xout VDD VSS en_hv enb_hv iop ion VREF OUT ibo gx_out

* estimated wire loads
Xcw_vtune vtune VSS cparasitic c=40f
Xcw_x1 x1 VSS cparasitic c=20f
Xcw_x2 x2 VSS cparasitic c=20f
Xcw_y1 y1 VSS cparasitic c=20f
Xcw_y2 y2 VSS cparasitic c=20f
Xcw_iop iop VSS cparasitic c=25f
Xcw_ion ion VSS cparasitic c=25f

.ends goomix
