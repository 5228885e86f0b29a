import types

import klayout.db as db

from aalsize.layout import draw as drawing
from aalsize.mixer.core import BLEED_GATE, BLEEDERS, INPUTS, bleeders, gate, inputs, transistors

PAD = 6.0
PAD_PITCH = 8.0
RING = 1.0
CLEAR = 1.5
COLUMN_GAP = 1.0
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.8
STUB = 0.25
STUB_OFFSET = 0.4
RUNNER = 1.0
RUNNER_PITCH = 8.0
# Runners, channel tracks and spines of the RF gate and IF nets, and the vdd riser, are twice as wide as the
# others, since their wiring resistance costs conversion gain. The LO nets keep the narrow width, since their
# resistance costs nothing while their capacitance lowers the LO swing.
FEED = 2.0
# the RF gates' stubs per unit, spread along its gate bar
RF_STUBS = 3
STACK = 2.0
LINE = 1.0
LINE_PITCH = 2.0
GAP = 2.0
# the bleeders' well ties, and their distance from the bleeder's active
TAP_LENGTH = 1.0
TAP_GAP = 1.0
GATE_PAD = 0.6
LANDING_GAP = 0.3
# the narrowest resistor head that carries a via stack, for the metals' smallest area
HEAD = 0.6
# Space between the two spirals' outlines. Touching outlines merge their no-fill markers past the 400 um of
# rule GFil.i and join the two inductors into one device in the kit's LVS deck.
SPIRAL_GAP = 10.0

# Metal2 tracks: the gate channels from the bottom up, the source/drain tracks from the side away from the gate.
# e_p and e_n swap places between the quad rows so that each has one middle and one inner track. The RF row has
# no vss track; its dummies' stripes run straight into the ring.
# The quad's channel also holds a vss shield at each edge, between the gate tracks and the rows' drain tracks.
SHIELDS = ("shield_low", "shield_high")
GATE_TRACKS = {"quad": (SHIELDS[0], gate("lo_0"), gate("lo_180"), "vss", gate("lo_90"), gate("lo_270"), SHIELDS[1]),
               "rf": (gate("rf_p"), "vss", gate("rf_n"))}
DRAIN_TRACKS = {("quad", 0): ("vss", "e_p", "e_n"), ("quad", 1): ("vss", "e_n", "e_p"), ("rf", 0): ("if_p", "cs", "if_n")}
TRACK_OF = {"cs_p": "cs", "cs_n": "cs"}
# Metal3 runners out of the ring, from the ring outward, each with its mirror image. They end on Metal4 tracks
# of a channel below the ring, the lowest track first, which carry them to the bias network.
DOWN = (BLEEDERS, (gate("rf_p"), gate("rf_n")), (gate("lo_180"), gate("lo_270")), (gate("lo_0"), gate("lo_90")))
# the first channel track of the LO gates
FIRST_LO_TRACK = next(n for n, pair in enumerate(DOWN) if pair[0] == gate("lo_180"))
# The input columns, from the middle outward, left side first: each gate net's column below its runner's side.
PORT_OF = {gate(port): port for port in INPUTS}
COLUMNS = tuple(tuple(PORT_OF[net] for net in side) for side in zip(*DOWN[1:]))
# bias ports with a pad at the outer end of their bus, and the side of that pad
BUS_PADS = {"vb_lo": -1, "vb_rf": 1}
# The tank nets leave the ring on TopMetal1 for the pads under the spiral leads.
TANK = ("e_p", "e_n", "cs_p", "cs_n")
WIDE = BLEEDERS + (gate("rf_p"), gate("rf_n"))


def draw(layout, sizes):
    """Draw shmixer_core into layout from the checked sizes record and return the cell."""
    cell = layout.create_cell("shmixer_core")
    units = transistors(sizes)
    parts = _parts(layout, sizes, units)
    plan = _plan(parts, sizes, units)
    _guard_ring(cell, plan.ring)
    taps = {}
    for unit in units:
        _device(cell, parts, plan, unit, taps)
    tracks = _tracks(cell, plan, taps)
    _shields(cell, plan)
    ports = {}
    _tank(cell, parts, plan, tracks, ports)
    _if_block(cell, parts, plan, ports)
    _bleeders(cell, parts, plan, ports)
    _inputs(cell, parts, plan, ports)
    _channel(cell, plan, tracks)
    _supplies(cell, plan, ports)
    for net, area in ports.items():
        drawing.pad(cell, "TopMetal1", net, area)
    drawing.boundary(cell, drawing.box(0.0, 0.0, plan.width, plan.height))
    return cell


def _guard_ring(cell, outer):
    """The ptap guard ring around the LO quad and the RF pairs, on vss."""
    drawing.guard_ring(cell, outer, RING)


