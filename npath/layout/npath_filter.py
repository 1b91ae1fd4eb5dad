# ----------------------------------------------------------------------
# npath_filter.py
# Top cell: core, drivers, phase generator, decap, routes
# ----------------------------------------------------------------------

import os

import klayout.db as db

from npath import kits
from npath import netlist
from npath.layout import draw as drawing_tools
from npath.layout import (driver_chain, mos_decap, phase_generator, shielded_route,
                          switch_core)
from npath.layout.draw import Drawing
from npath.layout.phase_generator import MET2_WIDTH, MET3_WIDTH, VIA2_LAND
from npath.layout.switch_core import port

NAME   = "npath_filter"
PORTS  = ["rfin", "rfout", "clk4x", "vddd", "vssd", "vssa"]
PATHS  = 4
BLOCKS = ["switch_core", "driver_chain", "mos_decap", "shielded_route", "phase_generator"]

# Rotations of the placed blocks
DRIVER_ROTATION = 90     # output north, input south
LO_ROTATION     = 90     # signal pin south, at the driver


def ports(found, cell, net, metal):
    boxes = [box for layer, box in found.get(net, []) if layer == metal]
    if not boxes:
        raise KeyError(f"{cell} has no port {net} on {metal}")
    return boxes


def centre_x(box):
    return (box.left + box.right) / 2


def centre_y(box):
    return (box.bottom + box.top) / 2


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic():
    core = netlist.Subcircuit(switch_core.NAME, switch_core.PORTS)
    driver = netlist.Subcircuit(driver_chain.NAME, driver_chain.PORTS)
    phases = netlist.Subcircuit(phase_generator.NAME, phase_generator.PORTS)
    decap = netlist.Subcircuit(mos_decap.NAME, mos_decap.PORTS)
    route = netlist.Subcircuit(shielded_route.NAME, shielded_route.PORTS)

    top = netlist.Subcircuit(NAME, PORTS)
    top.instance("core", ["rfin", "rfout"] + [f"lo{path}" for path in range(PATHS)] + ["vssa"], core)
    for path in range(PATHS):
        top.instance(f"drive{path}", [f"phb{path}", f"lo{path}", "vddd", "vssd"], driver)
    top.instance("phases", ["clk4x"] + [f"phb{path}" for path in range(PATHS)] + ["vddd", "vssd"],
                 phases)
    top.instance("decap", ["vddd", "vssd"], decap)
    top.instance("clock_route", ["clk4x", "vssd"], route)
    for path in range(PATHS):
        top.instance(f"lo_route{path}", [f"lo{path}", "vssd"], route)
    return top


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
class Placed:
    """A block placed in the top, with its port boxes moved into place."""

    def __init__(self, drawing, cell, found, transform):
        self.cell = cell
        self.found = found
        self.transform = transform
        self.instance = drawing.cell.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.box = cell.dbbox().transformed(transform)

    def port(self, net, metal=None):
        return port(self.found, self.cell.name, net, metal).transformed(self.transform)

    def ports(self, net, metal):
        return [box.transformed(self.transform)
                for box in ports(self.found, self.cell.name, net, metal)]


def rotation(angle, mirror=False):
    return db.DCplxTrans(1.0, angle, mirror, db.DVector(0, 0))


def moved(transform, x, y):
    return db.DCplxTrans(db.DVector(x, y)) * transform


