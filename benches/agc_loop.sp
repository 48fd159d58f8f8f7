* gx_agc gain-tracking loop gain by Tian's method, loaded by both attenuators on VTUNE
* Run through benches/loop_cut.py, which includes the cut copy gx_agc_cut ahead of this deck.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibagc vdda iba 10u
ibx vdd ibx 10u
iby vdd iby 10u
vref vref_src 0 {vref}
rref vref_src vref 1k
xdut vdda 0 en enb vref vtune iba vtunem gx_agc_cut

* the cut: Vi between the integrator's output (vtune, driver) and the replica triode's gate
* (vtunem, load); the main attenuators stay on the driver side, as in the channel
vi vtunem vtune dc 0 ac 0
ii 0 vtunem dc 0 ac 0

.include benches/vtune_load.inc

* Newton often misses the loop's operating point and falls back to a transient one with the replica
* stalled. A starting guess for VTUNE and a 1 TOhm shunt on every node let it converge at every corner.
.nodeset v(vtune)=2.0
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtunem) i(vi)
alter vi ac = 1
alter ii ac = 0
ac dec 40 1 2g
let vo = v(vtunem)
let iv = i(vi)
set voltage_run = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 2g
let t = -1/(1 - 1/(2*({$voltage_run}.iv*v(vtunem) - {$voltage_run}.vo*i(vi)) + {$voltage_run}.vo + i(vi)))
let t_re = real(t)
let t_im = imag(t)
wrdata agc_loop_vref.txt t_re t_im
.endc
.end