def _parts(layout, sizes, units):
    parts = types.SimpleNamespace(nmos={}, active={}, coupling={}, bias={})
    for unit in units:
        key = _key(unit)
        if key not in parts.nmos:
            parts.nmos[key] = drawing.pcell(layout, "nmos", {"w": f"{unit['w']}u", "l": f"{unit['l']}u", "ng": unit["ng"]})
            parts.active[key] = _extent(parts.nmos[key], "Activ")
    parts.tank = drawing.pcell(layout, "cmim", _size(sizes["tank_cap"]))
    parts.tank_plate = _extent(parts.tank, "Metal5")
    parts.filter = _capacitor(layout, sizes["if_cap"])
    parts.load = _resistor(layout, sizes["load"])
    for item in inputs():
        if item["coupling"] not in parts.coupling:
            parts.coupling[item["coupling"]] = _capacitor(layout, sizes[item["coupling"]])
        if item["bias"] not in parts.bias:
            parts.bias[item["bias"]] = _resistor(layout, sizes[item["bias"]])
    parts.pieces = [piece for piece in bleeders(sizes) if piece["drain"] == BLEEDERS[0]]
    parts.pmos = {}
    for piece in parts.pieces:
        if _key(piece) not in parts.pmos:
            parts.pmos[_key(piece)] = _bleeder_part(layout, piece)
    return parts


def _bleeder_part(layout, piece):
    """A bleeder instance's PCell and the ntap strip of its width."""
    variant = drawing.pcell(layout, "pmos", {"w": f"{piece['w']}u", "l": f"{piece['l']}u", "ng": piece["ng"]})
    active = _extent(variant, "Activ")
    tap = drawing.pcell(layout, "ntap1", {"w": f"{drawing.snap(active.width())}u", "l": f"{TAP_LENGTH}u"})
    return types.SimpleNamespace(cell=variant, active=active, poly=_extent(variant, "GatPoly"), well=_extent(variant, "NWell"),
                                 tap=tap, tap_active=_extent(tap, "Activ"), tap_metal=_extent(tap, "Metal1"),
                                 tap_well=_extent(tap, "NWell"))


def _capacitor(layout, size):
    variant = drawing.pcell(layout, "cmim", _size(size))
    return types.SimpleNamespace(cell=variant, plate=_extent(variant, "Metal5"), top=_extent(variant, "TopMetal1"))


def _resistor(layout, size):
    variant = drawing.pcell(layout, "rppd", {**_size(size), "b": 0})
    heads = sorted(drawing.shapes(variant, "Metal1"), key=lambda area: area.bottom)
    return types.SimpleNamespace(cell=variant, heads=(heads[0], heads[-1]), outline=variant.dbbox())


