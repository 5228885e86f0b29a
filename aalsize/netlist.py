from pathlib import Path

import jinja2

from aalsize.mixer import core
from aalsize.spec import ROOT

TEMPLATES = ROOT / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def mixer(spec, folder):
    """Write the schematic of every mixer cell into folder, one file per cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = spec["sizes"]
    values = {"spec_path": Path(spec["path"]).relative_to(ROOT) if Path(spec["path"]).is_relative_to(ROOT) else spec["path"],
              "transistors": core.transistors(sizes), "spiral_ends": core.SPIRAL_ENDS, **sizes}
    written = []
    for cell in ("shmixer_core", "shmixer"):
        path = folder / f"{cell}.spice"
        path.write_text(render(f"{cell}.spice.j2", **values))
        written.append(path)
    return written
