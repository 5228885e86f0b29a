# Run inside KLayout: klayout -zz -r aalsize/layout/build.py -rd spec=specs/shmixer.toml -rd sizes=build/sizes/shmixer.json -rd out=build/gds
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalsize.layout import core, top  # noqa: E402
from aalsize import spec as specification  # noqa: E402
from aalsize.mixer import sizes as record  # noqa: E402

try:
    checked = record.read(sizes, specification.load(spec))  # noqa: F821 (set by -rd)
except (record.SizesError, specification.SpecError) as error:
    print(f"aalsize layout: {error}", file=sys.stderr)
    sys.exit(2)
folder = Path(out)  # noqa: F821
folder.mkdir(parents=True, exist_ok=True)

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
core_cell = core.draw(layout, checked)
core_cell.write(str(folder / "shmixer_core.gds"))
top.draw(layout, core_cell, checked).write(str(folder / "shmixer.gds"))
