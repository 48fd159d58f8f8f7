Output stage design failures
============================

gx_out is gx_isub, gx_ota, Rf and Cf. Each pin of gx_isub is a diode-connected PMOS with rppd
degeneration, and a copy of the same size drives the summing node (ION) or a self-biased cascode
NMOS mirror that turns the IOP copy round (IOP). Both PMOS copies sit under cascodes on one gate
(vc, 0.47 VDD), so the two paths share one PMOS transfer and the NMOS mirror's lower devices see
equal drain voltages. A single-ended difference needs one inversion, so the IOP path keeps the NMOS
mirror, and we made that mirror linear rather than removing it. gx_ota is a two-stage Miller op-amp
whose output is class AB, held by a floating PMOS/NMOS pair between the driver gates (A, B) and a
translinear reference for the quiescent current.

Every figure below is from the schematic, in ngspice with the PDK's models. The bench pins are
current sources with 300 kOhm and 60 fF each, an estimate of two squarer drains, at 45 uA.

The cascode bias rose with the pin current
   The first vc came from 1/20 copies of both pins into an NMOS diode and 120 kOhm. At 100 uA per pin
   vc rose to 2.1 to 2.3 V and pushed the PMOS copies into triode (offset 19 mV at 100 uA, ss_hot).
   A stack of two NMOS diodes moved 0.5 V over the corners with VT and left the ION cascode in triode
   at ff_hot (7 mV of systematic offset). vc is now a 600 kOhm rppd divider at 0.47 VDD, switched
   off when disabled, which holds every copy in saturation from 45 to 100 uA at all four corners.

Short pin-mirror devices gave 13 mV of offset
   With the pin mirrors at 400/0.5 um, 30 mismatch samples of gx_isub alone gave an output offset
   sigma of 13 mV, and 5.3 mV at 400/1 um (same W/L roughly, twice the area). The length spread of
   the short device moves its threshold through roll-off, which the area law does not show. The
   mirrors are at L = 1 um now.

The NMOS mirror's lower devices sat in triode
   With 3 kOhm between the self-biased cascode's gates the input device had 0.14 V of Vds against
   0.17 V of Vdsat, and the mismatch of the two cascodes moved the copy by 0.1 % (2.3 mV of
   systematic offset at tt). 3.5 kOhm is the most the IOP cascode allows at 100 uA, and the
   systematic offset is now 1.5 mV at tt and 4.1 mV at ff_hot on gx_isub alone.

The class-AB stage peaked near 90 MHz at OUT = 0.65 V
   With the Miller capacitor on A alone, the floating pair and the sink's gate B formed a resonance,
   and the loop gain rose back above unity (gain margin -8 dB at ss_cold, ota bench). A second
   compensation branch from B (0.3 pF with 12 kOhm) damps it: 18 to 20 dB of gain margin.

The transimpedance bandwidth fell below 10 MHz at ss_hot
   The ota bench used to drive ION alone. Driven differentially, so that the IOP path's NMOS mirror
   (its input pole is 14 to 16 MHz) counts, the bandwidth was 9.75 MHz at ss_hot with Cf = 0.2 pF.
   Cf is 0.17 pF now, which gives 10.7 MHz there with 63 degrees or more of phase margin.

Offset share still above 5 mV
   30 samples of the out bench at tt give a sigma of 7.4 mV against 5 mV, of which gx_isub alone is
   7.2 mV and gx_ota alone 2.0 mV. The PMOS pin mirrors are limited by headroom (0.45 V of
   degeneration at 100 uA, so 0.2 V at idle) and by the pin pole (about 1.2 pF per device at
   400 um2), and the NMOS mirror by the IOP cascode's headroom. Larger degeneration needs the pin
   diodes' gates driven below their drains (a level-shifted diode), which we have not tried yet.