def _plan(parts, sizes, units):
    plan = types.SimpleNamespace(pitch={}, finger={}, shared={}, middle={}, half={})
    for group in ("quad", "rf"):
        members = [unit for unit in units if unit["place"][0] == group]
        boxes = [parts.active[_key(unit)] for unit in members]
        columns = [unit["place"][2] for unit in members]
        plan.pitch[group] = drawing.snap(max(area.width() for area in boxes) + COLUMN_GAP)
        plan.finger[group] = max(area.height() for area in boxes)
        plan.shared[group] = min(area.height() for area in boxes)
        plan.middle[group] = (min(columns) + max(columns)) / 2
        plan.half[group] = (max(columns) - plan.middle[group]) * plan.pitch[group] + max(area.width() for area in boxes) / 2
    ring_half = drawing.ceil(max(plan.half.values()) + CLEAR + RING)

    e_offset, cs_offset = _spiral_leads(sizes["le"])
    first_down = ring_half + 4.0
    last_down = first_down + (len(DOWN) - 1) * RUNNER_PITCH
    tank_half = parts.tank_plate.width() / 2
    if e_offset - tank_half < first_down or e_offset - cs_offset < tank_half + STACK / 2 + drawing.RULES["TM1_b"]:
        raise ValueError(f"the spiral leads at {e_offset} and {cs_offset} um from the centre line leave no room "
                         f"for the tank capacitors between the cs runners and the ring, {ring_half} um from that line")
    _across(plan, parts, ring_half)
    plan.centre = drawing.ceil(max(e_offset + tank_half + 1.0, last_down + RUNNER / 2 + GAP, plan.outer + GAP))
    plan.width = 2 * plan.centre
    centre = plan.centre
    plan.column = {port: drawing.snap(centre + (-1 if port in COLUMNS[0] else 1) * offset)
                   for port, offset in plan.column_x.items()}

    _band(plan, parts, PAD + GAP)
    plan.bus_y = {"vb_rf": drawing.snap(plan.band_top + LINE / 2), "vb_lo": drawing.snap(plan.band_top + LINE / 2 + LINE_PITCH)}
    # a vss shield below the lowest LO track keeps the LO tracks off the RF and IF tracks below
    space = LINE_PITCH - LINE
    edge = plan.bus_y["vb_lo"] + LINE / 2
    plan.channel_y = []
    for n, pair in enumerate(DOWN):
        if n == FIRST_LO_TRACK:
            plan.channel_shield_y = drawing.snap(edge + space + RUNNER / 2)
            edge = plan.channel_shield_y + RUNNER / 2
        width = _width(pair[0])
        plan.channel_y.append(drawing.snap(edge + space + width / 2))
        edge = plan.channel_y[-1] + width / 2
    # bleeder rows alternate below and above the ring, which keeps them balanced about it
    _bleeder_heights(plan, parts)
    ring_bottom = _stack_rows(plan, range(0, len(plan.rows), 2), plan.channel_y[-1] + RUNNER / 2 + GAP)

    quad_bottom = ring_bottom + RING + CLEAR
    channel = quad_bottom + plan.finger["quad"]
    upper_quad = channel + TRACK_PITCH * (len(GATE_TRACKS["quad"]) + 1)
    quad_top = upper_quad + plan.finger["quad"]
    rf_bottom = quad_top + TRACK_PITCH * (len(GATE_TRACKS["rf"]) + 1)
    ring_top = rf_bottom + plan.finger["rf"] + CLEAR + RING
    rows_top = _stack_rows(plan, range(1, len(plan.rows), 2), ring_top + GAP)
    plan.ring = drawing.box(centre - ring_half, ring_bottom, centre + ring_half, ring_top)
    plan.row_bottom = {("quad", 0): quad_bottom, ("quad", 1): upper_quad, ("rf", 0): rf_bottom}
    plan.gate_side = {("quad", 0): "above", ("quad", 1): "below", ("rf", 0): "below"}
    plan.gate_y = {"quad": {net: drawing.snap(channel + TRACK_PITCH * (n + 1)) for n, net in enumerate(GATE_TRACKS["quad"])},
                   "rf": {net: drawing.snap(quad_top + TRACK_PITCH * (n + 1)) for n, net in enumerate(GATE_TRACKS["rf"])}}
    # units of one row share their bottom edge, so the tracks keep to the height that every unit covers
    plan.drain_y = {row: _drain_tracks(bottom, plan.shared[row[0]], plan.gate_side[row], DRAIN_TRACKS[row])
                    for row, bottom in plan.row_bottom.items()}
    # the vss runner fills the room between the vb_bleed and if_n runners, and the plate over the quad takes it
    plan.vss_span = (drawing.snap(centre + RUNNER / 2 + GAP / 2), drawing.snap(centre + plan.if_x - FEED / 2 - GAP / 2))
    plate_half = drawing.ceil(max(plan.half["quad"], plan.vss_span[1] - centre))
    plan.plate = drawing.box(centre - plate_half, ring_bottom, centre + plate_half, quad_top)
    # the quad's drain stacks stand beside the vss plate, which keeps the thin drain tracks short
    plan.drain_stack = {"left": drawing.snap(plan.plate.left - GAP / 2 - STACK / 2),
                        "right": drawing.snap(plan.plate.right + GAP / 2 + STACK / 2)}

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
    # where their bottom plates are tied to vss. Their top plates and the pads above keep TopMetal1's spacing
    # even where they share a net, since a small plate's TopMetal1 reaches almost to its Metal5 edge.
    space = drawing.RULES["TM1_b"]
    tank_floor = drawing.ceil(max(plan.drain_y[row][net][0] for row in plan.drain_y if row[0] == "quad" for net in ("e_p", "e_n"))
                              + STACK / 2 + space)
    if tank_floor > ring_top - RING:
        raise ValueError("the tank capacitors cannot reach the guard ring's top corners")
    plan.tank_bottom = max(tank_floor, drawing.ceil(ring_top - parts.tank_plate.height()))
    # the top pads lie outside the ring's width, beside the rows above it
    plan.height = drawing.ceil(max(max(ring_top + 1.0, plan.tank_bottom + parts.tank_plate.height() + space) + PAD, rows_top))
    return plan


def _across(plan, parts, ring_half):
    """Distances from the centre line, outward, of the bleeders under the ring and of everything in the band
    above the pads: the IF block in the middle, then the input columns and the pads of the bias buses."""
    filter_half = parts.filter.plate.width() / 2
    load = parts.load.outline.width()
    # the vb_bleed pad on the centre line between vdd and vss, and the IF pads under the IF capacitor's landings
    plan.supply_x = PAD_PITCH
    plan.if_x = drawing.ceil(max(filter_half + 1.0 + STACK / 2, 2 * PAD_PITCH))
    plan.load_x = drawing.snap(plan.if_x + STACK / 2 + GAP + load / 2)
    _bleeder_rows(plan, parts, ring_half)
    middle = max(plan.load_x + load / 2, plan.if_x + PAD / 2) + GAP
    plan.column_x = {}
    for side in COLUMNS:
        start = middle
        for port in side:
            width = _column_width(parts, port)
            plan.column_x[port] = drawing.snap(start + GAP + width / 2)
            start += GAP + width
    plan.bus_pad_x = drawing.ceil(start + GAP + PAD / 2)
    plan.outer = plan.bus_pad_x + PAD / 2


def _bleeder_rows(plan, parts, ring_half):
    """Rows of bleeder instances within the ring's width, each row holding if_p's instances left of the centre line and
    if_n's mirrored on the right, from the middle outward. Every active stays within the ring's width."""
    start = GAP + STACK / 2
    limit = ring_half - GAP
    plan.rows = [[]]
    x = start
    for piece in parts.pieces:
        width = parts.pmos[_key(piece)].active.width()
        if start + width > limit:
            raise ValueError(f"a bleeder instance, {width:g} um wide, does not fit beside the centre line under the "
                             f"guard ring, {2 * ring_half:g} um wide")
        if x + width > limit:
            plan.rows.append([])
            x = start
        plan.rows[-1].append((piece, drawing.snap(x)))
        x += width + GAP


