import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from aalsize import corners, netlist, spec as specification
from aalsize.layout import check
from aalsize.mixer import size

ROOT = Path(__file__).resolve().parent.parent
NARROW = ROOT / "specs" / "shmixer_narrow.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """The narrow specification sized without the transient steering, as finding 16 of the review asks."""
    folder = tmp_path_factory.mktemp("narrow")
    spec = specification.load(NARROW)
    path, report = size.run(spec, TABLES, folder / "sizes", steer=False)
    return spec, folder, path, report


def test_narrow_corners_follow_its_ranges(sized):
    spec, _, _, report = sized
    assert [(row["vdd"], row["temp"]) for row in report["corners"]] == [
        (1.2, 27.0), (1.14, 85.0), (1.14, 0.0), (1.26, 0.0), (1.26, 85.0)]
    assert report["steered"] is False and "simulated" not in report


def test_narrow_sizes_write_netlists_and_draw(sized):
    _, folder, path, report = sized
    written = netlist.mixer(folder / "netlist", path)
    assert [file.name for file in written] == ["shmixer_core.spice", "shmixer.spice"]
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not installed, so this check can't run")
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run([klayout, "-zz", "-r", str(ROOT / "aalsize" / "layout" / "build.py"),
                          "-rd", f"sizes={path}", "-rd", f"out={folder / 'gds'}"],
                         env=environment, capture_output=True, text=True)
    gds = folder / "gds" / "shmixer.gds"
    assert gds.is_file(), run.stdout + run.stderr
    assert check.main([str(gds)]) == 0


def test_narrow_and_default_sizings_differ_where_the_ranges_do(sized):
    _, _, path, report = sized
    default = corners.ci(specification.load())
    assert [corner.temp for corner in default] != [row["temp"] for row in report["corners"]]
    assert json.loads(Path(path).read_text())["devices"]["quad"]["l"] == size.QUAD_LENGTH
