import re
from pathlib import Path

import klayout.db as db
import pytest

from aalsize.layout import check

BUILT = Path(__file__).resolve().parent.parent / "build" / "gds" / "shmixer.gds"
STEP = 5  # the layout grid, 0.005 um, in database units


@pytest.fixture
def layout():
    if not BUILT.is_file():
        pytest.fail("build the layout first (make layout)")
    return check.read(BUILT)


def findings(layout, tmp_path):
    path = tmp_path / "changed.gds"
    layout.write(str(path))
    return dict(check.check(path))


def device_gates(channel_nets):
    """{gate net: gate centres} of the untouched layout's fingers on channel_nets, gate nets sorted."""
    fresh = check.read(BUILT)
    return dict(sorted(check.Extraction(fresh, fresh.cell(check.CORE)).groups(channel_nets).items()))


def instances_holding(layout, points):
    """The core's instances that hold one of the given gate centres."""
    core = layout.cell(check.CORE)
    return [instance for instance in core.each_inst()
            if any(instance.dbbox().contains(db.DPoint(point.x, point.y)) for point in points)]


def quad_device(layout, index):
    gates = device_gates(check.QUAD_DRAINS)
    return instances_holding(layout, list(gates.values())[index])


def ring_box(layout):
    """The box of the one ptap diffusion with a hole, the guard ring; P+ of the PMOS bleeders has none."""
    core = layout.cell(check.CORE)
    tap = (check.shapes(layout, core, "Activ") & check.shapes(layout, core, "pSD")).merged()
    rings = [polygon for polygon in tap.each() if polygon.holes()]
    assert len(rings) == 1, "the built core should hold exactly one closed ptap ring"
    return rings[0].bbox()


def ring_sides(layout):
    """The four sides of the guard ring as boxes across its full width, bottom, top, left and right."""
    core = layout.cell(check.CORE)
    tap = (check.shapes(layout, core, "Activ") & check.shapes(layout, core, "pSD")).merged()
    ring = next(polygon for polygon in tap.each() if polygon.holes())
    outer, inner = ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()
    return {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}


def strip_across(layout, side, short=0, name="GatPoly", width=130):
    """A strip of width across the middle of one side of the ring, short of the ring's full width by short."""
    area = ring_sides(layout)[side]
    centre = area.center()
    if side in ("bottom", "top"):
        strip = db.Box(centre.x - width // 2, area.bottom + (short if side == "top" else 0),
                       centre.x + width // 2, area.top - (short if side == "bottom" else 0))
    else:
        strip = db.Box(area.left + (short if side == "right" else 0), centre.y - width // 2,
                       area.right - (short if side == "left" else 0), centre.y + width // 2)
    layout.cell(check.CORE).shapes(layout.layer(*check.LAYERS[name])).insert(strip)


def gate_places(channel_nets):
    """The untouched layout's gate centres on channel_nets, row by row from the bottom and left to right."""
    points = [point for points in device_gates(channel_nets).values() for point in points]
    return sorted(points, key=lambda point: (round(point.y, 4), round(point.x, 4)))


def move_finger(layout, point, shift):
    """Move the one GatPoly finger over the gate centre at point by shift in x, in the core flattened."""
    core = layout.cell(check.CORE)
    core.flatten(False)
    poly = layout.layer(*check.LAYERS["GatPoly"])
    spot = db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))
    fingers = list(core.shapes(poly).each_touching(db.Box(spot, spot)))
    assert len(fingers) == 1
    fingers[0].transform(db.Trans(shift, 0))


def test_built_layout_passes(layout, tmp_path):
    assert findings(layout, tmp_path) == {"guard ring": [], "centroid": [], "pitch": [], "mirror": []}


def test_ring_with_one_gap_fails(layout, tmp_path):
    core = layout.cell(check.CORE)
    activ = layout.layer(*check.LAYERS["Activ"])
    ring = ring_box(layout)
    gap = db.Box(ring.left - 10, ring.center().y, ring.left + 2000, ring.center().y + 200)
    kept = db.Region(core.shapes(activ)) - db.Region(gap)
    core.shapes(activ).clear()
    core.shapes(activ).insert(kept)
    found = findings(layout, tmp_path)
    assert found["guard ring"] and "no ptap diffusion" in found["guard ring"][0]
    assert found["centroid"] == [] and found["mirror"] == []


