import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aalsize import spec as specification
from aalsize.mixer import area
from aalsize.spec import ROOT

TABLES = ROOT / "build" / "tables"
DEFAULT, NARROW = "specs/shmixer.toml", "specs/shmixer_narrow.toml"
AREA_RESULT = ROOT / "tests" / "cases" / "shmixer_area_result.json"


def project(folder, tables=True):
    """A copy of the project's sources with file times kept, reading the tables already built where tables is
    true."""
    if tables and not (TABLES / ".done").is_file():
        pytest.fail("build/tables is missing; make test builds it through make tables")
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.splitlines()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    (folder / "build").mkdir()
    if tables:
        (folder / "build" / "tables").symlink_to(TABLES)
    return folder


def quad_choice(folder, spec):
    """The default's area study written into the copy for the specification at spec, so that the sizing there
    takes the default's quad and make runs no area study."""
    return area.write(json.loads(AREA_RESULT.read_text()), folder / "doc" / f"{Path(spec).stem}_area.toml",
                      specification.load(folder / spec))


def make(folder, *words):
    # The copy must neither install itself over the project's package nor rebuild the shared tables.
    command = ["make", "-o", "build/.setup", "-o", "build/tables/.done", "SIZE_OPTIONS=--no-steer", *words]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def sized(output):
    """The specifications that a make run sized."""
    return re.findall(r"-m aalsize --spec (\S+) size\b", output)


def drawn_from(folder):
    """The sizes record and specification that the schematic in build/netlist names."""
    first = (folder / "build" / "netlist" / "shmixer_core.spice").read_text().splitlines()[0]
    return re.search(r"and (\S+), sized from (\S+)$", first).groups()


def test_default_then_narrow_then_default(tmp_path):
    folder = project(tmp_path)
    quad_choice(folder, NARROW)
    output = make(folder, "netlist", "layout")
    assert sized(output) == [DEFAULT]
    assert drawn_from(folder) == ("build/sizes/shmixer.json", DEFAULT)
    # the narrow specification is sized and drawn anew, and would be extracted anew
    assert sized(make(folder, "-n", f"SPEC={NARROW}", "size")) == [NARROW]
    output = make(folder, f"SPEC={NARROW}", "netlist", "layout")
    assert sized(output) == [NARROW]
    assert drawn_from(folder) == ("build/sizes/shmixer_narrow.json", NARROW)
    assert f"-rd spec={NARROW} -rd sizes=build/sizes/shmixer_narrow.json" in output
    assert f"--spec {NARROW} extract --sizes build/sizes/shmixer_narrow.json" in make(folder, "-n", f"SPEC={NARROW}",
                                                                                       "extract")
    # back to the default, whose sizes still match its text
    output = make(folder, "netlist", "layout")
    assert sized(output) == []
    assert drawn_from(folder) == ("build/sizes/shmixer.json", DEFAULT)
    assert f"-rd spec={DEFAULT} -rd sizes=build/sizes/shmixer.json" in output
    assert f"--spec {DEFAULT} extract --sizes build/sizes/shmixer.json" in make(folder, "-n", "extract")
    assert "Nothing to be done" in make(folder, "netlist")
    # an edit of the text is another version, which make sizes again and every reader refuses until then
    with (folder / DEFAULT).open("a") as file:
        file.write("# edited\n")
    output = make(folder, "-n", "size")
    assert sized(output) == [DEFAULT]
    assert "make runs the area closure, since doc/shmixer_area.toml was written for another specification" in output
    refused = subprocess.run(["python3", "-m", "aalsize", "netlist", "--to", "build/netlist"], cwd=folder,
                             capture_output=True, text=True)
    assert refused.returncode == 2
    assert f"another version of {DEFAULT}" in refused.stderr


def test_narrow_sized_by_hand_then_default(tmp_path):
    folder = project(tmp_path)
    quad_choice(folder, NARROW)
    subprocess.run(["python3", "-m", "aalsize", "--spec", NARROW, "size", "--no-steer"], cwd=folder,
                   capture_output=True, text=True, check=True)
    assert (folder / "build" / "sizes" / "shmixer_narrow.json").is_file()
    output = make(folder, "-n", "netlist", "layout")
    assert sized(output) == [DEFAULT]
    assert "--sizes build/sizes/shmixer.json" in output and "-rd sizes=build/sizes/shmixer.json" in output


def test_missing_specification_stops_make(tmp_path):
    done = subprocess.run(["make", "-n", f"SPEC={tmp_path / 'absent.toml'}", "size"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no specification at" in done.stderr