def _column_width(parts, port):
    coupling, bias, _ = INPUTS[port]
    return max(parts.coupling[coupling].plate.width(), parts.bias[bias].outline.width(), PAD)


def _band(plan, parts, band):
    """Heights in the band above the pads: the IF block and the input columns."""
    load = parts.load
    plan.vdd_y = drawing.snap(band + LINE / 2)
    load_top = plan.vdd_y - load.heads[0].center().y + load.outline.top
    plan.if_y = drawing.ceil(load_top + GAP + LINE / 2)
    plate = parts.filter.plate
    plan.filter_y = drawing.snap(max(plan.if_y, band + plate.height() / 2))
    plan.filter_top = plan.filter_y + plate.height() / 2
    block_top = max(plan.filter_y + plate.height() / 2, plan.if_y + STACK / 2)

    plan.plate_bottom = band
    plan.bias_bottom = drawing.ceil(band + max(capacitor.plate.height() for capacitor in parts.coupling.values()) + GAP)
    columns_top = plan.bias_bottom + max(resistor.outline.height() for resistor in parts.bias.values())
    plan.band_top = drawing.ceil(max(block_top, columns_top) + GAP)


def _bleeder_heights(plan, parts):
    """The parts of a bleeder row's height that every row shares."""
    variants = parts.pmos.values()
    plan.bar = drawing.RULES["Cnt_a"] + 2 * drawing.RULES["Cnt_c"]
    plan.endcap = max(part.active.bottom - part.poly.bottom for part in variants)
    plan.bleeder_finger = max(part.active.height() for part in variants)
    plan.tap_well = max(part.tap_well.top - part.tap_active.center().y for part in variants)
    # the drain track within the fingers, an even number of grid steps wide
    plan.drain_width = drawing.floor(min(plan.bleeder_finger - 0.3, LINE) / 2) * 2
    plan.row_y = [None] * len(plan.rows)


def _stack_rows(plan, rows, bottom):
    """Heights of the given bleeder rows stacked up from bottom, each a vb_bleed line under the gate bars'
    landings, the devices, and their well ties on a vdd line. Returns the top of the stack."""
    for row in rows:
        bar_y = bottom + LINE + LANDING_GAP + GATE_PAD / 2
        active = drawing.ceil(bar_y + plan.bar / 2 + plan.endcap)
        tap = drawing.snap(active + plan.bleeder_finger + TAP_GAP + TAP_LENGTH / 2)
        plan.row_y[row] = types.SimpleNamespace(bleed=drawing.snap(bottom + LINE / 2), active=active,
                                                drain=drawing.snap(active + plan.bleeder_finger / 2), tap=tap)
        bottom = drawing.ceil(tap + plan.tap_well + GAP)
    return bottom


def _device(cell, parts, plan, unit, taps):
    """One transistor unit, its gate tie and a via from each stripe and from the gate to its Metal2 track."""
    group, row, column = unit["place"]
    key = _key(unit)
    x = plan.centre + (column - plan.middle[group]) * plan.pitch[group]
    device = drawing.Device(cell, parts.nmos[key], (x - parts.active[key].width() / 2, plan.row_bottom[(group, row)]))
    side = plan.gate_side[(group, row)]
    bar = drawing.gate_tie(cell, device, side)
    # the two quad rows share one gate channel, so their stubs sit apart, within the gate bar
    if group == "quad":
        stubs, height = [x + (STUB_OFFSET if row else -STUB_OFFSET)], 0.0
    else:
        spread = bar.width() / RF_STUBS
        stubs, height = [x + (n - (RF_STUBS - 1) / 2) * spread for n in range(RF_STUBS)], TRACK_WIDTH
    track = plan.gate_y[group][unit["gate"]]
    start = bar.top if side == "above" else bar.bottom
    for stub in stubs:
        stub = drawing.snap(min(max(stub, bar.left + STUB / 2), bar.right - STUB / 2))
        drawing.rect(cell, "Metal1", drawing.box(stub - STUB / 2, min(start, track), stub + STUB / 2, max(start, track)))
        drawing.via1_pad(cell, stub, track, height)
        taps.setdefault(("gate", group, unit["gate"]), []).append(stub)
    tracks = plan.drain_y[(group, row)]
    for number, stripe in enumerate(device.stripes):
        net = unit["source"] if number % 2 == 0 else unit["drain"]
        if net == "vss" and "vss" not in tracks:
            drawing.rect(cell, "Metal1", drawing.box(stripe.left, stripe.top, stripe.right, plan.ring.top - RING / 2))
            continue
        # the row on the ring's bottom side also takes its vss stripes straight into the ring
        if net == "vss" and side == "above":
            drawing.rect(cell, "Metal1", drawing.box(stripe.left, plan.ring.bottom + RING / 2, stripe.right, stripe.bottom))
        y, thickness = tracks[TRACK_OF.get(net, net)]
        drawing.via1_pad(cell, stripe.center().x, y, thickness)
        taps.setdefault(("drain", (group, row), net), []).append(stripe.center().x)


