import hashlib
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from aalsize import __main__ as cli, spec as specification
from aalsize.mixer import area, coupling, sizes as record, window
from test_make import project

CASES = Path(__file__).resolve().parent / "cases"
OWN = "tests/cases/shmixer_lo_1220.toml"
SIGNOFF = "signoff run signoff/mixer.toml"
# each closure's study as make prints it
STUDIES = {"area": " area --tables ", "window": " window --tables ", "coupling": " coupling --sizes "}
MODULES = {"area": area, "window": window, "coupling": coupling}


@pytest.fixture(scope="module")
def own():
    return specification.load(CASES / "shmixer_lo_1220.toml")


@pytest.fixture(scope="module")
def devices():
    """The tests' second sizes record, and the same with a wider quad."""
    found = record.check(json.loads((CASES / "shmixer_sizes_second.json").read_text())["devices"])
    return found, {**found, "quad": {**found["quad"], "w": found["quad"]["w"] + 2.0, "ng": found["quad"]["ng"] + 1}}


def edited(tmp_path, spec):
    """Another version of a specification: its text with one more comment line."""
    path = tmp_path / "edited.toml"
    path.write_text(Path(spec["path"]).read_text() + "# edited\n")
    return specification.load(path)


def area_result():
    return json.loads((CASES / "shmixer_area_result.json").read_text())


def window_result():
    return json.loads((CASES / "shmixer_window_result.json").read_text())


def coupling_result(digest):
    """The committed probes of the default, as coupling.study returns them, for the sizes with this digest."""
    found = tomllib.loads((CASES / "shmixer_coupling_probes.toml").read_text())
    probed = {(victim, first, kind): found["probed_dbc"][victim][f"{kind}_{first}"]
              for victim in (*coupling.VICTIMS, coupling.LOAD) for first, _ in coupling.PAIRS for kind in coupling.KINDS}
    return {"corner": found["corner"], "vb_lo": found["vb_lo"], "probe_ff": found["probe_ff"],
            "half_degree": coupling.HALF_DEGREE, "devices_sha256": digest, "plain_dbc": found["plain_dbc"],
            "half_dbc": found["half_degree_dbc"], "probed_dbc": probed,
            "residue_targets": found["residue_target_dbc"], "residue_plain": found["residue_plain_dbc"],
            "residue_probed": {(victim, first, kind): {residue: found["residue_probed_dbc"][victim][
                f"{kind}_{first}_{residue}"] for residue in coupling.RESIDUES}
                for victim in coupling.IF_VICTIMS for first, _ in coupling.PAIRS for kind in coupling.KINDS}}


def test_area_record_belongs_to_its_specification(tmp_path, own):
    result = area_result()
    path = area.write(result, tmp_path / "area.toml", own)
    digest = hashlib.sha256((CASES / "shmixer_lo_1220.toml").read_bytes()).hexdigest()
    assert tomllib.loads(path.read_text())["specification_sha256"] == digest
    chosen = result["candidates"][result["chosen"]]
    assert area.load(path, own)["length_um"] == chosen["length_um"]
    for other in (specification.load(), edited(tmp_path, own)):
        with pytest.raises(area.AreaError, match="another specification or version of it"):
            area.load(path, other)


def test_window_record_belongs_to_its_specification_and_devices(tmp_path, own, devices):
    first, moved = devices
    path = window.write(window_result(), tmp_path / "window.toml", own, first)
    digest = hashlib.sha256((CASES / "shmixer_lo_1220.toml").read_bytes()).hexdigest()
    assert tomllib.loads(path.read_text())["specification_sha256"] == digest
    assert window.load(path, own, first)["processes"]["tt"]["code"] == window_result()["dac"]["codes"]["tt"]
    for other in (specification.load(), edited(tmp_path, own)):
        with pytest.raises(window.WindowError, match="another specification or version of it"):
            window.load(path, other, first)
    with pytest.raises(window.WindowError, match="other sizes"):
        window.load(path, own, moved)


def test_coupling_record_belongs_to_its_specification(tmp_path, own, devices):
    path = coupling.write(coupling_result(window.devices_digest(devices[0])), tmp_path / "coupling.toml", own)
    digest = hashlib.sha256((CASES / "shmixer_lo_1220.toml").read_bytes()).hexdigest()
    assert tomllib.loads(path.read_text())["specification_sha256"] == digest
    bounds, _ = coupling.load(path, own)
    # the committed probes give the committed bounds, to their rounding
    default = specification.load()
    committed, _ = coupling.load(coupling.path_for(default), default)
    assert bounds.keys() == committed.keys()
    for key, value in committed.items():
        assert bounds[key] == pytest.approx(value, rel=1.5e-3, abs=0), key
    for other in (default, edited(tmp_path, own)):
        with pytest.raises(coupling.CouplingError, match="another specification or version of it"):
            coupling.load(path, other)


def test_extraction_check_refuses_bounds_of_another_specification(tmp_path, own, devices, capsys):
    path = coupling.write(coupling_result(window.devices_digest(devices[0])), tmp_path / "coupling.toml", own)
    assert coupling.main([str(tmp_path / "none.spice"), "--bounds", str(path)]) == 2
    assert "belongs to another specification" in capsys.readouterr().out


