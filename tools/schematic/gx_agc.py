"""Gain-tracking loop that drives VTUNE, gx_agc."""

from schgen import cmim, main, nmos, pmos, resistor, rppd

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "VREF"),
         ("opin", "VTUNE"), ("ipin", "IB")]

PAIR = "pair, quarter of the main"
LOAD = "with 140k sense, 4x the main load"
SENSE = "common-mode sense, as in the main"
GATE_STEP = "0.175 V, half the full-scale gate step"
SQUARER = "core squarer at 1/8 width"

GROUPS = [
    ("bias", [
        nmos("MB", "IB IB VSS VSS", "18u", "2u", 1, "bias diode, 10 uA in"),
        nmos("MPBN", "PB IB VSS VSS", "9u", "2u", 1, "feeds the PMOS bias, 5 uA"),
        pmos("MPB", "PB PB VDD VDD", "8u", "2u", 1, "PMOS bias diode, 5 uA"),
    ]),
    ("quarter-scale attenuator, input from a string regulated to VREF", [
        nmos("MRP", "RP GRP SRP VSS", "4.5u", "2u", 1, PAIR),
        nmos("MRN", "RN GRN SRN VSS", "4.5u", "2u", 1, PAIR),
        nmos("MRT", "SRP VTUNE SRN VSS", "1u", "16u", 1, "triode, one finger of the main"),
        nmos("MRTP", "SRP IB VSS VSS", "27u", "2u", 1, "tail, 15 uA"),
        nmos("MRTN", "SRN IB VSS VSS", "27u", "2u", 1, "tail, 15 uA"),
        resistor("RLRP", "TR RP", 407.5e3, 0.5e-6, LOAD),
        resistor("RLRN", "TR RN", 407.5e3, 0.5e-6, LOAD),
        pmos("MRTS", "TR ENB VDD VDD", "10u", "0.45u", 1, "load switch"),
        pmos("MRIP", "RP CGR TR VDD", "2.5u", "1u", 1, "common-mode current"),
        pmos("MRIN", "RN CGR TR VDD", "2.5u", "1u", 1, "common-mode current"),
        resistor("RCRP", "RP GRP", 140e3, 0.5e-6, SENSE),
        resistor("RCRN", "RN GRP", 140e3, 0.5e-6, SENSE),
        resistor("RGP", "GRP MG", 70e3, 0.5e-6, GATE_STEP),
        resistor("RGN", "MG GRN", 70e3, 0.5e-6, GATE_STEP),
        resistor("RBA", "GRN XT", 390e3, 0.5e-6, "string, 2.5 uA with MG at VREF"),
        resistor("RBB", "XT VSS", 200e3, 0.5e-6, "XT at 0.303 VREF"),
        nmos("MRC1", "CDR MG CE1 VSS", "4u", "2u", 1, "gate common mode sense"),
        nmos("MRC2", "CGR VREF CE2 VSS", "4u", "2u", 1, "reference input"),
        resistor("RE1", "CE1 CTR", 50e3, 0.5e-6, "degeneration, slews fast at low gm"),
        resistor("RE2", "CE2 CTR", 50e3, 0.5e-6, "degeneration"),
        nmos("MRCT", "CTR IB VSS VSS", "18u", "2u", 1, "amplifier tail, 10 uA for slew"),
        pmos("MRCL1", "CDR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MRCL2", "CGR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        cmim("CCR", "VDD CGR", 36.5e-6, 36.5e-6, "dominant pole, 2 pF as in the main"),
    ]),
    ("level shift of the replica outputs by one Vgs", [
        nmos("M1A", "AA RP S1 VSS", "1.6u", "4u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIA", "AA PB VDD VDD", "8u", "2u", 1, "follower current, 5 uA"),
        nmos("M3A", "VDD AA BA VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCA", "BA IB VSS VSS", "4.5u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2A", "S1 BA VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAA", "AA VSS", 14.1e-6, 14.1e-6, "loop pole, 0.3 pF"),
        nmos("M1B", "AB RN S2 VSS", "1.6u", "4u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIB", "AB PB VDD VDD", "8u", "2u", 1, "follower current, 5 uA"),
        nmos("M3B", "VDD AB BB VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCB", "BB IB VSS VSS", "4.5u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2B", "S2 BB VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAB", "AB VSS", 14.1e-6, 14.1e-6, "loop pole, 0.3 pF"),
    ]),
    ("squarers, IOP - ION = beta VD^2", [
        nmos("MQ11", "VTUNE RN S1 VSS", "1.6u", "4u", 1, SQUARER),
        nmos("MQ22", "VTUNE RP S2 VSS", "1.6u", "4u", 1, SQUARER),
        nmos("MQ12", "IONN RN S2 VSS", "1.6u", "4u", 1, SQUARER),
        nmos("MQ21", "IONN RP S1 VSS", "1.6u", "4u", 1, SQUARER),
        pmos("MPI1", "IONN IONN VDD VDD", "24u", "2u", 2, "ION mirror, low Vdsat for VTUNE range"),
        pmos("MPI2", "VTUNE IONN VDD VDD", "24u", "2u", 2, "ION mirror"),
    ]),
    ("reference current VREF/RX", [
        pmos("MVT", "VS PB VDD VDD", "8u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MVA", "XG X VS VDD", "4u", "2u", 1, "PMOS pair for inputs near 0.5 V"),
        pmos("MVB", "XD XT VS VDD", "4u", "2u", 1, "PMOS pair"),
        nmos("MVL1", "XD XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MVL2", "XG XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MX", "IRG XG X VSS", "4u", "2u", 1, "follower inside the loop"),
        # length as trimmed for K = 1.00 at tt, where resistor() would draw 743 um for 382 kOhm
        rppd("RX", "X VSS", 0.5e-6, 734e-6, "sets the gain target, 382 kOhm puts K at 1.00 at tt"),
        cmim("CX", "XG VSS", 11e-6, 11e-6, "dominant pole, 0.18 pF"),
        pmos("MPR1", "IRG IRG VDD VDD", "8u", "2u", 1, "reference mirror, low Vdsat"),
        pmos("MPR2", "VTUNE IRG VDD VDD", "8u", "2u", 1, "reference mirror, low Vdsat"),
    ]),
    ("integrator and parking", [
        cmim("CT", "VTUNE VSS", 18.3e-6, 18.3e-6, "integrator, 0.5 pF with the triode gates"),
        resistor("RPK", "VREF PK", 70e3, 0.5e-6, "gentle on VREF while parking"),
        nmos("MPKN", "VTUNE ENB PK VSS", "1u", "0.45u", 1, "parks VTUNE at VREF when off"),
        pmos("MPKP", "VTUNE EN PK VDD", "1u", "0.45u", 1, "parks VTUNE at VREF when off"),
        nmos("MPCN", "CGR ENB PK VSS", "1u", "0.45u", 1, "parks CGR near its level at ss_cold"),
        pmos("MPCP", "CGR EN PK VDD", "1u", "0.45u", 1, "parks CGR near its level at ss_cold"),
    ]),
    ("power down", [
        nmos("MDB", "IB ENB VSS VSS", "2u", "0.45u", 1, "bias gate off"),
        pmos("MDPB", "PB EN VDD VDD", "2u", "0.45u", 1, "PMOS bias off"),
        nmos("MDAA", "AA ENB VSS VSS", "1u", "0.45u", 1, "follower loop off"),
        nmos("MDAB", "AB ENB VSS VSS", "1u", "0.45u", 1, "follower loop off"),
        nmos("MDXG", "XG ENB VSS VSS", "1u", "0.45u", 1, "reference off"),
        pmos("MDIR", "IRG EN VDD VDD", "1u", "0.45u", 1, "reference mirror off"),
        pmos("MDIO", "IONN EN VDD VDD", "1u", "0.45u", 1, "ION mirror off"),
    ]),
]

if __name__ == "__main__":
    main("gx_agc", PORTS, GROUPS)
