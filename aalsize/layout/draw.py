import json
import math
from pathlib import Path

import klayout.db as db
import sg13g2_pycell_lib

from aalsize.layout.layers import LAYERS, PIN_DATATYPE, TEXT_DATATYPE

GRID = 0.005
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
TEXT = {metal: (LAYERS[metal][0], TEXT_DATATYPE) for metal in METALS}
PIN = {metal: (LAYERS[metal][0], PIN_DATATYPE) for metal in METALS}
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# Metal1 past a cut on the sides that are not endcaps, where the rules ask for 0 (Cont) or 0.01 um (Via1).
SIDE = 0.02


def _tech():
    """The rule values of the kit whose PCells KLayout has loaded."""
    path = Path(sg13g2_pycell_lib.__file__).parent / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


RULES = _tech()


def _cut_rules(cut):
    """Size, space in an array, enclosure by the metal below and by the metal above."""
    if cut == "Cont":
        return RULES["Cnt_a"], RULES["Cnt_b1"], RULES["Cnt_c"], RULES["M1_c1"]
    if cut == "TopVia1":
        return RULES["TV1_a"], RULES["TV1_b"], RULES["TV1_c"], RULES["TV1_d"]
    # Via1 to Via4 share their numbers; the endcap value is kept on every side.
    return RULES["Vn_a"], RULES["Vn_b1"], RULES["Vn_c1"], RULES["Vn_c1"]


