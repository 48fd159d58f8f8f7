* gx_out: current subtraction into the transimpedance stage

.subckt gx_out VDD VSS EN ENB IOP ION VREF OUT IB

Xsub VDD VSS EN ENB IOP ION sum gx_isub
Xamp VDD VSS EN ENB VREF sum OUT IB gx_ota

* Rf 50 kOhm sets K with the core's beta and the attenuator gains
XRf OUT sum VSS rppd w=1e-6 l=192e-6 b=0 m=1
* Cf 0.2 pF puts the transimpedance pole near 16 MHz, 10.5 MHz or more with wcs passives
XCf OUT sum cap_cmim w=11.5e-6 l=11.5e-6 m=1

* estimated wire loads
Xcw_sum sum VSS cparasitic c=15f
Xcw_out OUT VSS cparasitic c=30f

.ends gx_out
