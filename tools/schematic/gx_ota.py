"""Two-stage Miller op-amp, gx_ota."""

from schgen import cmim, main, nmos, pmos, rppd

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "ENB"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUT"), ("iopin", "IB")]

INPUT_PAIR = ("28u", "2u", 4)
LOAD = ("16u", "2u", 2)

GROUPS = [
    ("bias and first stage", [
        nmos("M1", "IB IB VSS VSS", "4u", "2u", 1, "bias diode 10 uA, L 2u as the sink it sets"),
        nmos("M2", "tail IB VSS VSS", "8u", "2u", 2, "tail 20 uA, 2x bias"),
        nmos("M3", "ld INN tail VSS", *INPUT_PAIR, "input pair 10 uA each, 56 um2 for 1.3 mV offset sigma"),
        nmos("M4", "A INP tail VSS", *INPUT_PAIR, "input pair, as M3"),
        pmos("M5", "ld ld VDD VDD", *LOAD, "load 10 uA, W/L 8 near the density of M7"),
        pmos("M6", "A ld VDD VDD", *LOAD, "load mirror, as M5"),
    ]),
    ("output stage, class A", [
        pmos("M7", "OUT A VDD VDD", "120u", "0.5u", 12, "driver, W/L 240 for 0.35 V headroom at 120 uA out"),
        nmos("M8", "OUT IB VSS VSS", "112u", "2u", 14, "class A sink, 28x bias, 150 uA at ss cold"),
        # 7k from 260 l/w + 70e-6/w, without the width offset of resistor()
        rppd("R1", "A z", "2e-6", "53.6e-6", "nulling resistor 7k, zero near the output pole"),
        cmim("C1", "z OUT", "20.0e-6", "20.0e-6", "Miller cap 0.6 pF, 60 deg at OUT 0.65 V ss cold"),
    ]),
    ("power down", [
        nmos("M9", "IB ENB VSS VSS", "1u", "0.45u", 1, "holds the bias gates off"),
        pmos("M10", "A EN VDD VDD", "1u", "0.45u", 1, "holds the driver off"),
    ]),
]

if __name__ == "__main__":
    main("gx_ota", PORTS, GROUPS)
