import pytest

from tools.netlist_match import NetlistError, differences, main

FAILING = ["match_swapped.spice", "match_swapped_inside.spice", "match_resized.spice", "match_missing.spice",
           "match_extra.spice", "match_merged.spice", "match_split.spice"]


def test_a_netlist_matches_itself(case):
    assert differences(case("match_base.spice"), case("match_base.spice")) == []


def test_renamed_nets_and_another_device_order_match(case):
    assert differences(case("match_base.spice"), case("match_renamed.spice")) == []


@pytest.mark.parametrize("name", FAILING)
def test_a_changed_circuit_does_not_match(case, name):
    assert differences(case("match_base.spice"), case(name))


def test_a_swapped_drain_and_source_is_named(case):
    found = differences(case("match_base.spice"), case("match_swapped.spice"))
    assert any(line.startswith("XM2 terminal 1") for line in found)


def test_a_merged_net_is_named(case):
    found = differences(case("match_base.spice"), case("match_merged.spice"))
    assert any("merged" in line for line in found)


def test_a_split_net_is_named(case):
    found = differences(case("match_base.spice"), case("match_split.spice"))
    assert any("split" in line for line in found)


def test_a_changed_port_list_does_not_match(case):
    base = case("match_base.spice")
    assert differences(base, base.replace("**.subckt cell VDD VSS IN OUT", "**.subckt cell VDD VSS OUT IN"))


def test_a_garbled_netlist_fails(case):
    with pytest.raises(NetlistError):
        differences(case("match_base.spice"), case("match_garbled.spice"))


@pytest.mark.parametrize("text", ["", "** no cell here\n.end\n",
                                  "**.subckt cell A B\n**.ends\n.end\n",
                                  "**.subckt cell A B\nXM1 A B A A sg13_hv_nmos w=1u\n"])
def test_an_empty_or_unfinished_netlist_fails(case, text):
    with pytest.raises(NetlistError):
        differences(case("match_base.spice"), text)


def test_a_missing_netlist_fails(tmp_path, capsys):
    from tests.conftest import CASES
    assert main(f"{CASES}/match_base.spice", str(tmp_path / "nothing.spice")) == 1
    assert "no match" in capsys.readouterr().out
