* goomix func: gain K over the 3 x 3 grid of DC inputs, and the smallest squarer overdrive
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}

* copies of the squarers (MM) and source-buffer sinks (MS) for Vth and Vdsat
* The extracted core's devices are renumbered, so their operating points cannot be read. Each copy has
* its original's model and size and is held at its original's drain, gate and source voltages (body at
* VSS) by sensing sources that load nothing. The node names are the extracted core's (xsq11_mg, not
* xsq11.mg), and the sizes must follow gx_sqcell and gx_ybuf. Under mismatch a copy draws its own Vth.
Ed11 d11 0 xdut.iop 0 1
Eg11 g11 0 xdut.xcore.xsq11_mg 0 1
Es11 s11 0 xdut.xcore.s1 0 1
Xq11 d11 g11 s11 0 sg13_hv_nmos w=5.6u l=6u ng=2 m=1
Ed22 d22 0 xdut.iop 0 1
Eg22 g22 0 xdut.xcore.xsq22_mg 0 1
Es22 s22 0 xdut.xcore.s2 0 1
Xq22 d22 g22 s22 0 sg13_hv_nmos w=5.6u l=6u ng=2 m=1
Ed12 d12 0 xdut.ion 0 1
Eg12 g12 0 xdut.xcore.xsq12_mg 0 1
Es12 s12 0 xdut.xcore.s2 0 1
Xq12 d12 g12 s12 0 sg13_hv_nmos w=5.6u l=6u ng=2 m=1
Ed21 d21 0 xdut.ion 0 1
Eg21 g21 0 xdut.xcore.xsq21_mg 0 1
Es21 s21 0 xdut.xcore.s1 0 1
Xq21 d21 g21 s21 0 sg13_hv_nmos w=5.6u l=6u ng=2 m=1
Eds1 ds1 0 xdut.xcore.s1 0 1
Egs1 gs1 0 xdut.xcore.xbuf1_g2 0 1
Xs1 ds1 gs1 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=1
Eds2 ds2 0 xdut.xcore.s2 0 1
Egs2 gs2 0 xdut.xcore.xbuf2_g2 0 1
Xs2 ds2 gs2 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xd) v(yd) v(out) v(vref)
+ @n.xq11.nsg13_hv_nmos[vgs] @n.xq11.nsg13_hv_nmos[vth]
+ @n.xq22.nsg13_hv_nmos[vgs] @n.xq22.nsg13_hv_nmos[vth]
+ @n.xq12.nsg13_hv_nmos[vgs] @n.xq12.nsg13_hv_nmos[vth]
+ @n.xq21.nsg13_hv_nmos[vgs] @n.xq21.nsg13_hv_nmos[vth]
+ @n.xq11.nsg13_hv_nmos[vds] @n.xq11.nsg13_hv_nmos[vdss]
+ @n.xq22.nsg13_hv_nmos[vds] @n.xq22.nsg13_hv_nmos[vdss]
+ @n.xq12.nsg13_hv_nmos[vds] @n.xq12.nsg13_hv_nmos[vdss]
+ @n.xq21.nsg13_hv_nmos[vds] @n.xq21.nsg13_hv_nmos[vdss]
+ @n.xs1.nsg13_hv_nmos[vds] @n.xs1.nsg13_hv_nmos[vdss]
+ @n.xs2.nsg13_hv_nmos[vds] @n.xs2.nsg13_hv_nmos[vdss]
dc vxd -1 1 1 vyd -1 1 1
let x = v(xd)
let y = v(yd)
let vout = v(out) - v(vref)
let vov11 = @n.xq11.nsg13_hv_nmos[vgs] - @n.xq11.nsg13_hv_nmos[vth]
let vov22 = @n.xq22.nsg13_hv_nmos[vgs] - @n.xq22.nsg13_hv_nmos[vth]
let vov12 = @n.xq12.nsg13_hv_nmos[vgs] - @n.xq12.nsg13_hv_nmos[vth]
let vov21 = @n.xq21.nsg13_hv_nmos[vgs] - @n.xq21.nsg13_hv_nmos[vth]
wrdata func_grid.txt x y vout vov11 vov22 vov12 vov21

* saturation margins of the squarers and the source buffers' sinks at full scale and 1.1 FS
dc vxd -1 1 2 vyd -1 1 2
let m11 = @n.xq11.nsg13_hv_nmos[vds] - @n.xq11.nsg13_hv_nmos[vdss]
let m22 = @n.xq22.nsg13_hv_nmos[vds] - @n.xq22.nsg13_hv_nmos[vdss]
let m12 = @n.xq12.nsg13_hv_nmos[vds] - @n.xq12.nsg13_hv_nmos[vdss]
let m21 = @n.xq21.nsg13_hv_nmos[vds] - @n.xq21.nsg13_hv_nmos[vdss]
let ms1 = @n.xs1.nsg13_hv_nmos[vds] - @n.xs1.nsg13_hv_nmos[vdss]
let ms2 = @n.xs2.nsg13_hv_nmos[vds] - @n.xs2.nsg13_hv_nmos[vdss]
wrdata func_margin_fs.txt m11 m22 m12 m21 ms1 ms2
dc vxd -1.1 1.1 2.2 vyd -1.1 1.1 2.2
let m11 = @n.xq11.nsg13_hv_nmos[vds] - @n.xq11.nsg13_hv_nmos[vdss]
let m22 = @n.xq22.nsg13_hv_nmos[vds] - @n.xq22.nsg13_hv_nmos[vdss]
let m12 = @n.xq12.nsg13_hv_nmos[vds] - @n.xq12.nsg13_hv_nmos[vdss]
let m21 = @n.xq21.nsg13_hv_nmos[vds] - @n.xq21.nsg13_hv_nmos[vdss]
let ms1 = @n.xs1.nsg13_hv_nmos[vds] - @n.xs1.nsg13_hv_nmos[vdss]
let ms2 = @n.xs2.nsg13_hv_nmos[vds] - @n.xs2.nsg13_hv_nmos[vdss]
wrdata func_margin_over.txt m11 m22 m12 m21 ms1 ms2
.endc
.end
