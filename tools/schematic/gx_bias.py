"""Constant-gm bias with six current outputs, gx_bias."""

from schgen import main, nmos, pmos, rppd

OUTPUTS = ("IBX", "IBY", "IBC1", "IBC2", "IBO", "IBA")

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB")] + [("opin", output) for output in OUTPUTS]

DESCRIPTION = ("Constant-gm reference. MSUW holds kick high while MREF carries no current, so the off state is"
               " no operating point when enabled and the DC analyses start too. It draws about 0.3 uA through"
               " MSUS once the reference runs, and nothing when disabled.")

GROUPS = [
    ("constant-gm core", [
        pmos("MPA", "vn vp VDD VDD", "16u", "4u", 2, "long L, same size as the outputs"),
        pmos("MPB", "vp vp VDD VDD", "16u", "4u", 2, "long L, 0.4 V overdrive at 10 uA"),
        nmos("MREF", "vn vn VSS VSS", "20u", "4u", 2, "0.2 V overdrive at 10 uA, long L to match MK"),
        nmos("MK", "vp vn nr VSS", "80u", "4u", 8, "four times MREF, K = 4"),
        rppd("RREF", "nr VSS", "1u", "38.6u", "10 kOhm sets 10 uA, gm of MREF = 1/R"),
    ]),
    ("outputs", [
        pmos(f"MO{index}", f"{output} vp VDD VDD", "16u", "4u", 2, "long L, 0.1 % change over 0.8 to 1.3 V out")
        for index, output in enumerate(OUTPUTS, 1)
    ]),
    ("power down", [
        pmos("MOFFP", "vp EN VDD VDD", "1u", "0.45u", 1, "power-down, mirror gates to VDD"),
        nmos("MOFFN", "vn ENB VSS VSS", "1u", "0.45u", 1, "power-down, reference gate to VSS"),
    ]),
    ("start-up", [
        pmos("MSUP", "kick EN VDD VDD", "1u", "0.45u", 1, "precharges kick while disabled"),
        nmos("MSUS", "kick vn VSS VSS", "4u", "1u", 1, "clears kick once MREF conducts"),
        nmos("MSU1", "vp kick su VSS", "1u", "6u", 1, "weak pull, start overshoot about 30 %"),
        nmos("MSU2", "su EN VSS VSS", "1u", "0.45u", 1, "opens the start-up path while disabled"),
        pmos("MSUW", "kick ENB VDD VDD", "0.5u", "50u", 1, "weak keeper on kick, long L for a fraction of a uA"),
    ]),
]

if __name__ == "__main__":
    main("gx_bias", PORTS, GROUPS, DESCRIPTION)
