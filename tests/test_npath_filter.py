# ----------------------------------------------------------------------
# test_npath_filter.py
# Top cell floorplan, ports, routes and substrate marker
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from npath import kits
from npath.layout import draw as drawing_tools
from npath.layout import (driver_chain, guard_ring, mim_array, mos_decap, npath_filter,
                          phase_generator, poly_resistor, shielded_route, switch, switch_core)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = kits.load("sky130")
SIZES = KIT.SIZES["npath_filter"]
TOLERANCE = KIT.SIZES["phase_generator"]["length_tolerance"]
PRIMITIVES = (switch, guard_ring, mim_array, poly_resistor, driver_chain, mos_decap, shielded_route,
              phase_generator)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("blocks")
    for module in PRIMITIVES:
        drawing, _ = module.draw("sky130")
        drawing.write(str(path / f"{drawing.name}.gds"))
    drawing, _ = switch_core.draw("sky130", str(path))
    drawing.write(str(path / "switch_core.gds"))
    return path


@pytest.fixture(scope="module")
def top(folder):
    return npath_filter.draw("sky130", str(folder))


def region(drawing, layer):
    index = drawing.layout.find_layer(*KIT.LAYERS[layer])
    return db.Region(drawing.cell.begin_shapes_rec(index)).merged()


def own_region(drawing, layer):
    index = drawing.layout.find_layer(*KIT.LAYERS[layer])
    return db.Region(drawing.cell.shapes(index)).merged()


def dbox(box):
    return db.Region(box.to_itype(KIT.DBU))


