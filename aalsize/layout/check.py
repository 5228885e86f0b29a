"""Own layout-geometry check of shmixer: the guard ring, the quad's common centroid, the pitch of the quad and
the RF pairs, and the mirrored spirals.

It reads the GDS through the klayout package in plain Python and needs no PCell library.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from aalsize.layout.layers import LAYERS, TEXT_DATATYPE
from aalsize.mixer.core import CONNECTIONS, QUAD_ROWS

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
# the spiral's conductors and its outline, compared shape for shape between the two spirals
SPIRAL_LAYERS = ("TopMetal2", "TopVia2", "TopMetal1", "Inductor")
CORE = "shmixer_core"
TOP = "shmixer"
# The quad's fingers have a drain on e_p or e_n and the RF pairs' a source on cs_p or cs_n. Gates are told
# apart by their nets alone, since the gates sit behind coupling capacitors on nets that carry no label.
QUAD_DRAINS = tuple(sorted({CONNECTIONS[device][0] for device in (1, 2, 3, 4)}))
RF_SOURCES = tuple(sorted({CONNECTIONS[device][2] for device in (5, 6, 7, 8)}))
QUAD_DEVICES = 4
# Gate fingers sit on the 1 nm database grid, so a whole device moved by one database unit fails. One finger
# of n moved by d moves its device's centroid by d / n only, which the pitch check catches instead.
CENTROID_TOLERANCE = 0.0005
# the gate arrays held on their pitch, with the drain or source nets that pick their fingers and their rows
ARRAYS = (("the quad", QUAD_DRAINS, len(QUAD_ROWS)), ("the RF pairs", RF_SOURCES, 1))


class CheckError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}; make layout writes it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {error}") from None
    return layout


def cell_named(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"the layout has no cell {name}")
    return cell


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


class Extraction:
    """The NMOS gate fingers and nets of one cell, with nets named by the labels on the metals' text layers."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        # a flat cell keeps every device and its position in the cell's own coordinates
        cell.flatten(False)
        self.netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        activ, poly, implant, well = (self._layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
        ndiff = activ - implant - well
        # GatPoly blocks the p+ implant, and p+ in NWell does not reach the substrate
        self.tap = activ & implant - poly - well
        source_drain = ndiff - poly
        gate = poly & ndiff
        for region, name in ((self.tap, "tap"), (source_drain, "source_drain"), (gate, "gate")):
            self.netlister.register(region, name)
        self.netlister.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                       {"SD": source_drain, "G": gate, "P": poly})
        contact = self._layer("Cont")
        for lower in (poly, source_drain, self.tap):
            self.netlister.connect(lower)
            self.netlister.connect(lower, contact)
        below = contact
        for name in STACK:
            layer = self._layer(name)
            self.netlister.connect(layer)
            self.netlister.connect(below, layer)
            below = layer
            if not name.startswith(("Via", "TopVia")):
                text = self.netlister.make_text_layer(layout.layer(LAYERS[name][0], TEXT_DATATYPE), f"{name}.text")
                self.netlister.connect(layer, text)
        self.netlister.extract_netlist()
        self.circuit = self.netlister.netlist().circuit_by_name(cell.name)

    def _layer(self, name):
        return self.netlister.make_layer(self.layout.layer(*LAYERS[name]), name)

    def fingers(self):
        """[(names of the source and drain nets, gate net, centre of the gate in um)] of every NMOS finger."""
        found = []
        for device in self.circuit.each_device() if self.circuit is not None else ():
            terminal = device.device_class().terminal_id
            nets = [device.net_for_terminal(terminal(name)) for name in ("S", "D", "G")]
            names = [net.expanded_name() if net is not None else "(open)" for net in nets]
            found.append(({names[0], names[1]}, names[2], device.trans.disp))
        return found

    def groups(self, channel_nets):
        """{gate net: [gate centres]} of the fingers with a source or drain on one of channel_nets."""
        found = {}
        for channel, gate, centre in self.fingers():
            if channel & set(channel_nets):
                found.setdefault(gate, []).append(centre)
        return found

    def tap_net(self, polygon):
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = self.netlister.probe_net(self.tap, db.DPoint(inside.x, inside.y) * self.layout.dbu)
        return net.name if net is not None and net.name else "(unnamed)"


