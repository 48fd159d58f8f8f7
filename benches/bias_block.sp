gx_bias and gx_lvlsh block testbench

* supplies, VDD ramps from zero with the enable low
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 {vddd}
VSS vss 0 0

* enable at 12 us, long disable from 20 to 40 us, then a 100 ns disable at 40.1 us
* while the reference is still settling (it takes 130 to 330 ns)
VIN in_src 0 pwl(0 0 12u 0 12.001u {vddd} 20u {vddd} 20.001u 0 40u 0 40.001u {vddd}
+ 40.1u {vddd} 40.101u 0 40.2u 0 40.201u {vddd})
RIN in_src in 1k

Xls vddd vdd vss in en enb gx_lvlsh
Xbias vdd vss en enb vref ibx iby ibo iba ibc1 ibc2 gx_bias
VREF vref 0 {vref}

* enable gates of the other blocks, about 0.3 pF on each line
XCen en vss cap_cmim w=14.1u l=14.1u m=1
XCenb enb vss cap_cmim w=14.1u l=14.1u m=1

* consumers' diode-connected input devices
VIBX ibx ibx_load 0
XLX ibx_load ibx_load vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XLY iby iby vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XLC1 ibc1 ibc1 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XLC2 ibc2 ibc2 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XLO ibo ibo vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XLA iba iba vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1

.options method=gear
.save all @n.xbias.xmref.nsg13_hv_nmos[ids] @n.xbias.xmrc.nsg13_hv_nmos[ids]
.tran 1n 44u 0 2n

.control
set num_threads=1
run

* the smaller of the two references
let iref_gm = @n.xbias.xmref.nsg13_hv_nmos[ids]
let iref_core = @n.xbias.xmrc.nsg13_hv_nmos[ids]
let iref = (iref_gm + iref_core - abs(iref_gm - iref_core)) / 2
let half_in = v(vddd)[length(v(vddd)) - 1] / 2
let half_out = v(vdd)[length(v(vdd)) - 1] / 2

* Every figure starts from a sentinel, so a failed measure prints a value that fails its limit
* rather than an old one.
let iref_ramp = -1e30
let iref_long = -1e30
let iref_mid = -1e30
meas tran iref_ramp find iref at=14.001u
meas tran iref_long find iref at=42.001u
meas tran iref_mid find iref at=42.201u
let iref_low = (iref_ramp + iref_long - abs(iref_ramp - iref_long)) / 2
let iref_low = (iref_low + iref_mid - abs(iref_low - iref_mid)) / 2
let iref_ua = iref_low * 1e6

let ibx_end = -1e30
meas tran ibx_end avg i(VIBX) from=43.5u to=44u
let iout_ua = ibx_end * 1e6

let idd_off = 1e30
meas tran idd_off avg i(VDD) from=30u to=39.5u
let idd_off_na = -idd_off * 1e9

let delay_rise = 1e30
let delay_fall = 1e30
meas tran delay_rise trig v(in) val=$&half_in rise=1 targ v(en) val=$&half_out rise=1
meas tran delay_fall trig v(in) val=$&half_in fall=1 targ v(en) val=$&half_out fall=1
let lvl_delay_ns = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2 * 1e9

echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout_ua"
echo "idd_off_na = $&idd_off_na"
echo "lvl_delay_ns = $&lvl_delay_ns"
.endc
.end
