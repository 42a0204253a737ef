from pathlib import Path

import klayout.db as db
import pytest

import layout_scripts  # noqa: F401  (puts layout/ on the path)

import implants  # noqa: E402
from kit import LAYERS  # noqa: E402

ROOT = Path(__file__).parents[1]
BUILT = ["tousar_driver", "tousar_comparator", "tousar_sample", "tousar_cdac", "tousar_analog", "tousar"]
NO_DEVICES = {"tousar_cdac"}

DIFF, TAP, NSDM, PSDM = (LAYERS[name] for name in ("diff", "tap", "nsdm", "psdm"))
N_DIFF = (DIFF, NSDM)
P_TAP = (TAP, PSDM)


def drawing(*shapes):
    """A layout with one cell; each shape is (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    return layout


def doped(device, left=0.125, bottom=0.125, right=0.125, top=0.125):
    """A 1 um square of diffusion or tap with its implant reaching out by the given margins."""
    diffusion, implant = device
    return [(diffusion, 0.0, 0.0, 1.0, 1.0), (implant, -left, -bottom, 1.0 + right, 1.0 + top)]


def found(layout):
    return [(rule, round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
            for rule, box in implants.misses(layout)]


def test_an_enclosure_of_the_full_rule_passes():
    assert found(drawing(*doped(N_DIFF))) == []
    assert found(drawing(*doped(P_TAP))) == []


def test_a_short_edge_is_found_on_its_own_side_and_rule():
    assert found(drawing(*doped(N_DIFF, right=0.12))) == [("nsd.5a", 1.12, 0.0, 1.125, 1.0)]
    assert found(drawing(*doped(P_TAP, left=0.12))) == [("psd.5a", -0.125, 0.0, -0.12, 1.0)]
    assert found(drawing(*doped(N_DIFF, top=0.1))) == [("nsd.5a", 0.0, 1.1, 1.0, 1.125)]


def test_half_the_rule_is_a_miss():
    assert len(found(drawing(*doped(N_DIFF, bottom=0.07)))) == 1


def test_two_short_edges_are_both_found_in_either_order():
    one = found(drawing(*doped(N_DIFF, left=0.1, right=0.05)))
    other = found(drawing(*doped(N_DIFF, left=0.05, right=0.1)))
    assert [box[1] for box in one] == [-0.125, 1.05]
    assert [box[1] for box in other] == [-0.125, 1.1]


def test_a_butting_edge_needs_no_enclosure():
    # one diffusion, n-doped on its left half and p-doped on its right half
    layout = drawing((DIFF, 0.0, 0.0, 2.0, 1.0), (NSDM, -0.125, -0.125, 1.0, 1.125),
                     (PSDM, 1.0, -0.125, 2.125, 1.125))
    assert found(layout) == []


def test_the_other_implant_beside_an_edge_does_not_excuse_it():
    # nsdm stops 0.05 um past the diffusion and psdm over no diffusion takes over
    layout = drawing((DIFF, 0.0, 0.0, 1.0, 1.0), (NSDM, -0.125, -0.125, 1.05, 1.125),
                     (PSDM, 1.05, -0.125, 2.0, 1.125))
    assert found(layout) == [("nsd.5a", 1.05, 0.0, 1.125, 1.0)]


def test_diffusion_that_leaves_its_implant_is_a_miss():
    layout = drawing((DIFF, 0.0, 0.0, 1.5, 1.0), (NSDM, -0.125, -0.125, 1.0, 1.125))
    assert found(layout) == [("nsd.5a", 1.0, 0.0, 1.125, 1.0)]


def test_a_corner_is_measured_edge_by_edge():
    # the implant's missing corner lies only diagonally off the diffusion
    layout = drawing((DIFF, 0.0, 0.0, 1.0, 1.0), (NSDM, -0.125, -0.125, 1.125, 1.0),
                     (NSDM, -0.125, -0.125, 1.0, 1.125))
    assert found(layout) == []


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        implants.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        implants.check(garbled)
    good = tmp_path / "good.gds"
    drawing(*doped(N_DIFF)).write(str(good))
    with pytest.raises(ValueError):
        implants.check(good, "nocell")


def test_the_command_fails_on_a_miss(tmp_path, capsys):
    short, full = tmp_path / "short.gds", tmp_path / "full.gds"
    drawing(*doped(P_TAP, top=0.1)).write(str(short))
    drawing(*doped(P_TAP)).write(str(full))
    assert implants.main([str(full)]) == 0
    assert implants.main([str(full), str(short)]) == 1
    assert "psd.5a" in capsys.readouterr().out


@pytest.mark.parametrize("name", BUILT)
def test_every_built_layout_keeps_its_implant_enclosures(name):
    misses, shapes = implants.check(ROOT / "build" / "layout" / f"{name}.gds")
    assert misses == []
    assert (shapes == 0) == (name in NO_DEVICES)
