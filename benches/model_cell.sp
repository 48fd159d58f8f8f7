* goomix model: gx_sqcell over the core's gate and source range with R as drawn, shorted and scaled, and gx_ybuf
.param vpin=2.2
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vsum sum 0 {vref}
.include benches/core_bias.inc

* the cell as drawn and a copy with R shorted, drains held near the pins' idle level
Vg g 0 2.0
Vs s 0 0.65
Vd d 0 {vpin}
Vd0 d0 0 {vpin}
Xcell vdd 0 en enb g s d ib gx_sqcell
Xk0 vdd 0 en enb g s d0 ib gx_sqcell_k0

* copies whose triode is 0.7, 0.85, 1.2 and 1.5 times as wide, the core bench's k sweep, for their lift
Xw70 vdd 0 en enb g s dw ib gx_sqcell_w70
Xw85 vdd 0 en enb g s dw ib gx_sqcell_w85
Xw120 vdd 0 en enb g s dw ib gx_sqcell_w120
Xw150 vdd 0 en enb g s dw ib gx_sqcell_w150
Vdw dw 0 {vpin}

* source buffer driven as by an attenuator output, loaded by two squarers at the X idle level
Vy y 0 2.0
Xbuf vdd 0 en enb y sb ib gx_ybuf
Itest 0 sb 0
Vx x 0 2.0
Vm1 iop d1 0
Vm2 ion d2 0
Xsq1 vdd 0 en enb x sb d1 ib gx_sqcell
Xsq2 vdd 0 en enb x sb d2 ib gx_sqcell
Xsub vdd 0 en enb iop ion sum gx_isub

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(s) v(d) i(vd) i(vd0) v(xcell.mg) v(xw70.mg) v(xw85.mg) v(xw120.mg) v(xw150.mg) v(y) v(sb) i(vm1) i(vm2)

* gate swept at each source level
foreach level 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000
alter vs dc = $level
dc vg 1.5 2.7 0.01
let vgs = v(g) - v(s)
let vsb = v(s)
let id = -i(vd)
let id_k0 = -i(vd0)
let lift = v(xcell.mg) - v(g)
let lift_w70 = v(xw70.mg) - v(g)
let lift_w85 = v(xw85.mg) - v(g)
let lift_w120 = v(xw120.mg) - v(g)
let lift_w150 = v(xw150.mg) - v(g)
wrdata model_cell_s{$level}.txt vgs vsb id id_k0 lift lift_w70 lift_w85 lift_w120 lift_w150
end

* drain swept at the idle source level and three gate levels
alter vs dc = 0.65
foreach level 1.9 2.1 2.3
alter vg dc = $level
dc vd 1.8 2.8 0.02
let vgs = v(g) - v(s)
let id = -i(vd)
wrdata model_cell_d{$level}.txt vgs id
end

* source buffer with its load, then with 10 uA more into its output
dc vy 1.7 2.3 0.01
let s = v(sb)
let load = i(vm1) + i(vm2)
wrdata model_buffer_0.txt s load
alter itest dc = 10u
dc vy 1.7 2.3 0.01
let s = v(sb)
let load = i(vm1) + i(vm2) + 10u
wrdata model_buffer_10.txt s load
.endc
.end
