* goomix ktrack: K VREF over the DC grid with the input common mode and VREF moved
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}

.control
set num_threads=1
save v(xd) v(yd) v(out) v(vref) v(xp) v(xn)

* nominal, at the corner's vcm and VREF
dc vxd -1 1 1 vyd -1 1 1
let p = v(xd)*v(yd)
let vref0 = mean(v(vref))
let vcm0 = mean(0.5*(v(xp) + v(xn)))
let kvref0 = vref0*mean(p*(v(out) - v(vref)))/mean(p*p)
let knom = kvref0/vref0
echo "k_nom = $&knom"
set vref0 = "$&vref0"
set vcm0 = "$&vcm0"
set kvref0 = "$&kvref0"
set worst = 0

* vcm at 1.55 V
alterparam vcm = 1.55
alterparam vref = $vref0
reset
dc vxd -1 1 1 vyd -1 1 1
let p = v(xd)*v(yd)
let kvref = mean(v(vref))*mean(p*(v(out) - v(vref)))/mean(p*p)
let dev = 100*abs(kvref/$kvref0 - 1)
echo "vcm_155_pct = $&dev"
let worst = 0.5*($worst + dev + abs($worst - dev))
set worst = "$&worst"

* vcm at 1.75 V
alterparam vcm = 1.75
alterparam vref = $vref0
reset
dc vxd -1 1 1 vyd -1 1 1
let p = v(xd)*v(yd)
let kvref = mean(v(vref))*mean(p*(v(out) - v(vref)))/mean(p*p)
let dev = 100*abs(kvref/$kvref0 - 1)
echo "vcm_175_pct = $&dev"
let worst = 0.5*($worst + dev + abs($worst - dev))
set worst = "$&worst"

* vref at 1.60 V
alterparam vref = 1.60
alterparam vcm = $vcm0
reset
dc vxd -1 1 1 vyd -1 1 1
let p = v(xd)*v(yd)
let kvref = mean(v(vref))*mean(p*(v(out) - v(vref)))/mean(p*p)
let dev = 100*abs(kvref/$kvref0 - 1)
echo "vref_160_pct = $&dev"
let worst = 0.5*($worst + dev + abs($worst - dev))
set worst = "$&worst"

* vref at 1.70 V
alterparam vref = 1.70
alterparam vcm = $vcm0
reset
dc vxd -1 1 1 vyd -1 1 1
let p = v(xd)*v(yd)
let kvref = mean(v(vref))*mean(p*(v(out) - v(vref)))/mean(p*p)
let dev = 100*abs(kvref/$kvref0 - 1)
echo "vref_170_pct = $&dev"
let worst = 0.5*($worst + dev + abs($worst - dev))
set worst = "$&worst"

echo "dk_pct = $worst"
.endc
.end
