* goomix loop: transimpedance loop gain, opened at the op-amp output by Tian's method
* The channel is written out here with gx_out's parts as separate instances, so the loop can be cut
* between the op-amp output (outa) and the node that drives Rf, Cf and the load (out).
.include netlist/goomix.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref 0 {vref}
Vxd xd 0 1
Vyd yd 0 0
Vens ens 0 {vddd}
Bxp xps 0 V={vcm}+v(xd)/2
Bxn xns 0 V={vcm}-v(xd)/2
Byp yps 0 V={vcm}+v(yd)/2
Byn yns 0 V={vcm}-v(yd)/2
Rxp xps xp 1k
Rxn xns xn 1k
Ryp yps yp 1k
Ryn yns yn 1k
Ren ens enp 1k

* front of the channel
Xls vddd vdd 0 enp en enb gx_lvlsh
Xbias vdd 0 en enb ibx iby ibc1 ibc2 ibo iba gx_bias
Xagc vdd 0 en enb vref vtune iba gx_agc
Xattx vdd 0 en enb xp xn x2 x1 vtune ibx gx_atten
Xatty vdd 0 en enb yp yn y1 y2 vtune iby gx_atten
Xcore vdd 0 en enb x1 x2 y1 y2 iop ion ibc1 ibc2 gx_core

* gx_out, opened
Xsub vdd 0 en enb iop ion sum gx_isub
Xamp vdd 0 en enb vref sum outa ibo gx_ota
XRf out sum 0 rppd w=1e-6 l=192e-6 b=0 m=1
XCf out sum cap_cmim w=11.5e-6 l=11.5e-6 m=1
Xcw_sum sum 0 cparasitic c=15f
Xcw_out out 0 cparasitic c=30f
Vi out outa dc 0 ac 0
Ii 0 out dc 0 ac 0

Rload out vref 10k
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vi)

* Y at -FS, 0 and +FS puts OUT near 0.65, 1.65 and 2.65 V
foreach level -1 0 1
  alter vyd dc = $level
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 1k 2g
  let vo = v(out)
  let iv = i(vi)
  set voltage_run = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 1k 2g
  let t = -1/(1 - 1/(2*({$voltage_run}.iv*v(out) - {$voltage_run}.vo*i(vi)) + {$voltage_run}.vo + i(vi)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_{$level}.txt t_re t_im
end
.endc
.end
