"""Gain-tracking loop that drives VTUNE, gx_agc."""

from gx_atten import gain_stage, wire
from schgen import Device, cmim, main, nmos, pmos, resistor

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "VREF"),
         ("opin", "VTUNE"), ("ipin", "IB")]

SENSE = "common-mode sense, as in the main"
GATE_STEP = "0.175 V, the main's full-scale gate step"
SQUARER = "core squarer shape, 9x area for matching"

REPLICA_NETS = {"OUTP": "RP", "OUTN": "RN", "GP": "GRP", "GN": "GRN", "SP": "SRP", "SN": "SRN", "T": "TR",
                "PI": "PIR", "VG": "VGR", "M": "MR", "CS": "CSR"}


def replica():
    """The main attenuator's gain stage at a quarter of its current, under its own names.

    MTC becomes MRT, the device the loop bench opens at its gate, and the triode MT becomes MRDG.
    """
    renamed = {"MTC": "MRT", "MT": "MRDG"}
    devices = []
    for device in gain_stage(4, "at 15 uA"):
        nets = " ".join(REPLICA_NETS.get(net, net) for net in device.nets.split())
        name = renamed.get(device.name, device.name[0] + "R" + device.name[1:])
        devices.append(Device(device.kind, name, nets, device.attributes, device.note))
    return devices