def test_ring_that_leaves_out_the_rf_row_fails(layout, tmp_path):
    core = layout.cell(check.CORE)
    ring = ring_box(layout)
    # a tapped bar across the ring just above the quad, clear of every contact
    quad_points = [point for points in device_gates(check.QUAD_DRAINS).values() for point in points]
    split = max(instance.bbox().top for instance in instances_holding(layout, quad_points)) + 200
    activ, implant = layout.layer(*check.LAYERS["Activ"]), layout.layer(*check.LAYERS["pSD"])
    core.shapes(activ).insert(db.Box(ring.left, split, ring.right, split + 400))
    core.shapes(implant).insert(db.Box(ring.left - 100, split - 100, ring.right + 100, split + 500))
    problems = findings(layout, tmp_path)["guard ring"]
    assert problems and "leaves out fingers of the RF pairs" in problems[0]


def test_ring_on_vdd_fails(layout, tmp_path):
    """The vdd and vss labels swapped, so that the ring lies on the net labelled vdd."""
    core = layout.cell(check.CORE)
    labels = layout.layer(check.LAYERS["TopMetal1"][0], check.TEXT_DATATYPE)
    swapped = {"vdd": "vss", "vss": "vdd"}
    for shape in core.shapes(labels).each():
        if shape.text_string in swapped:
            shape.text_string = swapped[shape.text_string]
    found = findings(layout, tmp_path)
    assert found["guard ring"] == ["guard ring: the ring around the quad and the RF pairs lies on vdd, not vss"]
    assert found["centroid"] == [] and found["mirror"] == []


def test_ring_without_contacts_fails(layout, tmp_path):
    core = layout.cell(check.CORE)
    tap = (check.shapes(layout, core, "Activ") & check.shapes(layout, core, "pSD")).merged()
    ring = db.Region([polygon for polygon in tap.each() if polygon.holes()])
    contact = layout.layer(*check.LAYERS["Cont"])
    kept = db.Region(core.shapes(contact)) - ring
    core.shapes(contact).clear()
    core.shapes(contact).insert(kept)
    found = findings(layout, tmp_path)
    assert found["guard ring"] == ["guard ring: the ring around the quad and the RF pairs lies on (unnamed), not vss"]
    assert found["centroid"] == [] and found["mirror"] == []


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_cut_by_poly_fails(layout, tmp_path, capsys, side):
    strip_across(layout, side)
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    assert check.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL guard ring" in out and "guard ring: no ptap diffusion" in out
    assert "PASS centroid" in out and "PASS pitch" in out and "PASS mirror" in out


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_under_poly_short_of_its_width_passes(layout, tmp_path, side):
    """One grid step of tap beside the strip keeps the ring closed. Its width is for DRC to judge."""
    strip_across(layout, side, short=STEP)
    assert findings(layout, tmp_path)["guard ring"] == []


def test_ring_cut_by_a_well_fails(layout, tmp_path):
    """p+ in NWell is no substrate tap. The strip is 0.62 um wide, NWell's least width (rule NW.a)."""
    strip_across(layout, "bottom", name="NWell", width=620)
    problems = findings(layout, tmp_path)["guard ring"]
    assert problems and "no ptap diffusion" in problems[0]


def test_quad_device_with_a_unit_missing_fails(layout, tmp_path):
    first, *others = device_gates(check.QUAD_DRAINS).values()
    unit = quad_device(layout, 0)[0]
    kept = [point for point in first if not unit.dbbox().contains(db.DPoint(point.x, point.y))]
    assert len(kept) < len(first)
    unit.delete()
    problems = findings(layout, tmp_path)["centroid"]
    assert problems and "unequal finger counts" in problems[0]
    assert sorted(map(int, re.findall(r" (\d+)[,)]", problems[0]))) == sorted([len(kept), *map(len, others)])


@pytest.mark.parametrize("index", [0, -1])
def test_quad_device_one_grid_step_off_fails(layout, tmp_path, index):
    """The first and the last device by gate net, so that the reference device and another one both move."""
    for instance in quad_device(layout, index):
        instance.transform(db.Trans(STEP, 0))
    problems = findings(layout, tmp_path)["centroid"]
    assert problems and "5.00 nm" in problems[0]


def test_one_unit_one_grid_step_off_fails(layout, tmp_path):
    quad_device(layout, 1)[0].transform(db.Trans(0, STEP))
    problems = findings(layout, tmp_path)["centroid"]
    assert problems and "1.25 nm" in problems[0]


@pytest.mark.parametrize("finger", [0, 5, -1], ids=["first", "sixth", "last"])
@pytest.mark.parametrize("name, nets", [("the quad", check.QUAD_DRAINS), ("the RF pairs", check.RF_SOURCES)],
                         ids=["quad", "rf"])