def ptap(layout, cell):
    """The substrate tap diffusion of cell, merged. A GatPoly strip across it blocks the implant and an NWell
    strip parts it from the substrate, so either one cuts it."""
    tap = shapes(layout, cell, "Activ") & shapes(layout, cell, "pSD")
    return (tap - shapes(layout, cell, "GatPoly") - shapes(layout, cell, "NWell")).merged()


def guard_ring(layout, extraction):
    """What is wrong with the ptap ring around the quad and the RF pairs, or an empty list."""
    quad, pairs = extraction.groups(QUAD_DRAINS), extraction.groups(RF_SOURCES)
    if not quad or not pairs:
        return ["guard ring: the core shows no NMOS finger on "
                + " or ".join(nets for nets, found in ((", ".join(QUAD_DRAINS), quad), (", ".join(RF_SOURCES), pairs)) if not found)
                + ", so nothing can be held against the ring"]
    points = [(name, db.Point(round(point.x / layout.dbu), round(point.y / layout.dbu)))
              for name, found in (("the quad", quad), ("the RF pairs", pairs))
              for centres in found.values() for point in centres]
    tap = ptap(layout, extraction.cell)
    best = None
    for ring in tap.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            outside = sorted({name for name, point in points if not hole.inside(point)})
            if not outside:
                net = extraction.tap_net(ring)
                return [] if net == "vss" else [f"guard ring: the ring around the quad and the RF pairs lies on {net}, not vss"]
            if best is None or len(outside) < len(best):
                best = outside
    if best is None:
        return ["guard ring: no ptap diffusion (Activ under pSD, clear of GatPoly and NWell) is closed around any area"]
    return [f"guard ring: no closed ptap ring holds every finger of the quad and the RF pairs; "
            f"the ring that holds most leaves out fingers of {' and '.join(best)}"]


def centroid(layout, extraction):
    """What is wrong with the quad's common centroid, or an empty list."""
    devices = extraction.groups(QUAD_DRAINS)
    if len(devices) != QUAD_DEVICES:
        return [f"centroid: the fingers on {', '.join(QUAD_DRAINS)} have {len(devices)} gate nets, not {QUAD_DEVICES}"]
    counts = {gate: len(centres) for gate, centres in devices.items()}
    if len(set(counts.values())) != 1:
        return [f"centroid: the quad's devices have unequal finger counts "
                f"({', '.join(f'{gate} {count}' for gate, count in sorted(counts.items()))})"]
    centres = {gate: (sum(p.x for p in found) / len(found), sum(p.y for p in found) / len(found))
               for gate, found in devices.items()}
    gates = sorted(centres)
    reference = centres[gates[0]]

    def offset(gate):
        return max(abs(centres[gate][0] - reference[0]), abs(centres[gate][1] - reference[1]))

    worst = max(gates, key=offset)
    if offset(worst) >= CENTROID_TOLERANCE:
        return [f"centroid: the centroid of the device on {worst} lies {offset(worst) * 1000:.2f} nm from that of "
                f"the device on {gates[0]} (at {centres[worst][0]:.4f}, {centres[worst][1]:.4f} against "
                f"{reference[0]:.4f}, {reference[1]:.4f} um)"]
    return []


