gx_ota loop gain with gx_isub, the core's drains and the transimpedance network

.param ioff1=0 ioff2=0 ioff3=0 ioff4=0 ioff5=0 ioff6=0
.param icore=45u

* The loop is broken at OUT by Tian's method. Copies 1 and 2 sit at OUT = 0.65 V, 3 and 4 at
* 1.65 V, 5 and 6 at 2.65 V, odd copies taking the voltage injection and even ones the current.
* Copy 7 stays closed for the transimpedance response. Every copy has its own input resistors,
* because copies sharing one 1 kOhm on EN or INP couple and spoil the loop gain.
.subckt tzloop vdd vdds vdda ens enbs ref ib out fb ioff=0 iac=0
ren ens en 1k
renb enbs enb 1k
rinp ref inp 1k
xsub vdds 0 en enb iop ion sum gx_isub
xamp vdda 0 en enb inp sum out ib gx_ota
xrf fb sum 0 rppd w=1e-6 l=192e-6 b=0 m=1
xcf fb sum cap_cmim w=10.6e-6 l=10.6e-6 m=1
xcw_sum sum 0 cparasitic c=15f
xcw_out fb 0 cparasitic c=30f
rload fb ref 10k
cload fb 0 2p

* Core drains at their idle current. Each pin sees two squarer drains, estimated as 300 kOhm
* and 60 fF, and the channel's wire load.
vmp iop iopx 0
vmn ion ionx 0
ip iopx 0 dc {icore} ac {-iac/2}
in ionx 0 dc {icore} ac {iac/2}
rcp iopx 0 300k
rcn ionx 0 300k
ccp iopx 0 60f
ccn ionx 0 60f
xcw_iop iop 0 cparasitic c=45f
xcw_ion ion 0 cparasitic c=45f

* output level through Rf
ilevel sum 0 dc {ioff}
.ends

vdd vdd 0 {vdd}
vref ref 0 {vref}
ven ens 0 {vdd}
venb enbs 0 0
rinp ref inpk 1k
ren ens enk 1k
renb enbs enbk 1k

* The bias currents scale like the constant-gm reference over the corners (0.57 at ss and -40 C,
* 1.84 at ff and 125 C). The 1.13 at ss and 125 C is an estimate from the reference's mobility.
.param ibias='10u*(temper < 0 ? 0.57 : (temper > 100 ? (vdd > 3.45 ? 1.84 : 1.13) : 1))'
bib1 vdd ib1 i={ibias}
bib2 vdd ib2 i={ibias}
bib3 vdd ib3x i={ibias}
vib3 ib3x ib3 0
bib4 vdd ib4 i={ibias}
bib5 vdd ib5 i={ibias}
bib6 vdd ib6 i={ibias}
bib7 vdd ib7 i={ibias}
bib8 vdd ib8 i={ibias}

* block supplies of copy 3, at OUT = 1.65 V
vdds3 vdd vdds3 0
vdda3 vdd vdda3 0

x1 vdd vdd vdd ens enbs ref ib1 out1 fb1 tzloop ioff={ioff1}
x2 vdd vdd vdd ens enbs ref ib2 out2 fb2 tzloop ioff={ioff2}
x3 vdd vdds3 vdda3 ens enbs ref ib3 out3 fb3 tzloop ioff={ioff3}
x4 vdd vdd vdd ens enbs ref ib4 out4 fb4 tzloop ioff={ioff4}
x5 vdd vdd vdd ens enbs ref ib5 out5 fb5 tzloop ioff={ioff5}
x6 vdd vdd vdd ens enbs ref ib6 out6 fb6 tzloop ioff={ioff6}
x7 vdd vdd vdd ens enbs ref ib7 out7 fb7 tzloop iac=1

* loop breaks
vi1 fb1 out1 dc 0 ac 1
ii1 0 fb1 dc 0 ac 0
vi2 fb2 out2 dc 0 ac 0
ii2 0 fb2 dc 0 ac 1
vi3 fb3 out3 dc 0 ac 1
ii3 0 fb3 dc 0 ac 0
vi4 fb4 out4 dc 0 ac 0
ii4 0 fb4 dc 0 ac 1
vi5 fb5 out5 dc 0 ac 1
ii5 0 fb5 dc 0 ac 0
vi6 fb6 out6 dc 0 ac 0
ii6 0 fb6 dc 0 ac 1
vi7 fb7 out7 dc 0

