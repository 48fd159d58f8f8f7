* Fixture: what gx_agc drives, the two main attenuators on VTUNE with their next stage.
* Needs the nets vdd, en, enb and vtune and the parameter vcm.
* the two main attenuators on VTUNE, inputs at vcm through 1 kOhm
vcm cm 0 {vcm}
rxp cm xp 1k
rxn cm xn 1k
ryp cm yp 1k
ryn cm yn 1k
xattx vdd 0 en enb xp xn x2 x1 vtune ibx gx_atten
xatty vdd 0 en enb yp yn y1 y2 vtune iby gx_atten

* next stage on every attenuator output: two squarer gates and wiring
vsq sq 0 1.0
xgx1a sq x1 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgx1b sq x1 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgx2a sq x2 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgx2b sq x2 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgy1a sq y1 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgy1b sq y1 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgy2a sq y2 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
xgy2b sq y2 sq 0 sg13_hv_nmos w=1.6u l=4u ng=1 m=1
cwx1 x1 0 50f
cwx2 x2 0 50f
cwy1 y1 0 50f
cwy2 y2 0 50f
cwvt vtune 0 40f
