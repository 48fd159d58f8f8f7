import pytest

from benches import loop_cut
from measure.data import MeasurementError


def test_only_the_sink_gate_of_gx_ybuf_moves_to_the_cut(case):
    cut = loop_cut.cut_at_gate(case("ybuf_cells.spice"), "gx_ybuf", "XMS", "G2")
    assert ".subckt gx_ybuf_cut VDD VSS EN ENB IN OUT IB G2 G2M" in cut
    assert "XMS OUT G2M VSS VSS sg13_hv_nmos" in cut
    assert "XMS OUT G2 VSS" not in cut
    # the driver side, the switch and the other cell keep G2
    assert "XMLS VDD A G2 VSS" in cut
    assert "XMSG G2 ENB VSS VSS" in cut
    assert "XMS VSS G2 VSS VSS" in cut


def test_a_cut_at_a_port_adds_only_the_load_side(case):
    cut = loop_cut.cut_at_gate(case("ybuf_cells.spice"), "gx_ybuf", "XMF", "IN")
    assert ".subckt gx_ybuf_cut VDD VSS EN ENB IN OUT IB INM" in cut
    assert "XMF A INM OUT VSS" in cut


def test_a_cell_without_the_device_fails(case):
    with pytest.raises(MeasurementError):
        loop_cut.cut_at_gate(case("ybuf_cells.spice"), "gx_ybuf", "XMQ", "G2")


def test_a_device_whose_gate_is_elsewhere_fails(case):
    with pytest.raises(MeasurementError):
        loop_cut.cut_at_gate(case("ybuf_cells.spice"), "gx_ybuf", "XMLB", "G2")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasurementError):
        loop_cut.cut_at_gate("* empty\n", "gx_ybuf", "XMS", "G2")
