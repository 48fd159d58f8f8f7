* goomix offset: output offset with both inputs at zero
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 0
Vyd yd 0 0
Vens ens 0 {vddd}

.control
set num_threads=1
op
let vos = 1000 * (v(out) - v(vref))
echo "vos_mv = $&vos"
.endc
.end
