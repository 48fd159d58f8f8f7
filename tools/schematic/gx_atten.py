"""Input attenuator with a triode-MOS degenerated pair, gx_atten."""

from schgen import cmim, main, nmos, pmos, resistor

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VTUNE"), ("ipin", "IB")]

TAIL = "tail, 6x bias, 0.1 V Vdsat for ff headroom"
CM_CURRENT = "common-mode current, small for the output pole"

GROUPS = [
    ("input divider, 0.35 of the input reaches the gates", [
        resistor("RSP", "INP GP", 130e3, 0.5e-6, "series arm, 400k input resistance"),
        resistor("RSN", "INN GN", 130e3, 0.5e-6, "series arm"),
        resistor("RHP", "GP MP", 70e3, 0.5e-6, "shunt half, ratio with series arm"),
        resistor("RHN", "GN MN", 70e3, 0.5e-6, "shunt half"),
        nmos("MSN", "MP EN MN VSS", "2u", "0.45u", 1, "opens shunt when off, few k vs 140k"),
        pmos("MSP", "MN ENB MP VDD", "4u", "0.45u", 1, "other half of shunt switch"),
    ]),
    ("degenerated pair", [
        nmos("MP1", "OUTP GP SP VSS", "18u", "2u", 2, "pair, 60 uA at 0.35 V overdrive"),
        nmos("MN1", "OUTN GN SN VSS", "18u", "2u", 2, "pair, 60 uA at 0.35 V overdrive"),
        nmos("MT", "SP VTUNE SN VSS", "4u", "16u", 4, "triode degeneration, about 60k at tt"),
        nmos("MTP", "SP IB VSS VSS", "216u", "2u", 12, TAIL),
        nmos("MTN", "SN IB VSS VSS", "216u", "2u", 12, TAIL),
        nmos("MB", "IB IB VSS VSS", "36u", "2u", 2, "bias diode, 10 uA in"),
    ]),
    ("loads and common-mode feedback", [
        resistor("RLP", "T OUTP", 32e3, 1e-6, "load, carries the tail at 3.0 V and ss"),
        resistor("RLN", "T OUTN", 32e3, 1e-6, "load"),
        pmos("MTS", "T ENB VDD VDD", "40u", "0.45u", 4, "load switch, 20 mV at 130 uA"),
        pmos("MIP", "OUTP CG VDD VDD", "5u", "1u", 1, CM_CURRENT),
        pmos("MIN", "OUTN CG VDD VDD", "5u", "1u", 1, CM_CURRENT),
        resistor("RCP", "OUTP CMS", 140e3, 0.5e-6, "output common-mode sense"),
        resistor("RCN", "OUTN CMS", 140e3, 0.5e-6, "output common-mode sense"),
        resistor("RD", "CMS VSS", 330e3, 0.5e-6, "CMS at 0.825 of the output level"),
        nmos("MC1", "CD CMS CE1 VSS", "4u", "2u", 1, "sense input"),
        nmos("MC2", "CG MP CE2 VSS", "4u", "2u", 1, "input common mode as reference"),
        resistor("RE1", "CE1 CT", 75e3, 0.5e-6, "degeneration, slews fast at low gm"),
        resistor("RE2", "CE2 CT", 75e3, 0.5e-6, "degeneration"),
        nmos("MCT", "CT IB VSS VSS", "36u", "2u", 2, "amplifier tail, 10 uA for slew"),
        pmos("MCL1", "CD CD VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MCL2", "CG CD VDD VDD", "4u", "2u", 1, "mirror load"),
        cmim("CCG", "VDD CG", 36.5e-6, 36.5e-6, "dominant pole of the loop, 2 pF"),
    ]),
    ("power down", [
        nmos("MDB", "IB ENB VSS VSS", "2u", "0.45u", 1, "bias gate off"),
        pmos("MDT", "CG EN VDD VDD", "2u", "0.45u", 1, "load supply off"),
        nmos("MOP", "OUTP ENB VSS VSS", "1u", "0.45u", 1, "parks OUTP at VSS"),
        nmos("MON", "OUTN ENB VSS VSS", "1u", "0.45u", 1, "parks OUTN at VSS"),
    ]),
]

if __name__ == "__main__":
    main("gx_atten", PORTS, GROUPS)