# ----------------------------------------------------------------------
# Build and netlist
# ----------------------------------------------------------------------
def test_command_line_writes_the_committed_netlist(folder, tmp_path):
    for name in npath_filter.BLOCKS:
        (tmp_path / f"{name}.gds").write_bytes((folder / f"{name}.gds").read_bytes())
    subprocess.run([sys.executable, "-m", "npath.layout.npath_filter", "--kit", "sky130",
                    "--out", str(tmp_path)], cwd=ROOT, check=True)
    layout = db.Layout()
    layout.read(str(tmp_path / "npath_filter.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["npath_filter"]
    built = (tmp_path / "npath_filter.spice").read_text()
    committed = open(os.path.join(ROOT, "cells", "sky130", "npath_filter.spice")).read()
    assert built == committed


def test_schematic_lines(top):
    _, subcircuit = top
    assert subcircuit.ports == ["rfin", "rfout", "clk4x", "vddd", "vssd", "vssa"]
    lines = subcircuit.lines
    assert lines[0] == "Xcore rfin rfout lo0 lo1 lo2 lo3 vssa switch_core"
    for path in range(4):
        assert f"Xdrive{path} phb{path} lo{path} vddd vssd driver_chain" in lines
        assert f"Xlo_route{path} lo{path} vssd shielded_route" in lines
    assert "Xphases clk4x phb0 phb1 phb2 phb3 vddd vssd phase_generator" in lines
    assert "Xdecap vddd vssd mos_decap" in lines
    assert "Xclock_route clk4x vssd shielded_route" in lines
    assert len(lines) == 12
    assert "m=" not in subcircuit.text().lower()


def test_missing_block_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        npath_filter.draw("sky130", str(tmp_path))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(ValueError):
        npath_filter.draw("nokit", str(tmp_path))


# ----------------------------------------------------------------------
# Ports and labels
# ----------------------------------------------------------------------
def test_ports_labelled_on_metal_in_the_top(top):
    drawing, _ = top
    found = drawing_tools.pins(drawing.layout, drawing.cell, KIT)
    assert sorted(found) == sorted(npath_filter.PORTS)
    metals = {net: {metal for metal, _ in boxes} for net, boxes in found.items()}
    assert metals == {"rfin": {"met1"}, "rfout": {"met3"}, "vssa": {"met1"}, "clk4x": {"met2"},
                      "vddd": {"met3"}, "vssd": {"met3"}}


def test_gate_nets_labelled_on_the_gate_pins(top):
    drawing, _ = top
    labels = {}
    index = drawing.layout.find_layer(*KIT.LAYERS["met2_label"])
    for shape in drawing.cell.shapes(index).each():
        if shape.is_text():
            labels[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)
    core = drawing.blocks["core"]
    for path in range(4):
        assert core.port(f"lo{path}", "met2").contains(labels[f"lo{path}"])


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
def test_drivers_one_orientation_under_their_gates(top):
    drawing, _ = top
    core = drawing.blocks["core"]
    drivers = drawing.blocks["drivers"]
    assert len(drivers) == 4
    assert {(driver.transform.angle, driver.transform.is_mirror()) for driver in drivers} == \
        {(npath_filter.DRIVER_ROTATION, False)}
    for path, driver in enumerate(drivers):
        gate = core.port(f"lo{path}", "met2")
        output = driver.port("out", "met2")
        assert npath_filter.centre_x(output) == pytest.approx(npath_filter.centre_x(gate), abs=1e-6)
        assert driver.box.top < core.box.bottom


def test_generator_and_decap_centres_farthest_from_the_signal_ports(top):
    drawing, _ = top
    core = drawing.blocks["core"]
    for point in (core.port("rfin", "met1").center(), core.port("rfout", "met3").center()):
        nearest = max(point.distance(driver.box.center()) for driver in drawing.blocks["drivers"])
        for block in ("phases", "decap"):
            assert point.distance(drawing.blocks[block].box.center()) > nearest


def test_lo_routes_join_each_driver_to_its_gate(top):
    drawing, _ = top
    core = drawing.blocks["core"]
    length = KIT.SIZES["shielded_route"]["length"]
    for path, (route, driver) in enumerate(zip(drawing.blocks["routes"], drawing.blocks["drivers"])):
        assert route.transform.angle == npath_filter.LO_ROTATION
        start = route.transform.disp
        signal = db.DBox(start.x - 0.15, start.y, start.x + 0.15, start.y + length)
        assert signal.overlaps(core.port(f"lo{path}", "met2"))
        assert signal.overlaps(driver.port("out", "met2"))


def test_clock_route_reaches_the_generator_pin(top):
    drawing, _ = top
    clock = drawing.blocks["clock"]
    pin = drawing.blocks["phases"].port("clk4x", "met2")
    bridge = own_region(drawing, "met2") & dbox(db.DBox(pin.right, pin.bottom, clock.box.left + 1,
                                                          pin.top))
    assert not bridge.is_empty()
    assert clock.transform.disp.x > pin.right
    assert clock.box.left > drawing.blocks["phases"].box.right


def test_phase_wires_carry_the_same_length(top):
    drawing, _ = top
    lengths = {net: sum(abs(x2 - x1) + abs(y2 - y1) for _, x1, y1, x2, y2 in wire)
               for net, wire in drawing.phase_wires.items()}
    assert sorted(lengths) == [f"phb{path}" for path in range(4)]
    assert phase_generator.equal_lengths(lengths, sorted(lengths), TOLERANCE) <= TOLERANCE


def test_track_order_puts_the_longest_run_lowest():
    sources = [db.DBox(10, 0, 11, 1), db.DBox(20, 0, 21, 1)]
    sinks = [db.DBox(12, 5, 13, 6), db.DBox(0, 5, 1, 6)]
    assert npath_filter.track_order(sources, sinks) == {1: 0, 0: 1}
    assert npath_filter.track_order(sinks, sources) == {1: 0, 0: 1}
    assert npath_filter.track_order(sources[::-1], sinks[::-1]) == {0: 0, 1: 1}


# ----------------------------------------------------------------------
# Supply split
# ----------------------------------------------------------------------
def test_marker_covers_the_digital_blocks_and_not_the_core(top):
    drawing, _ = top
    marker = own_region(drawing, "substrate")
    blocks = drawing.blocks
    for box in [blocks["phases"].box, blocks["decap"].box] + [driver.box for driver in blocks["drivers"]]:
        assert (dbox(box) - marker).is_empty()
    assert (marker & dbox(blocks["core"].box)).is_empty()


def test_every_tap_under_the_marker_is_digital(top):
    drawing, _ = top
    marker = region(drawing, "substrate")
    taps = region(drawing, "tap")
    digital = db.Region()
    blocks = drawing.blocks
    for box in [blocks["phases"].box, blocks["decap"].box] + [driver.box for driver in blocks["drivers"]]:
        digital += dbox(box)
    assert not (taps & marker).is_empty()
    assert ((taps & marker) - digital).is_empty()
    assert ((taps - marker) & digital).is_empty()


def test_decap_straps_found_by_their_rail_vias():
    drawing, _ = mos_decap.draw("sky130")
    found = drawing_tools.pins(drawing.layout, drawing.cell, KIT)
    straps = npath_filter.mos_decap_straps(drawing.cell, found, KIT)
    assert sorted(straps) == ["vddd", "vssd"]
    assert straps["vssd"].right < straps["vddd"].left
    assert straps["vssd"].height() > straps["vddd"].height()


def test_decap_without_rail_vias_raises():
    drawing, _ = mos_decap.draw("sky130")
    found = drawing_tools.pins(drawing.layout, drawing.cell, KIT)
    drawing.cell.shapes(drawing.layout.find_layer(*KIT.LAYERS["via"])).clear()
    with pytest.raises(KeyError):
        npath_filter.mos_decap_straps(drawing.cell, found, KIT)
