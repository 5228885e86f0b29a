import copy
import json
from pathlib import Path

import pytest

from aalsize import spec as specification, spiral
from aalsize.mixer import sizes as record

CASES = Path(__file__).resolve().parent / "cases"
SECOND = CASES / "shmixer_sizes_second.json"
SECOND_SPEC = specification.load(CASES / "shmixer_second.toml")


@pytest.fixture
def devices():
    return copy.deepcopy(json.loads(SECOND.read_text())["devices"])


def changed(devices, entry, **fields):
    devices[entry] = {**devices[entry], **fields}
    return devices


def test_second_record_reads_back(devices):
    checked = record.read(SECOND, SECOND_SPEC)
    assert set(checked) == set(record.ENTRIES)
    assert checked["quad"] == {"w": 8.0, "l": 0.13, "ng": 4}
    assert isinstance(checked["le"]["nr_r"], int)


def test_sizes_are_kept_to_whole_nanometres(devices):
    checked = record.check(changed(devices, "load", l=10.0004))
    assert checked["load"]["l"] == 10.0


@pytest.mark.parametrize("entry, fields", [
    ("quad", {"w": 40.0, "ng": 4}),
    ("quad", {"w": 0.6, "ng": 4}),
    ("bleeder", {"l": 0.13}),
    ("rf", {"l": 10.0}),
    ("rf", {"w": 100.0, "ng": 100}),
    ("quad", {"w": 1.0, "ng": 1}),
    ("load", {"w": 0.5}),
    ("if_cap", {"l": 1.14}),
    ("lo_coupling", {"w": 1000.0}),
])
def test_sizes_at_a_limit_pass(devices, entry, fields):
    assert record.check(changed(devices, entry, **fields))[entry] == {**devices[entry], **fields}


@pytest.mark.parametrize("entry, fields, key, says", [
    ("quad", {"w": 40.1, "ng": 4}, "quad.w over quad.ng", "10.025 um a finger"),
    ("quad", {"w": 0.59, "ng": 4}, "quad.w over quad.ng", "0.1475 um a finger"),
    ("bleeder", {"l": 0.129}, "bleeder.l", "0.129 um"),
    ("rf", {"l": 10.001}, "rf.l", "10.001 um"),
    ("rf", {"ng": 0}, "rf.ng", "outside 1 to 100"),
    ("rf", {"w": 101.0, "ng": 101}, "rf.ng", "outside 1 to 100"),
    ("load", {"w": 0.499}, "load.w", "below 0.5 um"),
    ("rf_bias", {"l": 0.499}, "rf_bias.l", "below 0.5 um"),
    ("if_cap", {"l": 1.139}, "if_cap.l", "below 1.14 um"),
    ("rf_coupling", {"w": 1.139}, "rf_coupling.w", "below 1.14 um"),
    ("lo_coupling", {"w": 1000.001}, "lo_coupling.w", "outside 0 to 1000 um"),
    ("lo_bias", {"l": 0.0}, "lo_bias.l", "outside 0 to 1000 um"),
    ("bleeder", {"ng": 2.5}, "bleeder.ng", "not a whole number"),
    ("le", {"nr_r": 7.5}, "le.nr_r", "not a whole number"),
])
def test_sizes_just_past_a_limit_fail(devices, entry, fields, key, says):
    with pytest.raises(record.SizesError) as raised:
        record.check(changed(devices, entry, **fields))
    assert key in str(raised.value) and says in str(raised.value)


def test_spiral_inside_the_pcell_minimum_fails(devices):
    le = devices["le"]
    smallest = round(spiral.minimum_inner(le["w"], le["s"], le["nr_r"]), 3)
    # the PCell draws d down to its minimum for this w, s and nr_r; 10 nm less it would widen to that minimum
    assert record.check(changed(devices, "le", d=smallest))["le"]["d"] == smallest
    with pytest.raises(record.SizesError, match=f"le inductor2 d={smallest - 0.01:.2f}u is under the PCell's "
                                                f"minimum of {smallest:.2f}u"):
        record.check(changed(devices, "le", d=round(smallest - 0.01, 3)))


def test_missing_entry_fails(devices):
    del devices["bleeder"]
    with pytest.raises(record.SizesError, match="the entry bleeder is missing"):
        record.check(devices)


def test_missing_field_fails(devices):
    del devices["rf_bias"]["l"]
    with pytest.raises(record.SizesError, match=r"rf_bias\.l is missing"):
        record.check(devices)


def test_unknown_field_fails(devices):
    with pytest.raises(record.SizesError, match=r"load\.ng is not a field of rppd"):
        record.check(changed(devices, "load", ng=2))


