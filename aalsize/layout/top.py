import klayout.db as db

from aalsize.layout import draw as drawing
from aalsize.layout.core import SPIRAL_GAP
from aalsize.mixer.core import PROBED, SPIRAL_ENDS

TOPMETAL1_PIN = drawing.PIN["TopMetal1"]
INDUCTOR = (27, 0)
FEED_WIDTH = 5.0
CORE_GAP = 4.0


def um(value):
    return int(round(value * 1000))


def port_pads(layout, cell):
    """{net: (metal, box)} of every port label in cell, the box being the pin shape under the label."""
    pads = {}
    for metal in drawing.METALS:
        text, pin = layout.find_layer(*drawing.TEXT[metal]), layout.find_layer(*drawing.PIN[metal])
        if text is None:
            continue
        pins = list(db.Region(cell.begin_shapes_rec(pin)).each()) if pin is not None else []
        for shape in cell.shapes(text).each():
            point = db.Point(shape.text.x, shape.text.y)
            under = [one.bbox() for one in pins if one.inside(point)]
            if len(under) != 1:
                raise ValueError(f"the label {shape.text.string} of {cell.name} lies on {len(under)} {metal} pin shapes, not one")
            if shape.text.string in pads:
                raise ValueError(f"{cell.name} labels {shape.text.string} twice")
            pads[shape.text.string] = (metal, under[0])
    return pads


def spiral_leads(layout, spiral):
    """The spiral PCell's two lead ends on TopMetal1, left one first."""
    pins = sorted((shape.bbox() for shape in spiral.shapes(layout.layer(*TOPMETAL1_PIN)).each()), key=lambda box: box.left)
    if len(pins) != 2:
        raise ValueError(f"the inductor2 PCell shows {len(pins)} TopMetal1 lead pins, not 2")
    return pins


def draw(layout, core, sizes):
    le = sizes["le"]
    top = layout.create_cell("shmixer")
    spiral = drawing.pcell(layout, "inductor2", {"w": f"{le['w']}u", "s": f"{le['s']}u", "d": f"{le['d']}u", "nr_r": le["nr_r"]})
    core_box = core.bbox()
    outline = db.Region(spiral.begin_shapes_rec(layout.layer(*INDUCTOR))).bbox()
    pads = port_pads(layout, core)
    missing = [net for net in PROBED if net not in pads]
    if missing:
        raise ValueError(f"the core has no pad for {', '.join(missing)}")

    # spirals side by side, SPIRAL_GAP apart about the core's centre line
    width = 2 * outline.width() + um(SPIRAL_GAP)
    spiral_y = core_box.height() + um(CORE_GAP) - spiral.bbox().bottom
    placements = [db.Trans(db.Trans.R0, -outline.left, spiral_y), db.Trans(db.Trans.M90, width + outline.left, spiral_y)]
    for trans in placements:
        top.insert(db.CellInstArray(spiral.cell_index(), trans))
    core_trans = db.Trans((width - core_box.width()) // 2 - core_box.left, -core_box.bottom)
    top.insert(db.CellInstArray(core.cell_index(), core_trans))

    # feed lines, the left lead of each spiral to the first net of its pair
    metal = layout.layer(*drawing.LAYERS["TopMetal1"])
    text = layout.layer(*drawing.TEXT["TopMetal1"])
    for trans, nets in zip(placements, SPIRAL_ENDS):
        leads = sorted((trans * box for box in spiral_leads(layout, spiral)), key=lambda box: box.left)
        for net, lead in zip(nets, leads):
            pad = core_trans * pads[net][1]
            if not pad.left <= lead.center().x <= pad.right:
                raise ValueError(f"the {net} pad of the core at {pad} does not lie under its spiral lead at {lead}")
            line = db.Box(lead.center().x - um(FEED_WIDTH) // 2, pad.center().y, lead.center().x + um(FEED_WIDTH) // 2, lead.top)
            top.shapes(metal).insert(line)
            top.shapes(text).insert(db.Text(net, db.Trans(line.center().x, (pad.top + lead.bottom) // 2)))

    # port labels of the block, on copies of the core's pins
    for net, (name, box) in pads.items():
        if net in PROBED:
            continue
        placed = core_trans * box
        top.shapes(layout.layer(*drawing.LAYERS[name])).insert(placed)
        top.shapes(layout.layer(*drawing.PIN[name])).insert(placed)
        top.shapes(layout.layer(*drawing.TEXT[name])).insert(db.Text(net, db.Trans(placed.center().x, placed.center().y)))
    return top
