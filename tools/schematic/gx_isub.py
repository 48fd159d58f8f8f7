"""Current subtraction of IOP and ION into IOUT, gx_isub."""

from schgen import main, nmos, pmos, rppd

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"),
         ("iopin", "IOP"), ("iopin", "ION"), ("iopin", "IOUT")]

PMOS = ("84u", "2u", 12)
NMOS = ("48u", "2u", 6)
# rppd lengths for 2k and 7.5k from 260 l/w + 70e-6/w, without the width offset of resistor()
SOURCE_RESISTOR = ("8e-6", "61.3e-6")
SINK_RESISTOR = ("8e-6", "230.5e-6")
MATCHED_RESISTOR = "as R1, wide for matching"

GROUPS = [
    ("ION path, one PMOS mirror", [
        rppd("R1", "VDD sn1", *SOURCE_RESISTOR, "2k, 0.16 V at 80 uA, more would pull ION below 1.55 V at ss cold"),
        pmos("M1", "ION gn sn1 sn1", *PMOS, "ION diode 80 uA, W/L 42 keeps the pin in its window, body on source"),
        rppd("R2", "VDD sn2", *SOURCE_RESISTOR, MATCHED_RESISTOR),
        pmos("M2", "IOUT gn sn2 sn2", *PMOS, "sources ION into IOUT, as M1"),
    ]),
    ("IOP path, PMOS mirror then NMOS mirror to turn the current round", [
        rppd("R3", "VDD sp1", *SOURCE_RESISTOR, MATCHED_RESISTOR),
        pmos("M3", "IOP gp sp1 sp1", *PMOS, "IOP diode 80 uA, as M1"),
        rppd("R4", "VDD sp2", *SOURCE_RESISTOR, MATCHED_RESISTOR),
        pmos("M4", "nd gp sp2 sp2", *PMOS, "IOP copy into the NMOS mirror, as M1"),
        nmos("M5", "nd nd sn5 VSS", *NMOS, "second mirror turns IOP round, 96 um2 for matching"),
        rppd("R5", "sn5 VSS", *SINK_RESISTOR, "7.5k, 0.6 V at 80 uA, puts nd near IOUT at 1.65 V"),
        nmos("M6", "IOUT nd sn6 VSS", *NMOS, "sinks IOP from IOUT, as M5"),
        rppd("R6", "sn6 VSS", *SINK_RESISTOR, "as R5"),
    ]),
    ("diode switches, opened when disabled so the pins are never driven", [
        nmos("M7", "ION EN gn VSS", "4u", "0.45u", 1, "diode switch, no DC current"),
        pmos("M8", "gn ENB ION VDD", "8u", "0.45u", 1, "diode switch, on at high ION"),
        nmos("M9", "IOP EN gp VSS", "4u", "0.45u", 1, "diode switch, no DC current"),
        pmos("M10", "gp ENB IOP VDD", "8u", "0.45u", 1, "diode switch, on at high IOP"),
    ]),
    ("power down", [
        pmos("M11", "gn EN VDD VDD", "1u", "0.45u", 1, "holds ION gates off"),
        pmos("M12", "gp EN VDD VDD", "1u", "0.45u", 1, "holds IOP gates off"),
        nmos("M13", "nd ENB VSS VSS", "1u", "0.45u", 1, "holds NMOS mirror off"),
    ]),
]

if __name__ == "__main__":
    main("gx_isub", PORTS, GROUPS)
