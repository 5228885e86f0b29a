import klayout.db as db

TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
FEED_WIDTH = 5.0
SPIRAL_GAP = 10.0
CORE_GAP = 12.0
PROBED = ("e_p", "cs_p", "e_n", "cs_n")


def um(value):
    return int(round(value * 1000))


def port_pads(layout, cell):
    """{net: (layer, datatype, box)} of every port label in cell and the metal shape under it."""
    pads = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        metal = layout.find_layer(info.layer, 0)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [one.bbox() for one in cell.begin_shapes_rec(metal) if one.shape().polygon.transformed(one.trans()).inside(point)] if metal is not None else []
            if not under:
                raise ValueError(f"the label {shape.text.string} of {cell.name} lies on no metal of layer {info.layer}")
            if shape.text.string in pads:
                raise ValueError(f"{cell.name} labels {shape.text.string} twice")
            pads[shape.text.string] = (info.layer, min(under, key=lambda box: box.area()))
    return pads


def spiral_leads(layout, spiral):
    """The spiral PCell's two lead ends on TopMetal1, left one first, as boxes."""
    pins = sorted((shape.bbox() for shape in spiral.shapes(layout.layer(*TOPMETAL1_PIN)).each()), key=lambda box: box.left)
    if len(pins) != 2:
        raise ValueError(f"the inductor2 PCell shows {len(pins)} TopMetal1 lead pins, not 2")
    return pins


def draw(layout, core, spec):
    le = spec["sizes"]["le"]
    top = layout.create_cell("shmixer")
    spiral = layout.create_cell("inductor2", "SG13_dev", {"w": f"{le['w']}u", "s": f"{le['s']}u", "d": f"{le['d']}u", "nr_r": le["nr_r"]})
    if spiral is None:
        raise RuntimeError("the SG13_dev library has no inductor2 PCell; is KLAYOUT_PATH set to the kit's klayout folder?")
    core_box, spiral_box = core.bbox(), spiral.bbox()
    pads = port_pads(layout, core)
    missing = [net for net in PROBED if net not in pads]
    if missing:
        raise ValueError(f"the core has no pad for {', '.join(missing)}")

    # floorplan: spirals side by side, core centred below
    gap = um(SPIRAL_GAP)
    width = 2 * spiral_box.width() + gap
    left_x = -spiral_box.left
    right_x = width + spiral_box.left  # mirrored, so its extent flips
    spiral_y = core_box.height() + um(CORE_GAP) - spiral_box.bottom + um(FEED_WIDTH)
    core_x = (width - core_box.width()) // 2 - core_box.left
    core_y = -core_box.bottom
    placements = [db.Trans(db.Trans.R0, left_x, spiral_y), db.Trans(db.Trans.M90, right_x, spiral_y)]
    for trans in placements:
        top.insert(db.CellInstArray(spiral.cell_index(), trans))
    core_trans = db.Trans(core_x, core_y)
    top.insert(db.CellInstArray(core.cell_index(), core_trans))

    # feed lines, one pair for each spiral, pads and leads taken in x order
    metal = layout.layer(*TOPMETAL1)
    text = layout.layer(TOPMETAL1[0], TEXT_DATATYPE)
    half = um(FEED_WIDTH) // 2
    for trans, nets in zip(placements, (("e_p", "cs_p"), ("e_n", "cs_n"))):
        leads = sorted((trans * box for box in spiral_leads(layout, spiral)), key=lambda box: box.left)
        ends = sorted(nets, key=lambda net: (core_trans * pads[net][1]).center().x)
        for step, (net, lead) in enumerate(zip(ends, leads)):
            pad = core_trans * pads[net][1]
            start, finish = pad.center(), db.Point(lead.center().x, lead.bottom)
            # the outer line turns higher so that the pair never crosses
            turn = pad.top + um(CORE_GAP) // 3 + (1 - step if finish.x > start.x else step) * um(FEED_WIDTH + 2.0) + half
            path = db.Path([start, db.Point(start.x, turn), db.Point(finish.x, turn), db.Point(finish.x, lead.top)], um(FEED_WIDTH))
            top.shapes(metal).insert(path.polygon())
            top.shapes(text).insert(db.Text(net, db.Trans(start.x, turn)))

    # port labels of the block, on copies of the core's pads
    for net, (layer, box) in pads.items():
        if net in PROBED:
            continue
        placed = core_trans * box
        top.shapes(layout.layer(layer, 0)).insert(placed)
        top.shapes(layout.layer(layer, TEXT_DATATYPE)).insert(db.Text(net, db.Trans(placed.center().x, placed.center().y)))
    return top
