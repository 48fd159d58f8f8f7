* goomix thd: 100 kHz full-scale sine on X, Y at +FS
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 sin(0 1 100k)
Vyd yd 0 1
Vens ens 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref)
tran 10n 60u 0 10n
let vout = v(out) - v(vref)
wrdata thd_wave.txt vout
.endc
.end
