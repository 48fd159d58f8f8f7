* gx_isub pin follower loop gain by Tian's method, at 30, 45 and 60 uA in each pin
* Run through benches/loop_cut.py, which includes the cut copy gx_isub_cut ahead of this deck.
.param ipin=45u
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
Xdut vdd 0 en enb iop ion sum dp dpm gx_isub_cut

* the cut: Vi between the IOP follower's output (dp, driver) and M1's gate (dpm, load)
Vi dpm dp dc 0 ac 0
Ii 0 dpm dc 0 ac 0

* core drains, two devices sized as gx_sqcell's main squarer on each pin, gates servoed to ipin
* by a bench fixture whose 1 uF holds them in AC
Vsq sq 0 0.63
Vmp iop iopx 0
Vmn ion ionx 0
Xsp1 iopx gp sq 0 sg13_hv_nmos w=5.6u l=6u ng=2 mm_ok=0
Xsp2 iopx gp sq 0 sg13_hv_nmos w=5.6u l=6u ng=2 mm_ok=0
Xsn1 ionx gn sq 0 sg13_hv_nmos w=5.6u l=6u ng=2 mm_ok=0
Xsn2 ionx gn sq 0 sg13_hv_nmos w=5.6u l=6u ng=2 mm_ok=0
Bgp gps 0 v='1.4 + 1e8*(ipin - i(vmp))'
Bgn gns 0 v='1.4 + 1e8*(ipin - i(vmn))'
Rgp gps gp 1g
Rgn gns gn 1g
Cgp gp 0 1u
Cgn gn 0 1u
Xcw_iop iop 0 cparasitic c=45f
Xcw_ion ion 0 cparasitic c=45f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dpm) i(vi)

foreach level 30u 45u 60u
  alterparam ipin = $level
  reset
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 1k 5g
  let vo = v(dpm)
  let iv = i(vi)
  set voltage_run = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 1k 5g
  let t = -1/(1 - 1/(2*({$voltage_run}.iv*v(dpm) - {$voltage_run}.vo*i(vi)) + {$voltage_run}.vo + i(vi)))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata pin_loop_{$level}.txt t_re t_im
end
.endc
.end
