* goomix loop: transimpedance loop gain, opened at the op-amp output by Tian's method
* The loop is cut between the op-amp output (outa) and the node that drives Rf, Cf and the load (out).
.include benches/channel_open.inc
Vxd xd 0 1
Vyd yd 0 0
Vens ens 0 {vddd}

* the cut
Vi out outa dc 0 ac 0
Ii 0 out dc 0 ac 0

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
