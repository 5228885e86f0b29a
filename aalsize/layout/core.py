import types

import klayout.db as db

from aalsize.layout import draw as drawing
from aalsize.mixer.core import transistors

PAD = 6.0
RING = 1.0
CLEAR = 1.5
COLUMN_GAP = 1.0
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.8
STUB = 0.25
STUB_OFFSET = 0.4
RUNNER = 1.0
RUNNER_PITCH = 8.0
STACK = 2.0
LINE = 1.0
LOAD_OFFSET = 6.0
# Space between the two spirals' outlines. Touching outlines merge their no-fill markers past the 400 um of
# rule GFil.i and join the two inductors into one device in the kit's LVS deck.
SPIRAL_GAP = 10.0

# Metal2 tracks: the gate channels from the bottom up, the source/drain tracks from the side away from the gate.
# e_p and e_n swap places between the quad rows so that each has one middle and one inner track. The RF row has
# no vss track; its dummies' stripes run straight into the ring.
GATE_TRACKS = {"quad": ("lo_0", "lo_180", "vss", "lo_90", "lo_270"), "rf": ("rf_p", "vss", "rf_n")}
DRAIN_TRACKS = {("quad", 0): ("vss", "e_p", "e_n"), ("quad", 1): ("vss", "e_n", "e_p"), ("rf", 0): ("if_p", "cs", "if_n")}
TRACK_OF = {"cs_p": "cs", "cs_n": "cs"}
# Metal3 runners to the bottom pads, from the guard ring outward, each with its mirror image.
DOWN = (("if_p", "if_n"), ("rf_p", "rf_n"), ("lo_180", "lo_270"), ("lo_0", "lo_90"))
# The tank nets leave the ring on TopMetal1 for the pads under the spiral leads.
TANK = ("e_p", "e_n", "cs_p", "cs_n")


def draw(layout, spec):
    """Draw shmixer_core into layout and return the cell."""
    sizes = spec["sizes"]
    cell = layout.create_cell("shmixer_core")
    units = transistors(sizes)
    parts = _parts(layout, sizes, units)
    plan = _plan(parts, sizes, units)
    _guard_ring(cell, plan.ring)
    taps = {}
    for unit in units:
        _device(cell, parts, plan, unit, taps)
    tracks = _tracks(cell, plan, taps)
    ports = {}
    _tank(cell, parts, plan, tracks, ports)
    supply = _filter_and_loads(cell, parts, plan)
    _bottom_pads(cell, plan, tracks, supply, ports)
    for net, area in ports.items():
        drawing.pad(cell, "TopMetal1", net, area)
    drawing.boundary(cell, drawing.box(0.0, 0.0, plan.width, plan.height))
    return cell


def _guard_ring(cell, outer):
    """The ptap guard ring around the LO quad and the RF pairs, on vss."""
    drawing.guard_ring(cell, outer, RING)


def _parts(layout, sizes, units):
    parts = types.SimpleNamespace(nmos={}, active={})
    for unit in units:
        key = _key(unit)
        if key not in parts.nmos:
            parts.nmos[key] = drawing.pcell(layout, "nmos", {"w": f"{unit['w']}u", "l": f"{unit['l']}u", "ng": unit["ng"]})
            parts.active[key] = _extent(parts.nmos[key], "Activ")
    parts.tank = drawing.pcell(layout, "cmim", _size(sizes["tank_cap"]))
    parts.filter = drawing.pcell(layout, "cmim", _size(sizes["if_cap"]))
    parts.load = drawing.pcell(layout, "rppd", {**_size(sizes["load"]), "b": 0})
    parts.tank_plate = _extent(parts.tank, "Metal5")
    parts.filter_plate = _extent(parts.filter, "Metal5")
    parts.heads = sorted(drawing.shapes(parts.load, "Metal1"), key=lambda area: area.bottom)
    parts.body = _extent(parts.load, "PolyRes")
    return parts


