* gx_sqcell block bench: current into G over the gate range, and whether R follows the gate level alone
.param ylevel=2.0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
.include benches/core_bias.inc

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
set wr_singlescale
set wr_vecnames
save i(vg) v(g) v(s) v(xdut.mg) @n.xdut.xmr.nsg13_hv_nmos[ids]
dc vg 1.8 2.2 0.005
let ig = abs(i(vg))
let ig_na = vecmax(ig) * 1e9
echo "ig_na = $&ig_na"

* R against the cell's gate-source voltage, moved once by G and once by S
dc vg 1.85 2.15 0.015
let vgs = v(g) - v(s)
let r = (v(xdut.mg) - v(g)) / @n.xdut.xmr.nsg13_hv_nmos[ids]
wrdata sqcell_r_gate.txt vgs r
alter vg dc = 2.0
dc vy 2.15 1.85 -0.015
let vgs = v(g) - v(s)
let r = (v(xdut.mg) - v(g)) / @n.xdut.xmr.nsg13_hv_nmos[ids]
wrdata sqcell_r_source.txt vgs r
.endc
.end
