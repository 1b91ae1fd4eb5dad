# ----------------------------------------------------------------------
# switch_core.py
# Four switches, hold capacitors and source resistor
# ----------------------------------------------------------------------

import os

from npath import kits
from npath import netlist
from npath.layout import draw as drawing_tools
from npath.layout import mim_array, poly_resistor, switch as switch_cell
from npath.layout.draw import Drawing

NAME = "switch_core"
PORTS = ["rfin", "rfout", "lo0", "lo1", "lo2", "lo3", "vssa"]
PRIMITIVES = ["switch", "guard_ring", "mim_array", "poly_resistor"]


def centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def port(found, cell, net, metal=None):
    boxes = [box for layer, box in found.get(net, []) if metal in (None, layer)]
    if not boxes:
        raise KeyError(f"{cell} has no port {net}" + (f" on {metal}" if metal else ""))
    return max(boxes, key=lambda box: box.area())


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic():
    switch = netlist.Subcircuit("switch", switch_cell.PORTS)
    ring = netlist.Subcircuit("guard_ring", ["vssa"])
    array = netlist.Subcircuit(mim_array.NAME, mim_array.PORTS)
    resistor = netlist.Subcircuit(poly_resistor.NAME, poly_resistor.PORTS)

    core = netlist.Subcircuit(NAME, PORTS)
    core.instance("resistor", ["rfin", "rfout", "vssa"], resistor)
    for path in range(4):
        core.instance(f"switch{path}", ["rfout", f"lo{path}", f"c{path}", "vssa"], switch)
    core.instance("capacitors", ["c0", "c1", "c2", "c3", "vssa"], array)
    core.instance("ring", ["vssa"], ring)
    return core


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
def draw(kit, folder):
    kit = kits.load(kit) if isinstance(kit, str) else kit
    sizes = kit.SIZES[NAME]
    drawing = Drawing(kit, NAME)
    layout = drawing.layout
    cells = {name: drawing_tools.read_cell(layout, os.path.join(folder, f"{name}.gds"), name)
             for name in PRIMITIVES}
    found = {name: drawing_tools.pins(layout, cell, kit) for name, cell in cells.items()}

    pitch = sizes["switch_pitch"]
    side = sizes["ring_side"]
    end = sizes["ring_end"]
    drop = sizes["drop"]
    ring_inner = kit.SIZES["guard_ring"]["inner"]
    ring_width = kit.SIZES["guard_ring"]["width"]

    # Capacitor array at the origin, ports on its south edge
    plate_metal = mim_array.stack(kit)["plate"]
    sheet_metal = mim_array.stack(kit)["sheet"]
    drawing.place(cells["mim_array"])
    plates = [port(found["mim_array"], "mim_array", f"c{path}", plate_metal) for path in range(4)]
    array_vssa = port(found["mim_array"], "mim_array", "vssa", sheet_metal)

    # Switches below the array, each source strap under its capacitor port
    switch_box = cells["switch"].dbbox()
    source = port(found["switch"], "switch", "s", "met2")
    drain = port(found["switch"], "switch", "d", "met2")
    gate = port(found["switch"], "switch", "g", "met2")
    body = port(found["switch"], "switch", "b", "met1")
    if abs(centre(plates[1])[0] - centre(plates[0])[0] - pitch) > 1e-6:
        raise ValueError("switch pitch differs from the capacitor port pitch")

    top = array_vssa.bottom - drop
    base_y = drawing.snap(top - switch_box.height())
    origins = []
    for path in range(4):
        x = drawing.snap(centre(plates[path])[0] - centre(source)[0])
        drawing.place(cells["switch"], x, base_y)
        origins.append(x)

    # Guard ring around the four switches
    width = origins[3] + switch_box.right - origins[0] + 2 * side
    height = switch_box.height() + 2 * end
    if abs(ring_inner[2] - ring_inner[0] - width) > 1e-6 or abs(ring_inner[3] - ring_inner[1] - height) > 1e-6:
        raise ValueError(f"guard ring inner box must be {width:.3f} x {height:.3f} um")
    inner = (origins[0] - side, base_y - end, origins[0] - side + width, base_y - end + height)
    drawing.place(cells["guard_ring"], inner[0] - ring_inner[0], inner[1] - ring_inner[1])
    ring_outer = cells["guard_ring"].dbbox().moved(inner[0] - ring_inner[0], inner[1] - ring_inner[1])
    reach = ring_width + kit.RULES["psd.5a"]
    ring_left = inner[0] - reach
    ring_right = inner[2] + reach

    # Source drops to the capacitor ports
    stack = sizes["stack"]
    for path in range(4):
        x = origins[path] + centre(source)[0]
        plate = plates[path]
        stack_top = array_vssa.bottom - sizes["stack_clearance"]
        drawing.box("met2", origins[path] + source.left, base_y + source.bottom,
                    origins[path] + source.right, stack_top)
        drawing.via_stack("met2", plate_metal, x - stack / 2, stack_top - stack, x + stack / 2, stack_top)
        drawing.box(plate_metal, plate.left, stack_top - stack, plate.right, plate.top)

    # Common drain bus on met3, over every drain strap
    bus = sizes["bus"]
    bus_y = base_y + centre(drain)[1]
    bus_low, bus_high = bus_y - bus / 2, bus_y + bus / 2
    for path in range(4):
        x1, x2 = origins[path] + drain.left, origins[path] + drain.right
        drawing.via_stack("met2", "met3", x1, bus_low, x2, bus_high)

    # Bodies joined to the ring on met1
    for path in range(4):
        x = origins[path] + sizes["body_tie_x"]
        drawing.box("met1", x, base_y + body.bottom, x + sizes["body_tie"], inner[3] + reach)

    # Gate feeds out through the bottom of the ring
    feed = sizes["gate_feed"]
    for path in range(4):
        x = origins[path] + centre(gate)[0]
        bottom = ring_outer.bottom - sizes["port_length"]
        drawing.box("met2", x - feed / 2, bottom, x + feed / 2, base_y + gate.top)
        drawing.pin("met2", f"lo{path}", x - feed / 2, bottom, x + feed / 2, bottom + sizes["port_length"])

    # Source resistor west of the ring, its b end level with the bus
    resistor = cells["poly_resistor"]
    end_a = port(found["poly_resistor"], "poly_resistor", "a", "met1")
    end_b = port(found["poly_resistor"], "poly_resistor", "b", "met1")
    resistor_vssa = port(found["poly_resistor"], "poly_resistor", "vssa", "met1")
    rx = drawing.snap(ring_outer.left - sizes["resistor_gap"] - resistor.dbbox().right)
    ry = drawing.snap(bus_y - centre(end_b)[1])
    drawing.place(resistor, rx, ry)
    drawing.via_stack("met1", "met3", rx + end_b.left, ry + end_b.bottom, rx + end_b.right, ry + end_b.top)
    drawing.box("met3", rx + end_b.left, bus_low, origins[3] + drain.right, bus_high)
    drawing.pin("met3", "rfout", rx + end_b.right, bus_low, ring_outer.left, bus_high)
    drawing.pin("met1", "rfin", rx + end_a.left, ry + end_a.bottom, rx + end_a.right, ry + end_a.top)

    # Resistor ground joined to the ring
    tie_low = ry + resistor_vssa.bottom
    drawing.box("met1", rx + resistor_vssa.right - 1.0, tie_low, inner[0] + 0.1, ry + resistor_vssa.top)
    drawing.box("met1", ring_left, min(tie_low, inner[3]), inner[0] + 0.1, ry + resistor_vssa.top)

    # Array ground joined to the ring at both top corners
    pad = sizes["ground_pad"]
    for x1 in (ring_left, ring_right - pad):
        y1 = inner[3] + reach - pad
        drawing.box("met1", x1, y1, x1 + pad, inner[3] + reach)
        drawing.via_stack("met1", sheet_metal, x1, y1, x1 + pad, y1 + pad)
        drawing.box(sheet_metal, x1, y1, x1 + pad, array_vssa.top)
    drawing.pin("met1", "vssa", ring_left, inner[1], ring_left + ring_width, inner[3])

    return drawing, schematic()


def main(argv=None):
    drawing_tools.command_line(NAME, draw, "Assemble the switch core from its primitives", argv,
                               placed=True)


if __name__ == "__main__":
    main()