def _plan(parts, sizes, units):
    plan = types.SimpleNamespace(pitch={}, finger={}, shared={}, middle={})
    half = 0.0
    for group in ("quad", "rf"):
        members = [unit for unit in units if unit["place"][0] == group]
        boxes = [parts.active[_key(unit)] for unit in members]
        columns = [unit["place"][2] for unit in members]
        plan.pitch[group] = drawing.snap(max(area.width() for area in boxes) + COLUMN_GAP)
        plan.finger[group] = max(area.height() for area in boxes)
        plan.shared[group] = min(area.height() for area in boxes)
        plan.middle[group] = (min(columns) + max(columns)) / 2
        half = max(half, (max(columns) - plan.middle[group]) * plan.pitch[group] + max(area.width() for area in boxes) / 2)
    ring_half = drawing.ceil(half + CLEAR + RING)

    e_offset, cs_offset = _spiral_leads(sizes["le"])
    first_down = ring_half + 4.0
    last_down = first_down + (len(DOWN) - 1) * RUNNER_PITCH
    tank_half = parts.tank_plate.width() / 2
    if e_offset - tank_half < first_down or e_offset - cs_offset < tank_half + STACK / 2 + drawing.RULES["TM1_b"]:
        raise ValueError(f"the spiral leads at {e_offset} and {cs_offset} um from the centre line leave no room "
                         f"for the tank capacitors between the cs runners and the ring, {ring_half} um from that line")
    plan.centre = drawing.ceil(max(e_offset + tank_half + 1.0, last_down + PAD))
    plan.width = 2 * plan.centre
    centre = plan.centre

    filter_bottom = PAD + 3.0
    ring_bottom = filter_bottom + parts.filter_plate.height() + 3.0
    quad_bottom = ring_bottom + RING + CLEAR
    channel = quad_bottom + plan.finger["quad"]
    upper_quad = channel + TRACK_PITCH * (len(GATE_TRACKS["quad"]) + 1)
    quad_top = upper_quad + plan.finger["quad"]
    rf_bottom = quad_top + TRACK_PITCH * (len(GATE_TRACKS["rf"]) + 1)
    ring_top = rf_bottom + plan.finger["rf"] + CLEAR + RING
    plan.filter_bottom = filter_bottom
    plan.ring = drawing.box(centre - ring_half, ring_bottom, centre + ring_half, ring_top)
    plan.row_bottom = {("quad", 0): quad_bottom, ("quad", 1): upper_quad, ("rf", 0): rf_bottom}
    plan.gate_side = {("quad", 0): "above", ("quad", 1): "below", ("rf", 0): "below"}
    plan.gate_y = {"quad": {net: drawing.snap(channel + TRACK_PITCH * (n + 1)) for n, net in enumerate(GATE_TRACKS["quad"])},
                   "rf": {net: drawing.snap(quad_top + TRACK_PITCH * (n + 1)) for n, net in enumerate(GATE_TRACKS["rf"])}}
    # units of one row share their bottom edge, so the tracks keep to the height that every unit covers
    plan.drain_y = {row: _drain_tracks(bottom, plan.shared[row[0]], plan.gate_side[row], DRAIN_TRACKS[row])
                    for row, bottom in plan.row_bottom.items()}

    plan.exit_x = {}
    for n, (left, right) in enumerate(DOWN):
        plan.exit_x[left] = drawing.snap(centre - first_down - n * RUNNER_PITCH)
        plan.exit_x[right] = drawing.snap(centre + first_down + n * RUNNER_PITCH)
    for left, right, offset in (("e_p", "e_n", e_offset), ("cs_p", "cs_n", cs_offset)):
        plan.exit_x[left] = drawing.snap(centre - offset)
        plan.exit_x[right] = drawing.snap(centre + offset)
    # tank stacks sit between the ring and the first runner
    slot = (first_down - RUNNER / 2 - ring_half) / 2
    plan.slot = {"left": drawing.snap(centre - ring_half - slot), "right": drawing.snap(centre + ring_half + slot)}

    # The tank capacitors clear the TopMetal1 from the e stacks and reach the height of the ring's top corners,
    # where their bottom plates are tied to vss.
    tank_floor = drawing.ceil(max(plan.drain_y[row][net][0] for row in plan.drain_y if row[0] == "quad" for net in ("e_p", "e_n"))
                              + STACK / 2 + 1.0)
    if tank_floor > ring_top - RING:
        raise ValueError("the tank capacitors cannot reach the guard ring's top corners")
    plan.tank_bottom = max(tank_floor, drawing.ceil(ring_top - parts.tank_plate.height()))
    plan.height = drawing.ceil(max(ring_top, plan.tank_bottom + parts.tank_plate.height()) + 1.0 + PAD)
    return plan


