# The quad's two rows, by LO device. Every device has two units in each row and all four share one centroid.
QUAD_ROWS = ((1, 2, 3, 4, 4, 3, 2, 1), (4, 3, 2, 1, 1, 2, 3, 4))
# The RF pairs, interdigitated in one row. M5 and M6 share cs_p, M7 and M8 share cs_n.
RF_ROW = (5, 6, 5, 6, 6, 5, 6, 5, 7, 8, 7, 8, 8, 7, 8, 7)

# Each tuning inductor's ends, left lead first. The kit's LVS deck orders an inductor's ends by x, and the
# right spiral is the mirror image of the left, so its left end is on cs_n.
SPIRAL_ENDS = (("e_p", "cs_p"), ("cs_n", "e_n"))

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


def transistors(sizes):
    """Every transistor unit of shmixer_core, LO quad, RF pairs and dummies, in placement order."""
    units = []
    for row, order in enumerate(QUAD_ROWS):
        units.append(_dummy(sizes, len([u for u in units if u["device"] is None]) + 1, ("quad", row, -1)))
        for column, device in enumerate(order):
            units.append(_unit(sizes["lo_unit"], device, units, ("quad", row, column)))
        units.append(_dummy(sizes, len([u for u in units if u["device"] is None]) + 1, ("quad", row, len(order))))
    units.append(_dummy(sizes, len([u for u in units if u["device"] is None]) + 1, ("rf", 0, -1)))
    for column, device in enumerate(RF_ROW):
        units.append(_unit(sizes["rf_unit"], device, units, ("rf", 0, column)))
    units.append(_dummy(sizes, len([u for u in units if u["device"] is None]) + 1, ("rf", 0, len(RF_ROW))))
    return units


def _unit(size, device, units, place):
    index = sum(1 for unit in units if unit["device"] == device) + 1
    drain, gate, source = CONNECTIONS[device]
    return {"name": f"M{device}_{index}", "device": device, "drain": drain, "gate": gate, "source": source,
            "w": size["w"], "l": size["l"], "ng": size["ng"], "place": place}


def _dummy(sizes, index, place):
    size = sizes["dummy"] if place[0] == "quad" else sizes["rf_unit"]
    return {"name": f"MD{index}", "device": None, "drain": "vss", "gate": "vss", "source": "vss",
            "w": size["w"], "l": size["l"], "ng": size["ng"], "place": place}