def draw(kit, folder):
    kit = kits.load(kit) if isinstance(kit, str) else kit
    sizes = kit.SIZES[NAME]
    drawing = Drawing(kit, NAME)
    layout = drawing.layout
    snap = drawing.snap

    cells = {name: drawing_tools.read_cell(layout, os.path.join(folder, f"{name}.gds"), name)
             for name in BLOCKS}
    found = {name: drawing_tools.pins(layout, cell, kit) for name, cell in cells.items()}

    def place(name, transform):
        return Placed(drawing, cells[name], found[name], transform)

    overlap = sizes["overlap"]
    bus = sizes["bus"]

    # Core at the origin, its gates leaving south
    core = place("switch_core", db.DCplxTrans())
    gates = [core.port(f"lo{path}", "met2") for path in range(PATHS)]

    # LO routes north from the drivers, the signal ending on each gate port
    route_length = kit.SIZES["shielded_route"]["length"]
    route_turn = rotation(LO_ROTATION)
    routes = []
    for gate in gates:
        start = snap(gate.bottom + overlap - route_length)
        routes.append(place("shielded_route", moved(route_turn, centre_x(gate), start)))

    # Drivers under the routes, output pin under the signal's south end
    driver_turn = rotation(DRIVER_ROTATION)
    output = port(found["driver_chain"], "driver_chain", "out", "met2").transformed(driver_turn)
    drivers = []
    for gate, route in zip(gates, routes):
        start = route.transform.disp.y
        x = snap(centre_x(gate) - centre_x(output))
        y = snap(start + overlap - output.top)
        drivers.append(place("driver_chain", moved(driver_turn, x, y)))
    driver_west = min(driver.box.left for driver in drivers)
    driver_east = max(driver.box.right for driver in drivers)

    # Supply buses on met3 across the drivers, vddd below vssd, so the
    # route shields reach the vssd bus without crossing vddd
    rails = {net: [driver.port(net, "met1") for driver in drivers] for net in ("vddd", "vssd")}
    rail_bottom = max(box.bottom for box in rails["vddd"] + rails["vssd"])
    buses = {"vddd": snap(rail_bottom + sizes["bus_inset"])}
    buses["vssd"] = snap(buses["vddd"] + bus + sizes["bus_space"])

    # Decap east of the drivers, its two straps under both buses
    local = mos_decap_straps(cells["mos_decap"], found["mos_decap"], kit)
    low = max(strap.bottom for strap in local.values())
    high = min(strap.top for strap in local.values())
    decap_y = snap(buses["vddd"] - sizes["bus_inset"] - low)
    if decap_y + high < buses["vssd"] + bus + sizes["bus_inset"]:
        raise ValueError(f"{NAME}: the decap's straps are too short for both buses")
    decap_x = snap(driver_east + sizes["decap_gap"])
    decap = place("mos_decap", db.DCplxTrans(db.DVector(decap_x, decap_y)))
    straps = {net: box.transformed(decap.transform) for net, box in local.items()}

    # Phase generator below the drivers, mirrored so clk4x leaves east;
    # its phase ports centred under the driver inputs
    inputs = [driver.port("in", "met2") for driver in drivers]
    phase_turn = rotation(180, True)
    phase_found = found["phase_generator"]
    phase_ports = [port(phase_found, "phase_generator", f"phb{path}", "met2").transformed(phase_turn)
                   for path in range(PATHS)]
    channel = 2 * sizes["channel_margin"] + (PATHS - 1) * sizes["track_pitch"]
    phase_top = max(box.top for box in phase_ports)
    phase_x = snap(sum(centre_x(box) for box in inputs) / PATHS
                   - sum(centre_x(box) for box in phase_ports) / PATHS)
    phase_y = snap(min(box.bottom for box in inputs) - channel - phase_top)
    phases = place("phase_generator", moved(phase_turn, phase_x, phase_y))

    # Phase channel: one met3 track a phase, met2 risers at both ends, and
    # a stub on the shorter tracks so the four carry the same wire
    sources = [phases.port(f"phb{path}", "met2") for path in range(PATHS)]
    first_track = snap(max(box.top for box in sources) + sizes["channel_margin"])
    spans = [abs(centre_x(source) - centre_x(sink)) for source, sink in zip(sources, inputs)]
    longest = max(spans)
    order = track_order(sources, inputs)
    phase_wires = {}
    for path, (source, sink) in enumerate(zip(sources, inputs)):
        level = snap(first_track + order[path] * sizes["track_pitch"])
        x1, x2 = centre_x(source), centre_x(sink)
        wire = [("met2", x1, source.bottom, x1, level), ("met2", x2, level, x2, sink.top)]
        west, east = sorted((x1, x2))
        extra = snap(longest - spans[path])
        if extra > 0:
            if x2 < x1:
                west = snap(west - extra)
            else:
                east = snap(east + extra)
        wire.append(("met3", west, level, east, level))
        phase_wires[f"phb{path}"] = wire
        for x in (x1, x2):
            via2_pad(drawing, kit, x, level)
    for net, wire in phase_wires.items():
        for layer, x1, y1, x2, y2 in wire:
            half = (MET2_WIDTH if layer == "met2" else MET3_WIDTH) / 2
            drawing.box(layer, x1 - half, y1 - half if layer == "met3" else y1,
                        x2 + half, y2 + half if layer == "met3" else y2)

    # Spines west of the drivers and the generator, met2, vssd nearer
    west_edge = min(driver_west, phases.box.left)
    spine = sizes["spine"]
    spine_x = {"vssd": snap(west_edge - sizes["spine_gap"] - spine)}
    spine_x["vddd"] = snap(spine_x["vssd"] - sizes["spine_gap"] - spine)

    # Generator rails run west to both spines
    phase_rails = {net: phases.ports(net, "met1") for net in ("vddd", "vssd")}
    for net, boxes in phase_rails.items():
        for box in boxes:
            drawing.box("met1", spine_x[net], box.bottom, box.left + overlap, box.top)
            drawing.via_stack("met1", "met2", spine_x[net], box.bottom, spine_x[net] + spine, box.top)

    # Buses from their spine to past the decap, the ports at the east end
    bus_east = snap(decap.box.right + sizes["port_length"])
    for net, y in buses.items():
        drawing.box("met3", spine_x[net], y, bus_east, y + bus)
        lowest = min(box.bottom for box in phase_rails[net])
        drawing.box("met2", spine_x[net], lowest, spine_x[net] + spine, y + bus)
        drawing.via_stack("met2", "met3", spine_x[net], y, spine_x[net] + spine, y + bus)
        for rail in rails[net]:
            drawing.via_stack("met1", "met3", rail.left, y, rail.right, y + bus)
        strap = straps[net]
        drawing.via_stack("met2", "met3", strap.left, y, strap.right, y + bus)
        drawing.pin("met3", net, bus_east - sizes["port_length"], y, bus_east, y + bus)

    # LO route shields: the strap at the driver end joined to the vssd bus
    for route in routes:
        strap = min(route.ports("shield", "met3"), key=lambda box: box.bottom)
        drawing.box("met3", strap.left, buses["vssd"], strap.right, strap.top)

    # Clock route east of the generator, bridged onto its clk4x pin
    clock_pin = phases.port("clk4x", "met2")
    clock_y = centre_y(clock_pin)
    clock_x = snap(clock_pin.right + sizes["clock_gap"])
    clock = place("shielded_route", db.DCplxTrans(db.DVector(clock_x, clock_y)))
    half = MET2_WIDTH / 2
    drawing.box("met2", clock_pin.left, clock_y - half, clock_x + overlap, clock_y + half)
    clock_end = snap(clock_x + route_length)
    signal = kit.SIZES["shielded_route"]["width"] / 2
    drawing.pin("met2", "clk4x", clock_end - shielded_route.PIN_LENGTH, clock_y - signal,
                clock_end, clock_y + signal)

    # Clock shields: the west strap up to the vssd bus on met4
    strap = min(clock.ports("shield", "met3"), key=lambda box: box.left)
    tie = max(sizes["tie"], strap.width())
    tie_x1 = snap(centre_x(strap) - tie / 2)
    tie_x2 = snap(tie_x1 + tie)
    drawing.box("met3", tie_x1, strap.bottom, tie_x2, strap.top)
    drawing.via_stack("met3", "met4", tie_x1, strap.bottom, tie_x2, strap.top)
    drawing.box("met4", tie_x1, strap.bottom, tie_x2, buses["vssd"] + bus)
    drawing.via_stack("met3", "met4", tie_x1, buses["vssd"], tie_x2, buses["vssd"] + bus)

    # Core ports labelled in the top, and the gate nets for the benches
    for net, metal in (("rfin", "met1"), ("rfout", "met3"), ("vssa", "met1")):
        box = core.port(net, metal)
        drawing.pin(metal, net, box.left, box.bottom, box.right, box.top)
    for path, gate in enumerate(gates):
        drawing.label("met2", f"lo{path}", centre_x(gate), centre_y(gate))

    # Substrate marker over the drivers, the generator and the decap, which tap vssd
    margin = sizes["marker_margin"]
    digital = db.DBox(spine_x["vddd"], phases.box.bottom, decap.box.right,
                      max(decap.box.top, max(driver.box.top for driver in drivers)))
    drawing.box("substrate", digital.left - margin, digital.bottom - margin,
                digital.right + margin, digital.top + margin)

    drawing.blocks = {"core": core, "routes": routes, "drivers": drivers, "decap": decap,
                      "phases": phases, "clock": clock}
    drawing.phase_wires = phase_wires
    return drawing, schematic()