def _tracks(cell, plan, taps):
    """Metal2 tracks from the vias to the ring (vss), the tank stacks or the runners. Returns {net: [boxes]}, the
    tracks of the runners' nets and the TopMetal1 landings of the tank nets."""
    ring = plan.ring
    tracks, drains = {}, {}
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
            stacks = plan.drain_stack if place[0] == "quad" else plan.slot
            x = stacks["left" if plan.exit_x[net] < plan.centre else "right"]
            reach = STACK / 2
        else:
            x = plan.exit_x[net]
            reach = _width(net) / 2
        track = drawing.box(min(x - reach, min(xs) - 0.2), bottom, max(x + reach, max(xs) + 0.2), top)
        drawing.rect(cell, "Metal2", track)
        # Inside the ring the RF gate tracks carry a Metal3 strap; outside it the IF runner crosses them.
        if kind == "gate" and place == "rf":
            drawing.via(cell, drawing.box(max(track.left, ring.left), bottom, min(track.right, ring.right), top),
                        "Metal2", "Metal3")
        if net in TANK and place[0] == "quad":
            drawing.via(cell, drawing.box(x - reach, bottom, x + reach, top), "Metal2", "Metal3")
            drains.setdefault(net, []).append((x, y))
            continue
        if net in TANK:
            tracks.setdefault(net, []).append(_tank_stack(cell, plan, place, track, x))
            continue
        drawing.via(cell, drawing.box(x - reach, bottom, x + reach, top), "Metal2", "Metal3")
        tracks.setdefault(net, []).append(track)
    for net, ends in drains.items():
        tracks[net] = [_drain_stack(cell, ends)]
    return tracks


def _shields(cell, plan):
    """The vss tracks of the quad's gate channel, the shields at its edges and the middle one, drawn on from
    the ring to the outermost LO runner on each side, so that the LO gate tracks run between vss on their way out
    to the runners past the tank stacks."""
    ring = plan.ring
    runners = [plan.exit_x[net] for net in GATE_TRACKS["quad"] if net.startswith("g_")]
    left, right = min(runners) - RUNNER / 2, max(runners) + RUNNER / 2
    for net in SHIELDS + ("vss",):
        y = plan.gate_y["quad"][net]
        bottom, top = y - TRACK_WIDTH / 2, y + TRACK_WIDTH / 2
        drawing.rect(cell, "Metal2", drawing.box(left, bottom, right, top))
        drawing.via(cell, drawing.box(ring.left, bottom, ring.left + RING, top), "Metal1", "Metal2")
        drawing.via(cell, drawing.box(ring.right - RING, bottom, ring.right, top), "Metal1", "Metal2")


def _drain_stack(cell, ends):
    """A Metal3 strip beside the vss plate that joins a quad drain net's tracks in both rows, and the via stack
    up to TopMetal1 at the upper row alone, whose box is returned. The strip crosses the LO gate tracks of its side
    at right angles, so each phase of a pair sees the same overlap, and TopMetal1 leaves above the gate tracks and
    the tops of the LO runners."""
    x = ends[0][0]
    low, high = min(y for _, y in ends), max(y for _, y in ends)
    drawing.rect(cell, "Metal3", drawing.box(x - STACK / 2, low - STACK / 2, x + STACK / 2, high + STACK / 2))
    landing = drawing.centred(x, high, STACK, STACK)
    drawing.stack(cell, landing, "Metal3", "TopMetal1")
    return landing


def _tank_stack(cell, plan, row, track, slot):
    """The via stack from an RF pair's cs track up to TopMetal1 at its slot, whose box is returned. The track
    also gets a Metal3 strap as high as the row, and the stack runs along it up to the room that the runners over
    the ring need, on both sides alike."""
    y = track.center().y
    bottom = min(plan.row_bottom[row], y - STACK / 2)
    top = max(plan.row_bottom[row] + plan.shared[row[0]], y + STACK / 2)
    drawing.rect(cell, "Metal3", drawing.box(track.left, bottom, track.right, top))
    drawing.via(cell, track, "Metal2", "Metal3")
    clear = plan.supply_x + RUNNER / 2 + GAP / 2
    if slot < plan.centre:
        landing = drawing.box(slot - STACK / 2, bottom, min(track.right, plan.centre - clear), top)
    else:
        landing = drawing.box(max(track.left, plan.centre + clear), bottom, slot + STACK / 2, top)
    drawing.stack(cell, landing, "Metal3", "TopMetal1")
    return landing


def _tank(cell, parts, plan, tracks, ports):
    """TopMetal1 from the tank stacks to the top pads, and the tank capacitors on the e runners, their bottom
    plates joined on Metal5 over the ring's top side and tied to its top corners."""
    ring = plan.ring
    for net in TANK:
        x = plan.exit_x[net]
        landings = tracks[net]
        for landing in landings:
            drawing.rect(cell, "TopMetal1", drawing.box(min(landing.left, x - STACK / 2), landing.bottom,
                                                        max(landing.right, x + STACK / 2), landing.top))
        bottom = min(landing.bottom for landing in landings)
        drawing.rect(cell, "TopMetal1", drawing.box(x - STACK / 2, bottom, x + STACK / 2, plan.height))
        ports[net] = drawing.box(x - PAD / 2, plan.height - PAD, x + PAD / 2, plan.height)
    plate = parts.tank_plate
    placed = []
    for net in ("e_p", "e_n"):
        x = plan.exit_x[net]
        shift = drawing.place(cell, parts.tank, (x - plate.center().x, plan.tank_bottom - plate.bottom))
        placed.append(plate.transformed(shift))
    for corner in (drawing.box(ring.left, ring.top - RING, ring.left + RING, ring.top),
                   drawing.box(ring.right - RING, ring.top - RING, ring.right, ring.top)):
        drawing.stack(cell, corner, "Metal1", "Metal5")
    # The tank current between the two sides flows from one bottom plate to the other, so a Metal5 strap as
    # high as the plates reach above the ring joins them directly rather than through the ring's Metal1.
    left, right = placed
    drawing.rect(cell, "Metal5", drawing.box(left.right - 1.0, ring.top - RING, right.left + 1.0, left.top))


