* gx_agc block bench: wake-up after a long disable, VTUNE range and the inner loops' margins
* (the gain-tracking loop's own margins come from the command bench agc_loop)

* supplies, enable and bias; the gain loop has its own supply for its current. The transient starts
* disabled from the pulses, while the ac analysis at the end takes the enabled dc values.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
venb enb 0 dc 0 pulse({vdd} 0 1u 1n 1n 1 2)
ibagc vdda iba 10u
ibx vdd ibx 10u
iby vdd iby 10u

* VREF through 1 kOhm, with the ac drive of the replica's common-mode loop
vref vref_src 0 dc {vref} ac 1
rref vref_src vref 1k

xdut vdda 0 en enb vref vtune iba gx_agc

* ac test current into the level shift's low-impedance node S1, off in the transient
iinj xdut.s1 0 dc 0 ac 0

.include benches/vtune_load.inc

* Newton often misses the loop's operating point and falls back to a transient one with the replica
* stalled. A starting guess for VTUNE and a 1 TOhm shunt on every node let it converge at every corner.
.nodeset v(vtune)=2.0
.option rshunt=1e12

.control
set num_threads=1
save v(vtune) v(en) v(vdda) i(vdda) v(xdut.s1) v(xdut.s2) v(xdut.x) v(xdut.rp) v(xdut.rn)
+ v(xattx.vg) v(xattx.cr) v(xatty.vg) v(xatty.cr)
+ @n.xdut.xmpi2.nsg13_hv_pmos[vdss] @n.xdut.xmx.nsg13_hv_nmos[vdss]
+ @n.xdut.xq12.xmm.nsg13_hv_nmos[vdss] @n.xdut.xq21.xmm.nsg13_hv_nmos[vdss]
+ @n.xattx.xmtc.nsg13_hv_pmos[vdss] @n.xatty.xmtc.nsg13_hv_pmos[vdss]
tran 1n 4u

* settled state at the end of the transient
let ind = vector(length(time))
let iset = vecmax((time lt 3.95u)*ind)
let vtfinal = v(vtune)[iset]
echo "vtune_v = $&vtfinal"
let idd = -1e6*i(vdda)[iset]
echo "idd_ua = $&idd"

* wake-up: last time VTUNE or the replica's output difference (the gain the loop sets) is
* outside 1 % of its final value, from the enable edge at 1 us
let vd = v(xdut.rp) - v(xdut.rn)
let vdfinal = vd[iset]
echo "vd_v = $&vdfinal"
let outside = (abs(v(vtune) - vtfinal) gt 0.01*abs(vtfinal)) + (abs(vd - vdfinal) gt 0.01*abs(vdfinal))
let tlast = vecmax((outside gt 0)*(time lt 3.95u)*time)
let settle = 1e6*(tlast - 1u)
echo "settle_us = $&settle"

* working range of VTUNE: below the top, the IOP mirror stays saturated; above the bottom, the
* ION squarers and the reference follower, whose drains are VTUNE, stay saturated. The gate
* buffers' current sources in both attenuators must stay saturated as well, and their margin
* counts against VTUNE's.
let vhigh = v(vdda)[iset] - abs(@n.xdut.xmpi2.nsg13_hv_pmos[vdss][iset])
let vlow1 = v(xdut.s2)[iset] + @n.xdut.xq12.xmm.nsg13_hv_nmos[vdss][iset]
let vlow2 = v(xdut.s1)[iset] + @n.xdut.xq21.xmm.nsg13_hv_nmos[vdss][iset]
let vlow3 = v(xdut.x)[iset] + @n.xdut.xmx.nsg13_hv_nmos[vdss][iset]
let vlow12 = 0.5*(vlow1 + vlow2 + abs(vlow1 - vlow2))
let vlow = 0.5*(vlow12 + vlow3 + abs(vlow12 - vlow3))
let bufx = v(xattx.cr)[iset] - v(xattx.vg)[iset] - abs(@n.xattx.xmtc.nsg13_hv_pmos[vdss][iset])
let bufy = v(xatty.cr)[iset] - v(xatty.vg)[iset] - abs(@n.xatty.xmtc.nsg13_hv_pmos[vdss][iset])
let mhigh = vhigh - vtfinal
let mlow = vtfinal - vlow
let mtune = 0.5*(mhigh + mlow - abs(mhigh - mlow))
let mbuf = 0.5*(bufx + bufy - abs(bufx - bufy))
let margin = 0.5*(mtune + mbuf - abs(mtune - mbuf))
echo "vtune_low_v = $&vlow"
echo "vtune_high_v = $&vhigh"
echo "buffer_margin_v = $&mbuf"
echo "vtune_margin_v = $&margin"

* inner loops, each from a closed-loop response in which the loop gain L appears as
* T = T0 L/(1 + L), so L = T/(T0 - T), as in the attenuator bench. The replica's common-mode
* loop holds its output sense node CMR to VREF, so T = v(cmr)/v(vref). The level shift loop returns a
* current injected at S1 through M2A, whose gate BA carries T up to the constant gm of M2A.
save all
ac dec 40 10 2g
let tcm = v(xdut.cmr)/v(vref)
let lcm = tcm/(tcm[0]*(1 + 1e-9) - tcm)
let above = mag(lcm) gt 1
let iu = vecmax(above*vector(length(lcm)))
let lph = 180/pi*cph(lcm)
let cmpm = 180 + lph[iu]
let cmfu = 1e-6*frequency[iu]
echo "cm_pm_deg = $&cmpm"
echo "cm_fu_mhz = $&cmfu"

alter @vref[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 2g
let tsh = v(xdut.ba)
let lsh = tsh/(tsh[0]*(1 + 1e-9) - tsh)
let above = mag(lsh) gt 1
let iu = vecmax(above*vector(length(lsh)))
let lph = 180/pi*cph(lsh)
let shpm = 180 + lph[iu]
let shfu = 1e-6*frequency[iu]
echo "shift_pm_deg = $&shpm"
echo "shift_fu_mhz = $&shfu"
.endc
.end
