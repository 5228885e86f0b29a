# The quad's two rows, by LO device. Every device has two units in each row and all four share one centroid.
QUAD_ROWS = ((1, 2, 3, 4, 4, 3, 2, 1), (4, 3, 2, 1, 1, 2, 3, 4))
# The RF pairs, interdigitated in one row. M5 and M6 share cs_p, M7 and M8 share cs_n.
RF_ROW = (5, 6, 5, 6, 6, 5, 6, 5, 7, 8, 7, 8, 8, 7, 8, 7)

# Each tuning inductor's ends, left lead first. The kit's LVS deck orders an inductor's ends by x, and the
# right spiral is the mirror image of the left, so its left end is on cs_n.
SPIRAL_ENDS = (("e_p", "cs_p"), ("cs_n", "e_n"))
PROBED = tuple(net for ends in SPIRAL_ENDS for net in ends)

CORE_PORTS = ("vdd", "vss", "rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270", "if_p", "if_n",
              "e_p", "e_n", "cs_p", "cs_n", "vb_lo", "vb_rf", "vb_bleed")
TOP_PORTS = tuple(port for port in CORE_PORTS if port not in PROBED)

# Each device's drain, the input that drives its gate, and its source.
CONNECTIONS = {
    1: ("e_p", "lo_0", "vss"),
    2: ("e_p", "lo_180", "vss"),
    3: ("e_n", "lo_90", "vss"),
    4: ("e_n", "lo_270", "vss"),
    5: ("if_p", "rf_p", "cs_p"),
    6: ("if_n", "rf_n", "cs_p"),
    7: ("if_p", "rf_n", "cs_n"),
    8: ("if_n", "rf_p", "cs_n"),
}

# Every input reaches its gates through a coupling capacitor, and a resistor from the gate net to a bias
# port sets their DC level, the LO or the RF bias resistor. Values are entries of the sizes.
INPUTS = {
    "lo_0": ("lo_coupling", "lo_bias", "vb_lo"),
    "lo_90": ("lo_coupling", "lo_bias", "vb_lo"),
    "lo_180": ("lo_coupling", "lo_bias", "vb_lo"),
    "lo_270": ("lo_coupling", "lo_bias", "vb_lo"),
    "rf_p": ("rf_coupling", "rf_bias", "vb_rf"),
    "rf_n": ("rf_coupling", "rf_bias", "vb_rf"),
}
# one PMOS bleeder from vdd into each IF node, its gate on the bleed bias
BLEEDERS = ("if_p", "if_n")
BLEED_GATE = "vb_bleed"
# The most fingers of one bleeder instance. A bleeder with more is split into near-equal instances of the
# same finger width, which together hold its entry's w and ng, and the layout folds them into rows.
BLEEDER_FINGERS = 16


def gate(port):
    """The internal gate net behind the coupling capacitor of an input."""
    return f"g_{port}"


def transistors(sizes):
    """Every NMOS unit of shmixer_core, LO quad, RF pairs and dummies, in placement order."""
    units = []
    for row, order in enumerate(QUAD_ROWS):
        units.append(_dummy(sizes["quad"], units, ("quad", row, -1)))
        for column, device in enumerate(order):
            units.append(_unit(sizes["quad"], device, units, ("quad", row, column)))
        units.append(_dummy(sizes["quad"], units, ("quad", row, len(order))))
    units.append(_dummy(sizes["rf"], units, ("rf", 0, -1)))
    for column, device in enumerate(RF_ROW):
        units.append(_unit(sizes["rf"], device, units, ("rf", 0, column)))
    units.append(_dummy(sizes["rf"], units, ("rf", 0, len(RF_ROW))))
    return units


def inputs():
    """Every input with its gate net, bias port and the sizes entries of its capacitor and resistor."""
    return [{"port": port, "gate": gate(port), "bias_port": bias_port, "coupling": coupling, "bias": bias}
            for port, (coupling, bias, bias_port) in INPUTS.items()]


def bleeders(sizes):
    """The PMOS bleeder instances of both IF nodes, if_p's first."""
    size = sizes["bleeder"]
    pieces = -(-size["ng"] // BLEEDER_FINGERS)
    fingers = [size["ng"] // pieces + (1 if piece < size["ng"] % pieces else 0) for piece in range(pieces)]
    # widths from the running sum, so that their rounding still adds up to the entry's w
    edges = [round(size["w"] * sum(fingers[:piece]) / size["ng"], 3) for piece in range(pieces + 1)]
    widths = [round(high - low, 3) for low, high in zip(edges, edges[1:])]
    return [{"name": f"MB{index}_{piece}", "drain": drain, "gate": BLEED_GATE, "source": "vdd",
             "w": width, "l": size["l"], "ng": count}
            for index, drain in enumerate(BLEEDERS, 1) for piece, (count, width) in enumerate(zip(fingers, widths), 1)]


def _unit(size, device, units, place):
    index = sum(1 for unit in units if unit["device"] == device) + 1
    drain, driver, source = CONNECTIONS[device]
    return {"name": f"M{device}_{index}", "device": device, "drain": drain, "gate": gate(driver), "source": source,
            "w": size["w"], "l": size["l"], "ng": size["ng"], "place": place}


def _dummy(size, units, place):
    index = sum(1 for unit in units if unit["device"] is None) + 1
    return {"name": f"MD{index}", "device": None, "drain": "vss", "gate": "vss", "source": "vss",
            "w": size["w"], "l": size["l"], "ng": size["ng"], "place": place}
