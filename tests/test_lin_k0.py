import importlib.util
import os

import pytest

from measure.data import MeasurementError

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("lin_k0", os.path.join(HERE, "..", "benches", "lin_k0.py"))
lin_k0 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lin_k0)


def _cells():
    with open(os.path.join(HERE, "cases", "sqcell_cells.spice")) as handle:
        return handle.read()


def test_the_triode_of_the_squarer_is_shorted_and_nothing_else():
    shorted = lin_k0.short_predistortion(_cells())
    assert "RK0 G MG 1m" in shorted
    assert "XMK G VSS MG MG" not in shorted
    assert "XMK A VSS OUT OUT" in shorted
    assert shorted.count("XMM D MG S VSS") == 1


def test_a_netlist_without_the_triode_fails():
    with pytest.raises(MeasurementError):
        lin_k0.short_predistortion(_cells().replace("XMK G VSS MG MG", "XMX G VSS MG MG"))


def test_a_netlist_without_the_squarer_fails():
    with pytest.raises(MeasurementError):
        lin_k0.short_predistortion("* empty\n")