@pytest.mark.parametrize("value", ["10", True, None, float("nan"), float("inf"), [10.0]])
def test_bad_type_fails(devices, value):
    with pytest.raises(record.SizesError, match=r"quad\.w is .*not a finite number"):
        record.check(changed(devices, "quad", w=value))


def test_entry_that_is_no_table_fails(devices):
    devices["tank_cap"] = 11.5
    with pytest.raises(record.SizesError, match="tank_cap is not a table"):
        record.check(devices)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(record.SizesError, match=f"no sizes at {path}"):
        record.read(path, SECOND_SPEC)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"devices": {"quad": {"w": 10.0,')
    with pytest.raises(record.SizesError, match=str(path)):
        record.read(path, SECOND_SPEC)


def test_file_without_devices_fails(tmp_path):
    path = tmp_path / "bare.json"
    path.write_text('{"quad": {"w": 10.0, "l": 0.13, "ng": 4}}')
    with pytest.raises(record.SizesError, match="no devices table"):
        record.read(path, SECOND_SPEC)


def test_write_then_read(tmp_path, devices):
    path = record.write(devices, tmp_path / "sizes" / "shmixer.json", SECOND_SPEC, generator="test")
    written = json.loads(path.read_text())
    assert written["generated_by"] == "test"
    assert record.read(path, SECOND_SPEC) == record.check(devices)


def test_write_leaves_nothing_on_a_bad_record(tmp_path, devices):
    path = tmp_path / "sizes" / "shmixer.json"
    with pytest.raises(record.SizesError, match=r"quad\.l"):
        record.write(changed(devices, "quad", l=0.1), path, SECOND_SPEC)
    assert not path.exists() and not path.parent.exists()


def test_write_keeps_the_old_record_on_a_bad_one(tmp_path, devices):
    path = record.write(devices, tmp_path / "shmixer.json", SECOND_SPEC)
    before = path.read_text()
    with pytest.raises(record.SizesError, match="bleeder"):
        record.write({name: entry for name, entry in devices.items() if name != "bleeder"}, path, SECOND_SPEC)
    assert path.read_text() == before


def rewritten(tmp_path, **identity):
    written = json.loads(SECOND.read_text())
    written["specification"].update(identity)
    if not identity:
        del written["specification"]
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    return path


def test_record_of_another_version_fails_naming_both(tmp_path):
    digest = SECOND_SPEC["identity"]["sha256"]
    wrong = ("0" if digest[0] != "0" else "1") + digest[1:]
    path = rewritten(tmp_path, sha256=wrong)
    with pytest.raises(record.SizesError, match=f"another version of tests/cases/shmixer_second.toml "
                                                f"\\(sha256 {wrong[:12]}\\).*\\(sha256 {digest[:12]}\\)"):
        record.read(path, SECOND_SPEC)


def test_record_whose_digest_differs_in_its_last_digit_fails(tmp_path):
    digest = SECOND_SPEC["identity"]["sha256"]
    path = rewritten(tmp_path, sha256=digest[:-1] + ("0" if digest[-1] != "0" else "1"))
    with pytest.raises(record.SizesError, match="another version of tests/cases/shmixer_second.toml"):
        record.read(path, SECOND_SPEC)


def test_record_of_another_specification_fails_naming_both(tmp_path):
    with pytest.raises(record.SizesError, match="sized from tests/cases/shmixer_second.toml, not from "
                                                "specs/shmixer.toml"):
        record.read(SECOND, specification.load())
    path = rewritten(tmp_path, path="specs/shmixer_narrow.toml")
    with pytest.raises(record.SizesError, match="sized from specs/shmixer_narrow.toml, not from "
                                                "tests/cases/shmixer_second.toml"):
        record.read(path, SECOND_SPEC)


def test_record_that_names_no_specification_fails(tmp_path):
    with pytest.raises(record.SizesError, match="does not name the specification"):
        record.read(rewritten(tmp_path), SECOND_SPEC)


@pytest.mark.parametrize("key", ["path", "sha256"])
def test_record_whose_specification_lacks_a_key_fails(tmp_path, key):
    written = json.loads(SECOND.read_text())
    del written["specification"][key]
    path = tmp_path / "shmixer.json"
    path.write_text(json.dumps(written))
    with pytest.raises(record.SizesError, match="does not name the specification"):
        record.read(path, SECOND_SPEC)


def test_written_record_names_its_specification(tmp_path, devices):
    path = record.write(devices, record.path_for(SECOND_SPEC, tmp_path), SECOND_SPEC)
    assert path.name == "shmixer_second.json"
    assert json.loads(path.read_text())["specification"] == SECOND_SPEC["identity"]
