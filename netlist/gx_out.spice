* gx_out: current subtraction into the transimpedance stage

.subckt gx_out VDD VSS EN ENB IOP ION VREF OUT IB

Xsub VDD VSS EN ENB IOP ION sum gx_isub
Xamp VDD VSS EN ENB VREF sum OUT IB gx_ota

* Rf 50 kOhm sets K with the core's beta and the attenuator gains
XRf OUT sum VSS rppd w=1e-6 l=192e-6 b=0 m=1
* Cf 0.17 pF puts the transimpedance pole near 19 MHz, so the stage keeps 10 MHz at ss_hot with
* the slower IOP path
XCf OUT sum cap_cmim w=10.6e-6 l=10.6e-6 m=1

* estimated wire loads
Xcw_sum sum VSS cparasitic c=15f
Xcw_out OUT VSS cparasitic c=30f

.ends gx_out
