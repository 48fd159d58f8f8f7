* goomix blocks: each block's VDD current at idle, inputs at zero, from a transient
.include benches/channel_open.inc
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}
Vout out outa 0

.control
set num_threads=1
save i(vdd) i(vdd_ls) i(vdd_bias) i(vdd_agc) i(vdd_attx) i(vdd_atty) i(vdd_core) i(vdd_isub) i(vdd_ota)
tran 5n 5u 0 20n
meas tran current_ls avg i(vdd_ls) from = 4u to = 5u
let idd_ls_ua = current_ls * 1e6
echo "idd_ls_ua = $&idd_ls_ua"
meas tran current_bias avg i(vdd_bias) from = 4u to = 5u
let idd_bias_ua = current_bias * 1e6
echo "idd_bias_ua = $&idd_bias_ua"
meas tran current_agc avg i(vdd_agc) from = 4u to = 5u
let idd_agc_ua = current_agc * 1e6
echo "idd_agc_ua = $&idd_agc_ua"
meas tran current_attx avg i(vdd_attx) from = 4u to = 5u
let idd_attx_ua = current_attx * 1e6
echo "idd_attx_ua = $&idd_attx_ua"
meas tran current_atty avg i(vdd_atty) from = 4u to = 5u
let idd_atty_ua = current_atty * 1e6
echo "idd_atty_ua = $&idd_atty_ua"
meas tran current_core avg i(vdd_core) from = 4u to = 5u
let idd_core_ua = current_core * 1e6
echo "idd_core_ua = $&idd_core_ua"
meas tran current_isub avg i(vdd_isub) from = 4u to = 5u
let idd_isub_ua = current_isub * 1e6
echo "idd_isub_ua = $&idd_isub_ua"
meas tran current_ota avg i(vdd_ota) from = 4u to = 5u
let idd_ota_ua = current_ota * 1e6
echo "idd_ota_ua = $&idd_ota_ua"
meas tran current_all avg i(vdd) from = 4u to = 5u
let idd_all_ua = -current_all * 1e6
echo "idd_all_ua = $&idd_all_ua"
.endc
.end