def _device(cell, parts, plan, unit, taps):
    """One transistor unit, its gate tie and a via from each stripe and from the gate to its Metal2 track."""
    group, row, column = unit["place"]
    key = _key(unit)
    x = plan.centre + (column - plan.middle[group]) * plan.pitch[group]
    device = drawing.Device(cell, parts.nmos[key], (x - parts.active[key].width() / 2, plan.row_bottom[(group, row)]))
    side = plan.gate_side[(group, row)]
    bar = drawing.gate_tie(cell, device, side)
    # the two quad rows share one gate channel, so their stubs sit apart
    stub = x + (STUB_OFFSET if row else -STUB_OFFSET) if group == "quad" else x
    track = plan.gate_y[group][unit["gate"]]
    start = bar.top if side == "above" else bar.bottom
    drawing.rect(cell, "Metal1", drawing.box(stub - STUB / 2, min(start, track), stub + STUB / 2, max(start, track)))
    drawing.via1_pad(cell, stub, track)
    taps.setdefault(("gate", group, unit["gate"]), []).append(stub)
    tracks = plan.drain_y[(group, row)]
    for number, stripe in enumerate(device.stripes):
        net = unit["source"] if number % 2 == 0 else unit["drain"]
        if net == "vss" and "vss" not in tracks:
            drawing.rect(cell, "Metal1", drawing.box(stripe.left, stripe.top, stripe.right, plan.ring.top - RING / 2))
            continue
        y, _ = tracks[TRACK_OF.get(net, net)]
        drawing.via1_pad(cell, stripe.center().x, y)
        taps.setdefault(("drain", (group, row), net), []).append(stripe.center().x)


def _tracks(cell, plan, taps):
    """Metal2 tracks from the vias to the ring (vss), the tank stacks or the runners. Returns {net: [track boxes]}."""
    ring = plan.ring
    tracks = {}
    for (kind, place, net), xs in taps.items():
        if kind == "gate":
            y, thickness = plan.gate_y[place][net], TRACK_WIDTH
        else:
            y, thickness = plan.drain_y[place][TRACK_OF.get(net, net)]
        bottom, top = y - thickness / 2, y + thickness / 2
        if net == "vss":
            drawing.rect(cell, "Metal2", drawing.box(ring.left, bottom, ring.right, top))
            drawing.via(cell, drawing.box(ring.left, bottom, ring.left + RING, top), "Metal1", "Metal2")
            drawing.via(cell, drawing.box(ring.right - RING, bottom, ring.right, top), "Metal1", "Metal2")
            continue
        if net in TANK:
            x = plan.slot["left" if plan.exit_x[net] < plan.centre else "right"]
            reach = STACK / 2
        else:
            x = plan.exit_x[net]
            reach = RUNNER / 2
        track = drawing.box(min(x - reach, min(xs) - 0.2), bottom, max(x + reach, max(xs) + 0.2), top)
        drawing.rect(cell, "Metal2", track)
        drawing.via(cell, drawing.box(x - reach, bottom, x + reach, top), "Metal2", "Metal3")
        if net in TANK:
            drawing.stack(cell, drawing.centred(x, y, STACK, STACK), "Metal3", "TopMetal1")
        tracks.setdefault(net, []).append(track)
    return tracks


def _tank(cell, parts, plan, tracks, ports):
    """TopMetal1 from the tank stacks to the top pads, and the tank capacitors on the e runners,
    their bottom plates tied to the ring's top corners on Metal5."""
    ring = plan.ring
    for net in TANK:
        x = plan.exit_x[net]
        slot = plan.slot["left" if x < plan.centre else "right"]
        ys = [track.center().y for track in tracks[net]]
        for y in ys:
            drawing.rect(cell, "TopMetal1", drawing.box(min(slot, x) - STACK / 2, y - STACK / 2,
                                                        max(slot, x) + STACK / 2, y + STACK / 2))
        drawing.rect(cell, "TopMetal1", drawing.box(x - STACK / 2, min(ys) - STACK / 2, x + STACK / 2, plan.height))
        ports[net] = drawing.box(x - PAD / 2, plan.height - PAD, x + PAD / 2, plan.height)
    plate = parts.tank_plate
    for net in ("e_p", "e_n"):
        x = plan.exit_x[net]
        shift = drawing.place(cell, parts.tank, (x - plate.center().x, plan.tank_bottom - plate.bottom))
        placed = plate.transformed(shift)
        left = x < plan.centre
        corner = drawing.box(ring.left, ring.top - RING, ring.left + RING, ring.top) if left else \
            drawing.box(ring.right - RING, ring.top - RING, ring.right, ring.top)
        drawing.stack(cell, corner, "Metal1", "Metal5")
        edge = placed.right if left else placed.left
        drawing.rect(cell, "Metal5", drawing.box(min(edge, corner.left), corner.bottom, max(edge, corner.right), corner.top))


