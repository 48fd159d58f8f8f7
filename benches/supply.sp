* goomix supply: enabled, disabled for 25 us, enabled again, inputs at zero
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 pwl(0 {vddd} 5u {vddd} 5.001u 0 30u 0 30.001u {vddd})

.control
set num_threads=1
save i(vdd) i(vref) i(vddd) @rxp[i] @rxn[i] @ryp[i] @ryn[i]
tran 5n 40u 0 20n
meas tran idd_on avg i(vdd) from = 4u to = 5u
meas tran idd_off avg i(vdd) from = 24.5u to = 25u
meas tran idd_again avg i(vdd) from = 39u to = 40u
meas tran iref_off avg i(vref) from = 24.5u to = 25u
meas tran ixp_off avg @rxp[i] from = 24.5u to = 25u
meas tran ixn_off avg @rxn[i] from = 24.5u to = 25u
meas tran iyp_off avg @ryp[i] from = 24.5u to = 25u
meas tran iyn_off avg @ryn[i] from = 24.5u to = 25u
let idd_on_ma = -idd_on * 1e3
let idd_off_ua = -idd_off * 1e6
let idd_again_ma = -idd_again * 1e3
let vref_off_na = abs(iref_off) * 1e9
let in_off_na = (abs(ixp_off) + abs(ixn_off) + abs(iyp_off) + abs(iyn_off)) * 1e9
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_again_ma = $&idd_again_ma"
echo "vref_off_na = $&vref_off_na"
echo "in_off_na = $&in_off_na"
.endc
.end
