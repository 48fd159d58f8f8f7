* goomix lin: X swept with Y at +-FS, and Y swept with X at +-FS
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref)

alter vyd dc = 1
dc vxd -1 1 0.05
let vout = v(out) - v(vref)
wrdata lin_x_ypos.txt vout

alter vyd dc = -1
dc vxd -1 1 0.05
let vout = v(out) - v(vref)
wrdata lin_x_yneg.txt vout

alter vxd dc = 1
dc vyd -1 1 0.05
let vout = v(out) - v(vref)
wrdata lin_y_xpos.txt vout

alter vxd dc = -1
dc vyd -1 1 0.05
let vout = v(out) - v(vref)
wrdata lin_y_xneg.txt vout
.endc
.end
