import json
import os
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from aalsize.layout import check
from aalsize.mixer import core, sizes as record
from aalsize import spec as specification
from aalsize.spec import ROOT

PORTS = set(core.TOP_PORTS)
PROBED = set(core.PROBED)
BUILT = ROOT / "build" / "gds"
SECOND = ROOT / "tests" / "cases" / "shmixer_sizes_second.json"
SECOND_SPEC = SECOND.with_name("shmixer_second.toml")


def expected_pcells(sizes):
    """The PCells of shmixer_core: the NMOS units with their dummies, the coupling, tank and IF capacitors,
    the bias resistors and loads, and each bleeder instance with its well tie."""
    pieces = len(core.bleeders(sizes))
    return {"nmos": len(core.transistors(sizes)), "cmim": len(core.INPUTS) + 3, "rppd": len(core.INPUTS) + 2,
            "pmos": pieces, "ntap1": pieces}


def klayout(script, **values):
    environment = {**os.environ, "KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"}
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


@pytest.fixture(scope="module")
def pads():
    run = klayout(ROOT / "tests" / "pads_in_klayout.py", root=ROOT)
    lines = [line for line in run.stdout.splitlines() if line.startswith("RESULT ")]
    assert run.returncode == 0 and lines, run.stdout + run.stderr
    return json.loads(lines[-1].removeprefix("RESULT "))


def test_pad_found_under_its_label(pads):
    assert pads["one"] == {"e_p": ["TopMetal1", [0, 0, 6000, 6000]]}


def test_label_off_its_pin_fails(pads):
    assert pads["no_pin"].startswith("error: the label e_p of shmixer_core lies on 0 TopMetal1 pin shapes")


def test_label_given_twice_fails(pads):
    assert pads["twice"] == "error: shmixer_core labels e_p twice"


def labels(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            for shape in cell.shapes(index).each():
                found.setdefault(shape.text.string, []).append(info.layer)
    return found


def pcells(path):
    layout = db.Layout()
    layout.read(str(path))
    return Counter(instance.cell.name.split("$")[0] for instance in layout.cell("shmixer_core").each_inst())


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), "build the layout first (make layout)"
    return path


def test_every_port_and_probe_is_labelled_once_in_the_top_cell():
    found = labels(built("shmixer"), "shmixer")
    assert set(found) == PORTS | PROBED
    assert all(len(layers) == 1 for layers in found.values()), found
    # every port and probe on TopMetal1, as the pads of the core
    assert {layers[0] for layers in found.values()} == {126}


def test_every_port_of_the_core_is_labelled_once():
    found = labels(built("shmixer_core"), "shmixer_core")
    assert sorted(found) == sorted(core.CORE_PORTS)
    assert all(layers == [126] for layers in found.values()), found


def test_core_draws_every_device_once():
    assert pcells(built("shmixer_core")) == expected_pcells(record.read(record.path_for(specification.load()), specification.load()))


def test_device_count_of_the_second_record():
    assert expected_pcells(record.read(SECOND, specification.load(SECOND_SPEC))) == {"nmos": 38, "cmim": 9, "rppd": 8, "pmos": 2, "ntap1": 2}


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    run = klayout(ROOT / "aalsize" / "layout" / "build.py", spec=SECOND_SPEC, sizes=SECOND, out=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_second_record_draws_the_same_devices_and_ports(second):
    assert pcells(second / "shmixer_core.gds") == expected_pcells(record.read(SECOND, specification.load(SECOND_SPEC)))
    assert set(labels(second / "shmixer.gds", "shmixer")) == PORTS | PROBED


def test_second_record_passes_the_layout_check(second):
    assert dict(check.check(second / "shmixer.gds")) == {"guard ring": [], "centroid": [], "pitch": [], "mirror": []}


def test_layout_of_a_bad_record_fails_and_names_the_key(tmp_path):
    written = json.loads(SECOND.read_text())
    written["devices"]["bleeder"]["ng"] = 0
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    run = klayout(ROOT / "aalsize" / "layout" / "build.py", spec=SECOND_SPEC, sizes=path, out=tmp_path / "gds")
    assert run.returncode == 2 and "bleeder.ng" in run.stderr, run.stdout + run.stderr
    assert not (tmp_path / "gds").exists()


def test_wide_bleeder_folds_into_rows_about_the_ring(tmp_path):
    written = json.loads(SECOND.read_text())
    written["devices"]["bleeder"] = {"w": 354.13, "l": 1.0, "ng": 71}
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    run = klayout(ROOT / "aalsize" / "layout" / "build.py", spec=SECOND_SPEC, sizes=path, out=tmp_path / "gds")
    assert run.returncode == 0, run.stdout + run.stderr
    assert pcells(tmp_path / "gds" / "shmixer_core.gds") == expected_pcells(record.read(path, specification.load(SECOND_SPEC)))
    assert dict(check.check(tmp_path / "gds" / "shmixer.gds")) == {"guard ring": [], "centroid": [], "pitch": [], "mirror": []}
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "shmixer_core.gds"))
    cell = layout.cell("shmixer_core")
    taps = (check.shapes(layout, cell, "Activ") & check.shapes(layout, cell, "pSD")).merged()
    ring = max(taps.each(), key=lambda polygon: polygon.holes()).bbox()
    bleeders = [instance.bbox() for instance in cell.each_inst() if instance.cell.name.startswith("pmos")]
    # within the ring's width, outside it, and on both sides of it
    assert all(ring.left < box.left and box.right < ring.right for box in bleeders)
    assert all(box.top < ring.bottom or box.bottom > ring.top for box in bleeders)
    assert {box.top < ring.bottom for box in bleeders} == {True, False}
