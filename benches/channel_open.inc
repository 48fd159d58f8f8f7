* goomix channel written out block by block, for benches that reach inside gx_out or meter each block
* The including deck connects the op-amp output (outa) to OUT. Each block's supply comes from vdd
* through its own 0 V source, so a deck can read the block's current as i(vdd_<block>).

.include netlist/goomix.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* one supply meter for each block
Vdd_ls vdd vdd_ls 0
Vdd_bias vdd vdd_bias 0
Vdd_agc vdd vdd_agc 0
Vdd_attx vdd vdd_attx 0
Vdd_atty vdd vdd_atty 0
Vdd_core vdd vdd_core 0
Vdd_isub vdd vdd_isub 0
Vdd_ota vdd vdd_ota 0

Vref vref 0 {vref}
Bxp xps 0 V={vcm}+v(xd)/2
Bxn xns 0 V={vcm}-v(xd)/2
Byp yps 0 V={vcm}+v(yd)/2
Byn yns 0 V={vcm}-v(yd)/2
Rxp xps xp 1k
Rxn xns xn 1k
Ryp yps yp 1k
Ryn yns yn 1k
Ren ens enp 1k

* front of the channel, as in goomix
Xls vddd vdd_ls 0 enp en enb gx_lvlsh
Xbias vdd_bias 0 en enb vref ibx iby ibo iba ibc1 ibc2 gx_bias
Xagc vdd_agc 0 en enb vref vtune iba gx_agc
Xattx vdd_attx 0 en enb xp xn x2 x1 vtune ibx vref gx_atten
Xatty vdd_atty 0 en enb yp yn y1 y2 vtune iby vref gx_atten
Xcore vdd_core 0 en enb x1 x2 y1 y2 iop ion ibc1 ibc2 gx_core
Xcw_vtune vtune 0 cparasitic c=40f
Xcw_x1 x1 0 cparasitic c=20f
Xcw_x2 x2 0 cparasitic c=20f
Xcw_y1 y1 0 cparasitic c=20f
Xcw_y2 y2 0 cparasitic c=20f
Xcw_iop iop 0 cparasitic c=25f
Xcw_ion ion 0 cparasitic c=25f

* gx_out's parts, as in netlist/gx_out.spice
Xsub vdd_isub 0 en enb iop ion sum gx_isub
Xamp vdd_ota 0 en enb vref sum outa ibo gx_ota
XRf out sum 0 rppd w=1e-6 l=192e-6 b=0 m=1
XCf out sum cap_cmim w=10.29e-6 l=10.29e-6 m=1
Xcw_sum sum 0 cparasitic c=15f
Xcw_out out 0 cparasitic c=30f

Rload out vref 10k
Cload out 0 2p