def _if_block(cell, parts, plan, ports):
    """The IF capacitor in the middle of the band, and on each side its load from a vdd line below to the side's
    IF line above, both on Metal2. The IF nets come down from the channel to their pads through the landings."""
    centre = plan.centre
    capacitor = parts.filter
    shift = drawing.place(cell, capacitor.cell, (centre - capacitor.plate.center().x, plan.filter_y - capacitor.plate.center().y))
    plate = capacitor.plate.transformed(shift)
    load = parts.load
    heads = []
    for net, sign in zip(BLEEDERS, (-1, 1)):
        # landing of the IF line on the capacitor; if_p is the plus terminal, the top plate
        x = drawing.snap(centre + sign * plan.if_x)
        landing = drawing.centred(x, plan.if_y, STACK, STACK)
        if sign < 0:
            drawing.stack(cell, landing, "Metal2", "TopMetal1")
            drawing.rect(cell, "TopMetal1", drawing.box(landing.left, landing.bottom, plate.left + 2 * STACK, landing.top))
        else:
            drawing.stack(cell, landing, "Metal2", "Metal5")
            drawing.rect(cell, "Metal5", drawing.box(plate.right - 1.0, landing.bottom, landing.right, landing.top))
        _pad(cell, ports, net, x)
        drawing.rect(cell, "Metal3", drawing.box(x - FEED / 2, PAD / 2, x + FEED / 2, plan.channel_y[0] + FEED / 2))
        # load, its low head on the vdd line and its high head up to the IF line
        load_x = drawing.snap(centre + sign * plan.load_x)
        shift = drawing.place(cell, load.cell, (load_x - load.outline.center().x, plan.vdd_y - load.heads[0].center().y))
        low, high = (head.transformed(shift) for head in load.heads)
        drawing.via(cell, low, "Metal1", "Metal2")
        drawing.via(cell, high, "Metal1", "Metal2")
        heads.append(low)
        drawing.rect(cell, "Metal2", drawing.box(load_x - LINE / 2, high.bottom, load_x + LINE / 2, plan.if_y + LINE / 2))
        drawing.rect(cell, "Metal2", drawing.box(min(landing.left, load_x - LINE / 2), plan.if_y - LINE / 2,
                                                 max(landing.right, load_x + LINE / 2), plan.if_y + LINE / 2))
    drawing.rect(cell, "Metal2", drawing.box(heads[0].left, plan.vdd_y - LINE / 2, heads[1].right, plan.vdd_y + LINE / 2))


def _bleeders(cell, parts, plan, ports):
    """The bleeder rows about the ring, in one NWell a row with an ntap strip over each instance. Sources run up
    to the taps on the row's vdd line, drains out on one Metal2 track a side to the IF runner, and each gate bar
    to a landing beside its instance, above the row's vb_bleed line, which its pad reaches on Metal3."""
    centre = plan.centre
    for placed_row, heights in zip(plan.rows, plan.row_y):
        well = db.DBox()
        taps = []
        landings = []
        for net, sign in zip(BLEEDERS, (-1, 1)):
            drains = []
            for piece, offset in placed_row:
                part = parts.pmos[_key(piece)]
                active = part.active
                left = centre + offset if sign > 0 else centre - offset - active.width()
                origin = (drawing.snap(left - active.left), heights.active - active.bottom)
                device = drawing.Device(cell, part.cell, origin)
                placed = active.moved(*origin)
                tap_origin = (drawing.snap(placed.center().x - part.tap_active.center().x),
                              heights.tap - part.tap_active.center().y)
                drawing.place(cell, part.tap, tap_origin)
                well += part.well.moved(*origin) + part.tap_well.moved(*tap_origin)
                # the tap's Metal1 widened to the outer stripes, and a via to the vdd line
                tap = part.tap_metal.moved(*tap_origin)
                tap = drawing.rect(cell, "Metal1", drawing.box(placed.left, tap.bottom, placed.right, tap.top))
                line = drawing.box(tap.left, heights.tap - LINE / 2, tap.right, heights.tap + LINE / 2)
                drawing.via(cell, line & tap, "Metal1", "Metal2")
                taps.append(tap)
                for number, stripe in enumerate(device.stripes):
                    if number % 2 == 0:
                        drawing.rect(cell, "Metal1", drawing.box(stripe.left, stripe.top, stripe.right, tap.bottom + 0.1))
                    else:
                        drawing.via1_pad(cell, stripe.center().x, heights.drain, plan.drain_width)
                        drains.append(stripe.center().x)
                # gate bar below, carried outward to its landing
                bar = drawing.gate_tie(cell, device, "below")
                x = drawing.snap(placed.right + GAP / 2 if sign > 0 else placed.left - GAP / 2)
                drawing.rect(cell, "Metal1", drawing.box(min(bar.left, x), bar.bottom, max(bar.right, x), bar.top))
                landing = drawing.centred(x, bar.center().y, GATE_PAD, GATE_PAD)
                drawing.via(cell, landing, "Metal1", "Metal2")
                drawing.rect(cell, "Metal2", drawing.box(landing.left, heights.bleed, landing.right, landing.top))
                landings.append(landing)
            # one drain track a side, out to the IF runner
            runner = plan.exit_x[net]
            drawing.rect(cell, "Metal2", drawing.box(min(runner, min(drains) - 0.2), heights.drain - plan.drain_width / 2,
                                                     max(runner, max(drains) + 0.2), heights.drain + plan.drain_width / 2))
            drawing.via(cell, drawing.centred(runner, heights.drain, FEED, LINE), "Metal2", "Metal3")
        drawing.rect(cell, "NWell", well)
        reach = max(centre - min(tap.left for tap in taps), plan.supply_x + RUNNER / 2)
        drawing.rect(cell, "Metal2", drawing.box(centre - reach, heights.tap - LINE / 2, centre + reach, heights.tap + LINE / 2))
        drawing.rect(cell, "Metal2", drawing.box(min(landing.left for landing in landings), heights.bleed - LINE / 2,
                                                 max(landing.right for landing in landings), heights.bleed + LINE / 2))
    _pad(cell, ports, BLEED_GATE, centre)
    _riser(cell, plan, centre, [heights.bleed for heights in plan.row_y])


