* gx_ybuf loop gain by Tian's method, at Y = -FS, 0 and +FS, loaded by two squarers and gx_isub
* Run through benches/loop_cut.py, which includes the cut copy gx_ybuf_cut ahead of this deck.
.param ylevel=2.0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
.include benches/core_bias.inc

Vy ys 0 {ylevel}
Ry ys y 1k
Xdut vdd 0 en enb y s ib g2 g2m gx_ybuf_cut

* the cut: Vi between the level shifter's output (g2, driver) and the sink's gate (g2m, load)
Vi g2m g2 dc 0 ac 0
Ii 0 g2m dc 0 ac 0

* next stage: two squarers, gates as at the attenuator outputs, drains into the subtractor
Vx1 x1s 0 2.0
Vx2 x2s 0 2.0
Rx1 x1s x1 30k
Rx2 x2s x2 30k
Xsq1 vdd 0 en enb x1 s iop ib gx_sqcell
Xsq2 vdd 0 en enb x2 s ion ib gx_sqcell
Xsub vdd 0 en enb iop ion sum gx_isub

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g2m) i(vi)

* Y at -FS, 0 and +FS: 0.125 V either side of the 2.0 V common mode
foreach level 1.875 2.0 2.125
  alterparam ylevel = $level
  reset
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 1k 5g
  let vo = v(g2m)
  let iv = i(vi)
  set voltage_run = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 1k 5g
  let t = -1/(1 - 1/(2*({$voltage_run}.iv*v(g2m) - {$voltage_run}.vo*i(vi)) + {$voltage_run}.vo + i(vi)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata ybuf_loop_{$level}.txt t_re t_im
end
.endc
.end