def lattice(places):
    """The places that a regular row would hold, read from the first of the sorted places. The first gap is the
    finger pitch, the gaps equal to it give the fingers of a unit, and the second unit's first place the unit pitch."""
    gaps = [high - low for low, high in zip(places, places[1:])]
    if not gaps:
        return list(places)
    fingers = next((number for number, gap in enumerate(gaps, 1) if gap != gaps[0]), len(places))
    unit = places[fingers] - places[0] if fingers < len(places) else 0
    return [places[0] + (number // fingers) * unit + (number % fingers) * gaps[0] for number in range(len(places))]


def pitch(layout, extraction):
    """What is wrong with the gates of the quad and the RF pairs as regular arrays, or an empty list."""
    problems = []
    # in half database units, since a gate's centre lies halfway between two grid points when its width is odd
    half = layout.dbu / 2
    for name, nets, rows in ARRAYS:
        placed = {}
        for centres in extraction.groups(nets).values():
            for point in centres:
                placed.setdefault(round(point.y / half), []).append(round(point.x / half))
        if len(placed) != rows:
            problems.append(f"pitch: the gates of {name} lie in {len(placed)} rows, not {rows}")
            continue
        off, total = [], 0
        for y, row in sorted(placed.items()):
            row.sort()
            total += len(row)
            # A finger moved at the start of the row misleads the reading from the start, and one at the end the
            # reading from the end, so the reading that puts more gates in place stands.
            forward = lattice(row)
            backward = [-place for place in reversed(lattice([-place for place in reversed(row)]))]
            readings = [[(x, y, x - want) for x, want in zip(row, expected) if x != want]
                        for expected in (forward, backward)]
            off += min(readings, key=len)
        if off:
            x, y, offset = off[0]
            problems.append(f"pitch: {len(off)} of {total} gates of {name} off the pitch of their row, the first "
                            f"at {x * half:.4f}, {y * half:.4f} um, {abs(offset) * half * 1000:.1f} nm from its place")
    return problems


def spirals(layout, top):
    """What is wrong with the two spirals as mirror images of each other, or an empty list."""
    outline = layout.find_layer(*LAYERS["Inductor"])
    placed = []
    for instance in top.each_inst():
        child = instance.cell
        if outline is not None and not db.Region(child.begin_shapes_rec(outline)).is_empty():
            drawn = {name: shapes(layout, child, name).transformed(instance.cplx_trans) for name in SPIRAL_LAYERS}
            placed.append(drawn)
    if len(placed) != 2:
        return [f"mirror: the top cell holds {len(placed)} spirals, not 2"]
    left, right = sorted(placed, key=lambda drawn: drawn["Inductor"].bbox().center().x)
    # The axis is the core's, the middle of its boundary. An axis taken from the spirals' own outlines moves with
    # a spiral that moves, and finds a moved pair mirrored about it.
    cores = [instance for instance in top.each_inst() if instance.cell.name == CORE]
    if len(cores) != 1:
        return [f"mirror: the top cell holds {len(cores)} instances of {CORE}, not 1"]
    boundary = shapes(layout, cores[0].cell, "prBoundary")
    if boundary.is_empty():
        return [f"mirror: {CORE} has no prBoundary, so its axis of symmetry is not drawn"]
    outline = boundary.transformed(cores[0].cplx_trans).bbox()
    axis_twice = outline.left + outline.right
    mirror = db.Trans(db.Trans.M90, axis_twice, 0)
    differ = [name for name in SPIRAL_LAYERS if not (left[name].transformed(mirror) ^ right[name]).is_empty()]
    if differ:
        return [f"mirror: the spirals are not mirror images about x = {axis_twice / 2 * layout.dbu:.3f} um "
                f"({', '.join(differ)} differ)"]
    return []


def check(path):
    """Every finding on the GDS at path, as (name, problems) pairs."""
    layout = read(path)
    core = cell_named(layout, CORE)
    top = cell_named(layout, TOP)
    extraction = Extraction(layout, core)
    return [("guard ring", guard_ring(layout, extraction)), ("centroid", centroid(layout, extraction)),
            ("pitch", pitch(layout, extraction)), ("mirror", spirals(layout, top))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsize.layout.check")
    parser.add_argument("gds", nargs="?", default="build/gds/shmixer.gds")
    args = parser.parse_args(argv)
    try:
        found = check(args.gds)
    except CheckError as error:
        print(f"FAIL layout check: {error}")
        return 2
    for name, problems in found:
        print(f"{'FAIL' if problems else 'PASS'} {name}")
        for problem in problems:
            print(f"    {problem}")
    failed = [name for name, problems in found if problems]
    print(f"layout check of {args.gds}: {'failed on ' + ', '.join(failed) if failed else 'passed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
