import re
from pathlib import Path

import klayout.db as db

from aalsize import spiral
from aalsize.mixer.core import CORE_PORTS, PROBED, SPIRAL_ENDS, TOP_PORTS

# TopMetal1 to substrate in the kit's Magic extraction rules (ihp-sg13g2-extract.tech, typical style), aF/um2 and aF/um
TOPMETAL1_AREA = 5.649e-18
TOPMETAL1_FRINGE = 37.383e-18
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)


class ExtractionError(RuntimeError):
    pass


def feed_lines(gds, top="shmixer", core="shmixer_core"):
    """TopMetal1 drawn in the top cell itself outside the core, by net, as {net: (area in um2, perimeter in um)}.

    Each merged piece must carry exactly one net label of the top cell on TopMetal1.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"can't read {gds}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise ExtractionError(f"{gds} has no cell {top}")
    metal = layout.find_layer(*TOPMETAL1)
    text = layout.find_layer(*TOPMETAL1_TEXT)
    if metal is None or text is None:
        raise ExtractionError(f"{gds}: the cell {top} has no TopMetal1 feed lines or labels")
    # the pad copies that carry the port labels lie on the core, whose own extraction counts them
    own = db.Region(cell.shapes(metal)) - db.Region([instance.bbox() for instance in cell.each_inst() if instance.cell.name == core])
    labels = [(shape.text.string, db.Point(shape.text.x, shape.text.y)) for shape in cell.shapes(text).each() if shape.is_text()]
    found = {}
    for piece in own.merged().each():
        nets = {name for name, point in labels if piece.inside(point)}
        if len(nets) != 1:
            raise ExtractionError(f"{gds}: a TopMetal1 feed line at {piece.bbox()} carries {len(nets)} net labels ({', '.join(sorted(nets)) or 'none'})")
        net = nets.pop()
        area, perimeter = found.get(net, (0.0, 0.0))
        found[net] = (area + piece.area() * layout.dbu ** 2, perimeter + piece.perimeter() * layout.dbu)
    return found


def feed_capacitance(area, perimeter):
    return area * TOPMETAL1_AREA + perimeter * TOPMETAL1_FRINGE


def core_subcircuit(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt shmixer_core\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise ExtractionError(f"{path} holds no .subckt shmixer_core")
    return match.group(0)


def core_ports(subcircuit):
    """The port names on the .subckt line, continuation lines included."""
    lines = subcircuit.splitlines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def shmixer(sizes, core, gds, target):
    """Write the extracted netlist of shmixer from the core's extracted netlist, the checked sizes record and the GDS."""
    le = sizes["le"]
    geometry = dict(w=le["w"], s=le["s"], d=le["d"], nr_r=le["nr_r"])
    body = core_subcircuit(core)
    ports = tuple(core_ports(body))
    if ports != CORE_PORTS:
        raise ExtractionError(f"{core}: shmixer_core has the ports {' '.join(ports)}, not {' '.join(CORE_PORTS)}")
    lines = [f"* shmixer, extracted by aalsize from {core} and {gds}",
             body,
             f".subckt shmixer {' '.join(TOP_PORTS)}",
             f"Xcore {' '.join(CORE_PORTS)} shmixer_core"]
    for index, (left, right) in enumerate(SPIRAL_ENDS, 1):
        lines.append(f"XLE{index} {left} {right} vss inductor2 w={le['w']}u s={le['s']}u d={le['d']}u nr_r={le['nr_r']} substrate=0")
    # the spirals' substrate branches, as wiring
    substrate = spiral.substrate_capacitance(**geometry)
    for net in PROBED:
        lines.append(f"Csub_{net} {net} vss {substrate:.6g}")
    # feed lines
    for net, (area, perimeter) in sorted(feed_lines(gds).items()):
        lines.append(f"Cfeed_{net} {net} vss {feed_capacitance(area, perimeter):.6g}")
    lines += [".ends shmixer", ""]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target
