* goomix func: gain K over the 3 x 3 grid of DC inputs, and the smallest squarer overdrive
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(yd) v(out) v(vref)
+ @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vgs] @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vth]
+ @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vgs] @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vth]
+ @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vgs] @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vth]
+ @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vgs] @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vth]
dc vxd -1 1 1 vyd -1 1 1
let x = v(xd)
let y = v(yd)
let vout = v(out) - v(vref)
let vov11 = @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vth]
let vov22 = @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vth]
let vov12 = @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vth]
let vov21 = @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vth]
wrdata func_grid.txt x y vout vov11 vov22 vov12 vov21
.endc
.end
