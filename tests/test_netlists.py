from pathlib import Path

import re

import pytest

from tousar import netlist

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def project_netlists():
    paths = sorted(ROOT.glob("analog/*.spice")) + sorted(ROOT.glob("benches/*.sp"))
    built = [ROOT / "build" / "logic" / name
             for name in ("tousar_sar.spice", "tousar_sar_boundary.spice", "tousar_sar_cosim.spice")]
    return paths + [path for path in built if path.exists()]


def test_a_gnd_port_is_found():
    assert netlist.bare_gnd_nodes((CASES / "driver_gnd_port.spice").read_text()) == [2, 3, 5]


def test_comments_and_control_lines_are_not_nodes():
    assert netlist.bare_gnd_nodes((CASES / "driver_clean.spice").read_text()) == []


def test_a_stray_continuation_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.logical_lines("+ a b c\n")


@pytest.mark.parametrize("path", project_netlists(), ids=lambda path: path.name)
def test_no_netlist_names_a_node_gnd(path):
    assert netlist.bare_gnd_nodes(path.read_text()) == []


def test_the_project_has_netlists():
    names = {path.name for path in project_netlists()}
    assert {"tousar.spice", "convert.sp"} <= names


@pytest.mark.parametrize("text, value", [("9.2f", 9.2e-15), ("47fF", 47e-15), ("1.5p", 1.5e-12),
                                         ("2meg", 2e6), ("3", 3.0), ("1e-15", 1e-15)])
def test_values(text, value):
    assert netlist.parse_value(text) == pytest.approx(value)


def test_a_garbled_value_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse_value("fast")


# Array by its nets

ARRAY = CASES / "array"


def flat_core():
    return (ARRAY / "flat_core.spice").read_text()


def test_the_flat_core_array_is_found_and_booked():
    array = netlist.array_weights(flat_core())
    assert array.group_units("P") == [1] * 8 + [2]
    assert array.group_units("N") == [1] * 8 + [2]
    assert array.units["VCM"] == 2 and "VSS" not in array.units and "VREF" not in array.units
    assert array.size == ("2", "2")
    assert array.coupling == pytest.approx({"BP8": 1.6e-15, "BP0": 0.7e-15, "BN8": 1.6e-15, "BN0": 0.7e-15})
    # BP8 carries 2 fF to BP7, 3 fF to VSS and 0.2 fF to the other side's top plate
    assert array.loads["BP8"] == pytest.approx(5.2e-15)
    assert array.loads["BP7"] == pytest.approx(3e-15)
    assert array.loads["BN8"] == pytest.approx(3e-15)
    assert array.top_parasitic("TOPP") == pytest.approx(40.843e-15)
    assert array.top_parasitic("TOPN") == pytest.approx(40.324e-15)


def test_the_coupling_of_each_control_net_is_read():
    control = netlist.array_weights(flat_core()).control
    assert len(control) == 2 * len(netlist.CONTROL + netlist.GATE_DRIVE)
    assert control[("CLKC", "TOPP")] == pytest.approx(0.031e-15)
    assert control[("UP3", "TOPN")] == pytest.approx(0.02e-15)
    assert control[("XSAMPLE_SB", "TOPP")] == pytest.approx(0.012e-15)
    assert control[("CLKC", "TOPN")] == 0.0
    assert control[("CMPN", "TOPP")] == 0.0


def test_the_worst_coupling_is_picked_in_both_orders():
    assert netlist.worst_coupling(netlist.array_weights(flat_core()).control) == pytest.approx(
        (0.031e-15, "CLKC", "TOPP"))
    swapped = flat_core().replace("CLKC TOPP 0.031f", "CLKC TOPP 0.02f").replace("UP3 TOPN 0.02f", "UP3 TOPN 0.031f")
    assert netlist.worst_coupling(netlist.array_weights(swapped).control) == pytest.approx(
        (0.031e-15, "UP3", "TOPN"))
    assert netlist.worst_coupling({("A", "TOPP"): 1e-15, ("B", "TOPN"): 2e-15})[1] == "B"
    assert netlist.worst_coupling({("B", "TOPN"): 2e-15, ("A", "TOPP"): 1e-15})[1] == "B"


