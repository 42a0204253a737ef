import klayout.db as db
import pytest

import layout_scripts

from kit import LAYERS  # noqa: E402  (on the path once layout_scripts is imported)

drawing = layout_scripts.load("tousar_sample")

PORTS = ["VINP", "VINN", "TOPP", "TOPN", "SAMPLE", "VDD", "VSS"]
GATE_LAYERS = ["diff", "poly", "licon", "li", "met1", "via1", "met2", "lvtn", "nsdm", "psdm"]


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    layout = layout_scripts.drawn(drawing, tmp_path_factory.mktemp("layout"))
    return layout, layout.top_cell()


def region(layout, cell, name, window):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return (db.Region(cell.begin_shapes_rec(index)) & window).merged()


@pytest.mark.parametrize("name", GATE_LAYERS)
def test_gates_are_mirror_images_about_the_axis(cell, name):
    layout, top = cell
    scale = int(round(1 / layout.dbu))
    edge = int(round(drawing.EDGE * scale))
    drive = int(round(abs(drawing.GATE_VIA_X) * scale))
    height = int(round(drawing.WELL_TOP * scale))
    left = region(layout, top, name, db.Region(db.Box(edge, -scale, -drive, height)))
    right = region(layout, top, name, db.Region(db.Box(drive, -scale, -edge, height)))
    assert not left.is_empty()
    mirrored = left.transformed(db.Trans(db.Trans.M90, db.Vector(0, 0)))
    assert (mirrored ^ right).is_empty()


def test_every_port_is_labelled_on_metal(cell):
    layout, top = cell
    found = {}
    for name in ("met1_pin", "met2_pin", "met3_pin"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = name
    assert sorted(found) == sorted(PORTS)
    assert found["TOPP"] == found["TOPN"] == "met2_pin"


def test_top_plates_leave_on_the_outer_edges(cell):
    layout, top = cell
    index = layout.find_layer(*LAYERS["met2_pin"])
    places = {shape.text_string: shape.text_dpos.x for shape in top.shapes(index).each() if shape.is_text()}
    assert places["TOPP"] < places["VINP"] < 0 < places["VINN"] < places["TOPN"]
    assert places["TOPP"] == pytest.approx(-places["TOPN"])