def minimum_width(metal):
    return RULES["TM1_a"] if metal == "TopMetal1" else RULES["M1_a"] if metal == "Metal1" else RULES["Mn_a"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def floor(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def ceil(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def centred(x, y, width_x, width_y):
    return box(x - width_x / 2, y - width_y / 2, x + width_x / 2, y + width_y / 2)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, area):
    cell.shapes(layer(cell.layout(), name)).insert(box(area.left, area.bottom, area.right, area.top))
    return area


def polygon(cell, name, shape):
    cell.shapes(layer(cell.layout(), name)).insert(shape)


def label(cell, metal, text, point):
    """A net label on the metal's text datatype."""
    number, datatype = TEXT[metal]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.DText(text, db.DTrans(snap(point.x), snap(point.y))))


def pad(cell, metal, net, area):
    """A pad of metal, marked by a pin shape of the same size, with the label of net at its centre."""
    rect(cell, metal, area)
    cell.shapes(cell.layout().layer(*PIN[metal])).insert(box(area.left, area.bottom, area.right, area.top))
    label(cell, metal, net, area.center())


def cuts(cell, cut, area, margin=0.0):
    """An array of cut squares centred in area, each at least margin from its edge. Returns how many."""
    size, space, _, _ = _cut_rules(cut)
    pitch = size + space
    placed = []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        room = high - low - 2 * margin
        if room < size - 1e-9:
            raise ValueError(f"no {cut} fits in {area}")
        count = int(math.floor((room - size) / pitch + 1e-9)) + 1
        start = low + margin + floor((room - size - (count - 1) * pitch) / 2)
        placed.append([start + n * pitch for n in range(count)])
    found = cell.shapes(layer(cell.layout(), cut))
    for x in placed[0]:
        for y in placed[1]:
            found.insert(box(x, y, x + size, y + size))
    return len(placed[0]) * len(placed[1])


def via(cell, area, lower, upper):
    """Cuts between two adjacent metals over area, with both metals drawn over it
    (the upper one grown to its minimum width where area is narrower)."""
    cut = CUTS[lower]
    _, _, below, above = _cut_rules(cut)
    rect(cell, lower, area)
    least = minimum_width(upper)
    rect(cell, upper, area.enlarged(max(0.0, (least - area.width()) / 2), max(0.0, (least - area.height()) / 2)))
    cuts(cell, cut, area, max(below, above))


def stack(cell, area, bottom, top):
    """A via stack from metal bottom to metal top over area."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        via(cell, area, lower, upper)


def shapes(cell, name):
    """Boxes of every shape of cell and its children on one layer, in the cell's coordinates."""
    found = []
    iterator = cell.begin_shapes_rec(layer(cell.layout(), name))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def pcell(layout, name, params):
    """A variant of an SG13_dev PCell; parameters with units are strings ("2u")."""
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise ValueError(f"SG13_dev has no PCell {name}; is the technology sg13g2 set on the layout?")
    return variant


def place(cell, variant, origin):
    """Instantiate variant with its origin at origin; returns the transformation used."""
    shift = db.DTrans(snap(origin[0]), snap(origin[1]))
    cell.insert(db.DCellInstArray(variant.cell_index(), shift))
    return shift


class Device:
    """A placed SG13_dev transistor PCell, with its source/drain stripes and gate fingers in the parent's coordinates."""

    def __init__(self, cell, variant, origin):
        shift = place(cell, variant, origin)
        self.stripes = _distinct(area.transformed(shift) for area in shapes(variant, "Metal1"))
        self.fingers = _distinct(area.transformed(shift) for area in shapes(variant, "GatPoly"))


def _distinct(areas):
    """The boxes from left to right, each once: the pmos PCell draws its first stripe and finger twice."""
    found = {(area.left, area.bottom, area.right, area.top): area for area in areas}
    return sorted(found.values(), key=lambda area: area.left)


def gate_tie(cell, device, side):
    """Join the fingers of device with a GatPoly bar outside its active on side ("below" or "above"),
    contacted to a Metal1 bar, which is returned."""
    size, _, poly_over, endcap = _cut_rules("Cont")
    first, last = device.fingers[0], device.fingers[-1]
    if side == "below":
        outer = first.bottom
        poly = box(first.center().x - size / 2 - poly_over, outer - size - 2 * poly_over,
                   last.center().x + size / 2 + poly_over, outer)
    else:
        outer = first.top
        poly = box(first.center().x - size / 2 - poly_over, outer,
                   last.center().x + size / 2 + poly_over, outer + size + 2 * poly_over)
    rect(cell, "GatPoly", poly)
    y = poly.center().y
    contacts = cell.shapes(layer(cell.layout(), "Cont"))
    for finger in device.fingers:
        contacts.insert(centred(finger.center().x, y, size, size))
    metal = box(first.center().x - size / 2 - endcap, y - size / 2 - SIDE,
                last.center().x + size / 2 + endcap, y + size / 2 + SIDE)
    return rect(cell, "Metal1", metal)


def via1_pad(cell, x, y, height=0.0):
    """A Metal1 landing with a column of Via1 at (x, y), for a narrow Metal1 stripe under a Metal2 track: as many
    cuts as the track's height holds, and at least one."""
    size, space, enclosure, _ = _cut_rules("Via1")
    count = max(1, int(math.floor((height - 2 * enclosure - size) / (size + space) + 1e-9)) + 1)
    span = size + (count - 1) * (size + space)
    rect(cell, "Metal1", centred(x, y, size + 2 * SIDE, span + 2 * enclosure))
    for number in range(count):
        rect(cell, "Via1", centred(x, y - span / 2 + size / 2 + number * (size + space), size, size))


def guard_ring(cell, outer, ring_width):
    """A closed ptap ring (p+ Activ, contacts and Metal1) whose outer edge is outer. Returns the inner box."""
    inner = outer.enlarged(-ring_width, -ring_width)
    ring = db.DPolygon(box(outer.left, outer.bottom, outer.right, outer.top))
    ring.insert_hole(box(inner.left, inner.bottom, inner.right, inner.top))
    polygon(cell, "Activ", ring)
    polygon(cell, "Metal1", ring)
    implant = RULES["pSD_c1"]
    grown = db.DPolygon(box(outer.left - implant, outer.bottom - implant, outer.right + implant, outer.top + implant))
    grown.insert_hole(box(inner.left + implant, inner.bottom + implant, inner.right - implant, inner.top - implant))
    polygon(cell, "pSD", grown)
    # Contacts run along each side; the left and right sides stop short of the corners that the
    # bottom and top sides already hold, so no two arrays meet closer than the array spacing.
    _, space, over, _ = _cut_rules("Cont")
    sides = (box(outer.left, outer.bottom, outer.right, inner.bottom), box(outer.left, inner.top, outer.right, outer.top),
             box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top))
    for side in sides:
        cuts(cell, "Cont", side, max(over, space / 2))
    return inner


def boundary(cell, area):
    rect(cell, "prBoundary", area)
