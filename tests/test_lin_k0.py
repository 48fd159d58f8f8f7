import pytest

from benches import lin_k0
from measure.data import MeasurementError


def test_the_triode_of_the_squarer_is_shorted_and_nothing_else(case):
    shorted = lin_k0.short_predistortion(case("sqcell_cells.spice"))
    assert "RK0 G MG 1m" in shorted
    assert "XMK G VSS MG MG" not in shorted
    assert "XMK A VSS OUT OUT" in shorted
    assert shorted.count("XMM D MG S VSS") == 1


def test_a_netlist_without_the_triode_fails(case):
    with pytest.raises(MeasurementError):
        lin_k0.short_predistortion(case("sqcell_cells.spice").replace("XMK G VSS MG MG", "XMX G VSS MG MG"))


def test_a_netlist_without_the_squarer_fails():
    with pytest.raises(MeasurementError):
        lin_k0.short_predistortion("* empty\n")
