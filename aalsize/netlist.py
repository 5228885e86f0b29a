from pathlib import Path

import jinja2

from aalsize.mixer import core, sizes as record
from aalsize.spec import ROOT

TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def mixer(folder, sizes_path=record.FILE):
    """Write the schematic of every mixer cell into folder, one file per cell, from the sizes record."""
    sizes = record.read(sizes_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = Path(sizes_path).resolve()
    values = {"sizes_path": sizes_path.relative_to(ROOT) if sizes_path.is_relative_to(ROOT) else sizes_path,
              "sizes": sizes, "core_ports": core.CORE_PORTS, "top_ports": core.TOP_PORTS,
              "transistors": core.transistors(sizes), "inputs": core.inputs(), "bleeders": core.bleeders(sizes),
              "spiral_ends": core.SPIRAL_ENDS}
    written = []
    for cell in ("shmixer_core", "shmixer"):
        path = folder / f"{cell}.spice"
        path.write_text(render(f"{cell}.spice.j2", **values))
        written.append(path)
    return written
