# Run inside KLayout: klayout -zz -r aalsize/layout/build.py -rd spec=specs/shmixer.toml -rd out=build/gds
import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalsize.layout import core, top  # noqa: E402

spec = tomllib.loads(Path(spec).read_text())  # noqa: F821 (set by -rd)
folder = Path(out)  # noqa: F821
folder.mkdir(parents=True, exist_ok=True)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
core_cell = core.draw(layout, spec)
core_cell.write(str(folder / "shmixer_core.gds"))
top.draw(layout, core_cell, spec).write(str(folder / "shmixer.gds"))