def test_the_worst_coupling_of_some_nets_leaves_the_others_out():
    coupling = {("XSAMPLE_SB", "TOPP"): 1.5e-15, ("CLKC", "TOPN"): 0.02e-15, ("SAMPLE", "TOPP"): 0.01e-15}
    assert netlist.worst_coupling(coupling, netlist.CONTROL) == pytest.approx((0.02e-15, "CLKC", "TOPN"))
    assert netlist.worst_coupling(coupling, netlist.GATE_DRIVE)[1] == "XSAMPLE_SB"
    with pytest.raises(netlist.NetlistError):
        netlist.worst_coupling(coupling, ("UP3",))


def test_the_macro_flat_netlist_is_read_through_the_core_prefix():
    text = flat_core().replace(".subckt tousar_analog", ".subckt tousar")
    for net in ("TOPP", "TOPN", "VCM", "Xsample_S", "CMPN", *(f"B{s}{g}" for s in "PN" for g in range(9))):
        text = re.sub(rf"(?<=\s){net}(?=\s)", f"xcore_{net}", text)
    assert " TOPP " not in text and "xcore_TOPP" in text
    array = netlist.array_weights(text)
    core = netlist.array_weights(flat_core())
    assert array.group_units("P") == core.group_units("P")
    assert array.top_parasitic("TOPN") == pytest.approx(core.top_parasitic("TOPN"))


def test_lower_case_names_are_read_alike():
    upper, lower = netlist.array_weights(flat_core()), netlist.array_weights(flat_core().lower())
    assert lower.units == upper.units
    assert lower.loads == upper.loads
    assert lower.coupling == upper.coupling
    assert lower.control == upper.control


def test_the_array_alone_has_no_control_coupling():
    assert netlist.array_weights((ARRAY / "cdac_extracted.spice").read_text()).control is None


def test_a_schematic_array_fails():
    with pytest.raises(netlist.NetlistError, match="no wiring capacitance on BN0, BN1, BP0, BP1, TOPN, TOPP"):
        netlist.array_weights((ARRAY / "schematic_core.spice").read_text())


def test_a_plate_without_wiring_fails():
    text = flat_core().replace("Cw3 BN0 TOPN 0.7f\n", "").replace("Cw33 BN0 VSS 1f\n", "")
    with pytest.raises(netlist.NetlistError, match="no wiring capacitance on BN0 in tousar_analog"):
        netlist.array_weights(text)


def test_a_netlist_without_an_array_fails():
    with pytest.raises(netlist.NetlistError, match="no array"):
        netlist.array_weights((ARRAY / "no_array.spice").read_text())


def test_two_subcircuits_holding_an_array_fail():
    text = flat_core() + (ARRAY / "cdac_extracted.spice").read_text()
    with pytest.raises(netlist.NetlistError, match="2 subcircuits hold an array: tousar_analog, tousar_cdac"):
        netlist.array_weights(text)


def test_a_core_without_a_control_net_fails():
    with pytest.raises(netlist.NetlistError, match="no net CMPN"):
        netlist.array_weights(flat_core().replace("CMPN", "N17"))


def test_plates_split_into_resistance_pieces_fail():
    with pytest.raises(netlist.NetlistError, match="resistance pieces"):
        netlist.array_weights(flat_core().replace("Cw4 TOPP VSS", "Cw4 TOPP__1 VSS"))


def test_control_nets_are_the_schematic_core_nets():
    subcircuits = {name.lower(): (ports, body) for name, ports, body in
                   netlist.subcircuits((ROOT / "analog" / "tousar.spice").read_text())}
    ports, body = subcircuits["tousar_analog"]
    nets = {port.upper() for port in ports}
    for fields in body:
        nets.update(netlist.element_nets(fields))
    assert set(netlist.CONTROL) <= nets

    (instance,) = [fields[0] for fields in body if fields[-1].lower() == "tousar_sample"]
    (gate,) = netlist.subcircuits((ROOT / "analog" / "tousar_sample.spice").read_text())
    _, gate_ports, gate_body = gate
    inner = {net for fields in gate_body for net in netlist.element_nets(fields)}
    inner -= {port.upper() for port in gate_ports}
    assert {f"{instance}_{net}".upper() for net in inner} == set(netlist.GATE_DRIVE)
