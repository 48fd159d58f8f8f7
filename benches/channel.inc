* goomix channel fixture: supplies, inputs through 1 kOhm, the specified load
* A deck that includes this defines Vdd and the sources Vxd, Vyd (differential X and Y) and Vens (EN at the logic level).

.include netlist/goomix.spice

Vddd vddd 0 {vddd}
Vref vref 0 {vref}

Bxp xps 0 V={vcm}+v(xd)/2
Bxn xns 0 V={vcm}-v(xd)/2
Byp yps 0 V={vcm}+v(yd)/2
Byn yns 0 V={vcm}-v(yd)/2
Rxp xps xp 1k
Rxn xns xn 1k
Ryp yps yp 1k
Ryn yns yn 1k
Ren ens en 1k

Xdut vdd 0 vddd en xp xn yp yn vref out goomix

Rload out vref 10k
Cload out 0 2p
