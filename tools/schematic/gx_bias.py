"""Constant-gm bias and constant-overdrive bias for the core, gx_bias."""

from schgen import main, nmos, pmos, resistor, rppd, wire

OUTPUTS = ("IBX", "IBY", "IBO", "IBA")
CORE_OUTPUTS = ("IBC1", "IBC2")

PORTS = ([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "VREF")]
         + [("opin", output) for output in OUTPUTS + CORE_OUTPUTS])

DESCRIPTION = ("Constant-gm reference for the attenuators, the gain loop and the op-amp, and a constant-overdrive"
               " reference for the core. The second one is a beta multiplier whose resistor is a triode NMOS with"
               " its gate at VREF, so its overdrive is (beta_t/beta_ref)(VREF - VT) and no longer follows mobility."
               " MSUW and MSUW2 hold the kick nodes high while the references carry no current, so the off state is"
               " no operating point when enabled and the DC analyses start too.")

GROUPS = [
    ("constant-gm core", [
        pmos("MPA", "vn vp VDD VDD", "8u", "4u", 1, "half an output, the core runs at 5 uA"),
        pmos("MPB", "vp vp VDD VDD", "8u", "4u", 1, "long L, 0.4 V overdrive at 5 uA"),
        nmos("MREF", "vn vn VSS VSS", "10u", "4u", 1, "0.2 V overdrive at 5 uA, long L to match MK"),
        nmos("MK", "vp vn nr VSS", "40u", "4u", 4, "four times MREF, K = 4"),
        rppd("RREF", "nr VSS", "1u", "77.4u", "20 kOhm sets 5 uA, gm of MREF = 1/R"),
    ]),
    ("outputs", [
        pmos(f"MO{index}", f"{output} vp VDD VDD", "16u", "4u", 2, "twice MPB, long L, 0.1 % over 0.8 to 1.3 V out")
        for index, output in enumerate(OUTPUTS, 1)
    ]),
    ("constant-overdrive core", [
        pmos("MPC", "vm vq VDD VDD", "4u", "4u", 1, "half an output, the core runs near 6.8 uA at tt"),
        pmos("MPD", "vq vq VDD VDD", "4u", "4u", 1, "matched to MPC"),
        nmos("MRC", "vm vm VSS VSS", "1.6u", "4u", 1, "the followers' current density, so its overdrive is theirs"),
        nmos("MKC", "vq vm nt VSS", "6.4u", "4u", 4, "four times MRC, K = 4"),
        resistor("RTC", "nt ntr", 12000, 0.5e-6, "poly share of the resistor: the overdrive falls when cold, where the swing is smaller and the offset larger"),
        nmos("MTC", "ntr VREF VSS VSS", "2.4u", "8u", 1, "triode with its gate at VREF, with RTC sets the followers' overdrive"),
    ]),
    ("core outputs", [
        pmos(f"MC{index}", f"{output} vq VDD VDD", "8u", "4u", 1, "twice MPD, about 14 uA at tt into a source buffer and its level shifts")
        for index, output in enumerate(CORE_OUTPUTS, 1)
    ]),
    ("power down", [
        pmos("MOFFP", "vp EN VDD VDD", "1u", "0.45u", 1, "power-down, mirror gates to VDD"),
        nmos("MOFFN", "vn ENB VSS VSS", "1u", "0.45u", 1, "power-down, reference gate to VSS"),
        pmos("MOFFQ", "vq EN VDD VDD", "1u", "0.45u", 1, "power-down, core mirror gates to VDD"),
        nmos("MOFFM", "vm ENB VSS VSS", "1u", "0.45u", 1, "power-down, core reference gate to VSS"),
    ]),
    ("start-up", [
        pmos("MSUP", "kick EN VDD VDD", "1u", "0.45u", 1, "precharges kick while disabled"),
        nmos("MSUS", "kick vn VSS VSS", "4u", "1u", 1, "clears kick once MREF conducts"),
        nmos("MSU1", "vp kick su VSS", "1u", "6u", 1, "weak pull, start overshoot about 30 %"),
        nmos("MSU2", "su EN VSS VSS", "1u", "0.45u", 1, "opens the start-up path while disabled"),
        pmos("MSUW", "kick ENB VDD VDD", "0.5u", "50u", 1, "weak keeper on kick, long L for a fraction of a uA"),
        pmos("MSUP2", "kick2 EN VDD VDD", "1u", "0.45u", 1, "precharges kick2 while disabled"),
        nmos("MSUS2", "kick2 vm VSS VSS", "4u", "1u", 1, "clears kick2 once MRC conducts"),
        nmos("MSU3", "vq kick2 su2 VSS", "1u", "6u", 1, "weak pull on the core mirror"),
        nmos("MSU4", "su2 EN VSS VSS", "1u", "0.45u", 1, "opens the start-up path while disabled"),
        pmos("MSUW2", "kick2 ENB VDD VDD", "0.5u", "50u", 1, "weak keeper on kick2"),
    ]),
    ("estimated wire loads", [
        wire("CWVP", "vp", 15e-15, "output mirror gates"),
        wire("CWVQ", "vq", 10e-15, "core output mirror gates"),
        wire("CWVN", "vn", 5e-15, "reference gate"),
        wire("CWVM", "vm", 5e-15, "core reference gate"),
    ]),
]

if __name__ == "__main__":
    main("gx_bias", PORTS, GROUPS, DESCRIPTION)
