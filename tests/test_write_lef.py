import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lef_blocks import BOUNDARY, MET1, MET1_PIN, MET2, MET2_PIN, MET3_PIN, PORTS, block, pin_table, write_lef, written

ROOT = Path(__file__).parents[1]


def failure(tmp_path, drawing, ports=PORTS):
    gds = drawing.write(tmp_path / "block.gds")
    lef = tmp_path / "block.lef"
    with pytest.raises(write_lef.LefError) as error:
        write_lef.write_lef(str(gds), str(lef), ports=ports)
    assert not lef.exists()
    return str(error.value)


def shapes(macro, name):
    return next(pin.shapes for pin in macro.pins if pin.name == name)


def region(boxes, scale=1000):
    result = db.Region()
    for left, bottom, right, top in boxes:
        result.insert(db.Box(*(round(value * scale) for value in (left, bottom, right, top))))
    return result


def test_size_and_pin_rectangles_come_out_exactly(tmp_path):
    lef, macro = written(tmp_path, block())
    text = lef.read_text()
    assert "  CLASS BLOCK ;" in text
    assert "  ORIGIN 0 0 ;" in text
    assert "  FOREIGN block 0.000 0.000 ;" in text
    assert "  SIZE 20.000 BY 10.000 ;" in text
    assert "  SYMMETRY X Y ;" in text
    assert macro.size == (20.0, 10.0)
    assert shapes(macro, "A") == [("met2", (0.0, 4.0, 0.5, 4.3))]
    assert shapes(macro, "Y") == [("met1", (19.5, 2.0, 20.0, 2.5))]
    assert shapes(macro, "VDD") == [("met3", (5.0, 9.5, 15.0, 10.0))]


def test_direction_and_use_follow_the_table_in_its_order(tmp_path):
    _, macro = written(tmp_path, block())
    assert [(pin.name, pin.direction, pin.use) for pin in macro.pins] == [
        ("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER")]


def test_an_offset_boundary_is_moved_to_the_origin(tmp_path):
    lef, macro = written(tmp_path, block(dx=5.5, dy=-3.0))
    assert "  FOREIGN block 5.500 -3.000 ;" in lef.read_text()
    assert macro.size == (20.0, 10.0)
    assert shapes(macro, "A") == [("met2", (0.0, 4.0, 0.5, 4.3))]
    assert shapes(macro, "VDD") == [("met3", (5.0, 9.5, 15.0, 10.0))]
    assert all(left >= 0 and bottom >= 0 for _, (left, bottom, _, _) in macro.obstructions)


def test_the_bounding_box_stands_in_for_a_missing_boundary(tmp_path):
    lef, macro = written(tmp_path, block(dx=1.0, boundary=False))
    assert macro.size == (20.0, 8.0)
    assert "  FOREIGN block 1.000 2.000 ;" in lef.read_text()
    assert shapes(macro, "A") == [("met2", (0.0, 2.0, 0.5, 2.3))]


def test_a_pin_off_the_boundary_fails(tmp_path):
    drawing = block()
    drawing.pin(MET2, MET2_PIN, "A", 1, 6, 1.5, 6.3)
    message = failure(tmp_path, drawing)
    assert "(A) is not on the boundary" in message
    assert "(0.5,4;1,4.3)" not in message


def test_a_port_without_a_pin_fails(tmp_path):
    message = failure(tmp_path, block(), {**PORTS, "B": ("INPUT", "SIGNAL")})
    assert "port B has no pin" in message


def test_a_label_without_a_pin_shape_fails(tmp_path):
    drawing = block()
    drawing.label(MET2_PIN, "A", 0.25, 7.0)
    assert "label A on met2 at 0.25,7 has no pin shape" in failure(tmp_path, drawing)


def test_a_pin_shape_without_a_label_fails(tmp_path):
    drawing = block()
    drawing.box(MET1_PIN, 0, 8, 0.5, 8.5)
    assert "has no label" in failure(tmp_path, drawing)