def test_one_finger_one_grid_step_off_fails(layout, tmp_path, name, nets, finger):
    """The first finger misleads a pitch read from the start of its row and the last one a pitch read from its
    end. A quad finger moved so moves its device's centroid by less than the centroid's tolerance."""
    places = gate_places(nets)
    moved = places[finger]
    move_finger(layout, moved, STEP)
    found = findings(layout, tmp_path)
    assert found["pitch"] == [f"pitch: 1 of {len(places)} gates of {name} off the pitch of their row, the first "
                              f"at {moved.x + STEP * layout.dbu:.4f}, {moved.y:.4f} um, 5.0 nm from its place"]
    assert found["guard ring"] == [] and found["centroid"] == [] and found["mirror"] == []


def test_one_finger_one_database_unit_off_fails(layout, tmp_path):
    move_finger(layout, gate_places(check.QUAD_DRAINS)[5], -1)
    problems = findings(layout, tmp_path)["pitch"]
    assert problems and "1.0 nm from its place" in problems[0]


@pytest.mark.parametrize("name, nets, rows", [("the quad", check.QUAD_DRAINS, 3), ("the RF pairs", check.RF_SOURCES, 2)],
                         ids=["quad", "rf"])
def test_unit_one_grid_step_off_its_row_fails(layout, tmp_path, name, nets, rows):
    instances_holding(layout, gate_places(nets)[:1])[0].transform(db.Trans(0, STEP))
    assert findings(layout, tmp_path)["pitch"] == [f"pitch: the gates of {name} lie in {rows} rows, not {rows - 1}"]


def test_rf_pairs_missing_fail(layout, tmp_path):
    for instance in instances_holding(layout, gate_places(check.RF_SOURCES)):
        instance.delete()
    assert "pitch: the gates of the RF pairs lie in 0 rows, not 1" in findings(layout, tmp_path)["pitch"]


def spiral_instances(layout):
    top = layout.cell(check.TOP)
    return sorted((instance for instance in top.each_inst() if instance.cell.name.startswith("inductor2")),
                  key=lambda instance: instance.bbox().center().x)


@pytest.mark.parametrize("side", [0, 1])
def test_unequal_spirals_fail_in_both_orders(layout, tmp_path, side):
    instance = spiral_instances(layout)[side]
    centre = db.Vector(instance.bbox().center().x, instance.bbox().center().y)
    # two percent larger about its own centre
    grown = db.ICplxTrans(centre) * db.ICplxTrans(1.02) * db.ICplxTrans(-centre) * instance.cplx_trans
    instance.cplx_trans = grown
    problems = findings(layout, tmp_path)["mirror"]
    assert problems and "not mirror images" in problems[0]


def test_spirals_side_by_side_unmirrored_fail(layout, tmp_path):
    left, right = spiral_instances(layout)
    box = right.bbox()
    right.cplx_trans = db.ICplxTrans(db.Vector(box.left - left.bbox().left, 0)) * left.cplx_trans
    problems = findings(layout, tmp_path)["mirror"]
    assert problems and "TopMetal2" in problems[0]


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("shift", [STEP, 100, 5000])
def test_one_spiral_moved_in_x_fails(layout, tmp_path, side, shift):
    # 5 nm, 100 nm and 5 um; an axis taken from the spirals' own outlines passed all three
    spiral_instances(layout)[side].transform(db.Trans(shift, 0))
    problems = findings(layout, tmp_path)["mirror"]
    assert problems and "not mirror images" in problems[0]


def test_core_without_its_boundary_fails(layout, tmp_path):
    layout.cell(check.CORE).shapes(layout.layer(*check.LAYERS["prBoundary"])).clear()
    assert findings(layout, tmp_path)["mirror"] == ["mirror: shmixer_core has no prBoundary, so its axis of symmetry is not drawn"]


def test_one_spiral_missing_fails(layout, tmp_path):
    spiral_instances(layout)[1].delete()
    assert findings(layout, tmp_path)["mirror"] == ["mirror: the top cell holds 1 spirals, not 2"]


def test_missing_gds_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.gds")]) == 2
    assert "no layout" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(BUILT.read_bytes()[:2000] if BUILT.is_file() else b"\x00\x06\x00\x02garbage")
    assert check.main([str(path)]) == 2
    assert "not a readable GDS" in capsys.readouterr().out


def test_gds_without_the_core_fails(layout, tmp_path, capsys):
    layout.rename_cell(layout.cell(check.CORE).cell_index(), "other")
    path = tmp_path / "renamed.gds"
    layout.write(str(path))
    assert check.main([str(path)]) == 2
    assert "no cell shmixer_core" in capsys.readouterr().out


def test_failures_exit_one_and_name_the_check(layout, tmp_path, capsys):
    for instance in quad_device(layout, 0):
        instance.transform(db.Trans(STEP, 0))
    path = tmp_path / "shifted.gds"
    layout.write(str(path))
    assert check.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL centroid" in out and "PASS guard ring" in out and "PASS mirror" in out
