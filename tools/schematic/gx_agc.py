"""Gain-tracking loop that drives VTUNE, gx_agc."""

from schgen import cmim, main, nmos, pmos, resistor

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "VREF"),
         ("opin", "VTUNE"), ("ipin", "IB")]

SENSE = "common-mode sense, as in the main"
GATE_STEP = "0.25 V, 1.4x the full-scale gate step"
SQUARER = "core squarer shape, 9x area for matching"

GROUPS = [
    ("bias", [
        nmos("MB", "IB IB VSS VSS", "18u", "2u", 1, "bias diode, 10 uA in"),
        nmos("MPBN", "PB IB VSS VSS", "9u", "2u", 1, "feeds the PMOS bias, 5 uA"),
        pmos("MPB", "PB PB VDD VDD", "8u", "2u", 1, "PMOS bias diode, 5 uA"),
    ]),
    ("replica attenuator, input from a string regulated to VREF", [
        # The triode is as wide as the main's, so the replica's signal current is about a quarter of its
        # tail rather than a fifteenth. Tail and load mismatch then move VD, and so K, four times less.
        nmos("MRP", "RP GRP SRP VSS", "9u", "4u", 1, "pair, main density at a quarter of its current"),
        nmos("MRN", "RN GRN SRN VSS", "9u", "4u", 1, "pair, main density at a quarter of its current"),
        nmos("MRT", "SRP VTUNE SRN VSS", "4u", "16u", 4, "triode, same size as the main"),
        nmos("MRTP", "SRP IB VSS VSS", "54u", "4u", 1, "tail, 15 uA, large for matching"),
        nmos("MRTN", "SRN IB VSS VSS", "54u", "4u", 1, "tail, 15 uA, large for matching"),
        pmos("MRTS", "TR ENB VDD VDD", "10u", "0.45u", 1, "load switch"),
        resistor("RLRP", "TR RP", 100e3, 1e-6, "load, carries most of the tail at tt"),
        resistor("RLRN", "TR RN", 100e3, 1e-6, "load, carries most of the tail at tt"),
        # one PMOS feeds both outputs through equal resistors, so only resistor mismatch reaches VD
        pmos("MRI", "CI CGR TR VDD", "10u", "2u", 1, "common-mode current for both outputs"),
        resistor("RCIP", "CI RP", 47e3, 1e-6, "splits the common-mode current"),
        resistor("RCIN", "CI RN", 47e3, 1e-6, "splits the common-mode current"),
        resistor("RCRP", "RP GRP", 140e3, 0.5e-6, SENSE),
        resistor("RCRN", "RN GRP", 140e3, 0.5e-6, SENSE),
        resistor("RGP", "GRP MG", 100e3, 0.5e-6, GATE_STEP),
        resistor("RGN", "MG GRN", 100e3, 0.5e-6, GATE_STEP),
        resistor("RBA", "GRN XT", 360e3, 0.5e-6, "string, 2.5 uA with MG at VREF"),
        resistor("RBB", "XT VSS", 200e3, 0.5e-6, "XT at 0.303 VREF"),
        nmos("MRC1", "CDR MG CE1 VSS", "4u", "2u", 1, "gate common mode sense"),
        nmos("MRC2", "CGR VREF CE2 VSS", "4u", "2u", 1, "reference input"),
        resistor("RE1", "CE1 CTR", 25e3, 0.5e-6, "degeneration, 2.8 MHz loop at tt"),
        resistor("RE2", "CE2 CTR", 25e3, 0.5e-6, "degeneration"),
        nmos("MRCT", "CTR IB VSS VSS", "18u", "2u", 1, "amplifier tail, 10 uA for slew"),
        pmos("MRCL1", "CDR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MRCL2", "CGR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        cmim("CCR", "VDD CZ", 36.5e-6, 36.5e-6, "dominant pole, 2 pF as in the main"),
        resistor("RZ", "CZ CGR", 30e3, 0.5e-6, "zero on the replica output pole, 2.6 MHz"),
    ]),
    ("level shift of the replica outputs by one Vgs", [
        nmos("M1A", "AA RP S1 VSS", "4.8u", "12u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIA", "AA PB VDD VDD", "12u", "3u", 1, "follower current, 5 uA, long for matching"),
        nmos("M3A", "VDD AA BA VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCA", "BA IB VSS VSS", "4.5u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2A", "S1 BA VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAA", "AA VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
        nmos("M1B", "AB RN S2 VSS", "4.8u", "12u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIB", "AB PB VDD VDD", "12u", "3u", 1, "follower current, 5 uA, long for matching"),
        nmos("M3B", "VDD AB BB VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCB", "BB IB VSS VSS", "4.5u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2B", "S2 BB VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAB", "AB VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
    ]),
    ("squarers, IOP - ION = beta VD^2", [
        nmos("MQ11", "VTUNE RN S1 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ22", "VTUNE RP S2 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ12", "IONN RN S2 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ21", "IONN RP S1 VSS", "4.8u", "12u", 1, SQUARER),
        pmos("MPI1", "IONN IONN VDD VDD", "24u", "6u", 2, "ION mirror, long for matching"),
        pmos("MPI2", "VTUNE IONN VDD VDD", "24u", "6u", 2, "ION mirror, long for matching"),
    ]),
    ("reference current VREF/RX", [
        pmos("MVT", "VS PB VDD VDD", "8u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MVA", "XG X VS VDD", "4u", "2u", 1, "PMOS pair for inputs near 0.5 V"),
        pmos("MVB", "XD XT VS VDD", "4u", "2u", 1, "PMOS pair"),
        nmos("MVL1", "XD XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MVL2", "XG XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MX", "IRG XG X VSS", "4u", "2u", 1, "follower inside the loop"),
        resistor("RX", "X VSS", 262.6e3, 0.5e-6, "sets the gain target, K = 1.00 at tt"),
        cmim("CX", "XG VSS", 11e-6, 11e-6, "dominant pole, 0.18 pF"),
        pmos("MPR1", "IRG IRG VDD VDD", "8u", "4u", 1, "reference mirror, 2.5 uA, long for matching"),
        pmos("MPR2", "VTUNE IRG VDD VDD", "8u", "4u", 1, "reference mirror, 2.5 uA, long for matching"),
    ]),
    ("integrator and parking", [
        cmim("CT", "VTUNE VSS", 16.3e-6, 16.3e-6, "integrator, 0.4 pF with the triode gates"),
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
