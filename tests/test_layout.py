import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core  # noqa: E402
import devices  # noqa: E402


def test_cuts_fit_and_centre():
    assert devices.row_of(0.17, 0.34, 0.0, 1.0) == [0.075, 0.415, 0.755]


def test_no_room_for_a_cut_fails():
    with pytest.raises(ValueError):
        devices.row_of(0.17, 0.34, 0.0, 0.1)


def test_resistor_marker_is_the_body():
    # the extracted length is the marker's length, so it must equal the schematic's L
    lib = gdstk.Library()
    cell = lib.new_cell("strip")
    devices.resistor_strip(cell, 0.0, 22.0)
    markers = [p for p in cell.polygons if (p.layer, p.datatype) == devices.LAYER["polyres"]]
    assert len(markers) == 1
    (x0, y0), (x1, y1) = markers[0].bounding_box()
    assert y1 - y0 == pytest.approx(22.0)
    assert x1 - x0 == pytest.approx(1.0)


def test_mosfet_pins_leave_at_the_top_in_order():
    lib = gdstk.Library()
    device = devices.mosfet(lib, "n_test", "n", 10, 4, fingers=2)
    assert [name for name, _ in device.pins] == ["d", "g", "s"]
    xs = [x for _, x in device.pins]
    assert xs == sorted(xs) and min(b - a for a, b in zip(xs, xs[1:])) >= 0.6
    (_, _), (_, top) = device.cell.bounding_box()
    assert device.height == pytest.approx(top)


def test_core_labels_every_port_on_metal3(tmp_path):
    out = tmp_path / "core.gds"
    core.main(str(out))
    top = gdstk.read_gds(str(out)).top_level()
    assert [cell.name for cell in top] == ["wakrel_core"]
    labels = {(label.text, label.layer, label.texttype) for label in top[0].labels}
    assert labels == {(port, 70, 5) for port in core.PORTS}
