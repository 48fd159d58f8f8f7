* goomix burst: EN from goomix_ctrl's routed gates through short requests, a drop, a reset and full wakes
.include benches/channel.inc
.include netlist/goomix_ctrl.spice

Vdd vdd 0 {vdd}
Vxd xd 0 1
Vyd yd 0 1

* The logic's gates stop ngspice on "timestep too small" at clock edges unless vntol and abstol are
* raised and the step is held to 0.5 ns (1 ns was not enough at ss_cold). Both tolerances stay far
* below the 10 mV band and the microampere currents read here.
.option vntol=1e-4 abstol=1e-9

* The run starts from the operating point with rst_n low and the channel disabled. Clock edges rise
* at 50 ns + k 100 ns, and en_req is high (in us) for
*   0.152 to 0.252   one clock, starting 2 ns after an edge
*   0.62 to 0.82     two clocks
*   1.1 to 2.6       a wake dropped after 1.5 us
*   2.948 to 9.252   a wake with rst_n low from 4.53 to 4.82, 1.48 us after en rose, so that the full
*                    wake follows the reset
Vclk clks 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
Vrst rsts 0 pwl(0 0 0.12u 0 0.121u {vddd} 4.53u {vddd} 4.531u 0 4.82u 0 4.821u {vddd})
Vreq reqs 0 pwl(0 0
+ 0.152u 0 0.153u {vddd} 0.252u {vddd} 0.253u 0
+ 0.62u 0 0.621u {vddd} 0.82u {vddd} 0.821u 0
+ 1.1u 0 1.101u {vddd} 2.6u {vddd} 2.601u 0
+ 2.948u 0 2.949u {vddd} 9.252u {vddd} 9.253u 0)

* logic inputs through 1 kOhm; the logic drives ens, the fixture's EN node ahead of its 1 kOhm
Rclk clks clk 1k
Rrst rsts rst_n 1k
Rreq reqs en_req 1k
Xctrl clk rst_n en_req ens ready vddd 0 goomix_ctrl
Xready_load ready_b ready vddd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(ens) v(ready) @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] @n.xdut.xbias.xmrc.nsg13_hv_nmos[ids]
tran 5n 9.6u 0 0.5n
let vout = v(out) - v(vref)
let ven = v(ens)
let vready = v(ready)
let iref_gm = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids]
let iref_core = @n.xdut.xbias.xmrc.nsg13_hv_nmos[ids]
wrdata burst_wave.txt vout ven vready iref_gm iref_core
.endc
.end
