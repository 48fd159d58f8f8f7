"""Gain-tracking loop that drives VTUNE, gx_agc."""

import re

import schgen
from gx_atten import gain_stage, wire
from schgen import Device, cmim, main, nmos, pmos, resistor

# replica squaring cell, placed by its own symbol
schgen.SYMBOLS.setdefault("sqcell", "xschem/gx_sqrep.sym")
schgen.PINS.setdefault("sqcell", [(-60, -40), (-60, -20), (-60, 0), (-60, 20), (60, -40), (60, -20), (60, 0), (60, 20)])


def sqcell(name, gate, source, drain, note):
    return Device("sqcell", name, f"VDD VSS EN ENB {gate} {source} {drain} NB", "spiceprefix=X", note)

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "VREF"),
         ("opin", "VTUNE"), ("ipin", "IB")]

SENSE = "sense, 4x the main's, so both outputs see the same load"
GATE_STEP = "0.35 V, the main's full-scale gate step"
SQUARER = "gx_sqcell at half its W/L, so the loop holds its predistortion too"

REPLICA_NETS = {"OUTP": "RP", "OUTN": "RN", "GP": "VREF", "GN": "GRN", "SP": "SRP", "SN": "SRN", "T": "TR",
                "PI": "PIR", "VG": "VGR", "M": "MR", "CS": "CSR", "CR": "CRR"}


# The devices that set the replica's gain run at a multiple of the main's quarter width and the same
# multiple of its length, so their W/L and finger width are kept. At a quarter of the main's area they
# set 8 % of K per sigma. A tail mismatch flows through the triode and shifts the replica's output at
# its one working point, so the tails get four times the others' stretch (2.6 % of K per sigma each
# at twice the length, from Vt steps on the agc deck at tt).
STRETCHED = {"MP1": 2, "MN1": 2, "MIP": 2, "MIN": 2, "MTP": 4, "MTN": 4}


def stretch(attributes, factor):
    values = dict(re.findall(r"\b(w|l|ng)=([0-9.]+)", attributes))
    width, length, fingers = float(values["w"]), float(values["l"]), int(values["ng"])
    attributes = re.sub(r"\bw=[0-9.]+u", f"w={factor * width:g}u", attributes)
    attributes = re.sub(r"\bl=[0-9.]+u", f"l={factor * length:g}u", attributes)
    return re.sub(r"\bng=\d+", f"ng={factor * fingers}", attributes)


def replica():
    """The main attenuator's gain stage at a quarter of its current, under its own names.

    MTC becomes MRT, the device the loop bench opens at its gate, and the triode MT becomes MRDG.
    """
    renamed = {"MTC": "MRT", "MT": "MRDG"}
    devices = []
    for device in gain_stage(4, "at 15 uA"):
        nets = " ".join(REPLICA_NETS.get(net, net) for net in device.nets.split())
        name = renamed.get(device.name, device.name[0] + "R" + device.name[1:])
        attributes, note = device.attributes, device.note
        if device.name in STRETCHED:
            factor = STRETCHED[device.name]
            attributes = stretch(attributes, factor)
            note = ("at twice the length, " if factor == 2 else f"at {factor} times the length, ") + note
        devices.append(Device(device.kind, name, nets, attributes, note))
    return devices


