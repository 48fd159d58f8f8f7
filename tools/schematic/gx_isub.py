"""Current subtraction of IOP and ION into IOUT, gx_isub."""

from schgen import main, nmos, pmos, resistor, wire

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"),
         ("iopin", "IOP"), ("iopin", "ION"), ("iopin", "IOUT")]

# The four pin-mirror devices share one size and one resistor so that IOP and ION see the same
# transfer. Each pin sits on a flipped voltage follower (MCP or MCN, with a sink on the mirror's gate
# node), which holds it near u, about 1.2 V under VDD, rather than one Vsg under the mirror's source.
# That leaves room for 0.8 V of degeneration at 100 uA. The sink current flows through both copies
# and cancels in IOUT, so only the two sinks' mismatch is left of it.
PIN_MIRROR = ("160u", "2u", 16)
PIN_RESISTOR = (8e3, 8e-6)
FOLLOWER = ("15u", "0.5u", 1)
SINK = ("15u", "8u", 1)
SINK_RESISTOR = (60e3, 1e-6)
REFERENCE = ("10u", "8u", 1)
REFERENCE_RESISTOR = (90e3, 0.5e-6)
CASCODE = ("100u", "0.5u", 10)
NMOS_MIRROR = ("100u", "2u", 10)
NMOS_CASCODE = ("40u", "1u", 4)
NMOS_RESISTOR = (9e3, 8e-6)
SWITCH = ("1u", "0.45u", 1)
PIN_NOTE = "as M1, one transfer for both pins"
RESISTOR_NOTE = "as R1"

GROUPS = [
    ("pin mirrors, IOP and ION alike", [
        resistor("R1", "VDD s1", *PIN_RESISTOR, "8k, 0.42 V at 52 uA, and M1 still saturated at 100 uA and 3.0 V"),
        pmos("M1", "IOP dp s1 s1", *PIN_MIRROR, "IOP mirror input, L = 2 um against length spread; 320 um2, because its Cgd feeds the pin loop past M1"),
        resistor("R2", "VDD s2", *PIN_RESISTOR, RESISTOR_NOTE),
        pmos("M2", "xp dp s2 s2", *PIN_MIRROR, PIN_NOTE),
        resistor("R3", "VDD s3", *PIN_RESISTOR, RESISTOR_NOTE),
        pmos("M3", "ION dn s3 s3", *PIN_MIRROR, PIN_NOTE),
        resistor("R4", "VDD s4", *PIN_RESISTOR, RESISTOR_NOTE),
        pmos("M4", "xn dn s4 s4", *PIN_MIRROR, PIN_NOTE),
        pmos("M5", "A vc xp xp", *CASCODE, "cascode on vc, holds the IOP copy's drain near the pin's level"),
        pmos("M6", "IOUT vc xn xn", *CASCODE, "cascode, as M5, ION copy into IOUT"),
    ]),
    ("pin followers", [
        pmos("MCP", "dp vc IOP IOP", *FOLLOWER, "common gate on IOP, L = 0.5 um keeps the pin pole high for 62 degrees of loop margin"),
        nmos("MSP", "dp nb tp VSS", *SINK, "7 uA sink on the IOP mirror's gate at tt, 120 um2 for matching"),
        resistor("RSP", "tp VSS", *SINK_RESISTOR, "60k, 0.43 V of degeneration, 1 um wide because the sinks' mismatch reaches IOUT whole"),
        pmos("MCN", "dn vc ION ION", *FOLLOWER, "as MCP, on ION"),
        nmos("MSN", "dn nb tn VSS", *SINK, "as MSP"),
        resistor("RSN", "tn VSS", *SINK_RESISTOR, "as RSP"),
    ]),
    ("bias string", [
        resistor("R7", "VDD u", 250e3, 0.5e-6, "250k against RB, so u follows VDD and sits 1.2 V under it at tt"),
        pmos("MR", "vc vc u u", "10u", "0.5u", 1, "replica of MCP at two thirds of its current, so the pins sit at u"),
        nmos("M7", "vc EN nb VSS", "4u", "0.45u", 1, "string switch, open when disabled"),
        nmos("MB", "nb nb tb VSS", *REFERENCE, "sink reference, two thirds of MSP, 4.7 uA at tt"),
        resistor("RB", "tb VSS", *REFERENCE_RESISTOR, "90k, as RSP at two thirds of its current"),
    ]),
    ("NMOS mirror turns the IOP copy round, self-biased cascode", [
        resistor("R9", "A B", 5.5e3, 2e-6, "5.5k, holds the lower devices' Vds near 0.2 V"),
        nmos("M8", "B A y1 VSS", *NMOS_CASCODE, "input cascode, 40 um wide for a light A node"),
        nmos("M9", "y1 B t1 VSS", *NMOS_MIRROR, "input device, 200 um2 for matching"),
        resistor("R10", "t1 VSS", *NMOS_RESISTOR, "9k, 0.47 V at 52 uA"),
        nmos("M10", "IOUT A y2 VSS", *NMOS_CASCODE, "output cascode, as M8"),
        nmos("M11", "y2 B t2 VSS", *NMOS_MIRROR, "sinks the IOP copy from IOUT, as M9"),
        resistor("R11", "t2 VSS", *NMOS_RESISTOR, "as R10"),
    ]),
    ("parking when disabled; IOUT is never driven", [
        pmos("M12", "IOP EN VDD VDD", *SWITCH, "parks IOP at VDD"),
        pmos("M13", "ION EN VDD VDD", *SWITCH, "parks ION at VDD"),
        pmos("M15", "dp EN VDD VDD", *SWITCH, "holds the IOP mirror off"),
        pmos("M16", "dn EN VDD VDD", *SWITCH, "holds the ION mirror off"),
        pmos("M17", "xp EN VDD VDD", *SWITCH, "parks the IOP copy's drain"),
        pmos("M18", "xn EN VDD VDD", *SWITCH, "parks the ION copy's drain, so M6 stays off"),
        pmos("M22", "vc EN VDD VDD", *SWITCH, "holds the followers and cascodes off"),
        nmos("M19", "nb ENB VSS VSS", *SWITCH, "holds the sinks off"),
        nmos("M14", "A ENB VSS VSS", *SWITCH, "parks the NMOS mirror"),
        nmos("M20", "y1 ENB VSS VSS", *SWITCH, "parks the input cascode's source"),
        nmos("M21", "y2 ENB VSS VSS", *SWITCH, "parks the output cascode's source"),
    ]),
    ("estimated wire loads", [
        wire("CWDP", "dp", 8e-15, "IOP mirror gates"),
        wire("CWDN", "dn", 8e-15, "ION mirror gates"),
        wire("CWXP", "xp", 5e-15, "IOP copy drain"),
        wire("CWXN", "xn", 5e-15, "ION copy drain"),
        wire("CWA", "A", 8e-15, "NMOS mirror line"),
        wire("CWB", "B", 8e-15, "NMOS mirror gates"),
        wire("CWVC", "vc", 10e-15, "cascode and follower gates"),
        wire("CWNB", "nb", 5e-15, "sink gates"),
    ]),
]

if __name__ == "__main__":
    main("gx_isub", PORTS, GROUPS)
