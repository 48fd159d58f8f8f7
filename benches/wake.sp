* goomix wake: EN rises after 1 ms disabled, X = Y = +FS
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 1
Vyd yd 0 1
Vens ens 0 pwl(0 0 1m 0 1.000001m {vddd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(ens)
tran 5n 1.006m 0.9995m 10u
let vout = v(out) - v(vref)
let ven = v(ens)
wrdata wake_wave.txt vout ven
.endc
.end