def _inputs(cell, parts, plan, ports):
    """Each input's column: its pad, the coupling capacitor over it and the bias resistor above that, with a
    Metal5 spine from the capacitor's bottom plate (the gate net) up to the channel; then the bias buses."""
    centre = plan.centre
    reach = {}
    for item in inputs():
        port = item["port"]
        x = plan.column[port]
        capacitor, resistor = parts.coupling[item["coupling"]], parts.bias[item["bias"]]
        shift = drawing.place(cell, capacitor.cell, (x - capacitor.plate.center().x, plan.plate_bottom - capacitor.plate.bottom))
        plate, top = capacitor.plate.transformed(shift), capacitor.top.transformed(shift)
        # the pad on the plus terminal, the top plate
        _pad(cell, ports, port, x, width=None)
        strip = max(drawing.minimum_width("TopMetal1"), min(PAD, top.width()))
        drawing.rect(cell, "TopMetal1", drawing.box(x - strip / 2, PAD / 2, x + strip / 2, top.bottom + min(STACK, top.height() / 2)))
        shift = drawing.place(cell, resistor.cell, (x - resistor.outline.center().x, plan.bias_bottom - resistor.outline.bottom))
        low, high = (_landing(head.transformed(shift)) for head in resistor.heads)
        drawing.stack(cell, low, "Metal1", "Metal5")
        drawing.stack(cell, high, "Metal1", "Metal3")
        bus = plan.bus_y[item["bias_port"]]
        drawing.rect(cell, "Metal3", drawing.box(x - RUNNER / 2, high.bottom, x + RUNNER / 2, bus + LINE / 2))
        drawing.via(cell, drawing.centred(x, bus, RUNNER, LINE), "Metal2", "Metal3")
        reach.setdefault(item["bias_port"], []).append(x)
        spine = _width(item["gate"])
        drawing.rect(cell, "Metal5", drawing.box(x - spine / 2, plate.top - spine, x + spine / 2,
                                                 plan.channel_y[_track(item["gate"])] + spine / 2))
    for port, sign in BUS_PADS.items():
        x = drawing.snap(centre + sign * plan.bus_pad_x)
        y = plan.bus_y[port]
        _pad(cell, ports, port, x)
        drawing.rect(cell, "Metal3", drawing.box(x - RUNNER / 2, PAD / 2, x + RUNNER / 2, y + LINE / 2))
        drawing.via(cell, drawing.centred(x, y, RUNNER, LINE), "Metal2", "Metal3")
        xs = reach[port] + [x]
        drawing.rect(cell, "Metal2", drawing.box(min(xs) - RUNNER / 2, y - LINE / 2, max(xs) + RUNNER / 2, y + LINE / 2))


