from collections import Counter

import klayout.db as db
import pytest

import layout_scripts

drawing = layout_scripts.load("tousar_cdac")

PORTS = (["TOPP", "TOPN"] + [f"BP{g}" for g in range(8, -1, -1)] + [f"BN{g}" for g in range(8, -1, -1)]
         + ["VCM", "VSS"])


def places():
    return [(column, row) for column in range(drawing.COLUMNS) for row in range(drawing.ROWS)]


def test_each_side_holds_binary_groups_and_one_vcm_unit():
    counts = Counter(drawing.group_of(column, row) for column, row in places())
    assert counts == Counter({**{group: 2 ** group for group in range(9)}, "VCM": 1})


@pytest.mark.parametrize("group", range(1, 9))
def test_groups_share_the_centre_of_the_side(group):
    x, y = drawing.column_positions(), drawing.row_positions()
    spots = [(x[column] + 1, y[row] + 1) for column, row in places() if drawing.group_of(column, row) == group]
    centre_x = 0.5 * (x[0] + x[drawing.COLUMNS - 1] + 2)
    centre_y = 0.5 * (y[0] + y[drawing.ROWS - 1] + 2)
    assert sum(spot[0] for spot in spots) / len(spots) == pytest.approx(centre_x, abs=1e-9)
    assert sum(spot[1] for spot in spots) / len(spots) == pytest.approx(centre_y, abs=1e-9)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layout_scripts.drawn(drawing, tmp_path_factory.mktemp("layout"))


def test_units_and_ring_are_all_drawn(gds):
    cell = gds.top_cell()
    assert cell.name == "tousar_cdac"
    capm = list(cell.each_shape(gds.layer(89, 44)))
    ring = 2 * (2 * (drawing.COLUMNS + 2) + 2 * drawing.ROWS)
    assert len(capm) == 1024 + ring
    assert all(shape.dbox.width() == pytest.approx(2.0) and shape.dbox.height() == pytest.approx(2.0)
               for shape in capm)


def test_every_port_is_labelled_once_on_a_metal_pin_layer(gds):
    cell = gds.top_cell()
    labels = Counter()
    for layer in ((70, 16), (71, 16)):
        for shape in cell.each_shape(gds.layer(*layer)):
            if shape.is_text():
                labels[shape.text.string] += 1
    assert labels == Counter({port: 1 for port in PORTS})


@pytest.fixture(scope="module")
def nets(gds):
    """Metal of every labelled net, traced through the vias; via3 lands on capm or on metal 3."""
    cell = gds.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(gds, cell, []))
    layer = {name: l2n.make_layer(gds.layer(*number), name) for name, number in
             [("met1", (68, 20)), ("via1", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)),
              ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("capm", (89, 44))]}
    labels = {name: l2n.make_text_layer(gds.layer(*number), name) for name, number in
              [("met3_pin", (70, 16)), ("met4_pin", (71, 16))]}
    on_capm = layer["via3"] & layer["capm"]
    on_met3 = layer["via3"] - layer["capm"]
    l2n.register(on_capm, "via3_capm")
    l2n.register(on_met3, "via3_met3")
    for name in ("met1", "met2", "met3", "met4", "capm"):
        l2n.connect(layer[name])
    for lower, via, upper in [("met1", "via1", "met2"), ("met2", "via2", "met3")]:
        l2n.connect(layer[lower], layer[via])
        l2n.connect(layer[via], layer[upper])
    l2n.connect(layer["met3"], on_met3)
    l2n.connect(on_met3, layer["met4"])
    l2n.connect(layer["capm"], on_capm)
    l2n.connect(on_capm, layer["met4"])
    l2n.connect(layer["met3"], labels["met3_pin"])
    l2n.connect(layer["met4"], labels["met4_pin"])
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    found = {}
    for net in circuit.each_net():
        if net.name:
            found[net.name] = {name: l2n.shapes_of_net(net, region, True) for name, region in layer.items()}
    return found


def test_labels_name_separate_nets(nets):
    assert set(nets) == set(PORTS)


def test_no_metal_2_under_another_nets_plates(nets):
    plates = {name: shapes["met3"].interacting(shapes["capm"]) for name, shapes in nets.items()}
    for name, shapes in nets.items():
        others = db.Region()
        for other, region in plates.items():
            if other != name:
                others += region
        assert (shapes["met2"] & others).is_empty(), name


@pytest.mark.parametrize("side", "PN")
def test_top_plate_metal_4_lies_over_its_own_side_only(nets, side):
    top = nets[f"TOP{side}"]["met4"]
    for name, shapes in nets.items():
        if name in (f"TOP{side}", "VCM") or name.startswith(f"B{side}"):
            continue
        assert (top & shapes["met3"]).is_empty(), name
        assert (top & shapes["capm"]).is_empty(), name
