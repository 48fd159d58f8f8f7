* gx_ybuf block bench: output resistance at Y = -FS, 0 and +FS, loaded by two squarers and gx_isub
* (its loop margins come from the command bench ybuf_loop)
.param ylevel=2.0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
.include benches/core_bias.inc

Vy ys 0 {ylevel}
Ry ys y 1k
Xdut vdd 0 en enb y s ib gx_ybuf
Itest 0 s dc 0 ac 1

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
alterparam ylevel = 1.875
reset
ac lin 1 100k 100k
let rout_neg = abs(v(s))

alterparam ylevel = 2.0
reset
ac lin 1 100k 100k
let rout_mid = abs(v(s))

alterparam ylevel = 2.125
reset
ac lin 1 100k 100k
let rout_pos = abs(v(s))

echo "rn = $&ac1.rout_neg rm = $&ac2.rout_mid rp = $&ac3.rout_pos"
let rout_worst = max(max(ac1.rout_neg, ac2.rout_mid), ac3.rout_pos)
echo "rout_ohm = $&rout_worst"
.endc
.end
