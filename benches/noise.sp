* goomix noise: input-referred noise on X at 10 kHz with Y at +FS, an estimate from .noise
.include benches/channel.inc
Vdd vdd 0 {vdd}
Vxd xd 0 dc 0 ac 1
Vyd yd 0 dc 1
Vens ens 0 {vddd}

.control
set num_threads=1
noise v(out) vxd lin 1 10k 10k 1
setplot noise1
print all > noise_parts.txt
let x_nv = inoise_spectrum * 1e9
echo "x_nv = $&x_nv"
.endc
.end
