* gx_atten block bench: transfer, linearity, tail headroom and common-mode loop

* supplies, enable and bias
vdd vdd 0 {vdd}
vddut vddut 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibatt vddut ib 10u
ibagc vdd iba 10u

* VTUNE as the gain loop sets it at this corner
vref vref_src 0 {vref}
rref vref_src vref 1k
xagc vdd 0 en enb vref vtune iba gx_agc

* differential input about vcm through 1 kOhm
vcm cm 0 dc {vcm} ac 0
vdiff vd 0 dc 0 ac 0
ep inp_src cm vd 0 0.5
en inn_src cm vd 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

* the attenuator's common-mode reference, on its own source for the loop's ac run
vrefd vrefd 0 dc {vref} ac 0
xdut vddut 0 en enb inp inn outp outn vtune ib vrefd gx_atten

* next stage: the core, as the X attenuator sees it, with Y at its idle level and the drains into gx_isub
.include netlist/gx_core.spice
vyidle yidle 0 2.0
ryidle1 yidle y1 32k
ryidle2 yidle y2 32k
ibc1 vdd ibc1 10u
ibc2 vdd ibc2 10u
xcore vdd 0 en enb outn outp y1 y2 iop ion ibc1 ibc2 gx_core
xsub vdd 0 en enb iop ion sum gx_isub
vsum sum 0 {vref}
cwp outp 0 20f
cwn outn 0 20f

.control
set num_threads=1

* operating point at zero input
op
let cm0 = (v(outp)+v(outn))/2
echo "cm_v = $&cm0"
echo "vtune_v = $&v(vtune)"
let idd = -1e6*i(vddut)
echo "idd_ua = $&idd"

* transfer over +-1.1 V, straight line by least squares
save v(inp) v(inn) v(outp) v(outn) v(xdut.sp) v(xdut.sn) @n.xdut.xmtp.nsg13_hv_nmos[vdss] @n.xdut.xmtn.nsg13_hv_nmos[vdss]
dc vdiff -1.1 1.1 0.01
let xin = v(inp)-v(inn)
let yout = v(outn)-v(outp)
let xm = mean(xin)
let ym = mean(yout)
let slope = mean((xin-xm)*(yout-ym))/mean((xin-xm)*(xin-xm))
let resid = yout - ym - slope*(xin-xm)
let lin = 100*vecmax(abs(resid))/slope
let headp = v(xdut.sp) - @n.xdut.xmtp.nsg13_hv_nmos[vdss]
let headn = v(xdut.sn) - @n.xdut.xmtn.nsg13_hv_nmos[vdss]
let headmin = vecmin(headp)
let headmin2 = vecmin(headn)
let tailmv = 500*(headmin + headmin2 - abs(headmin - headmin2))
echo "gain = $&slope"

* output common-mode shift from zero to either full-scale input
let cmout = 0.5*(v(outp) + v(outn))
let shiftlow = abs(cmout[10] - cmout[110])
let shifthigh = abs(cmout[210] - cmout[110])
let cmshift = 500*(shiftlow + shifthigh + abs(shiftlow - shifthigh))
echo "cm_shift_mv = $&cmshift"
echo "lin_pct = $&lin"
echo "tail_mv = $&tailmv"

* common-mode loop from its closed-loop response T = v(out cm)/v(vrefd), the amplifier's reference
* input: T = (1/beta) L/(1 + L) with 1/beta = T at low frequency, so L = T/(T0 - T)
save all
alter @vrefd[acmag] = 1
ac dec 40 10 2g
let tcm = 0.5*(v(outp)+v(outn))/v(vrefd)
let lcm = tcm/(tcm[0]*(1 + 1e-9) - tcm)
let above = mag(lcm) gt 1
let iu = vecmax(above*vector(length(lcm)))
let lph = 180/pi*cph(lcm)
let pm = 180 + lph[iu]
let fu = 1e-6*frequency[iu]
echo "cm_pm_deg = $&pm"
echo "cm_fu_mhz = $&fu"

* differential bandwidth with the core as load
alter @vrefd[acmag] = 0
alter @vdiff[acmag] = 1
ac dec 40 10 2g
let hd = mag(v(outn)-v(outp))
let hlow = hd[0]
let ibw = vecmax((hd gt 0.7071*hlow)*vector(length(hd)))
let fbw = 1e-6*frequency[ibw]
echo "bw_mhz = $&fbw"
.endc
.end