def test_each_closure_is_read_where_make_looks_for_it(own):
    for name, module in MODULES.items():
        assert module.path_for(own) == specification.ROOT / "doc" / f"shmixer_lo_1220_{name}.toml"
    assert list(cli.CLOSURES) == list(MODULES)


@pytest.fixture
def folder(tmp_path):
    return project(tmp_path / "project", tables=False)


def planned(folder, *words):
    """The commands of make -n in the copy, one a line."""
    # under make test the outer make's level and flags would reach this one
    # and add its directory lines, whose path names the test
    quiet = {key: value for key, value in os.environ.items()
             if key not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    done = subprocess.run(["make", "--no-print-directory", "-n", *words], cwd=folder,
                          capture_output=True, text=True, env=quiet)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def announced(lines, name, reason):
    return [index for index, line in enumerate(lines)
            if line == f'echo "make runs the {name} closure, since doc/shmixer_lo_1220_{name}.toml {reason}"']


def studies(lines):
    """The closure commands that make would run."""
    return [line for line in lines if "closure" in line or any(study in line for study in STUDIES.values())]


def test_make_runs_each_missing_closure_before_signoff(folder):
    lines = planned(folder, f"SPEC={OWN}")
    assert lines.count(SIGNOFF) == 1
    found = {}
    for name, study in STUDIES.items():
        said = announced(lines, name, "is missing")
        ran = [index for index, line in enumerate(lines) if f"--spec {OWN}{study}" in line]
        assert len(said) == 1 and len(ran) == 1 and said[0] + 1 == ran[0], name
        found[name] = ran[0]

    def first(words):
        return next(index for index, line in enumerate(lines) if words in line)
    # the window runs the sizing without transients, and the sizing and the extraction check read the records
    assert found["area"] < first(f"--spec {OWN} size --tables build/tables --to build/sizes/unsteered --no-steer")
    assert first("--no-steer") < found["window"] < first(f"--spec {OWN} size --tables build/tables --to build/sizes ")
    assert found["coupling"] < first("-m aalsize.mixer.coupling build/own/shmixer.spice") < lines.index(SIGNOFF)
    assert (folder / "build" / "specification").read_text().startswith(OWN)


def test_make_runs_no_closure_of_the_default(folder):
    lines = planned(folder)
    assert SIGNOFF in lines and studies(lines) == []


def test_make_runs_the_closures_of_another_specification_again(folder, tmp_path):
    for name in STUDIES:
        shutil.copy(folder / "doc" / f"shmixer_{name}.toml", folder / "doc" / f"shmixer_lo_1220_{name}.toml")
    lines = planned(folder, f"SPEC={OWN}")
    for name in STUDIES:
        assert len(announced(lines, name, "was written for another specification or another version of it")) == 1


def written(folder, spec, digest_devices):
    """Each closure's record in the copy, written for spec from the committed results."""
    doc = folder / "doc"
    area.write(area_result(), doc / "shmixer_lo_1220_area.toml", spec)
    window.write(window_result(), doc / "shmixer_lo_1220_window.toml", spec, digest_devices)
    coupling.write(coupling_result(window.devices_digest(digest_devices)), doc / "shmixer_lo_1220_coupling.toml", spec)


def test_make_runs_the_closures_of_other_devices_again(folder, devices):
    spec = specification.load(folder / OWN)
    first, moved = devices
    written(folder, spec, first)
    assert studies(planned(folder, f"SPEC={OWN}")) == []
    built = folder / "build" / "sizes" / "shmixer_lo_1220.json"
    record.write(moved, built, spec)
    lines = planned(folder, f"SPEC={OWN}")
    for name in ("window", "coupling"):
        assert len(announced(lines, name, "was made from other devices than the sizes built")) == 1, name
    # the area study chooses the quad from which the devices are sized, so no devices are held against it
    assert not [line for line in lines if STUDIES["area"] in line]
    record.write(first, built, spec)
    assert studies(planned(folder, f"SPEC={OWN}")) == []
    # sizes of another version of the specification are not compared
    record.write(moved, folder / "build" / "sizes" / "unsteered" / "shmixer_lo_1220.json",
                 {**spec, "identity": {**spec["identity"], "sha256": "0" * 64}})
    assert studies(planned(folder, f"SPEC={OWN}")) == []


@pytest.mark.parametrize("place, text, words", [
    ("doc/shmixer_window.toml", "[processes.tt\n", "is not TOML"),
    ("build/sizes/shmixer.json", "{\"devices\": \n", "build/sizes/shmixer.json can't be read"),
    ("build/sizes/shmixer.json", "{\"devices\": {}}\n", "build/sizes/shmixer.json can't be read"),
    ("build/sizes/shmixer.json", json.dumps({"specification": specification.load()["identity"], "devices": {}}),
     "the entry quad is missing"),
])
def test_a_garbled_record_stops_make(folder, place, text, words):
    (folder / place).parent.mkdir(parents=True, exist_ok=True)
    (folder / place).write_text(text)
    done = subprocess.run(["make", "-n"], cwd=folder, capture_output=True, text=True)
    assert done.returncode != 0
    assert words in done.stderr and "the closures of specs/shmixer.toml can't be checked" in done.stderr
