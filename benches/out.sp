gx_out alone: OUT against IOUT, offset, pin headroom and block currents

.include netlist/gx_out.spice

.param icm=45u
.param ibias='10u*(temper < 0 ? 0.57 : (temper > 100 ? (vdd > 3.45 ? 1.84 : 1.13) : 1))'

vdd vdd 0 {vdd}
vddo vdd vddo 0
vref vrefs 0 {vref}
rref vrefs vref 1k
ven ens 0 {vdd}
venb enbs 0 0
ren ens en 1k
renb enbs enb 1k
bib vddo ibx i={ibias}
vib ibx ib 0

* Core drains: each pin carries icm -+ IOUT/2 through the drains' estimated 300 kOhm and 60 fF.
* IOUT follows vd, in uA.
vd d 0 0
vmp iop iopx 0
vmn ion ionx 0
bp iopx 0 i='icm - 0.5e-6*v(d)'
bn ionx 0 i='icm + 0.5e-6*v(d)'
rcp iopx 0 300k
rcn ionx 0 300k
ccp iopx 0 60f
ccn ionx 0 60f
xcw_iop iop 0 cparasitic c=25f
xcw_ion ion 0 cparasitic c=25f

xdut vddo 0 en enb iop ion vref out ib gx_out
rload out vref 10k
cload out 0 2p

* a second copy held disabled, for its share of the channel's off current
vddx vdd vddx 0
venx enx 0 0
venbx enbx 0 {vdd}
ibx vddx ibxx 0
xoff vddx 0 enx enbx iopoff ionoff vref outoff ibxx gx_out
ccpoff iopoff 0 85f
ccnoff ionoff 0 85f
rloadoff outoff vref 10k

.control
set num_threads=1
save all

* idle: offset, matched pins and block current without the pins' currents
op
let vos = 1000*(v(out) - v(vref))
let pin_mismatch = 1000*abs(v(iop) - v(ion))
let idd = (i(vddo) - i(vmp) - i(vmn))*1e6
echo "vos_mv = $&vos"
echo "pin_mismatch_mv = $&pin_mismatch"
echo "idd_ua = $&idd"

* OUT against IOUT over +-1.1 FS, deviation from the best line in % of 1 V. The gain loop scales
* the core's current with the rppd corner, so full scale is the IOUT that moves OUT by 1 V.
dc vd -1 1 1
let rt = (v(out)[0] - v(out)[2])/2
let top = 1.1/rt
let bottom = -top
let step = top/22
dc vd $&bottom $&top $&step
let iout = v(d)
let xm = mean(iout)
let ym = mean(v(out))
let slope = mean((iout - xm)*(v(out) - ym))/mean((iout - xm)*(iout - xm))
let resid = v(out) - ym - slope*(iout - xm)
let lin = 100*vecmax(abs(resid))
let rt = -1000*slope
echo "rt_kohm = $&rt"
echo "lin_pct = $&lin"

* pin headroom with 100 uA in each pin
alterparam icm = 100u
reset
op
let pinlow = v(iop)
if v(ion) < pinlow
  let pinlow = v(ion)
end
echo "pin_v = $&pinlow"

* disabled copy, from a transient
tran 100n 20u
meas tran ioff avg i(vddx) from=19u to=20u
let ioff_ua = ioff*1e6
echo "idd_off_ua = $&ioff_ua"
.endc
.end
