"""Enable level shifter from VDDD to VDD, gx_lvlsh."""

from schgen import main, nmos, pmos, wire

PORTS = [("iopin", "VDDD"), ("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT"), ("opin", "OUTB")]

DESCRIPTION = ("OUT starts low at power-up. MN2 holds q low when VDDD is up, and MCQ and MCQB hold it low"
               " when VDDD is not.")

DRIVE = "about 1 ns edges into 0.3 pF of enable gates"

GROUPS = [
    ("input inverter on VDDD", [
        pmos("MINP", "inb IN VDDD VDDD", "2u", "0.45u", 1, "VDDD inverter, drives the MN2 gate"),
        nmos("MINN", "inb IN VSS VSS", "1u", "0.45u", 1, "VDDD inverter pull-down"),
    ]),
    ("latch on VDD", [
        nmos("MN1", "qb IN VSS VSS", "8u", "0.45u", 2, "wide, beats MP1 with 1.08 V of gate drive at ss and -40 C"),
        nmos("MN2", "q inb VSS VSS", "8u", "0.45u", 2, "wide, beats MP2 with 1.08 V of gate drive at ss and -40 C"),
        pmos("MP1", "qb q VDD VDD", "0.5u", "1u", 1, "weak latch load, loses to MN1 and MN2"),
        pmos("MP2", "q qb VDD VDD", "0.5u", "1u", 1, "weak latch load, loses to MN1 and MN2"),
    ]),
    ("OUT driver", [
        pmos("MSP1", "outn q VDD VDD", "1u", "0.45u", 1, "trips near 1.1 V to catch the slow rise of q"),
        nmos("MSN1", "outn q VSS VSS", "2u", "0.45u", 1, "strong pull-down sets the low threshold"),
        pmos("MDP1", "OUT outn VDD VDD", "6u", "0.45u", 2, DRIVE),
        nmos("MDN1", "OUT outn VSS VSS", "2u", "0.45u", 1, DRIVE),
    ]),
    ("OUTB driver", [
        pmos("MSP2", "outp qb VDD VDD", "1u", "0.45u", 1, "trips near 1.1 V to catch the slow rise of qb"),
        nmos("MSN2", "outp qb VSS VSS", "2u", "0.45u", 1, "strong pull-down sets the low threshold"),
        pmos("MDP2", "OUTB outp VDD VDD", "6u", "0.45u", 2, DRIVE),
        nmos("MDN2", "OUTB outp VSS VSS", "2u", "0.45u", 1, DRIVE),
    ]),
    ("power-up state", [
        pmos("MCQB", "VDD qb VDD VDD", "1u", "2u", 1, "gate cap, lifts qb with VDD at power-up"),
        nmos("MCQ", "VSS q VSS VSS", "1u", "2u", 1, "gate cap, holds q low at power-up"),
    ]),
    ("estimated wire loads", [
        wire("CWQ", "q", 5e-15, "latch node"),
        wire("CWQB", "qb", 5e-15, "latch node"),
    ]),
]

if __name__ == "__main__":
    main("gx_lvlsh", PORTS, GROUPS, DESCRIPTION)