GROUPS = [
    ("bias", [
        nmos("MPBN", "PB IB VSS VSS", "9u", "2u", 1, "feeds the PMOS bias, 2.5 uA"),
        pmos("MPB", "PB PB VDD VDD", "4u", "2u", 1, "PMOS bias diode, 2.5 uA"),
    ]),
    # The core's source buffers run from gx_bias's constant-overdrive outputs, which gx_agc does not
    # get. We copy that reference here, since a follower on the constant-gm bias set the replica
    # squarers' idle Vgs 140 mV below the core's at ss_cold and 37 mV above it at ff_hot.
    ("constant-overdrive bias, a copy of gx_bias's", [
        pmos("MOC", "VM VQ VDD VDD", "4u", "8u", 1, "gx_bias MPC at twice the length, half the current"),
        pmos("MOD", "VQ VQ VDD VDD", "4u", "8u", 1, "gx_bias MPD at twice the length"),
        nmos("MOR", "VM VM VSS VSS", "1.6u", "8u", 1, "gx_bias MRC at twice the length, the follower's density"),
        nmos("MOK", "VQ VM NT VSS", "6.4u", "8u", 4, "gx_bias MKC at twice the length"),
        resistor("RTO", "NT NTR", 24000, 0.5e-6, "gx_bias RTC at twice the value"),
        nmos("MOT", "NTR VREF VSS VSS", "2.4u", "16u", 1, "gx_bias MTC at twice the length, triode with its gate at VREF"),
        pmos("MOSP", "KICK EN VDD VDD", "1u", "0.45u", 1, "start-up, kick node high while off"),
        nmos("MOSS", "KICK VM VSS VSS", "4u", "1u", 1, "start-up, released once VM rises"),
        nmos("MOS1", "VQ KICK SU VSS", "1u", "6u", 1, "start-up, weak pull on the mirror"),
        nmos("MOS2", "SU EN VSS VSS", "1u", "0.45u", 1, "start-up, only while enabled"),
        pmos("MOSW", "KICK ENB VDD VDD", "0.5u", "50u", 1, "start-up, weak hold against a stall"),
    ]),
    # The replica's gates sit at VREF and 0.212 VREF below it, a common mode 0.175 V under the main's.
    # The triode's gate buffer follows the sources, so the gain does not depend on it.
    ("replica attenuator, input from a divider on VREF", replica() + [
        resistor("RGN", "VREF GRN", 700e3, 0.5e-6, GATE_STEP),
        resistor("RBA", "GRN XT", 1.6e6, 0.5e-6, "string, 0.5 uA from VREF"),
        resistor("RBB", "XT XB", 1.0e6, 0.5e-6, "XT at 0.303 VREF"),
        nmos("MXB", "XB EN VSS VSS", "2u", "0.45u", 1, "opens the string when off, 1 k against 3.3 M"),
        resistor("RCRP", "RP CMR", 800e3, 0.5e-6, SENSE),
        resistor("RCRN", "RN CMR", 800e3, 0.5e-6, SENSE),
        resistor("RDR", "CMR VSS", 1.884e6, 0.5e-6, "CMR at 0.825 of the output level, as in the main"),
        # Each divider resistor has a capacitor of the same time constant across it, so the dividers
        # stay flat where the resistors' own substrate capacitance would add poles.
        cmim("CGN", "VREF GRN", 6.8e-6, 6.8e-6, "69 fF, 48 ns with RGN"),
        cmim("CBA", "GRN XT", 4.5e-6, 4.5e-6, "30 fF, 48 ns with RBA"),
        cmim("CBB", "XT XB", 5.6e-6, 5.6e-6, "48 fF, 48 ns with RBB"),
        cmim("CCRP", "RP CMR", 6.3e-6, 6.3e-6, "60 fF, 48 ns with RCRP"),
        cmim("CCRN", "RN CMR", 6.3e-6, 6.3e-6, "60 fF, 48 ns with RCRN"),
        cmim("CDR", "CMR VSS", 4.1e-6, 4.1e-6, "25 fF, 48 ns with RDR"),
        pmos("MRTS", "TR CGR VDD VDD", "20u", "0.5u", 2, "load supply, a quarter of the main's"),
        nmos("MRC1", "CDR CMR CE1 VSS", "4u", "2u", 1, "output common mode sense"),
        nmos("MRC2", "CGR VREF CE2 VSS", "4u", "2u", 1, "reference input"),
        resistor("RE1", "CE1 CTR", 75e3, 0.5e-6, "degeneration, as in the main"),
        resistor("RE2", "CE2 CTR", 75e3, 0.5e-6, "degeneration"),
        nmos("MRCT", "CTR IB VSS VSS", "18u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MRCL1", "CDR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MRCL2", "CGR CDR VDD VDD", "4u", "2u", 1, "mirror load"),
        resistor("RZ", "CGR CZ", 160e3, 0.5e-6, "zero for the Miller loop, well below the output pole"),
        cmim("CCR", "CZ TR", 20e-6, 20e-6, "Miller capacitor, 0.6 pF, for 60 degrees at ss, 3.0 V, -40 C with bcs capacitors"),
    ]),
    ("level shift of the replica outputs by one Vgs", [
        nmos("M1A", "AA RP S1 VSS", "4.8u", "12u", 1, "follower, gx_ybuf's at half its W/L and current, long for matching"),
        pmos("MIA", "AA VQ VDD VDD", "4u", "4u", 1, "follower current, half of gx_ybuf's, twice MOD's W/L"),
        nmos("M3A", "VDD AA BA VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCA", "BA IB VSS VSS", "9u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2A", "S1 BA VSS VSS", "4u", "1u", 1, "sinks two replica cells"),
        cmim("CAA", "AA VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
        nmos("M1B", "AB RN S2 VSS", "4.8u", "12u", 1, "follower, gx_ybuf's at half its W/L and current, long for matching"),
        pmos("MIB", "AB VQ VDD VDD", "4u", "4u", 1, "follower current, half of gx_ybuf's, twice MOD's W/L"),
        nmos("M3B", "VDD AB BB VSS", "2u", "1u", 1, "shifts the loop node down"),
        nmos("MCB", "BB IB VSS VSS", "9u", "2u", 1, "shift current, 2.5 uA"),
        nmos("M2B", "S2 BB VSS VSS", "4u", "1u", 1, "sinks two replica cells"),
        cmim("CAB", "AB VSS", 18.3e-6, 18.3e-6, "loop pole, 0.5 pF for the larger squarers"),
    ]),
    ("squarers, IOP - ION = beta VD^2, into VTUNE less the reference", [
        sqcell("Q11", "RN", "S1", "IOPN", SQUARER),
        sqcell("Q22", "RP", "S2", "IOPN", SQUARER),
        sqcell("Q12", "RN", "S2", "VTUNE", SQUARER),
        sqcell("Q21", "RP", "S1", "VTUNE", SQUARER),
        pmos("MPNB", "NB VQ VDD VDD", "4u", "4u", 1, "cell sink bias, half of gx_ybuf's"),
        nmos("MNB", "NB NB VSS VSS", "1u", "2u", 1, "gx_ybuf's bias diode at half width and current"),
        pmos("MPI1", "IOPN IOPN VDD VDD", "12u", "3u", 1, "IOP mirror, 0.9 % of K per sigma, pole near 30 MHz"),
        pmos("MPI2", "VTUNE IOPN VDD VDD", "12u", "3u", 1, "IOP mirror"),
    ]),
    ("reference sink VREF/RX", [
        pmos("MVT", "VS PB VDD VDD", "4u", "2u", 1, "amplifier tail, 2.5 uA"),
        pmos("MVA", "XG X VS VDD", "8u", "4u", 1, "PMOS pair for inputs near 0.5 V, 32 um2 for matching"),
        pmos("MVB", "XD XT VS VDD", "8u", "4u", 1, "PMOS pair"),
        nmos("MVL1", "XD XD VSS VSS", "4u", "4u", 1, "mirror load, 16 um2, 0.9 % of K per sigma at 4 um2"),
        nmos("MVL2", "XG XD VSS VSS", "4u", "4u", 1, "mirror load"),
        nmos("MX", "VTUNE XG X VSS", "4u", "2u", 1, "follower inside the loop, sinks from VTUNE"),
        resistor("RX", "X VSS", 51.6e3, 0.5e-6, "sets the gain target, K = 1 at tt"),
        cmim("CX", "XG VSS", 11e-6, 11e-6, "dominant pole, 0.18 pF"),
    ]),
    ("integrator and parking", [
        cmim("CT", "VTZ VSS", 73e-6, 73e-6, "integrator, 8 pF, crossover 0.3 to 1.4 MHz over the corners"),
        resistor("RTZ", "VTUNE VTZ", 13.2e3, 2e-6, "zero near 1.5 MHz, phase for the cold corner's crossover"),
        # VTUNE parks at VDD, above its working range. The loop pulls it down by about 0.8 V while the
        # replica wakes, and it then lands near its final value instead of far below it.
        resistor("RPK", "VDD PK", 70e3, 0.5e-6, "limits the park current"),
        nmos("MPKN", "VTUNE ENB PK VSS", "1u", "0.45u", 1, "parks VTUNE at VDD when off"),
        pmos("MPKP", "VTUNE EN PK VDD", "1u", "0.45u", 1, "parks VTUNE at VDD when off"),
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
        nmos("MDRP", "RP ENB VSS VSS", "1u", "0.45u", 1, "parks the replica output"),
        nmos("MDRN", "RN ENB VSS VSS", "1u", "0.45u", 1, "parks the replica output"),
        nmos("MDMR", "MR ENB VSS VSS", "1u", "0.45u", 1, "parks the replica pair's sources"),
        pmos("MDCR", "CSR EN VDD VDD", "1u", "0.45u", 1, "parks the replica buffer source"),
        pmos("MDCT", "CTR EN VDD VDD", "1u", "0.45u", 1, "parks the replica amplifier tail high, since MRC2 sees VREF"),
        nmos("MDBA", "BA ENB VSS VSS", "1u", "0.45u", 1, "parks the sink gate"),
        nmos("MDBB", "BB ENB VSS VSS", "1u", "0.45u", 1, "parks the sink gate"),
        nmos("MDS1", "S1 ENB VSS VSS", "1u", "0.45u", 1, "parks the replica cells' sources"),
        nmos("MDS2", "S2 ENB VSS VSS", "1u", "0.45u", 1, "parks the replica cells' sources"),
        nmos("MDVS", "VS ENB VSS VSS", "1u", "0.45u", 1, "parks the reference amplifier's tail"),
        nmos("MDNB", "NB ENB VSS VSS", "1u", "0.45u", 1, "cell sinks off"),
        pmos("MDQ", "VQ EN VDD VDD", "1u", "0.45u", 1, "constant-overdrive mirror off"),
        nmos("MDM", "VM ENB VSS VSS", "1u", "0.45u", 1, "constant-overdrive diode off"),
    ]),
    ("estimated wire loads", [
        wire("CWV", "VTUNE", 20e-15, "VTUNE inside the block"),
        wire("CWRP", "RP", 10e-15, "replica output to two cells and a follower"),
        wire("CWRN", "RN", 10e-15, "replica output to two cells and a follower"),
        wire("CWTR", "TR", 5e-15, "replica load supply"),
        wire("CWGR", "VGR", 5e-15, "replica triode gate"),
        wire("CWCG", "CGR", 5e-15, "feedback output"),
        wire("CWXG", "XG", 5e-15, "reference amplifier output"),
        wire("CWIO", "IOPN", 5e-15, "IOP mirror gate"),
    ]),
]

if __name__ == "__main__":
    main("gx_agc", PORTS, GROUPS)