def test_a_pin_outside_the_table_fails(tmp_path):
    drawing = block()
    drawing.pin(MET1, MET1_PIN, "Z", 0, 8, 0.5, 8.5)
    assert "pin Z is not a port of the table" in failure(tmp_path, drawing)


def test_one_pin_shape_with_two_names_fails(tmp_path):
    drawing = block()
    drawing.label(MET3_PIN, "Y", 14, 9.75)
    assert "carries the labels VDD, Y" in failure(tmp_path, drawing)


def test_metal_outside_the_boundary_fails(tmp_path):
    drawing = block()
    drawing.box(MET1, 19, 5, 21, 5.3)
    assert "met1 reaches outside the boundary" in failure(tmp_path, drawing)


def test_obstructions_cover_the_inner_metal_and_no_pin_of_their_layer(tmp_path):
    _, macro = written(tmp_path, block())
    obstructions = {}
    for layer, box in macro.obstructions:
        obstructions.setdefault(layer, []).append(box)
    assert sorted(obstructions) == ["li1", "met1", "met2", "met3"]

    for pin in macro.pins:
        for layer, box in pin.shapes:
            assert (region(obstructions[layer]) & region([box])).area() == 0

    inner = {"li1": (2, 2, 18, 8), "met1": (3, 2, 19.5, 2.5), "met2": (0.5, 4, 6, 4.3), "met3": (9, 6, 10, 9.5)}
    for layer, box in inner.items():
        assert (region([box]) - region(obstructions[layer])).is_empty()


def test_metal_of_a_subcell_is_covered_and_its_pins_are_not_the_macros(tmp_path):
    drawing = block()
    child = drawing.layout.create_cell("child")
    drawing.box(MET2, 8, 1, 12, 1.3, cell=child)
    drawing.box(MET2_PIN, 8, 1, 8.5, 1.3, cell=child)
    child.shapes(drawing.layout.layer(*MET2_PIN)).insert(db.DText("X", db.DTrans(db.DVector(8.2, 1.1))))
    drawing.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 2))))
    _, macro = written(tmp_path, drawing)
    assert [pin.name for pin in macro.pins] == ["A", "Y", "VDD"]
    met2 = [box for layer, box in macro.obstructions if layer == "met2"]
    assert (region([(8, 3, 12, 3.3)]) - region(met2)).is_empty()


def test_the_command_line_takes_ports_and_a_failure_removes_the_older_lef(tmp_path):
    gds = block().write(tmp_path / "block.gds")
    lef = tmp_path / "block.lef"
    script = ROOT / "layout" / "write_lef.py"
    ports = ["--port", "A=input:signal", "--port", "Y=output:signal", "--port", "VDD=inout:power"]
    run = subprocess.run([sys.executable, str(script), str(gds), str(lef), *ports],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "PIN VDD" in lef.read_text()

    run = subprocess.run([sys.executable, str(script), str(gds), str(lef)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "port VINP has no pin" in run.stderr
    assert not lef.exists()


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(write_lef.LefError, match="no GDS file"):
        write_lef.write_lef(str(tmp_path / "none.gds"), str(tmp_path / "none.lef"), ports=PORTS)


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(write_lef.LefError, match="cannot read"):
        write_lef.write_lef(str(garbled), str(tmp_path / "garbled.lef"), ports=PORTS)


def test_a_port_needs_a_direction_and_a_use():
    assert write_lef.parse_port("BOT=output:signal") == ("BOT", ("OUTPUT", "SIGNAL"))
    for text in ("BOT", "BOT=output", "BOT=sideways:signal", "BOT=output:wire", "=input:signal"):
        with pytest.raises(Exception, match="NAME=DIRECTION:USE|needs a name"):
            write_lef.parse_port(text)


def test_the_table_of_tousar_holds_its_subcircuit_ports_in_order():
    netlist = (ROOT / "analog" / "tousar.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(netlist) if line.startswith(".subckt tousar "))
    words = netlist[start].split()[2:]
    for line in netlist[start + 1:]:
        if not line.startswith("+"):
            break
        words += line.split()[1:]
    assert list(write_lef.TOUSAR_PORTS) == words
