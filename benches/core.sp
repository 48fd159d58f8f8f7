* goomix core: gx_core alone, driven through the attenuators' output resistance and loaded by gx_isub
.include netlist/gx_core.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Venb enb 0 0

* bias from gx_bias, as in the channel
Xbias vdd 0 en enb vref ibx iby ibo iba ibc1 ibc2 gx_bias
XLX ibx ibx 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLY iby iby 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLO ibo ibo 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLA iba iba 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* differential drive about the attenuators' 2.0 V output level, through their 20 kOhm
Vx vx 0 0
Vy vy 0 0
Bx1 x1s 0 V=2.0+v(vx)/2
Bx2 x2s 0 V=2.0-v(vx)/2
By1 y1s 0 V=2.0+v(vy)/2
By2 y2s 0 V=2.0-v(vy)/2
Rx1 x1s x1 20k
Rx2 x2s x2 20k
Ry1 y1s y1 20k
Ry2 y2s y2 20k
Cx1 x1 0 50f
Cx2 x2 0 50f

Xcore vdd 0 en enb x1 x2 y1 y2 iopc ionc ibc1 ibc2 gx_core
Vmp iop iopc 0
Vmn ion ionc 0

* next stage: gx_isub into a summing node held at VREF
Xsub vdd 0 en enb iop ion sum gx_isub
Vsum sum 0 {vref}

.csparam fs = {fs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vx) v(vy) i(vmp) i(vmn)
+ @n.xcore.xsq11.xmm.nsg13_hv_nmos[vgs] @n.xcore.xsq11.xmm.nsg13_hv_nmos[vth]
+ @n.xcore.xsq22.xmm.nsg13_hv_nmos[vgs] @n.xcore.xsq22.xmm.nsg13_hv_nmos[vth]
+ @n.xcore.xsq12.xmm.nsg13_hv_nmos[vgs] @n.xcore.xsq12.xmm.nsg13_hv_nmos[vth]
+ @n.xcore.xsq21.xmm.nsg13_hv_nmos[vgs] @n.xcore.xsq21.xmm.nsg13_hv_nmos[vth]
let low = -fs
let step = fs / 20
let span = 2 * fs

* small-signal product gain
dc vx -0.05 0.05 0.1 vy -0.05 0.05 0.1
let x = v(vx)
let y = v(vy)
let d = i(vmp) - i(vmn)
wrdata core_gain.txt x y d

* X swept with Y at +-FS, then Y with X at +-FS
alter vy dc = $&fs
dc vx $&low $&fs $&step
let d = i(vmp) - i(vmn)
wrdata core_x_ypos.txt d
alter vy dc = $&low
dc vx $&low $&fs $&step
let d = i(vmp) - i(vmn)
wrdata core_x_yneg.txt d
alter vy dc = 0
alter vx dc = $&fs
dc vy $&low $&fs $&step
let d = i(vmp) - i(vmn)
wrdata core_y_xpos.txt d
alter vx dc = $&low
dc vy $&low $&fs $&step
let d = i(vmp) - i(vmn)
wrdata core_y_xneg.txt d

* smallest squarer overdrive at the full-scale corners
dc vx $&low $&fs $&span vy $&low $&fs $&span
let vov11 = @n.xcore.xsq11.xmm.nsg13_hv_nmos[vgs] - @n.xcore.xsq11.xmm.nsg13_hv_nmos[vth]
let vov22 = @n.xcore.xsq22.xmm.nsg13_hv_nmos[vgs] - @n.xcore.xsq22.xmm.nsg13_hv_nmos[vth]
let vov12 = @n.xcore.xsq12.xmm.nsg13_hv_nmos[vgs] - @n.xcore.xsq12.xmm.nsg13_hv_nmos[vth]
let vov21 = @n.xcore.xsq21.xmm.nsg13_hv_nmos[vgs] - @n.xcore.xsq21.xmm.nsg13_hv_nmos[vth]
wrdata core_vov.txt vov11 vov22 vov12 vov21
.endc
.end
