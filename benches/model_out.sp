* goomix model: gx_out's output and pin levels over the core's drain currents
.include netlist/gx_out.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vref vref 0 {vref}

* bias as in the channel, other outputs on diode loads
Xbias vdd 0 en enb vref ibx iby ibo iba ibc1 ibc2 gx_bias
XLX ibx ibx 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLY iby iby 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLA iba iba 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XL1 ibc1 ibc1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XL2 ibc2 ibc2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* the core's drains as current sinks, each pin at the common level plus or minus half the difference (uA)
Vlevel level 0 40
Vdiff diff 0 0
Bop iop 0 I = 1e-6*(v(level) + v(diff)/2)
Bon ion 0 I = 1e-6*(v(level) - v(diff)/2)

Xout vdd 0 en enb iop ion vref out ibo gx_out
Rload out vref 10k
Cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(iop) v(ion) v(diff)

* IOP - ION swept at each common level
foreach common 20 25 30 35 40 45 50 55 60 65 70
alter vlevel dc = $common
dc vdiff -30 30 1
let vout = v(out) - v(vref)
let vop = v(iop)
let von = v(ion)
wrdata model_out_c{$common}.txt vout vop von
end
.endc
.end
