* gx_sqcell block bench: current into G over the gate range, with the cell in its place in the core
.param ylevel=2.0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
Ib vdd ib 8u

* source buffer driven as by an attenuator output
Vy ys 0 {ylevel}
Ry ys y 30k
Xbuf vdd 0 en enb y s ib gx_ybuf

* the cell under test on the IOP side, its neighbour on the ION side
Vg g 0 2.0
Vx xs 0 2.0
Rx xs x 30k
Xdut vdd 0 en enb g s iop ib gx_sqcell
Xnext vdd 0 en enb x s ion ib gx_sqcell
Xsub vdd 0 en enb iop ion sum gx_isub

.control
set num_threads=1
save i(vg)
dc vg 1.8 2.2 0.005
let ig = abs(i(vg))
let ig_na = vecmax(ig) * 1e9
echo "ig_na = $&ig_na"
.endc
.end
