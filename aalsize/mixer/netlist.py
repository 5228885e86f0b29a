from pathlib import Path

from aalsize.mixer import core, sizes as record
from aalsize.netlist import render
from aalsize.spec import ROOT


def write(folder, sizes_path, spec):
    """Write the schematic of every mixer cell into folder, one file per cell, from the sizes record."""
    sizes = record.read(sizes_path, spec)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = Path(sizes_path).resolve()
    values = {"sizes_path": sizes_path.relative_to(ROOT) if sizes_path.is_relative_to(ROOT) else sizes_path,
              "specification": spec["identity"]["path"],
              "sizes": sizes, "core_ports": core.CORE_PORTS, "top_ports": core.TOP_PORTS,
              "transistors": core.transistors(sizes), "inputs": core.inputs(), "bleeders": core.bleeders(sizes),
              "spiral_ends": core.SPIRAL_ENDS}
    written = []
    for cell in ("shmixer_core", "shmixer"):
        path = folder / f"{cell}.spice"
        path.write_text(render(f"{cell}.spice.j2", **values))
        written.append(path)
    return written
