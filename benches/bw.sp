* goomix bw: -3 dB bandwidth from each input with the other at +FS
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 dc 0 ac 1
Vyd yd 0 dc 1
Vens ens 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

ac dec 40 10k 1g
let x_low = vdb(out)[0]
let x_target = x_low - 3
let x_f3 = -1e6
meas ac x_f3 when vdb(out)=$&x_target fall = 1
let x_mhz = x_f3 / 1e6
echo "x_mhz = $&x_mhz"
let x_db = vdb(out)
wrdata bw_x.txt x_db

alter vxd dc = 1
alter vxd ac = 0
alter vyd dc = 0
alter vyd ac = 1
ac dec 40 10k 1g
let y_low = vdb(out)[0]
let y_target = y_low - 3
let y_f3 = -1e6
meas ac y_f3 when vdb(out)=$&y_target fall = 1
let y_mhz = y_f3 / 1e6
echo "y_mhz = $&y_mhz"
let y_db = vdb(out)
wrdata bw_y.txt y_db
.endc
.end