def track_order(sources, sinks):
    """Track index of each phase, lowest first for the phase that runs farthest."""
    spans = [abs(centre_x(source) - centre_x(sink)) for source, sink in zip(sources, sinks)]
    order = sorted(range(len(spans)), key=lambda path: (-spans[path], path))
    return {path: index for index, path in enumerate(order)}


def via2_pad(drawing, kit, x, y):
    cut = kit.RULES["via2.1a"] / 2
    drawing.box("via2", x - cut, y - cut, x + cut, y + cut)
    drawing.box("met2", x - MET2_WIDTH / 2, y - VIA2_LAND / 2, x + MET2_WIDTH / 2, y + VIA2_LAND / 2)
    drawing.box("met3", x - MET3_WIDTH / 2, y - MET3_WIDTH / 2, x + MET3_WIDTH / 2, y + MET3_WIDTH / 2)


def mos_decap_straps(cell, found, kit):
    """The decap's met2 strap of each net, the met2 over the vias on that net's rail."""
    layout = cell.layout()
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["met2"]))).merged()
    cuts = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["via"])))
    straps = {}
    for net in ("vddd", "vssd"):
        rail = db.Region(port(found, cell.name, net, "met1").to_itype(dbu))
        on_rail = cuts & rail
        if on_rail.is_empty():
            raise KeyError(f"{cell.name}: no via on the {net} rail")
        strap = metal.interacting(on_rail)
        if strap.count() != 1:
            raise KeyError(f"{cell.name}: the {net} rail's vias sit on {strap.count()} met2 shapes")
        straps[net] = strap.bbox().to_dtype(dbu)
    return straps


def main(argv=None):
    drawing_tools.command_line(NAME, draw, "Assemble the filter's top cell from its blocks", argv,
                               placed=True)


if __name__ == "__main__":
    main()
