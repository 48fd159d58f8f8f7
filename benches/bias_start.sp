* goomix bias_start: reference current 2 us after each enable
* VDD ramps from zero with every node at zero and EN high; then EN is low for 10 us; then a wake-up is
* cut by a 100 ns disable 100 ns after its enable.
.include benches/channel.inc
Vdd vdd 0 pwl(0 0 10u {vdd})
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 pwl(0 {vddd} 20u {vddd} 20.001u 0 30u 0 30.001u {vddd} 35u {vddd} 35.001u 0
+ 35.5u 0 35.501u {vddd} 35.6u {vddd} 35.601u 0 35.7u 0 35.701u {vddd})

.control
set num_threads=1
save @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] @n.xdut.xbias.xmrc.nsg13_hv_nmos[ids]
tran 2n 38u 0 5n uic
* the smaller of the two references
let iref_gm = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids]
let iref_core = @n.xdut.xbias.xmrc.nsg13_hv_nmos[ids]
let iref = (iref_gm + iref_core - abs(iref_gm - iref_core)) / 2
let iref_ramp = -1
let iref_long = -1
let iref_mid = -1
meas tran iref_ramp find iref at = 12u
meas tran iref_long find iref at = 32.001u
meas tran iref_mid find iref at = 37.701u
let lowest = (iref_ramp + iref_long - abs(iref_ramp - iref_long)) / 2
let lowest = (lowest + iref_mid - abs(lowest - iref_mid)) / 2
let iref_ua = lowest * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
