* goomix model: gx_atten's transfer at the gain loop's VTUNE, fed by gx_bias and loaded by the core
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vref vref 0 {vref}

* bias and gain loop as in the channel
Xbias vdd 0 en enb vref ibx iby ibo iba ibc1 ibc2 gx_bias
Xagc vdd 0 en enb vref vtune iba gx_agc
XLO ibo ibo 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* X attenuator swept about vcm through 1 kOhm, Y attenuator at zero input
Vcm cm 0 {vcm}
Vxd xd 0 0
Bxp xps 0 V={vcm}+v(xd)/2
Bxn xns 0 V={vcm}-v(xd)/2
Rxp xps xp 1k
Rxn xns xn 1k
Ryp cm yp 1k
Ryn cm yn 1k
Xattx vdd 0 en enb xp xn x2 x1 vtune ibx vref gx_atten
Xatty vdd 0 en enb yp yn y1 y2 vtune iby vref gx_atten

* next stage: the core, its drains into gx_isub at VREF
Xcore vdd 0 en enb x1 x2 y1 y2 iop ion ibc1 ibc2 gx_core
Xsub vdd 0 en enb iop ion sum gx_isub
Vsum sum 0 {vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(xp) v(xn) v(x1) v(x2) v(vtune)
dc vxd -1.1 1.1 0.01
let outp = v(x2)
let outn = v(x1)
let vtune = v(vtune)
wrdata model_atten.txt outp outn vtune
.endc
.end
