"""Current subtraction of IOP and ION into IOUT, gx_isub."""

from schgen import main, nmos, pmos, rppd

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"),
         ("iopin", "IOP"), ("iopin", "ION"), ("iopin", "IOUT")]

# The four pin-mirror devices share one size and one resistor so that IOP and ION see the same
# transfer. L stays at 1 um because at 0.5 um the length spread alone gave 13 mV of output offset.
PIN_MIRROR = ("400u", "1u", 40)
CASCODE = ("200u", "0.5u", 20)
NMOS_MIRROR = ("100u", "2u", 10)
NMOS_CASCODE = ("100u", "1u", 10)

# rppd lengths from 260 l/w + 70e-6/w, with the kit's 6 nm width offset
SOURCE_RESISTOR = ("4e-6", "64.44e-6")
SINK_RESISTOR = ("4e-6", "92.20e-6")
PIN_NOTE = "as M1, one transfer for both pins"
RESISTOR_NOTE = "as R1"

GROUPS = [
    ("pin mirrors, IOP and ION alike", [
        rppd("R1", "VDD s1", *SOURCE_RESISTOR, "4.2k, 0.42 V at 100 uA keeps IOP above 1.8 V at ss hot"),
        pmos("M1", "IOP IOP s1 s1", *PIN_MIRROR, "IOP diode, W/L 400 for a low Vsg, 400 um2 for matching"),
        rppd("R2", "VDD s2", *SOURCE_RESISTOR, RESISTOR_NOTE),
        pmos("M2", "xp IOP s2 s2", *PIN_MIRROR, PIN_NOTE),
        rppd("R3", "VDD s3", *SOURCE_RESISTOR, RESISTOR_NOTE),
        pmos("M3", "ION ION s3 s3", *PIN_MIRROR, PIN_NOTE),
        rppd("R4", "VDD s4", *SOURCE_RESISTOR, RESISTOR_NOTE),
        pmos("M4", "xn ION s4 s4", *PIN_MIRROR, PIN_NOTE),
        pmos("M5", "A vc xp xp", *CASCODE, "cascode, holds the IOP copy's drain where the ION copy's is"),
        pmos("M6", "IOUT vc xn xn", *CASCODE, "cascode, as M5, ION copy into IOUT"),
    ]),
    ("cascode bias at 0.47 VDD", [
        pmos("M7", "vt ENB VDD VDD", "2u", "0.45u", 1, "divider switch, off when disabled"),
        rppd("R7", "vt vc", "0.5e-6", "622.5e-6", "320k, 5 uA divider, vc near 1.4 V at 3.0 V"),
        rppd("R8", "vc VSS", "0.5e-6", "544.6e-6", "280k, pulls vc low when disabled"),
    ]),
    ("NMOS mirror turns the IOP copy round, self-biased cascode", [
        rppd("R9", "A B", "2e-6", "26.73e-6", "3.5k, sets the lower devices' Vds near 0.16 V"),
        nmos("M8", "B A y1 VSS", *NMOS_CASCODE, "input cascode"),
        nmos("M9", "y1 B t1 VSS", *NMOS_MIRROR, "input device, 200 um2 for matching"),
        rppd("R10", "t1 VSS", *SINK_RESISTOR, "6k, 0.27 V at 45 uA, as much as the cascode allows"),
        nmos("M10", "IOUT A y2 VSS", *NMOS_CASCODE, "output cascode, as M8"),
        nmos("M11", "y2 B t2 VSS", *NMOS_MIRROR, "sinks the IOP copy from IOUT, as M9"),
        rppd("R11", "t2 VSS", *SINK_RESISTOR, "as R10"),
    ]),
    ("parking when disabled; IOUT is never driven", [
        pmos("M12", "IOP EN VDD VDD", "1u", "0.45u", 1, "parks IOP and the IOP mirror at VDD"),
        pmos("M13", "ION EN VDD VDD", "1u", "0.45u", 1, "parks ION and the ION mirror at VDD"),
        nmos("M14", "A ENB VSS VSS", "1u", "0.45u", 1, "parks the NMOS mirror"),
    ]),
]

if __name__ == "__main__":
    main("gx_isub", PORTS, GROUPS)
