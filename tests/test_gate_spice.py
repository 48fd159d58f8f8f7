import pytest

from tools.gate_spice import NetlistError, cell_pins, to_spice

PORTS = ["clk", "rst_n", "d", "q"]


def convert(case, verilog):
    return to_spice(verilog, case("gates_cells.spice"), PORTS, "gates_small.v")


def test_small_netlist_gives_its_known_subcircuit(case):
    assert convert(case, case("gates_small.v")) == case("gates_small.spice")


def test_pins_follow_the_library_not_the_netlist(case):
    pins = cell_pins(case("gates_cells.spice"))
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_buf_1"] == ["X", "A", "VDD", "VSS"]


def test_ports_keep_the_order_asked_for(case):
    text = to_spice(case("gates_small.v"), case("gates_cells.spice"), ["q", "d", "clk", "rst_n"], "x.v")
    assert ".subckt ctrl_small q d clk rst_n VDD VSS" in text


def test_a_wrong_port_list_fails(case):
    with pytest.raises(NetlistError):
        to_spice(case("gates_small.v"), case("gates_cells.spice"), ["clk", "d", "q"], "x.v")


def test_a_connected_cell_without_spice_fails(case):
    verilog = case("gates_small.v").replace("sg13g2_inv_1 clkload0", "sg13g2_inv_9 clkload0")
    with pytest.raises(NetlistError, match="sg13g2_inv_9"):
        convert(case, verilog)


def test_a_pin_the_cell_lacks_fails(case):
    with pytest.raises(NetlistError, match="Q_N"):
        convert(case, case("gates_small.v").replace(".D(net1)", ".D(net1), .Q_N(net1)"))


def test_a_constant_on_a_pin_fails(case):
    with pytest.raises(NetlistError):
        convert(case, case("gates_small.v").replace(".D(net1)", ".D(1'b0)"))


def test_a_garbled_netlist_fails(case):
    text = case("gates_small.v")
    with pytest.raises(NetlistError):
        convert(case, text.replace("endmodule", ""))
    with pytest.raises(NetlistError):
        convert(case, text.replace(".CLK(clk));", ".CLK(clk);"))
    with pytest.raises(NetlistError):
        convert(case, "")


def test_an_empty_library_fails(case):
    with pytest.raises(NetlistError):
        to_spice(case("gates_small.v"), "* nothing\n", PORTS, "x.v")
