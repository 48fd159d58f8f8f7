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
+ @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vds] @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vds] @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vds] @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vds] @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vds] @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vds] @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vdss]
dc vxd -1 1 1 vyd -1 1 1
let x = v(xd)
let y = v(yd)
let vout = v(out) - v(vref)
let vov11 = @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vth]
let vov22 = @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vth]
let vov12 = @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vth]
let vov21 = @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vgs] - @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vth]
wrdata func_grid.txt x y vout vov11 vov22 vov12 vov21

* saturation margins of the squarers and the source buffers' sinks at full scale and 1.1 FS
dc vxd -1 1 2 vyd -1 1 2
let m11 = @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vdss]
let m22 = @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vdss]
let m12 = @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vdss]
let m21 = @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vdss]
let ms1 = @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vds] - @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vdss]
let ms2 = @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vds] - @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vdss]
wrdata func_margin_fs.txt m11 m22 m12 m21 ms1 ms2
dc vxd -1.1 1.1 2.2 vyd -1.1 1.1 2.2
let m11 = @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq11.xmm.nsg13_hv_nmos[vdss]
let m22 = @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq22.xmm.nsg13_hv_nmos[vdss]
let m12 = @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq12.xmm.nsg13_hv_nmos[vdss]
let m21 = @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vds] - @n.xdut.xcore.xsq21.xmm.nsg13_hv_nmos[vdss]
let ms1 = @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vds] - @n.xdut.xcore.xbuf1.xms.nsg13_hv_nmos[vdss]
let ms2 = @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vds] - @n.xdut.xcore.xbuf2.xms.nsg13_hv_nmos[vdss]
wrdata func_margin_over.txt m11 m22 m12 m21 ms1 ms2
.endc
.end