def _channel(cell, plan, tracks):
    """Metal4 tracks below the ring from each runner to its gate spine or, for the IF nets, to their drops, and
    the vss shield between the LO tracks and the others, which joins the vss Metal4 beside the centre line."""
    reach = []
    for n, pair in enumerate(DOWN):
        y = plan.channel_y[n]
        for net in pair:
            x = plan.exit_x[net]
            width = _width(net)
            # the runner from its ring track, or the bleeder rows above the ring, down to the channel
            top = max(track.top for track in tracks[net])
            if net in BLEEDERS:
                top = max(top, *(heights.drain + LINE / 2 for heights in plan.row_y))
            drawing.rect(cell, "Metal3", drawing.box(x - width / 2, y - width / 2, x + width / 2, top))
            drawing.via(cell, drawing.centred(x, y, width, width), "Metal3", "Metal4")
            if net in BLEEDERS:
                end = drawing.snap(plan.centre + (plan.if_x if x > plan.centre else -plan.if_x))
                drawing.via(cell, drawing.centred(end, y, width, width), "Metal3", "Metal4")
            else:
                end = plan.column[PORT_OF[net]]
                drawing.via(cell, drawing.centred(end, y, width, width), "Metal4", "Metal5")
            low, high = min(x, end) - width / 2, max(x, end) + width / 2
            # The LO spines rise through the lower tracks to their own. A lower track runs on past the outermost
            # LO spine of its side, so that both phases' spines cross it.
            spines = [plan.column[port] for port in PORT_OF.values() if port.startswith("lo_")
                      and (plan.column[port] < plan.centre) == (x < plan.centre)]
            if net not in PORT_OF or not PORT_OF[net].startswith("lo_"):
                low, high = min(low, min(spines) - 2 * RUNNER), max(high, max(spines) + 2 * RUNNER)
            drawing.rect(cell, "Metal4", drawing.box(low, y - width / 2, high, y + width / 2))
            reach += [low, high]
    y = plan.channel_shield_y
    drawing.rect(cell, "Metal4", drawing.box(min(reach), y - RUNNER / 2, max(reach), y + RUNNER / 2))


def _supplies(cell, plan, ports):
    """The vdd pad up to the loads' vdd line and on to the bleeders' taps, and the vss pad up to the plate over
    the quad, which holds the quad's vss tracks and the guard ring's bottom side."""
    vdd = drawing.snap(plan.centre - plan.supply_x)
    _pad(cell, ports, "vdd", vdd)
    _riser(cell, plan, vdd, [plan.vdd_y] + [heights.tap for heights in plan.row_y], FEED)
    # The quad's whole current returns here, on Metal3 as wide as the runners beside it allow and on Metal4 above
    # the IF capacitor. Metal4 under the capacitor would load only if_n, whose bottom plate faces it.
    vss = drawing.snap(plan.centre + plan.supply_x)
    _pad(cell, ports, "vss", vss, PAD)
    plate = plan.plate
    ring = plan.ring
    left, right = plan.vss_span
    drawing.rect(cell, "Metal3", drawing.box(left, PAD / 2, right, plate.bottom))
    bottom = drawing.ceil(plan.filter_top + GAP / 2)
    drawing.via(cell, drawing.box(left, bottom, right, bottom + STACK), "Metal3", "Metal4")
    drawing.via(cell, drawing.box(left, plate.bottom - STACK, right, plate.bottom), "Metal3", "Metal4")
    drawing.rect(cell, "Metal4", drawing.box(left, bottom, right, plate.bottom))
    drawing.rect(cell, "Metal3", plate)
    drawing.stack(cell, drawing.box(plate.left, ring.bottom, plate.right, ring.bottom + RING), "Metal1", "Metal3")
    for row, tracks in plan.drain_y.items():
        if "vss" in tracks:
            y, thickness = tracks["vss"]
            drawing.via(cell, drawing.box(plate.left, y - thickness / 2, plate.right, y + thickness / 2), "Metal2", "Metal3")


def _riser(cell, plan, x, lines, width=RUNNER):
    """A runner from its pad up to the Metal2 lines at the heights lines, on Metal3 to those below the ring and
    on Metal4 over it to those above, since the vss plate and the cs straps hold Metal3 inside the ring."""
    below = [y for y in lines if y < plan.ring.bottom]
    above = [y for y in lines if y > plan.ring.top]
    top = max(below)
    drawing.rect(cell, "Metal3", drawing.box(x - width / 2, PAD / 2, x + width / 2, top + LINE / 2))
    for y in below:
        drawing.via(cell, drawing.centred(x, y, width, LINE), "Metal2", "Metal3")
    if above:
        drawing.via(cell, drawing.centred(x, top, width, LINE), "Metal3", "Metal4")
        drawing.rect(cell, "Metal4", drawing.box(x - width / 2, top - LINE / 2, x + width / 2, max(above) + LINE / 2))
        for y in above:
            drawing.stack(cell, drawing.centred(x, y, width, LINE), "Metal2", "Metal4")


def _pad(cell, ports, net, x, width=STACK):
    """A pad on the bottom edge, over a via stack of the given width from Metal3, or none (width None) where its
    net arrives on TopMetal1."""
    ports[net] = drawing.box(x - PAD / 2, 0.0, x + PAD / 2, PAD)
    if width:
        drawing.stack(cell, drawing.centred(x, PAD / 2, width, width), "Metal3", "TopMetal1")


def _landing(head):
    """A resistor head widened where it is too narrow for the smallest metal area of a via stack."""
    grow = max(0.0, (HEAD - head.width()) / 2)
    return drawing.box(head.left - grow, head.bottom, head.right + grow, head.top)


def _width(net):
    return FEED if net in WIDE else RUNNER


def _track(net):
    return next(n for n, pair in enumerate(DOWN) if net in pair)


def _drain_tracks(bottom, finger, gate_side, nets):
    """{track: (centre y, width)} of the source/drain tracks over one row, listed from the side away from the gate."""
    share = finger / len(nets)
    # an even number of grid steps keeps both edges on the grid
    thickness = drawing.floor((share - 0.3) / 2) * 2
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
