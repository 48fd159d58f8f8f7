"""Input attenuator with a triode-MOS degenerated pair, gx_atten."""

from schgen import cmim, main, nmos, pmos, resistor, wire


PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VTUNE"), ("ipin", "IB"), ("ipin", "VREF")]


def gain_stage(scale, note):
    """Pair, tails, loads and the triode with its gate buffer; SCALE divides every current.

    gx_agc's replica calls this with scale 4, so the two share one gain law and K rests on
    ratios of like devices. Widths divide by SCALE and resistors multiply by it. The triode, its
    buffer diode and the buffer source have four fingers here and one in the replica, so that both
    have the same finger width and the narrow-channel shift cancels between them.
    """
    def w(microns):
        return f"{microns / scale:g}u"

    return [
        nmos("MP1", "OUTP GP SP VSS", w(32), "1u", max(1, 4 // scale), "pair, 0.16 V overdrive " + note),
        nmos("MN1", "OUTN GN SN VSS", w(32), "1u", max(1, 4 // scale), "pair, 0.16 V overdrive " + note),
        nmos("MTP", "SP IB VSS VSS", w(216), "2u", max(1, 12 // scale), "tail, 6x bias, 0.1 V Vdsat"),
        nmos("MTN", "SN IB VSS VSS", w(216), "2u", max(1, 12 // scale), "tail, 6x bias, 0.1 V Vdsat"),
        nmos("MB", "IB IB VSS VSS", "36u", "2u", 2, "bias diode, 10 uA in"),
        resistor("RLP", "T OUTP", 16e3 * scale, 2e-6, "load, sets the output pole"),
        resistor("RLN", "T OUTN", 16e3 * scale, 2e-6, "load"),
        # half of each pair current comes from a current source, so the loads drop only 0.5 V
        # while the pair's current swing stays a quarter of its bias at full scale
        nmos("MNI", "PI IB VSS VSS", w(9), "2u", 1, "feeds the source bias, a quarter of IB"),
        pmos("MPI", "PI PI VDD VDD", w(2), "2u", 1, "source bias diode"),
        pmos("MIP", "OUTP PI VDD VDD", w(24), "2u", max(1, 3 // scale), "half the pair current, 12x, long for noise"),
        pmos("MIN", "OUTN PI VDD VDD", w(24), "2u", max(1, 3 // scale), "half the pair current, 12x"),
        # triode and its gate buffer: the diode MD stands on the midpoint of SP and SN, so the
        # triode's overdrive follows only its own current and never the input common mode
        nmos("MT", "SP VG SN VSS", w(3.6), "6u", max(1, 4 // scale), "triode degeneration, small gate for a fast buffer, wide enough that its gate leaves the buffer source room at ss_hot"),
        resistor("RMP", "SP M", 50e3 * scale, 0.5e-6, "source midpoint, 15 % of the degeneration"),
        resistor("RMN", "M SN", 50e3 * scale, 0.5e-6, "source midpoint"),
        nmos("MD", "VG VG M VSS", w(3), "8u", max(1, 4 // scale), "gate buffer diode, weak so that less buffer current leaves the tails"),
        pmos("MTC", "VG VTUNE CR VDD", w(32), "4u", max(1, 8 // scale), "buffer current from VTUNE, low Vdsat at ss_hot"),
        # The source resistor halves MTC's transconductance, which sets the gain loop's gain, without
        # the gate area that a longer MTC would put on VTUNE.
        resistor("RTS", "CS CR", 25e3 * scale, 1e-6, "source degeneration, about 2.5/gm at 20 uA, sets the gain loop's gain at ss_cold"),
        pmos("MTCS", "CS ENB VDD VDD", w(8), "0.45u", 1, "buffer current switch"),
    ]


TAIL_NOTE = "at 60 uA"

GROUPS = [
    ("input divider, 0.35 of the input reaches the gates", [
        resistor("RSP", "INP GP", 130e3, 0.5e-6, "series arm, 400k input resistance"),
        resistor("RSN", "INN GN", 130e3, 0.5e-6, "series arm"),
        resistor("RHP", "GP MP", 70e3, 0.5e-6, "shunt half, ratio with series arm"),
        resistor("RHN", "GN MN", 70e3, 0.5e-6, "shunt half"),
        # the switch is split so that its midpoint MC stays at the input common mode
        nmos("MSN1", "MP EN MC VSS", "4u", "0.45u", 1, "shunt switch half, few k vs 140k"),
        pmos("MSP1", "MC ENB MP VDD", "8u", "0.45u", 1, "shunt switch half"),
        nmos("MSN2", "MC EN MN VSS", "4u", "0.45u", 1, "shunt switch half"),
        pmos("MSP2", "MN ENB MC VDD", "8u", "0.45u", 1, "shunt switch half"),
    ]),
    ("degenerated pair", gain_stage(1, TAIL_NOTE)),
    ("load supply and common-mode feedback", [
        pmos("MTS", "T CG VDD VDD", "80u", "0.5u", 8, "load supply, 0.3 V drop at 3.0 V, ss_hot"),
        resistor("RCP", "OUTP CMS", 200e3, 0.5e-6, "output common-mode sense, 5 % of the load"),
        resistor("RCN", "OUTN CMS", 200e3, 0.5e-6, "output common-mode sense"),
        resistor("RD", "CMS VSS", 471e3, 0.5e-6, "CMS at 0.825 of the output level"),
        # The outputs are held at VREF / 0.825, the replica's level, and not at the input common
        # mode, since K moved by 3 % per 0.1 V of input common mode when the core followed it.
        nmos("MC1", "CD CMS CE1 VSS", "4u", "2u", 1, "sense input"),
        nmos("MC2", "CG VREF CE2 VSS", "4u", "2u", 1, "VREF as reference, as in the replica"),
        resistor("RE1", "CE1 CT", 75e3, 0.5e-6, "degeneration, widens the input range"),
        resistor("RE2", "CE2 CT", 75e3, 0.5e-6, "degeneration"),
        nmos("MCT", "CT IB VSS VSS", "18u", "2u", 1, "amplifier tail, 5 uA"),
        pmos("MCL1", "CD CD VDD VDD", "4u", "2u", 1, "mirror load"),
        pmos("MCL2", "CG CD VDD VDD", "4u", "2u", 1, "mirror load"),
        resistor("RZ", "CG CZ", 20e3, 0.5e-6, "zero for the Miller loop"),
        cmim("CCM", "CZ T", 16.3e-6, 16.3e-6, "Miller capacitor, 0.4 pF"),
    ]),
    ("power down", [
        nmos("MDB", "IB ENB VSS VSS", "2u", "0.45u", 1, "bias gate off"),
        pmos("MDT", "CG EN VDD VDD", "2u", "0.45u", 1, "load supply off"),
        pmos("MDI", "PI EN VDD VDD", "1u", "0.45u", 1, "current sources off"),
        pmos("MDD", "CD EN VDD VDD", "1u", "0.45u", 1, "parks the mirror"),
        pmos("MDC", "CT EN VDD VDD", "1u", "0.45u", 1, "parks the amplifier tail high, since MC2 sees VREF"),
        nmos("MDM", "MC ENB VSS VSS", "1u", "0.45u", 1, "parks the reference, switch halves off"),
        nmos("MDG", "VG ENB VSS VSS", "1u", "0.45u", 1, "parks the triode gate"),
        nmos("MDS", "M ENB VSS VSS", "1u", "0.45u", 1, "parks the pair's sources through RM"),
        pmos("MDCS", "CS EN VDD VDD", "1u", "0.45u", 1, "parks the buffer source"),
        nmos("MOP", "OUTP ENB VSS VSS", "1u", "0.45u", 1, "parks OUTP at VSS"),
        nmos("MON", "OUTN ENB VSS VSS", "1u", "0.45u", 1, "parks OUTN at VSS"),
    ]),
    ("estimated wire loads", [
        wire("CWP", "OUTP", 10e-15, "output routing"),
        wire("CWN", "OUTN", 10e-15, "output routing"),
        wire("CWT", "T", 10e-15, "load supply rail"),
        wire("CWG", "VG", 8e-15, "triode gate"),
        wire("CWGP", "GP", 5e-15, "pair gate"),
        wire("CWGN", "GN", 5e-15, "pair gate"),
        wire("CWC", "CG", 5e-15, "feedback output"),
        wire("CWS", "CMS", 5e-15, "sense node"),
    ]),
]

if __name__ == "__main__":
    main("gx_atten", PORTS, GROUPS)