def _filter_and_loads(cell, parts, plan):
    """The IF capacitor and the two loads below the ring. Returns the height of the vdd line under them."""
    plate = parts.filter_plate
    shift = drawing.place(cell, parts.filter, (plan.centre - plate.center().x, plan.filter_bottom - plate.bottom))
    plate = plate.transformed(shift)
    body = parts.body
    supply = []
    for net, sign in (("if_p", -1), ("if_n", 1)):
        x = plan.centre + sign * (plate.width() / 2 + LOAD_OFFSET)
        shift = drawing.place(cell, parts.load, (x - body.center().x, plate.center().y - body.center().y))
        low, high = (head.transformed(shift) for head in (parts.heads[0], parts.heads[-1]))
        drawing.via(cell, low, "Metal1", "Metal2")
        drawing.via(cell, high, "Metal1", "Metal2")
        supply.append(low)
        y = high.center().y
        landing = drawing.centred(plan.centre + sign * (plate.width() / 2 + 1.0 + STACK / 2), y, STACK, STACK)
        runner = plan.exit_x[net]
        drawing.rect(cell, "Metal2", drawing.box(min(runner - RUNNER / 2, landing.left), y - LINE / 2,
                                                 max(runner + RUNNER / 2, landing.right), y + LINE / 2))
        drawing.via(cell, drawing.centred(runner, y, RUNNER, LINE), "Metal2", "Metal3")
        if net == "if_p":
            # if_p is the plus terminal, the top plate
            drawing.stack(cell, landing, "Metal2", "TopMetal1")
            drawing.rect(cell, "TopMetal1", drawing.box(landing.left, landing.bottom, plate.left + 2 * STACK, landing.top))
        else:
            drawing.stack(cell, landing, "Metal2", "Metal5")
            drawing.rect(cell, "Metal5", drawing.box(plate.right - 1.0, landing.bottom, landing.right, landing.top))
    y = supply[0].center().y
    drawing.rect(cell, "Metal2", drawing.box(supply[0].left, y - LINE / 2, supply[1].right, y + LINE / 2))
    return y


def _bottom_pads(cell, plan, tracks, supply, ports):
    """Pads on the bottom edge with their Metal3 runners."""
    places = {"vdd": plan.centre - PAD, "vss": plan.centre + PAD}
    places.update({net: plan.exit_x[net] for pair in DOWN for net in pair})
    for net, x in places.items():
        ports[net] = drawing.box(x - PAD / 2, 0.0, x + PAD / 2, PAD)
        drawing.stack(cell, drawing.centred(x, PAD / 2, STACK, STACK), "Metal3", "TopMetal1")
        if net == "vdd":
            top = supply + LINE / 2
            drawing.via(cell, drawing.centred(x, supply, RUNNER, LINE), "Metal2", "Metal3")
        elif net == "vss":
            tie = drawing.box(x - STACK / 2, plan.ring.bottom, x + STACK / 2, plan.ring.bottom + RING)
            drawing.stack(cell, tie, "Metal1", "Metal3")
            top = tie.top
        else:
            top = max(track.top for track in tracks[net])
        drawing.rect(cell, "Metal3", drawing.box(x - RUNNER / 2, PAD / 2, x + RUNNER / 2, top))


def _drain_tracks(bottom, finger, gate_side, nets):
    """{track: (centre y, width)} of the source/drain tracks over one row, listed from the side away from the gate."""
    share = finger / len(nets)
    # an even number of grid steps keeps both edges on the grid
    thickness = drawing.floor(min(share - 0.3, 1.0) / 2) * 2
    tracks = {}
    for n, net in enumerate(nets):
        offset = share * (n + 0.5)
        tracks[net] = (drawing.snap(bottom + offset if gate_side == "above" else bottom + finger - offset), thickness)
    return tracks


def _key(unit):
    return unit["w"], unit["l"], unit["ng"]


def _size(size):
    return {"w": f"{size['w']}u", "l": f"{size['l']}u"}


def _extent(cell, name):
    extent = db.DBox()
    for area in drawing.shapes(cell, name):
        extent += area
    return extent


def _spiral_leads(le):
    """Distances from the core's centre line to the LA and LB leads of the left spiral, when the two spirals'
    IND outlines stand SPIRAL_GAP apart about that line. LA is the LO side (e_p) and LB the RF side (cs_p)."""
    scratch = db.Layout()
    scratch.technology_name = "sg13g2"
    scratch.dbu = 0.001
    spiral = drawing.pcell(scratch, "inductor2", {"w": f"{le['w']}u", "s": f"{le['s']}u", "d": f"{le['d']}u", "nr_r": le["nr_r"]})
    outline = db.DBox()
    iterator = spiral.begin_shapes_rec(scratch.layer(27, 0))
    while not iterator.at_end():
        outline += iterator.shape().dbbox().transformed(iterator.dtrans())
        iterator.next()
    leads = {}
    iterator = spiral.begin_shapes_rec(scratch.layer(27, 25))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            leads[shape.text_string] = shape.dtext.transformed(iterator.dtrans()).x
        iterator.next()
    return tuple(drawing.snap(outline.right - leads[lead] + SPIRAL_GAP / 2) for lead in ("LA", "LB"))
