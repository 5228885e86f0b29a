# Run inside KLayout by tests/test_layout.py: klayout -zz -r tests/pads_in_klayout.py -rd root=REPO
import json
import sys

import klayout.db as db

sys.path.insert(0, root)  # noqa: F821 (set by -rd)

from aalsize.layout import top  # noqa: E402


def cell_with(labels, pins):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("shmixer_core")
    for box in pins:
        cell.shapes(layout.layer(126, 0)).insert(db.DBox(*box))
        cell.shapes(layout.layer(126, 2)).insert(db.DBox(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(126, 25)).insert(db.DText(name, db.DTrans(x, y)))
    return layout, cell


results = {}
cases = {
    "one": ([("e_p", 3.0, 3.0)], [(0, 0, 6, 6)]),
    "no_pin": ([("e_p", 30.0, 3.0)], [(0, 0, 6, 6)]),
    "twice": ([("e_p", 3.0, 3.0), ("e_p", 13.0, 3.0)], [(0, 0, 6, 6), (10, 0, 16, 6)]),
}
for name, (labels, pins) in cases.items():
    try:
        pads = top.port_pads(*cell_with(labels, pins))
        results[name] = {net: [metal, [box.left, box.bottom, box.right, box.top]] for net, (metal, box) in pads.items()}
    except ValueError as error:
        results[name] = f"error: {error}"
print("RESULT " + json.dumps(results))
