* gx_core drawn-block bench: idle current, multiplier constant and X bandwidth, outputs held by voltage sources
.param xd=0 yd=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
* gx_bias's core outputs give 8 uA at tt
Ib1 vdd ib1 8u
Ib2 vdd ib2 8u

* attenuator outputs at 2.0 V behind their 20 kOhm loads and 50 fF, as in the channel's core bench
Vx1 x1s 0 {2.0 + xd/2} ac 0.5
Vx2 x2s 0 {2.0 - xd/2} ac 0.5 180
Vy1 y1s 0 {2.0 + yd/2}
Vy2 y2s 0 {2.0 - yd/2}
Rx1 x1s x1 20k
Rx2 x2s x2 20k
Ry1 y1s y1 20k
Ry2 y2s y2 20k
Cx1 x1 0 50f
Cx2 x2 0 50f

* the subtractor's inputs sit about 1.2 V below VDD
Viop iop 0 {vdd - 1.2}
Vion ion 0 {vdd - 1.2}

Xdut vdd 0 en enb x1 x2 y1 y2 iop ion ib1 ib2 gx_core

.control
set num_threads=1
save i(viop) i(vion)

op
let idle_ua = -(i(viop) + i(vion)) * 1e6
echo "idle_ua = $&idle_ua"

* the four full-scale quadrants, each current kept as text because every op opens a new plot
alterparam xd = 0.3
alterparam yd = 0.3
reset
op
let pp = i(viop) - i(vion)
set pp = "$&pp"
alterparam yd = -0.3
reset
op
let pn = i(viop) - i(vion)
set pn = "$&pn"
alterparam xd = -0.3
reset
op
let nn = i(viop) - i(vion)
set nn = "$&nn"
alterparam yd = 0.3
reset
op
let np = i(viop) - i(vion)
set np = "$&np"

let k_ua = ($pp - $pn - $np + $nn) / (4 * 0.3 * 0.3) * 1e6
echo "k_ua = $&k_ua"

* X path with Y at +FS, from the attenuator side of the 20 kOhm loads to the output current
alterparam xd = 0
alterparam yd = 0.3
reset
ac dec 20 100k 1g
let gain_db = db(i(viop) - i(vion))
meas ac gain_low find gain_db at=100k
let edge = gain_low - 3
meas ac x_hz when gain_db = $&edge fall=1
let x_mhz = x_hz / 1e6
echo "x_mhz = $&x_mhz"
.endc
.end
