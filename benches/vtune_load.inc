* Fixture: what gx_agc drives, the two main attenuators on VTUNE with their next stage.
* Needs the nets vdd, en, enb and vtune and the parameter vcm.
* the two main attenuators on VTUNE, inputs at vcm through 1 kOhm
vcm cm 0 {vcm}
rxp cm xp 1k
rxn cm xn 1k
ryp cm yp 1k
ryn cm yn 1k
xattx vdd 0 en enb xp xn x2 x1 vtune ibx vref gx_atten
xatty vdd 0 en enb yp yn y1 y2 vtune iby vref gx_atten

* next stage: the core with its source buffers, its drains into gx_isub at VREF
.include netlist/gx_core.spice
ibc1 vdd ibc1 10u
ibc2 vdd ibc2 10u
xcore vdd 0 en enb x1 x2 y1 y2 iop ion ibc1 ibc2 gx_core
xsub vdd 0 en enb iop ion sum gx_isub
vsum sum 0 {vref}
cwx1 x1 0 20f
cwx2 x2 0 20f
cwy1 y1 0 20f
cwy2 y2 0 20f
cwvt vtune 0 40f
