import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from aalsize.spec import ROOT

PORTS = {"vdd", "vss", "rf_p", "rf_n", "lo_0", "lo_90", "lo_180", "lo_270", "if_p", "if_n"}
PROBED = {"e_p", "e_n", "cs_p", "cs_n"}


@pytest.fixture(scope="module")
def pads():
    environment = {**os.environ, "KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"}
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "pads_in_klayout.py"), "-rd", f"root={ROOT}"],
                         capture_output=True, text=True, timeout=120, env=environment)
    lines = [line for line in run.stdout.splitlines() if line.startswith("RESULT ")]
    assert run.returncode == 0 and lines, run.stdout + run.stderr
    return json.loads(lines[-1].removeprefix("RESULT "))


def test_pad_found_under_its_label(pads):
    assert pads["one"] == {"e_p": ["TopMetal1", [0, 0, 6000, 6000]]}


def test_label_off_its_pin_fails(pads):
    assert pads["no_pin"].startswith("error: the label e_p of shmixer_core lies on 0 TopMetal1 pin shapes")


def test_label_given_twice_fails(pads):
    assert pads["twice"] == "error: shmixer_core labels e_p twice"


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("shmixer")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            for shape in cell.shapes(index).each():
                found.setdefault(shape.text.string, []).append(info.layer)
    return found


def test_every_port_and_probe_is_labelled_once_in_the_top_cell():
    path = ROOT / "build" / "gds" / "shmixer.gds"
    assert path.is_file(), "build the layout first (make layout)"
    labels = top_labels(path)
    assert set(labels) == PORTS | PROBED
    assert all(len(layers) == 1 for layers in labels.values()), labels
    assert {labels[net][0] for net in PROBED} == {126}
