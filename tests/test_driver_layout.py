from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import layout_scripts

from kit import LAYERS  # noqa: E402  (on the path once layout_scripts is imported)

ROOT = Path(__file__).parents[1]
drawing = layout_scripts.load("tousar_driver")

PORTS = {"PULL_UP", "PULL_DOWN", "BOT", "VREF", "VCM", "VDD", "VSS"}

# Same-layer spacing that two abutted copies must keep across their common edge
SPACING = {"diff": 0.27, "tap": 0.27, "poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3,
           "met4": 0.3, "npc": 0.27, "lvtn": 0.38}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layout_scripts.drawn(drawing, tmp_path_factory.mktemp("layout"))


def boxes(gds, name):
    cell = gds.top_cell()
    return [shape.dbox for shape in cell.each_shape(gds.layer(*LAYERS[name])) if shape.is_box()]


def pins(gds):
    found = {}
    for name in ("met1_pin", "met2_pin", "met3_pin"):
        for shape in gds.top_cell().each_shape(gds.layer(*LAYERS[name])):
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, db.DPoint(shape.dtext.x, shape.dtext.y)))
    return found


def test_the_cell_is_narrow_enough_for_a_row_of_eighteen_under_the_array(gds):
    boundary = boxes(gds, "boundary")
    assert len(boundary) == 1
    assert boundary[0].width() <= 12.0
    assert 18 * boundary[0].width() <= 260.0


def test_every_port_is_labelled_once_on_metal(gds):
    found = pins(gds)
    assert set(found) == PORTS
    assert all(len(places) == 1 for places in found.values())


@pytest.mark.parametrize("net, layer", [("VDD", "met1"), ("VSS", "met1"), ("VREF", "met3"), ("VCM", "met3")])
def test_rails_run_from_edge_to_edge(gds, net, layer):
    (_, where), = pins(gds)[net]
    spans = [box for box in boxes(gds, layer) if box.contains(where)]
    assert any(box.left == 0.0 and box.right == pytest.approx(drawing.WIDTH) for box in spans)


@pytest.mark.parametrize("net, edge", [("BOT", "top"), ("PULL_UP", "bottom"), ("PULL_DOWN", "bottom")])
def test_signal_pins_sit_on_their_edges(gds, net, edge):
    (_, where), = pins(gds)[net]
    pin = [box for box in boxes(gds, "met2_pin") if box.contains(where)]
    assert len(pin) == 1
    if edge == "top":
        assert pin[0].top == pytest.approx(drawing.HEIGHT)
    else:
        assert pin[0].bottom == 0.0


@pytest.mark.parametrize("layer", sorted(SPACING))
def test_abutted_copies_keep_their_spacing(gds, layer):
    inner = [box for box in boxes(gds, layer)
             if not (box.left <= 0.0 and box.right >= drawing.WIDTH - 1e-6)]
    if not inner:
        pytest.skip(f"no {layer} short of the cell's width")
    left = min(box.left for box in inner)
    right = drawing.WIDTH - max(box.right for box in inner)
    assert left + right >= SPACING[layer] - 1e-6


def test_the_schematic_has_no_estimated_loads():
    lines = (ROOT / "analog" / "tousar_driver.spice").read_text().splitlines()
    devices = Counter(line.split()[0][0].upper() for line in lines if line and line[0] not in "*+.")
    assert devices == Counter({"X": 26})
