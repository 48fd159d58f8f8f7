"""Two-stage Miller op-amp with a class-AB output, gx_ota."""

from schgen import cmim, main, nmos, pmos, rppd, wire

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUT"), ("iopin", "IB")]

INPUT_PAIR = ("40u", "2u", 4)
LOAD = ("32u", "2u", 4)
UNIT_SINK = ("8u", "4u", 1)
SWITCH = ("1u", "0.45u", 1)

GROUPS = [
    ("bias", [
        nmos("M1", "IB IB VSS VSS", *UNIT_SINK, "bias diode 10 uA"),
        nmos("M2", "tail IB VSS VSS", "32u", "4u", 4, "tail 40 uA, 4x bias"),
        nmos("M3", "pr IB VSS VSS", *UNIT_SINK, "10 uA into the PMOS reference"),
        pmos("M4", "pr pr VDD VDD", "16u", "4u", 2, "PMOS reference diode, 64 um2 because it sets the current into A"),
    ]),
    ("first stage", [
        nmos("M5", "ld INN tail VSS", *INPUT_PAIR, "input pair 20 uA each, 80 um2 for about 1 mV of offset sigma"),
        nmos("M6", "A INP tail VSS", *INPUT_PAIR, "input pair, as M5"),
        pmos("M7", "ld ld VDD VDD", *LOAD, "load 20 uA"),
        pmos("M8", "A ld VDD VDD", *LOAD, "load mirror, as M7"),
    ]),
    ("class-AB control between A and B", [
        pmos("M9", "A pr VDD VDD", "16u", "4u", 2, "10 uA into A for the floating pair, as M4"),
        nmos("M10", "B IB VSS VSS", *UNIT_SINK, "10 uA out of B, as M1; M1, M3, M4, M9 and M10 are long because their mismatch unbalances the first stage"),
        pmos("M11", "B vbp A VDD", "4u", "1u", 1, "floating PMOS, matched to M13"),
        nmos("M12", "A vbn B VSS", "2u", "1u", 1, "floating NMOS, matched to M16"),
    ]),
    ("translinear references for the quiescent current", [
        pmos("M13", "vbp vbp vp VDD", "4u", "1u", 1, "replica of M11 at 5 uA"),
        pmos("M14", "vp vp VDD VDD", "5u", "0.5u", 1, "1/24 of M17, the PMOS side sets the loop's phase margin at OUT 0.65 V"),
        nmos("M15", "vbp IB VSS VSS", "4u", "4u", 1, "5 uA through the PMOS stack"),
        pmos("M26", "vbn pr VDD VDD", "8u", "4u", 1, "5 uA into the NMOS stack"),
        nmos("M16", "vbn vbn vn VSS", "2u", "1u", 1, "replica of M12"),
        nmos("M19", "vn vn VSS VSS", "8u", "0.5u", 1, "1/6 of M18, output quiescent about 85 uA at tt"),
    ]),
    ("output stage, class AB", [
        pmos("M17", "OUT A VDD VDD", "120u", "0.5u", 12, "driver, W/L 240 for 0.35 V headroom at 120 uA out"),
        nmos("M18", "OUT B VSS VSS", "48u", "0.5u", 8, "sink, several mA at OUT 0.65 V when B rises"),
        # R from 260 l/w + 70e-6/w with the kit's width offset
        rppd("R1", "A z1", "2e-6", "107.7e-6", "14k, zero near the output pole, keeps 60 deg with the lighter sink"),
        cmim("C1", "z1 OUT", "20.0e-6", "20.0e-6", "Miller cap 0.6 pF on A"),
        rppd("R2", "B z2", "2e-6", "76.88e-6", "10k, a larger R2 costs X bandwidth at ss_hot"),
        cmim("C2", "z2 OUT", "18.26e-6", "18.26e-6", "0.5 pF on B, damps the floating pair's peak and the loop with the sink loaded"),
    ]),
    ("power down", [
        nmos("M20", "IB ENB VSS VSS", *SWITCH, "holds the NMOS bias gates off"),
        pmos("M21", "A EN VDD VDD", *SWITCH, "holds the driver off"),
        pmos("M22", "pr EN VDD VDD", *SWITCH, "holds the PMOS bias gates off"),
        pmos("M23", "vbp EN VDD VDD", *SWITCH, "holds the floating PMOS off"),
        nmos("M24", "B ENB VSS VSS", *SWITCH, "holds the sink off"),
        nmos("M25", "vbn ENB VSS VSS", *SWITCH, "holds the floating NMOS off"),
        pmos("M27", "ld EN VDD VDD", *SWITCH, "parks the load mirror"),
        pmos("M28", "tail EN VDD VDD", *SWITCH, "parks the tail high, where the input pair cannot conduct"),
        pmos("M29", "vp EN VDD VDD", *SWITCH, "parks the PMOS reference stack"),
        nmos("M30", "vn ENB VSS VSS", *SWITCH, "parks the NMOS reference stack"),
    ]),
    ("estimated wire loads", [
        wire("CWA", "A", 10e-15, "driver gate line"),
        wire("CWB", "B", 10e-15, "sink gate line"),
        wire("CWLD", "ld", 5e-15, "load mirror gate"),
        wire("CWT", "tail", 5e-15, "tail"),
        wire("CWVBP", "vbp", 5e-15, "floating PMOS gate"),
        wire("CWVBN", "vbn", 5e-15, "floating NMOS gate"),
    ]),
]

if __name__ == "__main__":
    main("gx_ota", PORTS, GROUPS)
