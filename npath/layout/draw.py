# ----------------------------------------------------------------------
# draw.py
# Shared drawing helpers on klayout.db
# ----------------------------------------------------------------------

import argparse
import math
import os

import klayout.db as db

from npath import kits
from npath import netlist


# Cut arrays of two strips that meet at a corner keep this far from the
# strip they run into, so licon and mcon spacing hold across the corner.
CORNER_MARGIN = 0.15


def cut_margins(kit, kind):
    """Metal enclosures below and above one cut kind, 0 where the kit has none."""
    _, _, _, _, _, lower, upper = kit.CUTS[kind]
    return (kit.RULES[lower] if lower else 0.0, kit.RULES[upper] if upper else 0.0)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(value / grid + 1e-9) * grid, 6)


def snap_up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def grid_multiple(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


class Drawing:
    """One cell under construction, in um, on one kit's layer table."""

    def __init__(self, kit, name, layout=None):
        self.kit = kits.load(kit) if isinstance(kit, str) else kit
        self.layout = layout or db.Layout()
        self.layout.dbu = self.kit.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    # ------------------------------------------------------------------
    # Rules and layers
    # ------------------------------------------------------------------
    def rule(self, name):
        return self.kit.RULES[name]

    def layer(self, name):
        """Layer index of a role, or None where the kit draws nothing for it."""
        entry = self.kit.LAYERS[name]
        return None if entry is None else self.layout.layer(*entry)

    def snap(self, value):
        return snap(value, self.kit.GRID)

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.snap(x1), self.snap(x2)))
        y1, y2 = sorted((self.snap(y1), self.snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} box at ({x1}, {y1})")
        index = self.layer(layer)
        if index is not None:
            self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, net, x, y):
        self.cell.shapes(self.layer(f"{metal}_label")).insert(db.DText(net, x, y))

    def pin(self, metal, net, x1, y1, x2, y2):
        """Drawing, pin shape and label text for one port."""
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.label(metal, net, (x1 + x2) / 2, (y1 + y2) / 2)

    # ------------------------------------------------------------------
    # Contact arrays
    # ------------------------------------------------------------------
    def cut_array(self, kind, x1, y1, x2, y2):
        """Centred array of cuts inside a box; returns the cut count."""
        cut, _, _, size_rule, space_rule, _, _ = self.kit.CUTS[kind]
        size = self.rule(size_rule)
        space = self.rule(space_rule)
        grid = self.kit.GRID
        if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
            raise ValueError(f"{self.name}: no room for {kind} in ({x1}, {y1}, {x2}, {y2})")

        def count(length, gap):
            return int((length - size) / (size + gap) + 1e-9) + 1

        columns = count(x2 - x1, space)
        rows = count(y2 - y1, space)

        # Large arrays keep the wider spacing along x where the kit asks for it
        space_x = space
        if kind in getattr(self.kit, "ARRAY_SPACING", {}):
            wide_rule, most = self.kit.ARRAY_SPACING[kind]
            if columns > most and rows > most:
                space_x = self.rule(wide_rule)
                columns = count(x2 - x1, space_x)

        x0 = snap_down((x1 + x2 - (columns * size + (columns - 1) * space_x)) / 2, grid)
        y0 = snap_down((y1 + y2 - (rows * size + (rows - 1) * space)) / 2, grid)
        for column in range(columns):
            for row in range(rows):
                cx = x0 + column * (size + space_x)
                cy = y0 + row * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return columns * rows

    def via_stack(self, lower, upper, x1, y1, x2, y2):
        """Cuts and pads from metal lower up to metal upper over one box."""
        metals = self.kit.METALS
        for index in range(metals.index(lower), metals.index(upper)):
            for kind, entry in self.kit.CUTS.items():
                if entry[1] == metals[index] and entry[2] == metals[index + 1]:
                    break
            else:
                raise KeyError(f"no cut from {metals[index]} to {metals[index + 1]}")
            self.cut_stack(kind, x1, y1, x2, y2)

    def cut_stack(self, kind, x1, y1, x2, y2):
        """Both metals of one cut kind over a box, with the cuts inside."""
        _, bottom, top, _, _, _, _ = self.kit.CUTS[kind]
        margin = max(cut_margins(self.kit, kind))
        self.box(bottom, x1, y1, x2, y2)
        self.box(top, x1, y1, x2, y2)
        self.cut_array(kind, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    # ------------------------------------------------------------------
    # Hierarchy and output
    # ------------------------------------------------------------------
    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        transform = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# ----------------------------------------------------------------------
# Contacted tap strips
# ----------------------------------------------------------------------
def tap_strip(drawing, x1, y1, x2, y2, cuts=None, implant=None):
    """Tap, psdm, li and met1 over one box, with licon and mcon rows.

    cuts limits the cut arrays to a sub-box, and implant is the psdm box
    where it is not the tap grown by the rule.
    """
    enclosure = drawing.rule("psd.5a")
    drawing.box("tap", x1, y1, x2, y2)
    if implant is None:
        implant = (x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    drawing.box("psdm", *implant)
    drawing.box("li", x1, y1, x2, y2)
    drawing.box("met1", x1, y1, x2, y2)

    cx1, cy1, cx2, cy2 = cuts if cuts else (x1, y1, x2, y2)
    tap_margin = drawing.rule("licon.7")
    mcon_margin = drawing.rule("m1.5")
    drawing.cut_array("licon", max(cx1, x1 + tap_margin), max(cy1, y1 + tap_margin),
                      min(cx2, x2 - tap_margin), min(cy2, y2 - tap_margin))
    drawing.cut_array("mcon", max(cx1, x1 + mcon_margin), max(cy1, y1 + mcon_margin),
                      min(cx2, x2 - mcon_margin), min(cy2, y2 - mcon_margin))


def tap_width_min(kit):
    rules = kit.RULES
    return round(max(rules["licon.1"] + 2 * rules["licon.7"],
                     rules["ct.1"] + 2 * rules["m1.5"]), 6)


# ----------------------------------------------------------------------
# Reading placed cells
# ----------------------------------------------------------------------
def read_gds(layout, path):
    """Read a GDS file into layout, keeping cells that are already there."""

    # A cell of the same name read a second time (a primitive inside a block
    # and in its own file) keeps its first copy, so its shapes are not doubled.
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    layout.read(path, options)


def read_cell(layout, path, name):
    """Read a primitive's GDS into layout and return its cell."""
    if not os.path.exists(path):
        raise FileNotFoundError(path)
    read_gds(layout, path)
    cell = layout.cell(name)
    if cell is None:
        raise KeyError(f"{path} holds no cell {name}")
    return cell


def pins(layout, cell, kit):
    """Port boxes of a cell, as {net: [(metal, DBox)]}, from its labels."""
    found = {}
    for metal in kit.METALS:
        if f"{metal}_label" not in kit.LAYERS:
            continue
        label_layer = layout.layer(*kit.LAYERS[f"{metal}_label"])
        pin_layer = layout.layer(*kit.LAYERS[f"{metal}_pin"])
        shapes = [shape.dbox for shape in cell.shapes(pin_layer).each() if shape.is_box()]
        for text in cell.shapes(label_layer).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for box in shapes:
                if box.contains(point):
                    found.setdefault(text.dtext.string, []).append((metal, box))
    return found


# ----------------------------------------------------------------------
# Kit libraries read at build time
# ----------------------------------------------------------------------
_SOURCES = {}


def kit_path(path):
    """A kit file's path with PDK_ROOT expanded; it must exist."""
    expanded = os.path.expandvars(path)
    if "$" in expanded:
        raise FileNotFoundError(f"{path}: PDK_ROOT is not set")
    if not os.path.exists(expanded):
        raise FileNotFoundError(expanded)
    return expanded


def kit_library(path):
    """A kit GDS library, read once a run."""
    path = kit_path(path)
    if path not in _SOURCES:
        source = db.Layout()
        source.read(path)
        _SOURCES[path] = source
    return _SOURCES[path]


def read_ports(path, cells):
    """Port order of the named subcircuits in the kit's SPICE library."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
                found[words[1]] = words[2:]
    missing = sorted(set(cells) - set(found))
    if missing:
        raise KeyError(f"{path} has no subcircuit {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------
# Parameters and command line of a primitive
# ----------------------------------------------------------------------
def merged_sizes(kit, cell, params):
    """The kit's sizes of a cell with the given parameters put over them."""
    values = dict(kit.SIZES[cell])
    unknown = set(params) - set(values)
    if unknown:
        raise TypeError(f"{cell}: unknown parameters {', '.join(sorted(unknown))}")
    values.update(params)
    return values


def command_line(cell, draw_cell, description, argv=None, placed=False):
    """Write a cell's GDS and netlist into the output folder.

    A block (placed) reads the GDS of the cells that it places from the
    same folder.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--kit", default="sky130", choices=sorted(kits.KITS))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    out = args.out or os.path.join("build", args.kit)

    drawing, subcircuit = draw_cell(args.kit, out) if placed else draw_cell(args.kit)
    drawing.write(os.path.join(out, f"{cell}.gds"))
    netlist.write(os.path.join(out, f"{cell}.spice"), subcircuit, f"npath.layout.{cell}")