GROUPS = [
    ("bias", [
        nmos("MPBN", "PB IB VSS VSS", "18u", "2u", 1, "feeds the PMOS bias, 5 uA"),
        pmos("MPB", "PB PB VDD VDD", "8u", "2u", 1, "PMOS bias diode, 5 uA"),
    ]),
    ("replica attenuator, input from a string regulated to VREF", replica() + [
        resistor("RCRP", "RP GRP", 140e3, 0.5e-6, SENSE),
        resistor("RCRN", "RN GRP", 140e3, 0.5e-6, SENSE),
        resistor("RGP", "GRP MG", 70e3, 0.5e-6, GATE_STEP),
        resistor("RGN", "MG GRN", 70e3, 0.5e-6, GATE_STEP),
        resistor("RBA", "GRN XT", 390e3, 0.5e-6, "string, 2.5 uA with MG at VREF"),
        resistor("RBB", "XT VSS", 200e3, 0.5e-6, "XT at 0.303 VREF"),
        pmos("MRTS", "TR CGR VDD VDD", "20u", "0.5u", 2, "load supply, a quarter of the main's"),
        nmos("MRC1", "CDR MG CE1 VSS", "4u", "2u", 1, "gate common mode sense"),
        nmos("MRC2", "CGR VREF CE2 VSS", "4u", "2u", 1, "reference input"),
        resistor("RE1", "CE1 CTR", 75e3, 0.5e-6, "degeneration, as in the main"),
        resistor("RE2", "CE2 CTR", 75e3, 0.5e-6, "degeneration"),
        nmos("MRCT", "CTR IB VSS VSS", "18u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MRCL1", "CDR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MRCL2", "CGR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        resistor("RZ", "CGR CZ", 40e3, 0.5e-6, "zero for the Miller loop"),
        cmim("CCR", "CZ TR", 16.3e-6, 16.3e-6, "Miller capacitor, 0.4 pF"),
    ]),
    ("level shift of the replica outputs by one Vgs", [
        nmos("M1A", "AA RP S1 VSS", "4.8u", "12u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIA", "AA PB VDD VDD", "12u", "3u", 1, "follower current, 5 uA, long for matching"),
        nmos("M3A", "VDD AA BA VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCA", "BA IB VSS VSS", "9u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2A", "S1 BA VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAA", "AA VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
        nmos("M1B", "AB RN S2 VSS", "4.8u", "12u", 1, "follower, same Vgs as idle squarer"),
        pmos("MIB", "AB PB VDD VDD", "12u", "3u", 1, "follower current, 5 uA, long for matching"),
        nmos("M3B", "VDD AB BB VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCB", "BB IB VSS VSS", "9u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2B", "S2 BB VSS VSS", "4u", "1u", 1, "sinks the squarer currents"),
        cmim("CAB", "AB VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
    ]),
    ("squarers, IOP - ION = beta VD^2, into VTUNE less the reference", [
        nmos("MQ11", "IOPN RN S1 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ22", "IOPN RP S2 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ12", "VTUNE RN S2 VSS", "4.8u", "12u", 1, SQUARER),
        nmos("MQ21", "VTUNE RP S1 VSS", "4.8u", "12u", 1, SQUARER),
        pmos("MPI1", "IOPN IOPN VDD VDD", "24u", "6u", 2, "IOP mirror, long for matching"),
        pmos("MPI2", "VTUNE IOPN VDD VDD", "24u", "6u", 2, "IOP mirror, long for matching"),
    ]),
    ("reference sink VREF/RX", [
        pmos("MVT", "VS PB VDD VDD", "8u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MVA", "XG X VS VDD", "4u", "2u", 1, "PMOS pair for inputs near 0.5 V"),
        pmos("MVB", "XD XT VS VDD", "4u", "2u", 1, "PMOS pair"),
        nmos("MVL1", "XD XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MVL2", "XG XD VSS VSS", "2u", "2u", 1, "mirror load"),
        nmos("MX", "VTUNE XG X VSS", "4u", "2u", 1, "follower inside the loop, sinks from VTUNE"),
        resistor("RX", "X VSS", 671e3, 0.5e-6, "sets the gain target, K = 1 at tt with the present core"),
        cmim("CX", "XG VSS", 11e-6, 11e-6, "dominant pole, 0.18 pF"),
    ]),
    ("integrator and parking", [
        cmim("CT", "VTUNE VSS", 16.3e-6, 16.3e-6, "integrator, 0.4 pF with the triode gates"),
        resistor("RPK", "VREF PK", 70e3, 0.5e-6, "gentle on VREF while parking"),
        nmos("MPKN", "VTUNE ENB PK VSS", "1u", "0.45u", 1, "parks VTUNE at VREF when off"),
        pmos("MPKP", "VTUNE EN PK VDD", "1u", "0.45u", 1, "parks VTUNE at VREF when off"),
    ]),
    ("power down", [
        nmos("MDB", "IB ENB VSS VSS", "2u", "0.45u", 1, "bias gate off"),
        pmos("MDPB", "PB EN VDD VDD", "2u", "0.45u", 1, "PMOS bias off"),
        nmos("MDAA", "AA ENB VSS VSS", "1u", "0.45u", 1, "follower loop off"),
        nmos("MDAB", "AB ENB VSS VSS", "1u", "0.45u", 1, "follower loop off"),
        nmos("MDXG", "XG ENB VSS VSS", "1u", "0.45u", 1, "reference off"),
        pmos("MDIO", "IOPN EN VDD VDD", "1u", "0.45u", 1, "IOP mirror off"),
        pmos("MDTR", "CGR EN VDD VDD", "1u", "0.45u", 1, "replica load supply off"),
        pmos("MDIR", "PIR EN VDD VDD", "1u", "0.45u", 1, "replica current sources off"),
        pmos("MDDR", "CDR EN VDD VDD", "1u", "0.45u", 1, "parks the mirror"),
        nmos("MDGR", "VGR ENB VSS VSS", "1u", "0.45u", 1, "parks the replica triode gate"),
    ]),
    ("estimated wire loads", [
        wire("CWV", "VTUNE", 20e-15, "VTUNE inside the block"),
        wire("CWRP", "RP", 10e-15, "replica output to four squarers"),
        wire("CWRN", "RN", 10e-15, "replica output to four squarers"),
        wire("CWTR", "TR", 5e-15, "replica load supply"),
        wire("CWGR", "VGR", 5e-15, "replica triode gate"),
        wire("CWCG", "CGR", 5e-15, "feedback output"),
        wire("CWXG", "XG", 5e-15, "reference amplifier output"),
        wire("CWIO", "IOPN", 5e-15, "IOP mirror gate"),
    ]),
]

if __name__ == "__main__":
    main("gx_agc", PORTS, GROUPS)