* sink test with INN 0.3 V above INP and OUT held at 0.65 V
xsink vdd 0 enk enbk inpk innk outk ib8 gx_ota
vinnk innks 0 {vref + 0.3}
rinnk innks innk 1k
vsink outk 0 0.65

.control
set num_threads=1
op
let vr = v(ref)

* output levels
let x = (0.65 - vr)/50k
set x12 = "$&x"
set x34 = 0
let x = (2.65 - vr)/50k
set x56 = "$&x"
repeat 4
  alterparam ioff1 = $x12
  alterparam ioff2 = $x12
  alterparam ioff3 = $x34
  alterparam ioff4 = $x34
  alterparam ioff5 = $x56
  alterparam ioff6 = $x56
  reset
  op
  let x = $x12 + (0.65 - v(fb1))/50k
  set x12 = "$&x"
  let x = $x34 + (1.65 - v(fb3))/50k
  set x34 = "$&x"
  let x = $x56 + (2.65 - v(fb5))/50k
  set x56 = "$&x"
end
print v(fb1) v(fb3) v(fb5) v(fb7)
let vos = (v(fb7) - v(ref))*1e3
echo "offset_mv = $&vos"
let sink = -i(vsink)*1e6
echo "sink_ua = $&sink"

* supply currents at OUT = 1.65 V: gx_ota with its bias current, gx_isub without the pins' currents
let iota = (i(vdda3) + i(vib3))*1e6
let isub = (i(vdds3) - i(v.x3.vmp) - i(v.x3.vmn))*1e6
echo "ota_idd_ua = $&iota"
echo "isub_idd_ua = $&isub"

ac dec 40 1e3 1e10

* loop gain of each pair
let t1 = -1/(1 - 1/(2*(i(vi1)*v(fb2) - v(fb1)*i(vi2)) + v(fb1) + i(vi2)))
let t2 = -1/(1 - 1/(2*(i(vi3)*v(fb4) - v(fb3)*i(vi4)) + v(fb3) + i(vi4)))
let t3 = -1/(1 - 1/(2*(i(vi5)*v(fb6) - v(fb5)*i(vi6)) + v(fb5) + i(vi6)))
let f = real(frequency)
let n = length(f)
let pmw = 180
let gmw = 100
let dcw = 200
foreach loop t1 t2 t3
  let mag = db($loop)
  let ph = 180/pi*cph($loop)
  let pmx = 180
  let gmx = 100
  let ugfx = 0
  let m = 1
  while m < n
    if ugfx = 0
      if mag[m] < 0
        let w = mag[m-1]/(mag[m-1] - mag[m])
        let ugfx = f[m-1] + w*(f[m] - f[m-1])
        let pmx = 180 + ph[m-1] + w*(ph[m] - ph[m-1])
      end
    end
    if ph[m] < -180
      if ph[m-1] >= -180
        let w = (ph[m-1] + 180)/(ph[m-1] - ph[m])
        let g = -(mag[m-1] + w*(mag[m] - mag[m-1]))
        if g < gmx
          let gmx = g
        end
      end
    end
    let m = m + 1
  end
  let ugfx = ugfx/1e6
  let dcx = mag[0]
  echo "$loop: pm $&pmx deg, gm $&gmx dB, ugf $&ugfx MHz, dc $&dcx dB"
  if pmx < pmw
    let pmw = pmx
  end
  if gmx < gmw
    let gmw = gmx
  end
  if dcx < dcw
    let dcw = dcx
  end
  if $loop eq t2
    let ugfm = ugfx
  end
end
echo "pm_deg = $&pmw"
echo "gm_db = $&gmw"
echo "ugf_mhz = $&ugfm"
echo "loop_dc_db = $&dcw"

* transimpedance bandwidth
let z = mag(v(fb7))
let z0 = z[0]
let zdb = db(z/z0)
meas ac tz_hz when zdb=-3
let tzm = tz_hz/1e6
echo "tz_mhz = $&tzm"
let pk = vecmax(zdb)
echo "tz_peak_db = $&pk"
.endc
.end
